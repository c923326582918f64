Reset after an overload
=======================

A 20 fC event saturates the CSA output near 1.57 V, which holds X high and drives the PMOS
booster's output VCPB to about 20 mV. When the reset switch closes on that state, OUT and its
1.2 pF shaper load are shorted onto IN, so IN rises to about 0.93 V for a few ns. The input
devices then pull X and D1 to VSS for about 40 ns. XMBP, with XL at VSS, charged VCPB to about
1.56 V, and with RST high only the 2.5 uA sink of XMBPS could discharge it through the 1 pF of
XCBP. XM3 stayed off for the whole reset, OUT and IN fell to about 0.48 V, and at the release
OUT ran back to the rail. IN could only return through the DC feedback over tens of us.

``make recovery`` (benches/recovery.sp, tt at 27 C) showed it. The CSA output was still 1127 mV
above rest 1 us after the end of CLAMP, and a 7 fC pulse 1 us after the 20 fC event read 98.2%
low. After 7 fC the output stays below the saturation, and the same deck gave -0.085%.

Four units of XMP0 are now placed in series with XMBP, which caps its pull-up near 20 uA while
the unit stays in triode at rest. The same deck then gives the figures below.

=====================================  ========  ========
Figure at tt, 27 C                     Before    After
=====================================  ========  ========
CSA output 200 ns after CLAMP, 20 fC   1127 mV   5.6 mV
SHOUT error 200 ns after CLAMP, 0 fC   0.11 mV   0.10 mV
SHOUT error 200 ns after CLAMP, 7 fC   -0.28 mV  -0.28 mV
SHOUT error 200 ns after CLAMP, 20 fC  5.2 mV    -0.75 mV
7 fC peak after 7 fC                   -0.085%   -0.077%
7 fC peak after 20 fC                  -98.2%    -0.22%
=====================================  ========  ========

Note that the limit is a tuned value. In scratch copies of the deck, which are not committed,
5 uA left the output 57 mV low after 20 fC at tt, 15 uA left it 15 mV low, and 30 uA let VCPB
overshoot again, leaving it 52 mV high. Copies of the deck at ss (0 C, 1.7 V) and ff (70 C,
1.9 V) show that the recovery is not closed at either corner:

===============  =========  ========  =========  ========
7 fC peak error  ss before  ss after  ff before  ff after
===============  =========  ========  =========  ========
after 7 fC       -3.62%     -3.63%    2.44%      0.54%
after 20 fC      -5.86%     -6.08%    -99.3%     1.84%
===============  =========  ========  =========  ========

At ss the sequence alone leaves SHOUT 8.8 mV off 200 ns after CLAMP falls, and the CSA output
is 11 to 27 mV below rest at the end of CLAMP after 7 and 20 fC, so the release charge of the reset switch does not
cancel there. At ff the CSA output is still 73 mV above rest at the end of CLAMP after 7 fC and 237 mV after
20 fC, which means the reset window of 4 phases is too short for the loop to settle from the
overload. Both need a reset whose settling does not depend on the booster's slew.

The pull-up limit and XCBP have since been removed, because XCBP, pumped up while X sat at
VSS, held VCPB past a 4-phase reset at ff. ``overload_recovery_corners.rst`` gives the circuit
that replaced them and its figures at tt, ss and ff.
