Write switch and mirror out of their regions at the top of the range
====================================================================

A DC sweep of the v2i into one written cell showed VI rising to the rail above 1.05 V
at the follower. The first cut carried 80 uA at the top of the range, and the W=2 write
switch, with its source near 0.85 V, left triode. The transconductor then got L=2 and
7.3 kOhm of degeneration.

Cascoding the output exposed the rest of the headroom. The kit's standard PMOS needs about
1.27 V of gate drive at 20 uA (W=8, L=1), so the mirror diode pulled the input drain below
0.5 V at ss and 1.7 V, and a cascode under the mirror left it 0.07 V of drain voltage. The
mirror is now low-threshold PMOS (about 0.76 V at 20 uA), and the output cascode is a
standard PMOS with its gate at VSS, which needs no bias line and leaves the mirror 0.2 V
or more above its saturation voltage at every corner. At ss and 0 C the standard NMOS
write switch, with its source near 0.85 V, barely conducted and held the cell at 15.7 uA
against the 28 uA asked for, so the switches on the cell's outer terminal, the v2i input
switches and the read-back load switch are low-threshold devices too.

The v2i output moves 0.016% for 0.3 V on VI at the baseline current and 0.05% at the top
of the range at tt, 0.02% and 0.07% at ss. At the top of the range VI is written within
0.03 V of its read level, so the larger figure there costs little. These figures come from
scratch DC decks of the v2i alone that are not committed, so they cannot be re-run from
the tree. ``readback`` covers the v2i as it is now.
