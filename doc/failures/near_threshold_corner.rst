Near-threshold steps at ss
==========================

The channel bench runs five small charges across the discriminator's threshold, each with a
RESET edge placed 5 ns after HIT falls, and needs at least one step in which that edge lands
between HIT falling and FLAG. The steps were 0.50 to 0.54 fC in 0.01 fC steps, placed for tt.

In the full run of commit 2618aa2 every case of the channel bench passed at ss, but no step
raised HIT, so the interlock was never exercised and function_ok was 0. The follower's top
was 17.5 to 18.9 mV for 0.50 to 0.54 fC at ss. At tt HIT rose once the follower reached about
20.7 mV (0.51 fC), and at ff at about 22 mV or a little below. VTHR is a fixed voltage, so the threshold's charge
moves with the front end's gain, which is 34.8 mV/fC at ss against 40.4 at tt and 47.0 at ff
(the linearity bench in the same run).

Fix
---

The bench now places the steps once the 1 fC event has run. It takes the follower's level at
PEAK for 1 fC (41.2 mV at tt), scales a staircase of 0.46 to 0.58 fC in 0.03 fC steps by
41.2 mV over that level, and runs that. The spacing was widened from 0.01 fC, because the
discriminator's own threshold moves by 1 to 1.5 mV over the corners, which gain scaling does
not follow.

================================  ============================  =====================
``signoff sim channel``           Steps (fC)                    Steps with the edge
================================  ============================  =====================
ss, commit 2618aa2 (full run)     0.50 to 0.54                  0 of 5
ss, commit a51b6fe                0.58, 0.61, 0.63, 0.65, 0.68  4 of 5
ff, commit 415043c                0.39, 0.42, 0.44, 0.47, 0.49  3 of 5
================================  ============================  =====================

The ss run of a51b6fe spaced the steps 0.02 fC apart. Both runs gave function_ok = 1.
