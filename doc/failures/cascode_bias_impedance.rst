Cascode bias line too soft for the cell changes
===============================================

The first cascode bias took the comparator's 5 uA bias line through 60 kOhm above its
diode, a line that stays on between events and draws no VDDE current. In a scratch
read-back deck the line swung by up to 150 mV with 2 pF on it and recovered over 180 ns. The
cascode's gate charge changes with the cell's current and far more when a cell
collapses and recovers, and every memory drain follows the line, so a cell written while
the line was displaced read back up to 0.4 mV away from an identical cell. With 4 pF and
the keep switch in every cell, the line still rose 5 mV at each wake and settled over
350 ns.

The line is now a replica branch in the v2i, enabled with it: 6 uA through a copy of the
cell cascode and a wide low-threshold diode, whose level sets the memory drains near
0.45 V at every corner. Its impedance is near 10 kOhm on 0.2 pF of cascode gates, so a
cell change has settled within a few nanoseconds, and it wakes within about 20 ns, during
the blanked first cycle. In the scratch deck it then stayed within 0.2 mV between each
frozen cell's write and its read. The deck is not committed, so the figures cannot be
re-run from the tree.
