CI time against 30 minutes
==========================

CI must finish in 30 minutes on 8 cores. signoff runs the benches side by side in the order
of the specification rows, then reruns the channel bench at tt once for each planted fault.
``write_gate_removed`` is not caught, so its copy runs every case of the channel bench. The
wall time is therefore at least the main phase plus one whole channel bench, and the main
phase itself holds that bench, so CI cannot finish in less than twice the channel bench's
serial time.

Where the time goes
-------------------

A whole-channel run costs about 0.2 s of CPU per simulated nanosecond while pd_core's
clock runs, and about 0.06 s while it is stopped. In a scratch run of one 4.9 fC event at
tt (ngspice ``rusage`` at 20 ns intervals), the transient needed 2.7 Newton iterations per
time point before the event and 7.5 to 9 while pd_core sampled, with the step held to
0.2 ns. pd_core alone, clocked for 300 ns, needed 7.6 iterations a point and 48 s. With its
comparator removed the same run took 27 s, so the comparator is nearly half of pd_core's
cost. Its cells and its v2i cost little. These scratch decks were copies of the CI folders
and are not committed.

Attempts
--------

1. One ngspice process per command bench, each case a short run from an armed start, groups
   judged in turn with an early stop (commit 03c3015). The full run took 73 minutes and
   204 core-minutes. The channel bench took 25.4 minutes, the readback bench 28.6 minutes
   from the 20th minute, and the fault reruns 24 minutes after that.
2. Simulator settings, on the 4.9 fC event at tt in scratch runs, read up to 50 ns after
   FLAG. None was both faster and right:

   .. list-table::
      :header-rows: 1

      * - Setting
        - Transient time
        - FLAG after charge
        - VOUT
      * - step limit 0.2 ns (as used)
        - 49 s
        - 171.2 ns
        - 198.97 mV
      * - step limit 0.1 ns
        - 48 s
        - 171.7 ns
        - 198.97 mV
      * - step limit 0.25 ns
        - 58 s
        - 170.8 ns
        - 198.96 mV
      * - step limit 0.3 ns
        - 41 s
        - 177.9 ns
        - 199.20 mV
      * - step limit 0.5 ns
        - 15 s
        - 92.2 ns
        - 131.69 mV
      * - step limit 1 ns
        - 39 s
        - 165.2 ns
        - -389.0 mV
      * - Gear integration
        - 71 s
        - 170.2 ns
        - 198.76 mV
      * - device bypass
        - 24 s
        - 216.3 ns
        - 278.75 mV
      * - trtol 1 with a 0.5 ns limit
        - 104 s
        - 170.7 ns
        - 198.84 mV

   At 1 fC a 0.3 ns limit read 39.56 mV against 40.89 mV, and a 0.25 ns limit moved FLAG by
   a whole phase. abstol 1e-9 with chgtol 1e-13, itl4 30 and xmu 0.3 gave no gain.
3. Scheduling and runtime cuts. The linearity bench reads each charge as it ends and stops
   at the first charge without FLAG, so a mismatch sample whose channel never raises FLAG
   costs one run instead of seven (2.6 to 2.8 minutes in ``signoff sim`` of the linearity bench at
   tt on commit 8cdd1ee, against 17 to 19 minutes in the full run of 03c3015). The channel bench
   runs its two long baseline runs last, so a fault that breaks the interlock stops it
   sooner. The read-back rows are the first of the project's own rows, so signoff starts
   that bench earlier. The small benches were shortened (see ``bench_runtime.rst``). The
   readback bench was not, because its clocked phases are its floor at the tolerance that it
   needs (see ``readback_runtime.rst``).

   ``.ci/run`` on a clean clone of commit 673be81 took 41.5 minutes on 8 cores and about
   128 core-minutes (the machine's busy CPU time over the run), with no run timed out. The
   channel bench took 16.6 minutes at tt, the linearity bench 5.7 minutes at tt and 1.9 to
   2.1 minutes for each sample that stops. readback started at 7.4 minutes, took 20.7 and
   ended the main phase at 28.2 minutes. The fault reruns took 13.2 minutes more, the
   longest being ``write_gate_removed``.

The channel bench's time depends strongly on the load of the machine. It took 24 minutes in
a ``signoff sim`` of commit 1d2ee26 beside two helpers' runs and 16.6 minutes in the full
run, where fewer long benches ran beside it. The 30-minute aim stays in ``signoff/pending``
with the figure of the last full run. Reaching it needs readback to start with the first
benches or to take under 15 minutes, and the channel bench to stay near 14 minutes, which
means fewer clocked phases, a cheaper pd_core to simulate, or a decision on the fault that
is known not to be caught at tt.

ngspice takes its step limit again at each resume of a run, and a larger one while the
variable ``nostepsizelimit`` is set (``bench_runtime.rst``). The droop, power and standby
decks use this while the clock is stopped. The channel and linearity runs do not use it yet,
and their holds, quiet starts and the overload run's wait are where it can still save time.
