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

Since FLAG rises three STROBEs after PEAK, a lone 1 fC event costs about 126 s of CPU at tt.
In a scratch run of the channel bench's ``one`` case on commit 252d899 (ngspice ``rusage`` at
each stage of the run, deck not committed), the time went as follows. The operating point's
iterations were counted in a second scratch run that stopped every 10 ns.

.. list-table::
   :header-rows: 1

   * - Stage
     - Simulated
     - CPU
     - Time points (rejected)
     - Newton iterations
   * - operating point
     - 0
     - 18.6 s
     - 1
     - about 1460
   * - armed start to the charge
     - 20 ns
     - 2.1 s
     - 109 (0)
     - about 200
   * - charge to FLAG, the clock running from HIT
     - 235 ns
     - 80.9 s
     - 1705 (264)
     - 11982
   * - FLAG to the read
     - 60 ns
     - 6.4 s
     - 310 (4)
     - 995
   * - hold, step limit lifted
     - 181 ns
     - 0.3 s
     - 21 (0)
     - 49
   * - clearing edge and the start of its reset sequence
     - 49 ns
     - 18.1 s
     - 339 (45)
     - 2484

While the clock is stopped a 10 ns slice costs about 0.9 s (53 points, 2 iterations each).
While it runs a slice costs 3 to 5.6 s, with 65 to 80 accepted points, 7 to 19 rejected and
7 to 9 iterations a point. The clocked stretch from the wake to FLAG is two thirds of the run,
and the operating point is the next largest item.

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

