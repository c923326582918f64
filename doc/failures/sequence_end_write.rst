Write pulse at the end of the reset sequence
============================================

The reset sequence ends on its twelfth counted STROBE. STROBE is tick B of a phase, and tick B
is where that phase's write opens, so SEQUENCE fell about 1 ns after the write had begun. RUN
fell with it, the ring was cleared, and the transconductor went to sleep. The next cell got a
write of about 1.1 ns that moved its gate by up to 30 mV, by an amount that depended on where
the time points fell.

In ``signoff sim signoff/julpeakchannel.toml blanking --corner tt`` on commit a6d9fa4, N2 was
high from 1068.4 to 1069.5 ns after the second sequence. Cell 2 ended at 0.78495 V and
``old_cells_mv_second`` read -35.090 mV, although the ramp had written cell 2 about 9 mV above
cell 3.

Fix
---

pd_core now holds the sequence until the write that is open when it ends has finished.
``SEQUENCE_HELD`` is set by the control's SEQUENCE and held while any of N1 to N3 is high, so
the clock runs to the start of the next tick A. The transconductor stays awake on ``SEQUENCE``,
which falls three delay cells after ``SEQUENCE_HELD``. CLR rises one delay cell after the clock
has stopped and clears the ring for two more before an ENABLE that came in the meantime may
start the clock again, so an event that triggers during the hold still starts with N1.

The same run at commit 26feabd, with the cell gates saved in a scratch copy of its deck (not
committed), shows the last write of the second sequence as a whole phase, N1 from 1051.8 to
1068.1 ns. Cell 1 and cell 3, both written from the 0.9 V follower, end 3 uV apart (0.749868 V
and 0.749865 V at 1095 ns), and cell 2 keeps its ramp level (0.758676 V).

==================== ============== ==============
Figure at tt         a6d9fa4        26feabd
==================== ============== ==============
old_cells_mv_first   13.866         13.052
old_cells_mv_second  -35.090        -8.811
peak_after_max_first 40.684 ns      41.086 ns
peak_after_max_sec.  40.696 ns      40.703 ns
blank_ok             1              1
==================== ============== ==============

All three gates step down by about 9.8 mV together when the transconductor and the cells' keep
loads go to sleep at the end of every sequence (1070 to 1075 ns in that run). The step is common
to the cells and leaves their differences alone.

The last write of a sequence takes the follower just after CLAMP has been released, which the
control does when SEQUENCE falls. In the event deck at tt (scratch copy with the gates saved,
not committed) the follower was 3 mV above its baseline 5 ns after the release and 0.8 mV above
at the end of that write, and cell 3 kept 0.6 mV more on its gate than the other two. That cell
is an old cell at the next event, which the blanking covers.
