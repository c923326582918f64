Hold buffer first cut
=====================

The first hold buffer had its tail mirror in triode (13 uA instead of 20) and only
30 degrees of phase margin around the read-back loop, because the v2i adds gain of its
own to the loop. The input pair then got LVT W=8 L=0.5 with 22 kOhm source degeneration,
9 uA in the tail, 36 uA in the output stage, Cc of 0.3 pF and Rz of 20 kOhm. It gave
62.0 degrees at tt in the full sign-off run, but 59.2 at ff and 8.1 at ss, and VOUT started
each hold from about 0.1 V.

The buffer now follows SHOUT from ENABLE to PEAK and servos VI to VBL from PEAK, with a
pair for each mode and one tail steered between them. Three faults showed up on the way,
each in a scratch deck that is not committed and cannot be re-run from the tree:

- An idle pair whose gate sat above the load node conducted backwards from D1 to X, which
  held VOUT 12 mV short at 7 fC. Each pair now reaches the load through drain switches.
- The read-back load switch and the VI input switch were standard NMOS devices that did
  not conduct at ss, which left VI at a high impedance and the loop at 16 dB too much gain.
  Both are low-threshold devices now.
- With short-L loads the buffer's gain was 39 dB, which set a read-back error of about
  1.6% that changed with the level, and a zero placed for the best margin left a slow tail.
  The loads are now L=2, the output device is a low-threshold PMOS W=40 L=0.5, and the
  compensation was chosen on both margin and step response.

``buffer_loop`` prints the lowest margin of the following loop and the read-back at the
1 fC and 7 fC levels: 70.3 degrees at tt, 73.8 at ss and 60.7 at ff (signoff sim, each
corner). The read-back loop crosses over near 9 MHz at tt, so it settles from a 6% start
error to about 0.1% in 55 ns, which is slower than the plan's 0.05%. A faster loop costs
output-stage current: 50 uA instead of 35 reached the same margins with about half the
settling error, but the channel has no current left for it.

The change of mode at PEAK kicked VOUT by up to 50 mV and set most of the read-back error,
as readback_mode_switch.rst describes.

In the first cut the output sat at ground from ENABLE to PEAK, so the output stage's 35 uA
did not flow while the power bench measured, and its 0.821 mW left them out. The follower
now conducts them from ENABLE.

The channel bench at tt then read the 1 fC event 6% above the follower's peak. Its load mirror
had L=2 against the output device's L=0.5, so in the hold X sat 136 mV above D1, and the read
pair's systematic offset left VI 2.4 mV above VBL. The read-back load then carried 0.24 uA, and
VOUT sat 2.8 mV above the frozen sample at 1, 4.9 and 7 fC alike. The load devices now have the
output device's length and current density (W=5.7 L=0.5). In scratch channel runs at tt, VI sat
0.6 mV above VBL, and VOUT read the frozen sample +0.36 mV, -1.13 mV and -1.96 mV off at 1,
4.9 and 7 fC, a gain error of -0.95% with 0.02 mV left off a straight line. The first stage's
lower gain is what leaves the gain error, which the fitted line takes up. ``buffer_loop``
printed 77.7 degrees at tt, 81.2 at ss and 70.0 at ff (signoff sim, each corner). The scratch
decks are not committed, so those channel figures cannot be re-run from the tree.