4. An operating point found once per ngspice session (commit ca5d8ff, taken back in
   09207c9). The session ran the armed start's operating point, wrote all 6598 node voltages,
   loaded the netlist again with every node held there by ``.ic``, and checked each run's
   saved nodes at its first point against it (within 1 uV). A run's operating point then costs little, and the session pays
   about 20 s once. The plain runs are repeatable to the last digit, whichever run came before
   in the process, so the scatter that a held start must stay within is a numerical one. It
   was measured by moving the charge by a few picoseconds, which changes nothing but where the
   time points fall. In scratch runs on commit 252d899 (decks not committed):

   .. list-table::
      :header-rows: 1

      * - Start of the run
        - 1 fC: PEAK, FLAG, VOUT
        - 7 fC: PEAK, FLAG, VOUT
      * - plain operating point
        - 172.33 ns, 234.74 ns, 40.816 mV
        - 194.17 ns, 256.69 ns, 283.674 mV
      * - plain, charge 11 ps earlier
        - 172.23 ns, 234.79 ns, 40.823 mV
        - 193.92 ns, 257.03 ns, 283.701 mV
      * - plain, charge 5 ps later
        - 172.16 ns, 234.62 ns, 40.833 mV
        - 194.26 ns, 257.05 ns, 283.693 mV
      * - plain, charge 13 ps later
        - 172.16 ns, 234.61 ns, 40.840 mV
        - 194.03 ns, 257.06 ns, 283.671 mV
      * - every node held by ``.nodeset``
        - 171.95 ns, 234.34 ns, 40.839 mV
        - 194.13 ns, 257.07 ns, 283.685 mV
      * - every node held by ``.ic`` (as committed)
        - 171.91 ns, 234.50 ns, 40.839 mV
        - 193.78 ns, 256.45 ns, 283.703 mV

   Times are from the charge. The 1 fC run is the channel bench's ``one`` case, the 7 fC run
   the linearity bench's. VOUT stays within the scatter (2 uV above it at 7 fC). PEAK and
   FLAG come 0.1 to 0.25 ns earlier than the earliest plain run, far inside every bound that
   uses them. The cause was not traced. The held start's first point equals the plain one at
   every saved node, so the runs part in the transient. A ``.nodeset`` start needed 124 Newton
   iterations and left the hold buffer's idle nodes up to 108 uV from the plain point.
   ``.ic`` was chosen over ``.nodeset`` because its start equals the plain one.

   The whole linearity bench was then run both ways at tt on commit ca5d8ff, with
   ``signoff sim signoff/julpeakchannel.toml linearity --corner tt --samples 0`` for the held
   start and the same bench with a plain operating point in every run (scratch script, not
   committed), side by side on a machine with a load of 8 to 19 on 8 cores:

   .. list-table::
      :header-rows: 1

      * - Charge
        - Plain: VOUT, FLAG
        - Held: VOUT, FLAG
      * - 1 fC
        - 40.843 mV, 234.4 ns
        - 40.840 mV, 234.5 ns
      * - 2 fC
        - 81.626 mV, 244.2 ns
        - 81.624 mV, 243.9 ns
      * - 3 fC
        - 121.894 mV, 239.1 ns
        - 122.171 mV, 239.3 ns
      * - 4 fC
        - 162.452 mV, 236.4 ns
        - 162.653 mV, 235.9 ns
      * - 5 fC
        - 203.034 mV, 233.7 ns
        - 202.608 mV, 259.3 ns
      * - 6 fC
        - 243.480 mV, 232.9 ns
        - 243.493 mV, 233.8 ns
      * - 7 fC
        - 283.674 mV, 256.7 ns
        - 283.675 mV, 257.2 ns
      * - peak_error_pct
        - 0.3823
        - 0.5824
      * - CPU time
        - 987 s
        - 891 s

   The 3 to 5 fC readings part by 0.2 to 0.43 mV, and at 5 fC FLAG came one phase later. The
   plain runs of the 3 fC charge moved 7 ps later and 9 ps earlier read 122.166 and 122.171 mV
   (FLAG at 238.8 and 239.3 ns, scratch runs), so the plain bench's 121.894 mV was the odd one
   and the held start lies within the scatter there. The 3 fC reading alone therefore
   scatters by 0.28 mV (0.23%) with where the time points fall. FLAG came at the same phase in
   all four runs, so the same sample was frozen and kept a different level. The cause was not
   traced further. The held start saved 96 s of CPU (10%) on the seven runs.

   The 5 fC charge moved 7 ps later and 9 ps earlier, with a plain operating point, read
   203.073 and 203.035 mV with FLAG at 234.4 and 233.8 ns (scratch runs), as the plain bench
   did. The held start alone froze the sample one phase later there. ``signoff sim
   signoff/julpeakchannel.toml channel --corner tt --samples 0`` on commit 0112752, with the
   held start, gave function_ok = 1 in 21.9 minutes on two processes and 2502 s of CPU, but
   its 1 fC case froze the sample one phase later than every plain run (FLAG at 259.0 against
   234.7 ns, VOUT 40.853 against 40.816 mV), so flag_delay_ns read 258.97. In that bench's
   own header and cells, a plain run of the case matched the scratch plain run to the last
   digit, and a held run with the charge 7 ps later again froze the later sample (FLAG at
   259.2 ns, VOUT 40.893 mV). The held start therefore moves decisions between samples that
   the plain runs did not move, and it raised the linearity figure from 0.38% to 0.58% of
   reading, above the 0.5% stretch. On the channel bench it can save at most about 3 CPU-minutes
   (13 operating points of about 17 s, less about 20 s for each of the two sessions), which
   the load of the machine hides. It was taken back.

   Plain runs move such decisions too when only their stop points differ. In ``signoff sim
   signoff/julpeakchannel.toml channel --corner tt --samples 0`` on commit 58d6dca, every run
   plain, the 7 fC ``full`` case raised FLAG at 232.1 ns and read 283.80 mV, while the plain
   linearity run of the same charge above, which halts at FLAG instead of at the charge,
   raised it at 256.7 ns and read 283.674 mV. The held start's flips may therefore lie within
   the scatter of plain runs after all. Commit ca5d8ff can be taken again if that scatter is
   accepted, for about 20 CPU-minutes of CI (three channel corners and eight linearity runs).
5. The linearity bench stops at the first charge without FLAG again and prints 100% of
   reading for it (commit 9920463), and that run ends at the FLAG limit instead of 60 ns
   later. A scratch run of the bench with a 0.3 fC charge put first, under the threshold, ran
   that charge alone, printed ``peak_error_pct = 100.0000`` and took 92 s of CPU for the
   whole bench. A mismatch sample whose channel wakes and never raises FLAG runs its 1 fC
   charge to the limit with the clock running, 2.5 to 4 CPU-minutes by the clocked rate
   above, against 1301 to 1665 s for the seven charges that it ran before.
6. The step limit lifted where the clock is stopped, on the channel bench's 1 fC ``one`` case
   at tt (scratch runs, decks not committed). Lifted from the end of the charge pulse to HIT,
   the run stepped 15 ns at a time through the shaper's rise, gave no PEAK and no FLAG in
   760 ns, and took 233 s. Lifted from the armed start to the charge, and from FLAG to 40 ns
   after it, the run took steps of up to 8 ns before the charge, and PEAK and FLAG came one
   phase later (196.3 and 258.9 ns against 172.3 and 234.7 ns), another cell was frozen and
   VOUT read 0.146 mV (0.36%) higher. It took 136 s against 123 to 149 s for the plain run.
   The limit therefore stays lifted only in the hold, where the clock is stopped and every
   cell frozen.
