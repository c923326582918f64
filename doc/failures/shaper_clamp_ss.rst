Shaper clamp at ss
==================

While CLAMP is high, the shaper's two filter nodes (A after the differentiator, B after the
integrator) must be held at VBL, so that the follower returns to its baseline and HIT falls
before the reader's RESET. The control ignores a RESET edge while HIT is high.

In the whole-channel runs at ss (0 C, 1.7 V, high R and C) the follower stood 63 mV above its
baseline 357 ns after PEAK for 4.9 fC and 345 mV after 20 fC, so HIT stayed high and the
clearing RESET edges were ignored. The clamp switches were standard nfet_01v8 devices, W=1
L=0.15, from nodes near 0.9 V to VBL with the body at VSS. With a 1.7 V CLAMP their gate
overdrive is only 0.8 V less a threshold that the body effect and 0 C raise to nearly as much,
so they hardly conducted. An operating point of one such switch with its gate at the supply
and 10 mV across it at 0.9 V, a scratch deck that is not committed, gave 286 kOhm at ss against
14.3 kOhm at tt and 3.6 kOhm at ff.

Each switch is now a native nfet_03v3_nvt device (W=1 and W=0.84, L=0.5), whose threshold
near zero leaves the full overdrive at every corner. The same operating point gave 2.6 kOhm at
tt, 2.8 kOhm at ss and 2.5 kOhm at ff for W=1, and with its gate at VSS and 1.45 V on the
drain the switch passed no more than the simulator's gmin. Each switch has a dummy of half its size on CLAMPB, made by an
inverter in the shaper, which takes back the channel and overlap charge that the switch leaves
on its node when CLAMP falls. The follower's own falling slew (about 5 uA into 0.45 pF) now
sets how soon HIT falls after a large charge.

The shaper's own figures did not move: ``noise`` gives a gain of 40.6 mV/fC and a peaking time
of 138.6 ns at tt and 70 C.

``make recovery CORNER=ss`` places CLAMP 1.5 phases after the follower's peak, where PEAK
latches, and prints the follower's distance from its baseline and how long HIT stays high
after CLAMP rises. The figures before the change come from the same deck run on the circuits
of commit 252d899 in a scratch copy, which is not committed.

==========================================  ========  ========
Figure at ss                                Before    After
==========================================  ========  ========
HIT high after CLAMP rises, 1 fC            96.2 ns   17.7 ns
HIT high after CLAMP rises, 7 fC            251.3 ns  50.0 ns
HIT high after CLAMP rises, 20 fC           265.0 ns  91.6 ns
follower 200 ns after CLAMP rises, 1 fC     11.7 mV   0.15 mV
follower 200 ns after CLAMP rises, 7 fC     148.0 mV  0.99 mV
follower 200 ns after CLAMP rises, 20 fC    375.0 mV  1.76 mV
==========================================  ========  ========

At tt (``make recovery CORNER=tt``) HIT now falls 17.9, 48.7 and 90.9 ns after CLAMP rises for
1, 7 and 20 fC, and at ff (``make recovery CORNER=ff``) 18.6, 48.2 and 89.2 ns. The clearing
RESET of the channel bench comes 250 ns after FLAG, and FLAG comes about 85 ns after PEAK at
ss.

In the event bench at ss, in a scratch copy of its deck that saves HIT and CLAMP and runs on
past FLAG, which is not committed, the 4.9 fC event's follower is 0.13 mV below its baseline
50 ns after CLAMP rises and HIT falls 43 ns after CLAMP rises. With the old switches the
follower was still 91 mV up 200 ns after CLAMP rose, with HIT high.
