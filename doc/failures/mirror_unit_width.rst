Mirror ratios set by width
==========================

The first attempt to halve the front-end reference lines made the bias block's PMOS diode and
its four front-end outputs W=2 L=4, while the IREF diode and the event-powered outputs stayed
W=4 L=4. The front-end lines came out at 2.28 uA instead of 2.5 uA, and IB_PD and IB_HB at
4.09 uA instead of 5 uA. In the CSA, a W=1 L=1 source diode at 2.5 uA in place of the W=2 L=1
diode at 5 uA set the input-branch sources to 80 uA instead of 120 uA, which moved the follower
gain to 38.9 mV/fC and the peaking time to 154 ns. At these widths the kit's threshold depends
on W, so a W=4 device does not carry twice the current of a W=2 device at the same gate voltage.

Every ratio that must hold is now built from repeated instances of one geometry. The bias block
uses only W=2 L=4 units, two for IREF and two for each event-powered line. The CSA's source
diode keeps W=2 L=1 at 5 uA, fed by two W=2 L=2 units of its own diode. The shaper's tail and
the discriminator's tail are two and three units of their block's diode. The DC feedback's
reference string of five W=4 L=2 devices carried 0.91 uA instead of 0.84 uA from the new W=2
diode, which raised the replica current from 13.2 nA to 14.0 nA. The string is now five W=2 L=2
units into a diode of five W=4 L=8 units, and the replica carries 13.1 nA. At tt and 27 C the
front-end lines measure 2.46 uA, and IB_PD and IB_HB 4.92 uA as before the change. These
figures come from scratch operating points of the front end that are not committed. ``power``,
``noise`` and ``trim`` cover the blocks as they are now.
