High-value poly resistors
=========================

The first shaper, CSA filters, phase clock and hold buffer used res_xhigh_po. In ngspice
that device loses its temperature coefficient, runs slowly and can find a false
operating point. It did so in the first whole-channel runs: the hold buffer's tail node
started at -1 V, the buffer never turned on, and VOUT stayed at ground in hold. Every
poly resistor is now res_high_po_0p35, about 1 kOhm per um at W=0.35, with its length
scaled to keep its value. res_high_po makes body noise in .noise, so the noise bench no
longer needs a separate estimate for the resistor bodies.

The runs that showed the false operating point used the first netlists, which are not
in the tree, so they cannot be repeated.
