Runtimes of the small benches
=============================

The small benches spent much of their time on simulated time that measured nothing, or on a
time step finer than their figures need. The whole-channel decks held the 0.2 ns step limit
through idle stretches and through the 5 us hold, in which the phase clock is stopped, and
clock_start ran with a 20 ps step.

ngspice can change the step limit within one run. When the tran line gives no maximum step,
the limit is taken again at every resume: the time step (0.2 ns) normally, and a fiftieth of
the run when the variable ``nostepsizelimit`` is set. The generated decks therefore run in
stages, each ended by a ``stop when`` condition and followed by ``set`` or ``unset
nostepsizelimit`` and ``resume``. The limit is lifted only while the clock is stopped: from
20 ns after the first reset sequence has ended to 20 ns before the charge, and through the
hold. In a scratch run of an RC circuit no step exceeded 0.2 ns before the resume, 436 steps
exceeded it afterwards, and after an ``unset`` and a second resume only the first step did
(1 ns).

Changes
-------

=============== =======================================================================
Bench           Change
=============== =======================================================================
clock_start     step limit 50 ps instead of 20 ps
blanking        the run ends when PEAK latches in the second event, at 1360 ns at the
                latest instead of 1450 ns, because a later PEAK fails the 120 ns judgement
droop           larger steps between the reset sequence and the charge and through the
                hold, end 10 ns after the late read instead of at 6100 ns
power           larger steps between the reset sequence and the charge, end 10 ns after
                PEAK instead of at 900 ns
standby         larger steps from 20 ns after the reset sequence
compare         none
=============== =======================================================================

Every deck keeps its start. The decks with a staged run use a time step of 0.2 ns instead of
0.5 ns, which is the same 0.2 ns limit while the clock runs.

compare has nothing to cut. Its windows, settling times and tail are the measurement, the
clock runs through the whole run, and the time goes into the relative tolerance of 1e-4.

Figures and runtimes
--------------------

Every run is ``signoff sim signoff/julpeakchannel.toml BENCH --corner CORNER`` with
``--out`` in a scratch folder, before the change on the committed tree and after it on a copy
of the committed tree with the changed decks, so that circuit edits in progress do not enter.
The runtimes are wall-clock times of one ngspice process, with one other run of this work and
two to six ngspice runs of other work on the 8 cores. Runs of the same deck at different times
differed by up to 40%, so only large changes are meaningful.

=============== ====== =========================== ============ ============
Bench           Corner Figure                      Before       After
=============== ====== =========================== ============ ============
clock_start     tt     started                     1            1
clock_start     tt     ts_ns                       24.699       24.736
clock_start     tt     nonoverlap_ns               8.160        8.154
clock_start     tt     first_n1_ns                 11.128       11.153
clock_start     tt     pd_core_awake_ua            145.26       145.45
clock_start     tt     pd_core_idle_ua             0.0722       0.0695
clock_start     ss     started                     1            1
clock_start     ss     ts_ns                       33.147       33.148
clock_start     ss     nonoverlap_ns               10.949       10.932
clock_start     ss     first_n1_ns                 15.126       15.155
clock_start     ss     pd_core_awake_ua            105.43       105.17
clock_start     ss     pd_core_idle_ua             0.0666       0.0661
blanking        tt     blank_ok                    1            1
blanking        tt     old_cells_mv_first          13.866       13.866
blanking        tt     old_cells_mv_second         -35.090      -35.090
blanking        tt     peak_after_max_ns_first     40.684       40.684
blanking        tt     peak_after_max_ns_second    40.696       40.696
droop           ff     droop_pct_fs                0.018097     0.018103
droop           ff     held_mv                     331.55       331.43
power           tt     awake_mw                    0.7994       0.7969
standby         ff     event_blocks_ua             0.29721      0.29638
=============== ====== =========================== ============ ============

=============== ====== ============ ============
Bench           Corner Before (s)   After (s)
=============== ====== ============ ============
clock_start     tt     205          127
clock_start     ss     234          113
blanking        tt     400          234
droop           ff     557          189
power           tt     208          161
standby         ff     228          159
=============== ====== ============ ============

The blanking pair is mostly load. Run side by side with ngspice alone, the two decks took
352 s and 350 s, because the stretch after the second PEAK has no clock and costs little.

Scatter of the figures
----------------------

Most figures move with any change of the step pattern, even when nothing else changes. These
runs are of the committed decks with one change each:

- power with a time step of 0.2 ns instead of 0.5 ns, at the same 0.2 ns limit, latched PEAK
  one phase earlier and gave 0.7992 mW over three phases instead of 0.7994 mW over four. The
  changed deck also latches after three phases.
- standby with a 0.1 ns limit gave 0.29873 uA. The VDDE current changes sign from one time
  point to the next (68 uA either way at 500 ns with 0.1 ns steps), which is trapezoidal
  ringing of the supply's capacitive current after the sequence, and the figure is what is
  left of it in the average. Over 2 to 5 us the average is 0.298 uA. The waveforms come from
  scratch copies run with ngspice alone.
- clock_start at tt, run with ngspice alone, moved by 0.01% in its timing and by 1.5% in its
  idle current between steps of 20 ps and 25 ps.

droop's VOUT and baseline move by a few tenths of a millivolt between the two runs (baseline
0.89964 V before, 0.90011 V after), which is the accuracy of the default tolerance on those
nodes. The droop itself is the same 60 uV in both.

Trials that were not kept
-------------------------

An armed start for droop and power, as the channel bench uses, made them faster still: droop
took 62 s (0.018103%, held 331.44 mV) and power 67 s (0.7979 mW over three phases). With a
hold buffer that was being changed in the working tree at the time, the armed droop latched
PEAK one phase earlier than the RESET start (FLAG at 632.0 ns instead of 650.7 ns) and held
325.59 mV instead of 331.46 mV, so the armed start was not kept.

Moving the second RESET of blanking 100 ns earlier moved old_cells_mv_second from -35.1 to
-23.4 mV. When SEQUENCE falls, the next cell gets a write pulse of about 1.1 ns (N1 from 328.0
to 329.3 ns, and N2 from 1068.4 to 1069.5 ns, in blanking at tt). The pulse moves that cell's
gate by up to 30 mV, and the value that it leaves depends on where the time points fall. Cell
2 kept 0.7834 V in one scratch run and 0.7735 V in the shifted one, although their clocks
agree within 0.3 ns. The old-cell figures of blanking carry that error until the pulse is
removed from the design.

For clock_start at tt, with ngspice alone, a 0.1 ns step moved the non-overlap by 1.3% and the
awake current by 0.8%, and a 0.2 ns step by 1.5% and 2.4%. A 0.2 ns limit with trtol 1 took
193 s and moved ts_ns by 0.4%, and lifting the limit after ENABLE falls saved no time and
moved the idle current by 7.5%.
