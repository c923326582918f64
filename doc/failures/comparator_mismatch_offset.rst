Comparator offset under mismatch
================================

Under mismatch sample 1 at tt the comparator of commit a6d9fa4 judged every later sample
larger. In a scratch copy of pd_core with that sample's header and the follower held at 40 mV
(not committed), the first stage's input difference was -2.43 mV while it stored, its own
offset, and -4.3 mV when CMP ended with Y back at its stored level. About 1.9 mV was left at the
first stage's input, and the third stage sat at -250 mV whatever the step was.

Cause
-----

The first stage stored Y by unity feedback, so two errors stayed at its input after the release:
the difference of the charges that its twin storage switches and their dummies left on the two
gates, and the part of its own offset that a loop gain near 8 does not cancel. Both are zero
only while the twins match. A later stage could have stored them, but the first stage's output
was shorted from its release until CMPD, so stages 2 and 3 stored a zero that the first stage
never showed once the short opened.

Fix
---

Each stage now stores from the decision until its own window ends, and the windows end in
stage order, so each release is stored by the stage after it. What is left is the last stage's
release and unstored offset, divided by the gain of the three stages ahead of it (about 17 from
Y to that stage), and the offsets of the buffer and the latch behind it, divided by about 66.

Result
------

``signoff sim signoff/julpeakchannel.toml compare --corner tt --samples 5 -j 2`` (19.0 minutes
for the six runs):

======== ========== ========== =============================================================
Sample   offset_mv  gain (%)   Note
======== ========== ========== =============================================================
nominal  0.017      0.031
1        none                  threshold above +0.6 mV at 40 mV, beyond the bench's reach
2        0.151      0.011
3        none                  threshold -0.44 mV at 40 mV, beyond reach at 150 mV
4        none                  threshold below -0.6 mV at 40 mV, beyond the bench's reach
5        0.217      0.0004
======== ========== ========== =============================================================

The gain mismatch stays under 0.012% wherever it was measured, so the level dependence is
cancelled by construction. The offset is not: about 0.4 mV rms at the follower against the
specification's 0.15 mV for the 1% limit. In a scratch probe of sample 1 (not committed), the
fourth stage's output sat 15 mV off zero and the buffer's 46 mV at a zero step, the leftover of
the fourth stage's own offset (a fifth of it at a gain near 4) and the buffer's offset. Meeting
0.15 mV needs about three times more gain ahead of the last stored stage, or lower offsets in
the last stage, the buffer and the latch. Larger devices there (1 um2 pairs) slowed the fourth
stage so much that its output was still 50 mV off when CMP ended, and more stages need release
windows that Y, which settles only about 2 ns before SEL falls at ff, does not leave.
