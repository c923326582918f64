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

Third attempt, taken back
-------------------------

The third attempt hung the event lines on a chain of their own (commit 16ddb1e). XMN2, a unit on
IREF, feeds the chain's PMOS diode while WAKE (the hold buffer's HOLD_EN) is high. Between
events the keep-alive device XMN2K feeds it instead with about 0.2 uA, so each line carries
about 0.4 uA and its mirror gates wait near their level. XMN2K has the gate area of XMN2 and
changes state on the same edge the other way, and each branch is emptied by its own switch, so
the two channel charges cancel on IREF. The front end's reference XMN1 takes IREF through a 500
kOhm and 2 pF filter, so what is left of the kick does not reach VBP. The chain's unit is W=1
L=2, a quarter of the front end's in area, so its diode line settles within about 20 ns of the
wake.

In the scratch bench at tt the IREF kick fell from 41 mV with no keep-alive (30 mV with a
keep-alive that emptied slowly) to 4.8 mV, VBP moved by under 0.01 mV against 0.30 mV with
the lines always on, and the comparator's line settled to 1e-3 54 ns after the wake against
49 ns before, the hold buffer's 128 ns against 117 ns.

Figures
-------

On commit 16ddb1e, before its full run:

- ``signoff sim standby`` at ff: 1.160 uA (VDDE 0.3223 uA, IB_PD 0.4188 uA, IB_HB 0.4189 uA).
  The chain's own diode branch draws about 0.2 uA more from VDDA between events, and is not
  part of the row's figure.
- ``signoff sim power`` at tt: 0.8457 mW (VDDA 199.74 uA), against 0.8406 mW, because the
  chain's diode branch takes 2.5 uA while awake.
- ``make wake_kick`` at tt: +0.041 mV at the 1 fC peak time and +0.038 mV at the 7 fC one,
  against 0.05 mV. The same run on commit 664f42c, whose circuits are those before the attempt,
  gives +0.020 and +0.011 mV and the same step of 22.7 mV within 10 ns of ENABLE; the -0.078 mV
  that this note compared with was older than commit 03c3015.
- ``make tail_settling``, run on commit 16ddb1e's circuits and on commit 0c3d00e side by side: the
  hold buffer's tails and the v2i branch reach 1e-4 within one or two phases of where they
  did, and none within 2 Ts in either (at ff, 70 C and 1.7 V the output tail at 7.48 Ts
  against 5.49 Ts, and 1.36e-3 against 4.5e-4 after 2 Ts).
- ``signoff sim noise`` at tt and ss: 174.18 and 171.23 electrons, as before.
- ``signoff sim trim`` at tt: 0.4589 to 0.5397 fC trimmed, with a pre-trim spread of 0.147 fC
  sigma against 0.092 fC on commit 0c3d00e. The new devices change the mismatch draws of every
  later device, and with ``--seed 2`` the same bench gives 0.100 fC on the fixed circuit and
  0.089 fC on commit 0c3d00e, so the difference is the draw and not the circuit.

Why it was taken back
---------------------

The first full run of that circuit (the ``.ci/run`` of commit badb54e, which also failed on
an old port list in the csa_loop deck and on time-outs) found the channel bench's 20 fC overload
case at ss without a FLAG before its clearing RESET, 450 ns after the charge. PEAK latched only
316 ns after the charge, in the tenth phase after ENABLE, while the saturated cells' gates lay
within 7 mV of each other and the follower fell slowly from its 1.465 V clip. The full run of
commit 6b7496d, with the lines always on, passed every case at ss. The case is not traced yet.
In the second ``.ci/run``, on commit 1b42bd3 with nothing else on the machine, the channel bench
at tt and the linearity bench at ff and at one sample stopped before their last runs, as signoff
stops a bench at its time-out. That run was stopped before its verdict. Its linearity runs took
about 370 s a charge, against 24.2 minutes for seven charges at tt in the full run of commit
6b7496d, which points at the circuit of commit 16ddb1e simulating more slowly. The reason is not
traced yet. Commits 2f09f6b and the two before it took the
attempt back, and the standby row stayed listed in ``signoff/pending``.

Landed again and taken back again
---------------------------------

Commit 1e8b909 brought the chain back unchanged, with the front-end benches' bias copies tied
asleep. Both reasons for taking it back first had gone: with the kit cells extracted the 20 fC
overload at ss misses without the chain too (the full run of commit ff578c8) and has its own
row, ``overload_case``; and side by side on this machine the chain cost no simulation time (the
event deck at tt 368 s on commit 708f37e and 373 s with the chain, the linearity bench at ff
820 s and 768 s, both trees at once, no mismatch). The slower runs of commit 1b42bd3 ran on
the earlier machine and were compared with a full run of another tree; they are not
reproduced.

Its ``.ci/run`` on a clean clone of commit 92093ba (80.9 minutes, 502 CPU-minutes) met the
standby row with 1.1611 uA at ff (VDDE 0.3234, IB_PD 0.4188 and IB_HB 0.4189 uA). It also met
function_corners and flag_delay at ff, where the lone 1 fC event read 46.08 mV with FLAG 270.9
ns after the charge, and overload_case at ff. Power read 0.8904 mW at tt (0.8862 mW before),
for the chain's 2.5 uA while awake. The run failed on peak_error_mismatch: 1.0934% of reading
at mismatch sample 5 at tt, against 1% and the 0.1108 to 0.6702% that the five samples read
before. Sample 5 read 40.304, 119.617, 200.945 and 281.431 mV at 1, 3, 5 and 7 fC, and the
3 fC reading lay 0.72 mV under the line fitted through all four.

A rerun of that sample's 1 and 3 fC events with the cells' nodes saved (the sample's own header
and netlist, ngspice in the same compatibility mode, not committed) gave the same readings and
showed where the 3 fC error was born. The cells were written with the follower at 115.256,
121.056 and 121.295 mV at 92.5, 120.2 and 147.7 ns after the charge, so the sample at 147.7 ns
was the largest by 0.24 mV. PEAK latched at 170.4 ns, in the compare of the 120.2 ns cell (cell
3) against the 147.7 ns cell (cell 1): the later and larger sample was judged the smaller, and
cell 3 was frozen. A third rerun with the memory devices' currents saved found cell 1 holding
21.985 uA and cell 3 21.939 uA 15 ns after their writes, so cell 1 held the larger current, and
the comparator decided against a difference of 0.046 uA, about 0.6 mV at the follower (cell 1's
two writes give 0.0745 uA/mV). VOUT then read 119.617 mV, 1.44 mV under the 121.056 mV that
cell 3 was written with, where the same cell frozen at 1 fC read 40.304 mV against 40.478 mV
written (0.17 mV under). Under this draw both the decision and the read-back of cell 3 are off
by far more than the error budget's 0.10% and 0.05%. The chain adds devices ahead of pd_core in
the netlist, so every later device takes another mismatch draw: sample 5 is a new draw of the
comparator and the cells, and the row's margin under mismatch (the comparator's offset is not
cancelled by construction, ``comparator_mismatch_offset.rst``, and the read-back under mismatch
is not run, ``signoff/pending``) did not hold for it.

The specification fails CI on a row once met and then missed, and the chain may not cost a row
that holds, so commit 53c947e takes it back again, with its documents (commit 32cf751). The
standby row stays listed, after four attempts. The chain can come back once the comparator's
decision and the cells' read-back hold under mismatch.
