Overload recovery at the corners
================================

After a 20 fC overload the channel's reset sequence closes the CSA reset switch for 4 phases
and holds CLAMP for 8 more, and a 7 fC event about 1 us after the overload must read within
0.5% of a lone 7 fC event, with no HIT between. In the channel bench (``signoff sim``) at ff (70 C, 1.9 V,
low R and C) HIT rose 45.8 ns after SEQUENCE fell with no charge, and the follower stood
45 mV above its baseline at 800 ns. The CSA output had not come back from the overload within
the 4 phases (75 ns at ff) that the reset switch is closed.

While RST was high, the PMOS booster's output VCPB carried 1 pF (XCBP, switched in by RST)
for the reset-state loop margin. After an overload X sits at VSS and the booster drives VCPB
towards VDDA, and only the 2.5 uA sink of XMBPS brings it back, which takes some hundreds of
ns with 1 pF. The pull-up limit in series with XMBP (reset_overload_booster.rst) had been sized
at tt to keep VCPB from rising that far, and it did not hold at ff.

XCBP and its switch are removed, and so is the pull-up limit, so VCPB carries only XM3's
gate. The reset-state margin now comes from XCRC alone, which loads OUT through XMRC while RST
is high and is raised from 1 pF to 2 pF. ``csa_loop`` with the switch closed gives 81.9 degrees
at tt, 80.6 at ss and 78.5 at ff (69.1, 69.0 and 71.2 before).

``make recovery CORNER=ff`` runs the front end alone (CSA, shaper, discriminator at mid trim
code) through 1, 7 and 20 fC, CLAMP from 1.5 phases after the follower's peak, the reset
sequence from a RESET edge at 470 ns, and 7 fC at 1020 ns. The figures before come from the
same deck on the circuits of commit 252d899 in a scratch copy, which is not committed.

=====================================================  ===========  ===========
Figure after 20 fC and the sequence                    Before       After
=====================================================  ===========  ===========
follower above baseline before the 7 fC event, tt      -0.80 mV     -0.37 mV
follower above baseline before the 7 fC event, ss      -11.2 mV     -0.19 mV
follower above baseline before the 7 fC event, ff      30.2 mV      0.34 mV
HIT high between the sequence and the 7 fC event, ss   44.7 ns      0
HIT high between the sequence and the 7 fC event, ff   280.6 ns     0
7 fC against the lone 7 fC, tt                         -0.245%      -0.112%
7 fC against the lone 7 fC, ss                         -3.95%       -0.069%
7 fC against the lone 7 fC, ff                         -2.31%       +0.083%
=====================================================  ===========  ===========

Scratch copies of the same deck at ff with the new shaper, also not committed, each changed
the old CSA in one way. Removing XCBP alone gave 0.35 mV and +0.083%, raising XCRC to 2 pF
alone gave -1.62 mV and -0.41%, and removing the pull-up limit alone let VCPB stay high through
the reset again, which read the 7 fC event 98.7% low.

``noise`` gives 174.2 electrons at tt and 70 C and 171.2 at ss and 70 C, ``trim`` over 16
samples at tt gives 0.455 to 0.542 fC, and ``power`` at tt gives VDDA 197.3 uA, all from
``signoff sim`` on commit c917608.

``signoff sim signoff/julpeakchannel.toml channel --corner ff`` on commit c917608 passed every
case (function_ok = 1). The 7 fC event after 20 fC read 330.95 mV against 330.99 mV for the
lone 7 fC event, and no HIT came between. The run took 35.5 minutes in two processes.

What stays open
---------------

A reset sequence leaves the CSA output off its rest, so the follower drifts after CLAMP
falls. With no charge before the sequence, ``make recovery`` prints the follower 0.78 mV above
its baseline at 1019 ns at tt, 0.87 mV at ss and 1.95 mV at ff, and a 7 fC event there reads
0.20%, 0.50% and 0.44% above the lone one. After 1 fC the ff figure is 0.46%. The CSA output has not
settled from the reset switch's release when CLAMP falls 8 phases later, and the shaper passes
the rest of its motion. In a scratch deck of the front end at ff, which is not committed, the
CSA output sat 10.4 mV below its rest while the switch was closed, stood 12.6 mV above it when
CLAMP fell and settled 18.2 mV above it about 100 ns later. A scratch copy of the deck that holds CLAMP 16 phases after the switch
opens, which is not committed, left the follower 0.27 mV up at tt and 0.45 mV at ff, and the
7 fC event read 0.04% and 0.07% high. CLAMP's length is set by the control.
