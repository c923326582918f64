CSA gain that moved with the output
===================================

``csa_residual`` on the first front end printed a worst residual of 0.945% of reading at tt
and 0.742% at ff, both at 1 fC, and found no operating point at ss. Most of it was already
at the CSA output. The amplifier's open-loop gain was about 1400 at rest and fell as OUT
rose, because the folding node X sat at 1.49 V and left the input-branch sources 0.31 V
against a 0.21 V saturation voltage, the L=0.25 PMOS cascode had a gm/gds of 37, and the
input devices' drains loaded X directly. With an ideal 5 GOhm in place of the MOS feedback
the old amplifier still gave 1.15% at the follower, and with ideal boosters on both
cascodes the CSA output dropped to 0.05%. The feedback's gate line moved 2.3 mV per fC, and
its replica (L=0.5) and stack (L=20) differ six-fold in current density, so the feedback
current was set by threshold differences rather than by the sizes. The ss failure came from
the W=0.42 L=20 devices.

Both cascodes are now regulated by one-transistor boosters, the input devices have their
own cascode, and X is held at VDDA less one PMOS Vsg plus one NMOS Vgs (0.34 to 0.44 V
below VDDA over the corners). A DC sweep of ``csa_core`` gives an open-loop gain of 1.8e5
at rest and 1.3e5 at 1.1 V at tt, 1.1e5 and 0.8e5 at ff, 1.9e5 and 1.1e5 at ss. The feedback stack and its
replica use only devices of L=8 or longer, where the current density depends on neither L
nor W. The stack's own channel capacitance makes it a slow RC line, so after a 3 fC step the
current it delivers to IN stays within 1 pA of its rest value for 20 us, and VGF moves
0.1 mV per fC. The stack measures 1.45 GOhm at tt and 1.9 GOhm at ff and 70 C. Note that
ngspice puts 1 pS across every junction, so each junction near 0.65 V leaks about 0.65 pA,
and the stack carries these leaks at rest with OUT 8 to 12 mV above IN.

After 1 fC, IN now sags 0.45 mV at 5 ns and 26 uV at 300 ns (72 uV before). The remaining
sag is the shaper's input current through the input devices' transconductance, which is
linear. IBF moves 2 uV per fC (28 uV before). The CSA output 100 ns after the charge is
within 0.023% of a line at tt, 0.046% at ff and 0.017% at ss. These figures come from
scratch decks of the front end that are not committed, so they cannot be re-run from the
tree. ``csa_residual`` then printed 0.0045% at tt, 0.0067% at ff and 0.030% at ss at the
follower.

The open-loop gains, the stack's resistance and the CSA output figures above were taken with
165 uA in the input-branch sources and 60 uA in the folding sinks. The awake-power change (see
``awake_power``) left about 120 uA and 19 uA. A scratch AC run of ``csa_core`` with OUT held at
its rest level by a slow servo, which is not committed, gives an open-loop gain of 1.4e5 before
and 2.1e5 after the change at tt. The other figures above were not measured again.
``csa_residual`` now prints 0.0089% at tt, 0.0359% at ff and 0.0277% at ss. At ff the
follower's peak per fC falls by 0.06% more from 1 to 7 fC than before, which puts the 1 fC
point 0.036% below the fitted line. Scratch variants that kept 113 uA in the input devices
with a 27 uA fold, or 122 uA with a 19 uA fold, gave 0.028% at ff, so neither current alone
removes it. It stays inside the 0.05% share of the CSA and the shaper.

At ff and 70 C with a 1.7 V supply, a crossing outside the sign-off corners, the follower's
residual reached 0.14% in a scratch run before the awake-power change. There the output swings
to 1.1 V at 7 fC and leaves the PMOS cascode 0.22 V, near its saturation voltage, and raising X
only moves the same shortage onto the input-branch sources at ff and 1.9 V.