7. The near-threshold staircase in one run was not tried. Each step after the first would
   need the reset sequence of the step before it, 309 ns of clocked time at tt. At the
   0.37 s of CPU per nanosecond of the clearing stage in the table above, that is about 110 s
   a step, against about 20 s for the operating point of a separate run. The steps stay
   separate runs.
8. When a run decides the channel bench (a failed case), the run under way in the other
   session is ended at once instead of being finished and judged (commit 0112752). A planted
   fault that fails the first lone event no longer waits for the overload run, the longest
   run of the bench, that starts beside it. The channel bench of commit 09207c9, run with the
   cells of ``tests/faults/decision_inverted.patch`` in a scratch copy (not committed), failed
   the 1 fC case (VOUT 39.64 mV against a follower peak of 42.09 mV), ended the overload run
   and took 1.7 minutes and 206 s of CPU. Finished, the overload run would have added 425 to
   468 s (the two ``signoff sim`` runs of the channel bench at tt in this note and the one
   before it on commit 252d899).
9. The RESET interlock's case, ``reset_during_hit``, runs right after the lone events
   instead of ninth, so the planted fault that breaks the interlock stops the bench after
   five runs. The fault phase of the full run took 15.8 minutes on commit 2618aa2 and
   9.3 minutes on commit 3452c87, the rest of CI being the same. No figure of the unpatched
   channel bench moved.

10. The RESET interlock's case starts beside the first lone event (commit 664f42c), so a
    copy with the interlock broken stops the channel bench as soon as that case ends, instead
    of waiting for the overload run. In the ``.ci/run`` of commit a0b620b the ``reset_during_hit`` copy
    failed that case after 434 s and the ``decision_inverted`` copy after 282 s, and the fault
    phase took 10.4 minutes, now set by the ``write_gate_removed`` copy's droop run at ff
    (about 10 minutes). signoff still failed both faults there, because the unpatched channel
    bench at tt had timed out.

11. The linearity bench reads four charges (1, 3, 5 and 7 fC) at ss, ff and the five mismatch
    samples, and seven at tt, and the read-back benches read four levels at tt as at the other
    corners (commit a65aded). That takes 21 of the 56 linearity runs and six read-back events
    of about 6 CPU-minutes each out of CI. The time-outs of the long benches were raised to
    about twice their time on this machine under full load, so that a slower machine does not
    fail a bench that would finish. ``.ci/run`` of that commit ended SIGNOFF OPEN in 95.0
    minutes and 679 CPU-minutes, with no run timed out. The channel bench took 58.9 minutes at
    tt and 56.2 at ss, and the linearity bench 45.2 minutes at tt and 20.8 to 29.9 at ss, ff and
    the samples, up to 11 ngspice processes sharing the 8 cores for the first half hour. The
    read-back, read-back offset and compare benches started between the 49th and 59th minutes,
    when the locked rows' benches let them in, and the last ended at the 84th. The fault reruns
    took 11.6 minutes after that, with five cores idle. Every figure of the benches that did
    not change matches the run of commit 6b7496d. The machine was about as slow as for commit
    a0b620b, with lone channel runs of 435 to 636 s beside ten other processes.

    The four charges read lower than the seven wherever a dropped charge set the figure. At
    sample 1 they read 0.0926% against 0.4993%, because a 2 fC reading 0.32% under the
    seven-charge line tilts it, so the short set is listed in ``signoff/pending``.

The full runs of the current circuits:

