Tick and phase rings that power up empty
========================================

After the previous fix the oscillator ran, but no tick ever appeared. The rings were
plain shift registers loaded only by CLR, and CLR is asserted only while ENABLE and
SEQUENCE are both low. When the channel powers up with ENABLE high, the rings keep
whatever state the operating point gave them, which was all zeros.

Tick A and phase 1 are now loaded with the NOR of the first two stages, so an empty or
doubled ring recovers within three clocks. Found in the same pd_core run.

The pd_core run that showed this was a scratch deck that is not committed, so it cannot
be re-run from the tree. ``clock_start`` now covers the start from ENABLE.
