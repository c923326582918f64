Event bias lines left on between photons
========================================

The bias block fed IB_PD and IB_HB from VDDA all the time, so that the comparator's and the
hold buffer's mirror gates were already at their level when an event woke them. Between
photons both lines ran into the bias diodes of the sleeping blocks. The standby bench read
VDDE alone and printed 0.322 uA, while the event-powered blocks drew 10.2623 uA with their
lines (``signoff sim standby`` at ff on commit 0c3d00e: VDDE 0.3223 uA, IB_PD 4.9696 uA,
IB_HB 4.9704 uA).

Switching the line units on VBP
-------------------------------

The first attempt put a series switch at the drain of each line's two units and kept 0.2 uA
on each line from a narrow device on VBP. A unit whose current stops goes from saturation to
triode at Vds = 0, and its gate takes about a third of its channel charge more. The four units
pulled VBP down by 60 mV at the wake, every front-end line moved by up to 40%, and the lines
themselves settled to 1e-4 only 270 ns after the wake (a scratch bench of the bias with the
real comparator and hold buffer on its lines and diodes on the front-end lines, at tt, not
committed).

A second attempt cancelled that charge with a third unit per line switched at its source,
whose channel empties when it is off. Its source and well dropped by more than its overdrive,
and VBP rose by 50 to 80 mV instead (same scratch bench, at tt and ff).

The switched chain
------------------

The third attempt, the circuit now, hangs the event lines on a chain of their own. XMN2, a
unit on IREF, feeds the chain's PMOS diode while WAKE (the hold buffer's HOLD_EN) is high.
Between events the keep-alive device XMN2K feeds it instead with about 0.2 uA, so each line
carries about 0.4 uA and its mirror gates wait near their level. XMN2K has the gate area of
XMN2 and changes state on the same edge the other way, and each branch is emptied by its own
switch, so the two channel charges cancel on IREF. The front end's reference XMN1 takes IREF
through a 500 kOhm and 2 pF filter, so what is left of the kick does not reach VBP. The
chain's unit is W=1 L=2, a quarter of the front end's in area, so its diode line settles
within about 20 ns of the wake.

In the scratch bench at tt the IREF kick fell from 41 mV with no keep-alive (30 mV with a
keep-alive that emptied slowly) to 4.8 mV, VBP moved by under 0.01 mV against 0.30 mV with
the lines always on, and the comparator's line settled to 1e-3 54 ns after the wake against
49 ns before, the hold buffer's 128 ns against 117 ns.

Taken back once
---------------

The chain first landed in commit 16ddb1e and was taken back in commit 2f09f6b for two
findings of its full runs:

- The channel bench's 20 fC overload case at ss gave no FLAG before its clearing RESET, 450 ns
  after the charge (PEAK 316 ns after the charge, in the tenth phase after ENABLE). With the
  kit cells extracted the circuit without the chain misses that case too (the full run of
  commit ff578c8: PEAK 308.4 ns after the charge). The 20 fC event lies outside the 1 to 7 fC
  of the function rows, and it is judged on its own row, ``overload_case``, since commit
  e2b076b (``overload_flag_ss.rst``).
- In the ``.ci/run`` of commit 1b42bd3 the channel bench at tt and the linearity bench at ff
  and at one sample reached their time-outs, and the linearity runs took about 370 s a charge
  against 24.2 minutes for seven charges at tt in the full run of commit 6b7496d. That compared
  two runs of different trees on a different machine. Side by side on this machine, with the
  kit cells extracted, the chain costs no time: the event deck at tt took 368 s on commit
  708f37e and 373 s with the chain, and the linearity bench at ff 820 s and 768 s for its four
  charges (``signoff sim``, no mismatch, both trees run at the same time). The slower run of
  commit 1b42bd3 is not reproduced, and its cause is not known.

The channel and linearity benches keep their time-outs of 90 and 70 minutes, about one and a
half times their times at tt in the full run of commit ff578c8 (59.1 and 45.0 minutes).

Figures
-------

On commit 1e8b909, before its full run, each bench alone at one corner (``signoff sim`` without
mismatch, or the ``make`` target), with the kit cells extracted:

- ``standby`` at ff: 1.1611 uA (VDDE 0.3234 uA, IB_PD 0.4188 uA, IB_HB 0.4189 uA), against
  10.2636 uA in the full run of commit ff578c8. The chain's own diode branch draws about
  0.2 uA more from VDDA between events, and is not part of the row's figure.
- ``power`` at tt: 0.8904 mW (VDDA 199.75 uA), against 0.8862 mW (VDDA 197.26 uA), because the
  chain's diode branch takes 2.5 uA while awake. ``make power_extracted``: 0.9172 mW against
  0.9104 mW.
- ``channel`` at tt: every case passed, overload_ok 1, FLAG delay 300.15 ns (the 1 fC event
  latched PEAK one phase earlier than the 324.51 ns of commit ff578c8); at ss every case
  passed, FLAG delay 404.04 ns, and the 20 fC overload case still missed (overload_ok 0, the
  7 fC after it -0.37%). The readings of the function cases at tt stand 0.3 to 0.4 mV higher,
  nearer the follower's peak (4.9 fC: 1.06 mV under it against 1.59 mV).
- ``linearity`` at ff: 0.1852% for four charges, against 0.1091% on commit 708f37e in the same
  side-by-side run; the 7 fC reading rose by 0.41 mV and the others moved by under 0.08 mV.
- ``noise`` at tt: 174.18 electrons. DROOP_TRIM
- ``make wake_kick``: +0.043 mV at the 1 fC peak time and +0.038 mV at the 7 fC one, against
  0.05 mV (+0.021 and +0.010 mV on commit a4c160e).
- ``make tail_settling``: the hold buffer's tail, its output tail and the v2i branch settle to
  1e-4 from 4.50, 3.50 and 4.50 Ts after ENABLE at ss and 0 C, as before, and from 4.51, 5.52
  and 3.52 Ts at ff, 70 C and 1.7 V, against 4.50, 3.50 and 3.50 Ts; the output tail waits for
  its line to come up from the keep-alive current.
- ``make recovery`` at tt, ss and ff: 7 fC after 20 fC -0.093%, -0.046% and +0.087%, the
  follower 0.72, 0.73 and 1.83 mV up after a sequence with no charge, as before.
- ``make startup`` at tt, ss and ff: 4.9 fC 50 us after the first RESET within -0.105%,
  +0.011% and +0.070% of a front end started from its operating point (-0.095%, +0.009% and
  +0.061% on commit 544bb59), and the follower drifted 3.98, 2.47 and 5.68 mV in the 50 us
  after the sequence, against 0.84, 2.12 and 0.79 mV from the operating point.
