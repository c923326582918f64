Race case RESET before HIT
==========================

The channel bench's race case is meant to raise RESET 2 ns after HIT. Its edge was placed
at a fixed 19.5 ns after the charge, from a HIT delay once measured at tt. In the
``signoff sim`` run of the channel bench at tt on the circuits of this tree, HIT rose
24.5 ns after the 4.9 fC charge, so the edge came 3.5 ns before HIT. It was accepted, the
event was dropped, and the case passed without testing the interlock at all.

The race edge is now placed 2 ns after the HIT rise that the typical case measures in the
same bench run, at the same corner, from the same charge and start. The race case runs in
a second ngspice process after the first one ends, and it fails unless its edge comes
within 0.5 ns of 2 ns after HIT in its own run.
