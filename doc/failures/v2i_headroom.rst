Write switch out of triode at the top of the range
==================================================

A DC sweep of the v2i into one written cell showed VI rising to the rail above 1.05 V
at the follower. The first cut carried 80 uA at the top of the range, and the W=2 write
switch, with its source near 0.85 V, left triode. The transconductor now has L=2 and
7.3 kOhm of degeneration (11 to 28 uA over the range), and the write and read switches
are W=4. VI stays below 0.85 V over 0.85 to 1.25 V at tt.
