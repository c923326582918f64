High-value poly resistors
=========================

The first shaper, CSA filters and phase clock used res_xhigh_po. In ngspice that device
loses its temperature coefficient, runs slowly and can find a false operating point.
They now use res_high_po_0p35, about 1 kOhm per um at W=0.35, with the length scaled to
keep each value. res_high_po makes body noise in .noise, so the noise bench no longer
needs a separate estimate for the resistor bodies.
