PEAK latch clocked before the decision
======================================

In a scratch run of one 7 fC event through the whole channel at tt, the comparator judged
the later sample (286.0 mV at the follower) smaller than the earlier one (287.3 mV) when CMP
ended at 185.2 ns, and DEC rose 0.9 ns later. The PEAK flop is clocked by CMP's end through an
inverter and two clock delay buffers, about 1.0 ns, so it took the old DEC, and PEAK came one
phase late, on the next decision. The cell frozen was then a sample 1.4 mV lower. The latch
regenerates for longer the smaller the difference, so the race hit the levels where the top
of the pulse is flat.

The flop's clock now passes six delay buffers, and PEAK comes 2.8 ns after CMP ends at tt. The
same run then froze the 287.3 mV sample. The next write of the frozen cell starts about 12 ns
after CMP ends at ff, so the delay leaves most of that margin. The scratch deck is not
committed, so the figures cannot be re-run from the tree. The channel bench covers the case.
