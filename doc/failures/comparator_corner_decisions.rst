Comparator decisions at ss and ff
=================================

The comparator of commit a6d9fa4 found no single threshold at ff. In ``signoff sim
signoff/julpeakchannel.toml compare --corner ff`` on that commit, the window at 40 mV gave 13
compares with 7 flips, the window at 150 mV 12 compares with 2 flips and the first and last
decision both "later smaller", and only the window at 290 mV gave a threshold (0.097 mV). The
run took 10.9 minutes.

Cause
-----

A scratch copy of pd_core at ff, 1.9 V and 70 C, with the follower held at 40 mV and stepped by
chosen amounts between writes (not committed), showed three faults:

- The gain stages were far too slow. Each pair carried about 1 uA a side with 13 uS into
  about 10 fF, and its cross-coupled load left a net conductance near 2 uS, so a stage
  integrated rather than settled. In the 3.8 ns between the end of the output short and the end
  of CMP, the third stage reached only 0.1 to 0.9 mV for a Y difference of about 0.05 mV.
- Y had not settled when the stages started. The next cell's write starts at tick B and moves
  the cells' cascode line VC by about 11 mV, and Y was still 0.12 mV from its final level when
  the stages were released 3.5 ns after SEL fell, and 0.04 mV from it after 7 ns. With stages
  that weight the whole window, the decision followed that tail and not the step.
- The stages' start and PEAK's clock came from chains of six clock delay buffers, which gave
  1.8 ns at ff against Ts of 18.8 ns, so nothing in the window scaled with the clock.

The latch itself decided with the sign of its input down to 0.08 mV in the same run, so the
"13 mV against the latch" of the channel run was the slow chain, whose output at the end of
CMP was still ramping.

Fix
---

The comparator was rebuilt around the clock's own timers:

- Four NMOS-input stages at 5 uA each, with a gain near 4 and about 0.3 ns of settling at ff,
  a plain buffer stage, and a latch whose outputs are equalized with its tail held, so its reset
  does not kick the stages.
- The compare window runs from the end of SEL to the middle of tick C, about 10 ns at ff, so Y
  has settled from the cell change and the write start before the stages are read.
- Two timers of the body timer's resistor and capacitor kinds, at a half and three quarters
  of its resistance, mark the points inside each tick. The stages store their offsets from the
  middle of tick C and let go at tick A, the middle and three quarters of tick A, and the end of
  SEL.
- PEAK is set by the latch's own decision, so it needs no clock of its own.
- The current memory is gone. Y carries the cell current in one diode, the first stage stores Y
  with the earlier cell on it, and only an equal later current brings Y back to that level.

In ``signoff sim`` of the compare bench on the new circuits, the thresholds are found at every
corner:

====== ========== ============= ================= ======================================
Corner offset_mv  gain (%)      Runtime           Run
====== ========== ============= ================= ======================================
tt     0.017      0.031         6.2 min           ``--samples 5``, nominal row
ff     0.067      0.0004        6.9 min           ``--corner ff``
ss     none                     6.7 min           ``--corner ss``, see compare_ss_level.rst
====== ========== ============= ================= ======================================

In the whole channel at ff, 1.9 V and 70 C, one 4.9 fC event (a scratch copy of the event
deck with the cell phases saved, not committed) sampled 230.61, 232.44, 230.50 and 228.89 mV
above the baseline. PEAK latched in the middle of tick C of phase 1, 8.8 ns after the write of cell 1 opened,
froze cell 2 at 232.44 mV, the top sample, and cut the write of cell 1 0.4 ns later, about 10 ns
before cell 2 would have been written again. The same event on commit a6d9fa4 froze 230.29 mV
with 232.19 mV on the next cell.

Cost
----

pd_core draws 158.0 uA awake at tt in ``signoff sim ... clock_start --corner tt`` (145.5 uA
before), almost all of it the four stages' 20 uA. ``signoff sim ... power --corner tt`` gives
0.818 mW (VDDA 197.5 uA, VDDE 252.5 uA, VDDD 4.5 uA) against 0.797 mW before, inside the
specification's 0.85 mW. With four stages at 3.75 uA the scratch probe at ff still read a
threshold about 0.1 mV off, so the current was not cut further.
