Tick and phase rings that power up empty
========================================

After the previous fix the oscillator ran, but no tick ever appeared. The rings were
plain shift registers loaded only by CLR, and CLR is asserted only while ENABLE and
SEQUENCE are both low. When the channel powers up with ENABLE high, the rings keep
whatever state the operating point gave them, which was all zeros.

Tick A and phase 1 are now loaded with the NOR of the first two stages, so an empty or
doubled ring recovers within three clocks. Found in the same pd_core run.
