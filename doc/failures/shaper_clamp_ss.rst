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
drain the switch passed no more than the simulator's gmin. Each switch has a dummy of half its
size on CLAMPB, made by an inverter in the shaper, which takes back the channel and overlap
charge that the switch leaves on its node when CLAMP falls.

With A and B clamped, the follower's own falling slew (about 5 uA into 0.45 pF) still kept HIT
high for 90 ns after CLAMP rose on a 20 fC overload. In the channel bench at ss on commit
c917608 PEAK latched 382 ns after that charge, and HIT fell only 80 ns later, after the 3 ns
RESET edge at 470 ns, which was ignored. A third native switch of the same size, XMCS with its
own half-size dummy, now pulls the follower's output to VBL as well. It is off between events,
and while CLAMP is high the follower's input sits at VBL too, so the follower carries no current
against it.

The shaper's own figures did not move: ``noise`` gives a gain of 40.6 mV/fC and a peaking time
of 138.6 ns at tt and 70 C, and 174.1 electrons (171.2 at ss). With all three switches
``csa_loop`` gives 82.3, 80.8 and 78.9 degrees at tt, ss and ff, ``trim`` over 16 samples at
tt gives 0.454 to 0.543 fC, and ``power`` at tt gives VDDA 197.3 uA, all from ``signoff sim``.
The pre-trim sigma moved from 0.139 fC to 0.092 fC with the third switch, which is off in the
trim bench. The cause was not looked into.

``make recovery CORNER=ss`` places CLAMP 1.5 phases after the follower's peak, where PEAK
latches, and prints the follower's distance from its baseline and how long HIT stays high
after CLAMP rises. The figures before the change come from the same deck run on the circuits
of commit 252d899 in a scratch copy, which is not committed.

==========================================  ========  =============  ==========
Figure at ss                                Before    A and B only   A, B, SHOUT
==========================================  ========  =============  ==========
HIT high after CLAMP rises, 1 fC            96.2 ns   17.7 ns        7.3 ns
HIT high after CLAMP rises, 7 fC            251.3 ns  50.0 ns        18.6 ns
HIT high after CLAMP rises, 20 fC           265.0 ns  91.6 ns        22.3 ns
follower 200 ns after CLAMP rises, 1 fC     11.7 mV   0.15 mV        0.19 mV
follower 200 ns after CLAMP rises, 7 fC     148.0 mV  0.99 mV        1.13 mV
follower 200 ns after CLAMP rises, 20 fC    375.0 mV  1.76 mV        2.09 mV
==========================================  ========  =============  ==========

The follower's figures 200 ns after CLAMP rises include the bench's VBL, which the clamped
charge lifts through its 1 kOhm source. With all three switches, the follower before the 7 fC
event that follows 20 fC and the reset sequence, and that event's reading, did not move from
the figures with A and B alone (overload_recovery_corners.rst).

At tt (``make recovery CORNER=tt``) HIT now falls 7.4, 17.1 and 20.7 ns after CLAMP rises for
1, 7 and 20 fC, and at ff (``make recovery CORNER=ff``) 8.0, 16.0 and 19.4 ns. The clearing
RESET of the channel bench comes 250 ns after FLAG, and FLAG comes about 85 ns after PEAK at
ss.

In the event bench at ss, in a scratch copy of its deck that saves HIT and CLAMP and runs on
past FLAG, which is not committed, with A and B clamped alone, the 4.9 fC event's follower is
0.13 mV below its baseline 50 ns after CLAMP rises and HIT falls 43 ns after CLAMP rises. With
the old switches the follower was still 91 mV up 200 ns after CLAMP rose, with HIT high.

``signoff sim signoff/julpeakchannel.toml channel --corner ss`` with all three switches gives
HIT falling 20 ns after PEAK for 4.9 fC. The 20 fC case's RESET edge at 470 ns is now accepted,
24 ns after HIT fell, and the 7 fC event that follows is caught with no HIT before it. The
bench still fails at ss (function_ok = 0) for reasons outside the front end: the 20 fC PEAK
comes 382 ns after its charge, so the RESET edge falls between PEAK and FLAG and the case has
no FLAG, and VOUT reads 181.50 mV against a follower peak of 171.33 mV for 4.9 fC and 252.79 mV
against 244.58 mV for the 7 fC event after the overload. The run stopped after its first
group, in 7.1 minutes.
