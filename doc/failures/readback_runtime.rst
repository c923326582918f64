Read-back bench run time
========================

The ``readback`` bench freezes each cell with pd_core's own comparator, so every event runs
the clock from ENABLE until PEAK. The clock starts every event at N1, and the compare in
phase k freezes cell k-2, so PEAK can come no earlier than phase 3, 4 and 5 for cells 1, 2
and 3. The bench already stops there, with PEAK 71.5, 96.2 and 120.8 ns after ENABLE at tt.
Fewer clocked phases per event are therefore not available without a change to pd_core.

Two runs at tt (``signoff sim signoff/julpeakchannel.toml readback --corner tt``) took
31 min 5 s with two to six other ngspice processes on the machine and 29 min 5 s with one or
two. Both printed the figures of the CI run (error_pct 0.0619, spread_mv 0.040), which took
28.6 min beside seven other benches.

Where the time goes
-------------------

A scratch deck of six events at reltol 1e-4 gave the time points below, taken from its
time vector. The points of the whole bench are scaled from it.

======================================  ==============  ============  ===============
Part of the event                       Whole bench     Points/ns     Points, bench
======================================  ==============  ============  ===============
Clock running, ENABLE to PEAK           2.88 us         28            81,000
Hold, PEAK to the read                  1.95 us         6             12,000
ENABLE low between events               0.54 us         9             5,000
Start, SEQUENCE and the wait            0.13 us         22            3,000
======================================  ==============  ============  ===============

While the clock runs, the time step falls to about 20 ps for 1 to 2 ns after every group of
edges, and a quarter of the attempted steps are rejected. The holds run at the 0.2 ns step
limit. At least 80% of the run is the clocked part, which the bench cannot shorten, so the
floor at reltol 1e-4 is about 23 min on this machine. The target of 12 min cannot be reached
at this tolerance.

What was tried
--------------

None of the following is in the bench:

- The read cannot move earlier, because VOUT still rises 70 to 90 uV between 65 and 150 ns
  after PEAK (see the note on the first hold).
- A shorter time with ENABLE low saves at most 5% and moves the later readings, because
  the hold buffer's read pair recovers from the last hold during that time.
- A shorter start saves at most 3%.
- Every saved vector is used by the measurements.
- A looser time-step control was run on a scratch deck of six events (41 and 287 mV, each
  cell once), with the results below. Wall times were taken with two to five other
  ngspice processes running.

========================  ========  ==============  ===========================  ===========================
Setting                   Wall      Accepted steps  VOUT at 41 mV, cells 1-3     VOUT at 287 mV, cells 1-3
========================  ========  ==============  ===========================  ===========================
reltol 1e-4 (the bench)   380 s     22,146          41.036, 41.022, 41.027 mV    285.172, 285.164, 285.176 mV
reltol 1e-4, trtol 14     225 s     16,367          41.080, 40.965, 40.958 mV    285.189, 285.216, 285.108 mV
reltol 1e-4, trtol 28     201 s     11,601          41.178, 40.966, 41.081 mV    285.050, 284.974, 285.199 mV
========================  ========  ==============  ===========================  ===========================

With trtol 14 the cells of one level read back up to 0.12 mV apart, and with trtol 28 up to
0.23 mV, near the 0.3 mV of reltol 1e-3, so the time step cannot be loosened either. The
scratch decks are not committed, so their figures cannot be re-run from the tree.
