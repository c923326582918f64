Memory switch glitch at the tick step
=====================================

In a pd_core scratch run at tt, the memory switch closed again for about 0.2 ns at the start
of tick A and moved Y by about 1 mV, after Y had begun to settle. The memory's sample signal
was TC and the tick clock, and the clock rose before TC fell. The scratch deck is not
committed, so the figure cannot be re-run from the tree.

TC is now latched in the gap, as TA is for SEL, and the sample is TC and not its latched copy.
