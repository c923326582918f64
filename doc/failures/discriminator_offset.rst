Discriminator offset larger than the trim range
===============================================

The first discriminator had an offset of 5.0 mV sigma over 16 mismatch samples, against
a trim step of about 3.3 mV. The PMOS loads went to L=1, the cross-coupled pair to half
the diode size and the output mirror was resized, which brought the offset to 2.5 mV
sigma with 20 ns of delay at 1 mV overdrive. The trim unit was widened to 0.12 uA for a
step of 0.08 fC.

Both sigma figures come from scratch mismatch decks of the discriminator alone that are
not committed, so they cannot be re-run from the tree. The ``trim`` bench covers the
same spread today and prints it as ``pretrim_fc`` over 16 samples.
