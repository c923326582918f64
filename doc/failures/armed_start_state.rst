Start state of the whole-channel runs
=====================================

The channel and linearity benches start each run armed from an operating point, with the
control's ``reset_sequence``, ``start`` and ``enable`` flops set by ``.ic``. Under mismatch
samples 1 and 2 a 1 fC pulse gave no PEAK in 500 ns. The design review records that sample 1
started through a RESET latched PEAK 196 ns after the charge, so the start was suspected.

Comparison of the two starts
----------------------------

Commit a6d9fa4 was run in a scratch script (not committed) at tt with the header of mismatch
sample 1 that ``signoff sim signoff/julpeakchannel.toml linearity --corner tt --samples 2``
writes. One run started armed with the 1 fC charge at 20 ns, the other started from the same
operating point, took a RESET at 20 ns and the charge at 420 ns. Neither latched PEAK. In both,
the comparator said "not smaller" at every decision after the blanking, although each sample
from 172 ns after the charge on was 0.6 to 1.1 mV (1.5 to 2.7% of reading) below the one before.
The follower's samples of the two runs agree within 0.2 mV, and their decisions fell on the same
phases. The missing PEAK is the comparator's offset under mismatch, not the start.

The two starts differ only in nodes that float while the channel is idle:

=============================== ================== ==================
Node at the charge              armed start        after a RESET
=============================== ================== ==================
cell gates G1 to G3             0.016 to 0.030 V   0.745 to 0.773 V
cell cascode gate line VC       0.329 V            0.737 V
comparator memory gate          0.017 V            0.799 V
comparator stage 1 inputs       0.000 V            0.640 and -0.194 V
VOUT                            0.900 V            0.928 V
CSA output                      0.644 V            0.655 V
=============================== ================== ==================

Every flop of the control and pd_core is either set by the armed ``.ic`` or held by its own
clear while the channel is idle. The one bistable that nothing clears is the comparator's
decision latch (OA and OB), which the operating point may leave at its balance point. An
operating point of the idle channel is the state after a long idle, in which the floating
nodes have leaked to where the operating point puts them.

Fix
---

The armed start now also sets the decision latch to "not smaller" (OA high, OB low), so every
flop and latch of the channel starts set. A RESET start was not taken, because the sequence is
12 phases of running clock and cost about 140 s more per run in the comparison above (114 s
armed, 254 s through a RESET).

The linearity bench no longer stops at a charge without FLAG. It runs every charge, prints
``charges_without_flag``, and counts a charge without FLAG within 450 ns as a reading lost in
full, 100% of reading, so it gives a figure at every sample. A first version read VOUT 50 ns
after the FLAG limit instead. Under mismatch sample 3 of ``signoff sim
signoff/julpeakchannel.toml linearity --corner tt --samples 5`` at commit d23ba8a no charge gave
FLAG, and those readings, taken from the follower's tail, lay within 0.029% of a line, so that
version would have passed a channel that announced nothing.
