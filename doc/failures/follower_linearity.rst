Follower bent at the top of its range
=====================================

The first follower was a five-transistor amplifier whose PMOS mirror diode sits about 1.0 V
below VDDA, so the input device's drain stays near 0.8 V while its source rises with the
pulse. In scratch DC sweeps its offset moved from -1.7 mV at 0.9 V to -3.6 mV at 1.25 V at
tt, 0.43 mV away from a line, and at ss and 1.7 V the input device left saturation and the
offset reached -21 mV at 1.25 V. Over 1 to 7 fC the follower added about 0.15% of reading to
the residual at tt.

The follower is now a folded cascode. PMOS cascodes hold both pair drains, so the two input
devices see the same drain voltage at every level, and the NMOS mirror is cascoded from VBL.
Its DC transfer stays within 6 uV of a line over 0.9 to 1.25 V at tt and 23 uV at ss.

The pair's gate capacitance then became the error. B is the integrator's high-impedance
node, and the gate-to-body capacitance of a standard W=10 L=1 pair fell from 17.8 fF at
0.9 V to 16.3 fF at 1.2 V as its source rose, which bent the peak by 0.21% of reading at
1 fC with a 30 fF integrator. A pair tied to its source in a deep n-well gave 0.016%, but the
kit's p-well diode (``diode_pw2dn``), with its series resistance, made ngspice's
trapezoidal integration ring at the tail node, so that choice was dropped. The pair is now
low-threshold, whose gate capacitance changes less for its size (25.1 fF to 23.2 fF at
W=14 L=1.4), and XCI is 250 fF, so the change is under 1% of the node. Small folded
devices gave an offset of 4.1 mV sigma over 30 seeded samples against 2.3 mV for the first
follower, so the pair, fold sources and mirror were sized up to 2.5 mV.

The follower's output noise is about kT/C at its output, so XCL holds it at 400 fF, and the
pair's 5 uA tail keeps the lag near 7 ns at that load. All these figures come from scratch
decks that are not committed, so they cannot be re-run from the tree. ``csa_residual`` and
``noise`` cover the follower as it is now.

When the shaper's reference line was halved to 2.5 uA, the tail became two repeated units of
the shaper's own diode and the fold-source diode is fed by one unit. Each fold source now
carries about 7 uA instead of 6.2 uA and leaves 4.5 uA for the fold. The figures above were
taken before that change and were not measured again.
