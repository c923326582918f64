First hold read high after an idle read pair
============================================

In hold, the hold buffer's read pair servos VI to VBL through the tail switch XMTR and the
drain switches XMR1 and XMR2. While READ is low the pair's tail (TR) and its source nodes
(S1R, S2R) float, and its drains (D1R, XR) are pulled up only by the minimum source
followers XMQ1 and XMQ2. When READ rises, the charge on these nodes goes into T1 and X,
so the swing with which VOUT starts the hold depends on where they were left.

The ``readback`` run at tt (signoff sim, the same figures as the CI run) printed error_pct
0.0619 from one point. The first hold of the deck (level 1, cell 1) read 25 uV above the
fitted line, and every other point lay within 0.021% of it.

Cause
-----

A scratch deck wrote level 1 (41 mV) twice, six events, so that the first and the fourth
event freeze the same cell at the same level. The table gives the first event's node voltage
less the fourth event's, at the same time after ENABLE.

=====================================  ============  ===============
Node                                   Before PEAK   At the read
=====================================  ============  ===============
Stored gate of cell 1 (XC1.G)          2.3 uV        0.5 uV
v2i mirror, source and output          under 1 uV    follow VOUT
VI                                     -9 uV         6 uV
VBL                                    -4 uV         -13 uV
Read pair drains D1R, XR               212 mV        under 4 uV
Read pair tail TR, sources S1R, S2R    227 mV        under 10 uV
VOUT                                   1 uV          22.7 uV
=====================================  ============  ===============

The cell stored and held the same current, and VBL does not enter VOUT, because the loop
holds VI at VBL plus the buffer's offset. Only the read pair started differently. The first
event starts from the operating point, where these nodes sit at their rest levels (D1R and XR
at 1.354 V, TR at 0.795 V). Every later event reaches PEAK 88 to 137 ns after the last hold
ended, and by then these nodes have come back only to about 1.14 V and 0.57 V from their
hold levels of 0.97 V and 0.21 V. The difference at VOUT decays as the loop settles. In a
scratch deck that held two such events for 400 ns, it was 18 uV at 65 ns after PEAK, 6 uV
at 80 ns, 1 uV at 100 ns and -1.4 uV at 400 ns.

Scratch decks of the first event alone, with initial conditions (``.ic``) on these nodes,
show that the read pair alone sets the difference. The first and fourth rows come from the
six-event deck.

=================================================  ==========================
Start of the first event                           VOUT 65 ns after PEAK
=================================================  ==========================
Operating point, as in the bench, 41 mV            941.0420 mV
TR, S1R and S2R at their hold levels, 41 mV        941.0245 mV
D1R and XR at their hold levels, 41 mV             941.0328 mV
Fourth event of the six-event deck, 41 mV          941.0214 mV
Operating point, 287 mV                            1185.197 mV
TR, S1R and S2R at their hold levels, 287 mV       1185.182 mV
=================================================  ==========================

With TR held low at the operating point, the pair conducts and pulls D1R and XR down to
0.88 V as well, so the second row moves both groups of nodes.

This is the circuit, not the bench's start-up. On a chip every hold follows at least the
reset sequence (about 250 ns) and the rise of the next pulse, and usually a long idle. The
reset sequence does not reach the hold buffer's read pair, and the drain precharge (XMQ1 and
XMQ2) is a follower with no load, which approaches its level ever more slowly, so the state
in which a hold starts depended on how long ago the last one ended.

Note also that VOUT is not settled at the read in any event. It rises a further 70 to
90 uV between 65 and 150 ns after PEAK, while VI creeps 56 uV towards its final offset from
VBL, so the read cannot move earlier.

Attempted fix
-------------

An idle tail of the read pair's own, switched on by FOLLOW, was tried so that every node of
the idle pair would sit at one level within a few nanoseconds of the end of a hold or of the
wake. With about 1.2 uA (a quarter-size IB mirror device) the six-event scratch deck read
its six holds within 9.7 uV of each other instead of 22.7 uV, and cell 1 within 0.4 uV in
both passes. In the channel, though, the hold settled more slowly: the 1 fC event moved
0.174 mV between the read and the clearing RESET, against 0.10 mV allowed, and
``signoff sim`` of the channel bench at tt failed on it. Scratch runs of one event held for
150 ns after FLAG gave these moves from 50 to 150 ns after FLAG:

================================  ============  ============
Hold buffer                       1 fC          4.9 fC
================================  ============  ============
As committed, idle pair open      -0.039%       +0.039%
Idle tail of about 1.2 uA         +0.399%       +0.133%
Idle tail of about 70 nA          +1.255%       +0.270%
================================  ============  ============

The idle state that the pair reaches after a long idle, with its tail floating near 0.8 V and
its drains near 1.35 V, gives the fastest start of the hold, and a tail current moves both
away from it. The change was taken back. The fix must set the idle pair at that state, or
make the hold's settling independent of where the pair starts, and the run that shows it is
the channel bench together with ``readback``. The scratch decks are not committed, so their
figures cannot be re-run from the tree.