.. list-table::
   :header-rows: 1

   * - .ci/run on a clean clone
     - Wall time on 8 cores
     - CPU time
     - Specification rows
     - Faults
   * - commit 2618aa2
     - 63.9 minutes
     - 376 minutes
     - 47.9 minutes
     - 15.8 minutes
   * - commit 3452c87
     - 53.5 minutes
     - 352 minutes
     - 44.1 minutes
     - 9.3 minutes
   * - commit 6b7496d
     - 73.4 minutes
     - 432 minutes
     - not recorded
     - 13.1 minutes
   * - commit a0b620b
     - 110.4 minutes, SIGNOFF FAIL
     - 382 minutes (``time``), 706 minutes (the machine's busy time)
     - 99.7 minutes
     - 10.4 minutes
   * - commit a65aded
     - 95.0 minutes, SIGNOFF OPEN
     - 672 minutes (``time``), 679 minutes (the machine's busy time)
     - 83.2 minutes
     - 11.6 minutes
   * - commit ff578c8, the kit cells extracted, on an AMD EPYC machine beside one other
       ngspice run
     - 95.5 minutes, SIGNOFF OPEN
     - 617 minutes (``time``)
     - 84.8 minutes
     - 10.5 minutes
   * - commit 5792368, the circuits of commit ff578c8, the same machine with nothing beside
     - 63.0 minutes, SIGNOFF OPEN
     - 454 minutes (``time``)
     - 55.0 minutes
     - 7.8 minutes

In the runs of commits 2618aa2 and 3452c87, the channel bench took 29 to 38 minutes at each
corner and the linearity bench 14 to 25 minutes at each corner and sample, all side by side.
The estimate below was made before them and agrees with them.

The run of commit a0b620b ran on a slower machine: the same ``event`` deck (one 4.9 fC event
at tt, run by hand from its ``signoff sim`` folder beside one other run) took 641 s of CPU
there, against 5.7 minutes of one core for ``make event`` at commit 6b7496d. Its circuits and
benches are those of commit 6b7496d but for the order of the channel bench's runs. The channel
bench at tt passed its 45-minute time-out after 8 of 13 runs. The linearity bench passed its
40-minute time-out at tt and at three of the five samples after six of seven charges, at 5 to
6.5 minutes a charge with up to 11 ngspice processes on 8 cores. The read-back bench at tt
started only at the 55th minute, after the locked rows' benches, ran alone on the machine for
its last ten minutes, and passed its 45-minute time-out. On such a machine CI needs about half
of its present CPU time to finish at all.

CPU time of CI
--------------

The estimate below takes the benches of ``signoff/julpeakchannel.toml`` with their corners
and samples, on commit 58d6dca, where every run starts from a plain operating point.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU-minutes
   * - channel
     - tt, ss and ff
     - 40.4 at tt (``signoff sim`` of commit 58d6dca, 2424 s, 21.2 minutes on two
       processes), so about 120 when ss and ff run every case
   * - linearity
     - tt, ss, ff and 5 samples at tt
     - 16.5 at tt in the loaded plain run above, about 11.5 on a quieter machine, so 92 to 132
       when every corner and sample raises FLAG at every charge. A sample that stops at 1 fC
       costs 2.5 to 4
   * - planted faults, each a rerun of the channel bench at tt
     - ``decision_inverted``, ``reset_during_hit``, ``write_gate_removed``
     - 3.4 (measured in attempt 8), about 30 (every run up to ``reset_during_hit`` in the
       bench's order, from the run times above) and 40.4 (not caught), so about 75
   * - readback, compare, trim and the small benches
     - their corners and samples
     - about 60, not measured in this note
   * - total
     -
     - about 345 to 385

This is nearly twice the 200 CPU-minutes that CI may take. On 8 cores it cannot end in less
than about 45 minutes, and on 2 cores it would pass the 120-minute cut. The channel bench at
three corners, the linearity bench at eight, and the fault that is not caught are three
quarters of it. The simulator offers no large cut without moving figures (attempts 2, 4 and
6), so the way down lies in how often the whole channel is run: the channel bench at ss and
ff, the number of linearity samples, and the planted faults, which
``signoff/julpeakchannel.toml`` now judges all three by the channel bench.

The channel bench's time depends strongly on the load of the machine. It took 24 minutes in
a ``signoff sim`` of commit 1d2ee26 beside other long runs and 16.6 minutes in the full
run, where fewer long benches ran beside it. The 30-minute aim stays in ``signoff/pending``
with the figure of the last full run. Reaching it needs readback to start with the first
benches or to take under 15 minutes, and the channel bench to stay near 14 minutes, which
means fewer clocked phases, a cheaper pd_core to simulate, or a decision on the fault that
is known not to be caught at tt.

ngspice takes its step limit again at each resume of a run, and a larger one while the
variable ``nostepsizelimit`` is set (``bench_runtime.rst``). The droop, power and standby
decks use this while the clock is stopped, and the channel runs use it in the hold. Attempt 6
shows that the whole channel's quiet start and its wake need the 0.2 ns limit.
