V2I output current moving with VI
=================================

The v2i's output current must not depend on VI, because VI sits at the written cell's gate
plus its write switch's drop while a cell is written, and at VBL in hold. The output is a
low-threshold PMOS mirror cascoded by a PMOS whose gate sits at VSS. The ``v2i`` bench sweeps
VI from 0.75 to 1.05 V at 40, 150 and 290 mV above VBL, with the cell switches open, writing
and in hold, and prints the largest change of the output current for 0.1 V of VI, in % of that
current.

With the cascode of the first precise design (standard PMOS, W=24, L=2) the bench printed:

=========================  ==================  ==========================================
Corner                     vi_sensitivity_pct  Where
=========================  ==================  ==========================================
tt                         0.0245              290 mV, VI 0.95 to 1.05 V
ss                         0.0292              290 mV, VI 0.95 to 1.05 V
ff                         0.0339              290 mV, VI 0.95 to 1.05 V
ff, 70 C, 1.7 V            0.148               290 mV, VI 0.95 to 1.05 V (0.071 at 40 mV)
=========================  ==================  ==========================================

Each figure is from ``signoff sim signoff/julpeakchannel.toml v2i --corner CORNER``, the last
with ``--at vdd=1.7``, run on a copy of the tree before the change with the new bench added.

Cause
-----

The worst window is always the top of the sweep. With its gate at VSS the cascode is saturated
only for VI below its own threshold, which is about 1.06 V at ff and 70 C. At VI 1.05 V and
290 mV it kept a gain (gm over gds) of only 11 at ff, 70 C and 1.7 V, 50 at tt and 79 at ss,
while the mirror, with 0.34 to 0.41 V of room at 1.7 V, had 2 to 3 times the output
conductance that it has at 1.9 V. Raising the cascode's gate takes the room from the mirror
volt for volt, and a scratch sweep with an ideal gate bias of 0.1 and 0.2 V on the new cascode
made ss worse (0.018% and 0.036%) and ff, 70 C and 1.7 V no better than 0.027%.

Fix
---

The cascode is now a high-threshold PMOS (pfet_01v8_hvt, W=64, L=1.5). Its threshold moves the
saturation edge about 0.1 V higher (1.16 V at ff and 70 C), and its width brings the saturation
voltage from 0.26 to 0.31 V down to 0.13 to 0.17 V at the top current, so the source node stays
where it was and the mirror keeps 0.34 V at ss, 0 C and 1.7 V (operating points of the v2i at
VI 1.05 V and 290 mV in a scratch deck). The same bench prints:

=========================  ==================
Corner                     vi_sensitivity_pct
=========================  ==================
tt                         0.0097
ss                         0.0122
ff                         0.0120
ff, 70 C, 1.7 V            0.0334
=========================  ==================

The plan's 0.02% is met at tt, ss and ff. At ff, 70 C and 1.7 V it is not: 0.025% at 40 mV
and 0.033% at 290 mV remain. Scratch sweeps of wider and longer cascodes (hvt W=96 L=2 gave
0.027%, W=192 L=4 0.020%) and of longer mirror devices (W=18 L=1.5 with hvt W=96 L=2 gave
0.020%) reach it only with devices whose capacitance on the cascode's source costs the
read-back loop 6 to 12 degrees at ff (``buffer_loop`` gave 64.4 and 57.9 degrees against
68.1 with the cascode kept), so a gain-boosted cascode is the next step for that crossing.
The scratch decks are not committed, so their figures cannot be re-run from the tree.
``buffer_loop`` with the cascode kept gives 75.6 degrees at tt, 78.3 at ss and 68.1 at ff
(signoff sim, each corner).
