Cascode boosters against the reset-state margin
===============================================

With RST high the CSA loop closes around the detector capacitance and crosses near 185 MHz,
while by hand the PMOS cascode booster crosses near 100 MHz and the folding node sits near
400 MHz. In scratch ``csa_loop`` runs the reset-closed margin fell to about -22 degrees with
the boosters uncompensated. With 0.5 pF on the PMOS booster it came back to 60 degrees, but the residual
at the CSA output rose to 0.38%, because a slow booster lets X follow the output until it
settles, and the unregulated cascode's output resistance changes strongly with the level.

The PMOS booster now gets 1 pF only while RST is high, and OUT gets another 1 pF through a
switch on RST. In operation both switches are open, so the booster stays fast. ``csa_loop``
gave 110.6 degrees with the switch open and 72.7 degrees with it closed at tt, 102.4 and 72.4
at ss, 124.6 and 74.6 at ff. After the awake-power change, which cut the folding current from
about 60 uA to 19 uA and the input devices from 110 uA to 100 uA, the closed loop crosses near
108 MHz at tt, and ``csa_loop`` gives 112.5 and 69.0 degrees at tt, 103.8 and 68.9 at ss, 126.7
and 71.1 at ff.

Widening the reset switch to W=6, with a W=3 dummy, for more margin left about 0.7 fC on IN at
every release, 45 mV at OUT, because the internal inverter turns the larger dummy on later.
With the W=2 switch the release leaves 0.6 mV at OUT at tt, -11 mV at ss and 12 mV at ff, where
the first cut left 9.5 mV. The reset figures come from scratch runs of a 7 fC event followed by
an 80 ns RST pulse, which are not committed, so they cannot be re-run from the tree. They were
taken before the awake-power change. A scratch run of a 7 fC event, CLAMP and an 80 ns RST
pulse at tt and 70 C, also not committed, left OUT 5.3 mV above its rest level at the end of
CLAMP with the old currents and 9.7 mV with the new ones, and SHOUT within 1.4 mV of VBL 20 ns
after CLAMP falls in both.
