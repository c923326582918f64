Write not settled at ss
=======================

A cell is written by the v2i through VI, its write switch and its cascode, with its gate
joined to its outer terminal. Between writes the idle load holds VI, and each write must
settle within its phase, 22 ns at ss, 0 C and 1.7 V.

At ss, 0 C and 1.7 V the event deck of 4.9 fC froze the right cell, but VOUT settled 9.7% high.
Between writes VI climbed from 0.92 to 1.31 V while IDLE was high, because the idle switch
(low-threshold, W=1, L=0.15) passed less than the v2i's 21 uA there. Every write then started
about 0.35 V above its level, and cell 1's gate ended its write 4.9 mV above the operating point
of the v2i writing that cell at the same input (0.82693 against 0.82206 V).

Scratch decks of pd_core and the hold buffer at a constant follower level, with a copy of the
v2i and one cell in its own operating point as the reference, showed three more faults once
the idle load held VI:

- At ss and 290 mV above VBL the write switch (low-threshold, W=2) saturated near 20 uA with
  its source at the gate level of 0.85 V. VI rose to 1.40 V in the operating point, the v2i's
  cascode left saturation and the cell was written short. The whole write path had only that
  much room at the top of the range.
- Between a cell's compare and its next write its keep load (low-threshold PMOS diode, W=4,
  L=1) left the outer terminal near 0.6 V at ss, 0.25 V under the write level. When the gate
  switch closed the gate stepped by 23 to 31 mV, and the write rang for most of its phase.
- The first idle load of the fix was switched at VI only. While a cell was written it sank its
  current from its own outer terminal, so its cascode fell out of saturation, and each
  reconnection kicked VC, the cell cascodes' gate line, by 0.1 V. The frozen gate followed
  the memory drain through its gate-drain capacitance by 0.7 mV and came back only to within
  0.1 mV, by a different amount in each cell.

Fix
---

- The idle load is a replica of a cell's write path: a switch like the write switch, the cell
  cascode on VC, and the memory device diode-connected through a switch like the gate switch.
  Idle and write therefore put VI at the same level for the same current at every corner. IDLE
  opens the replica's source as well as its switch, so that none of its nodes moves while a
  cell is written.
- The write switch and the replica's switch are W=6, which keeps VI under 0.95 V up to 290 mV
  at ss (0.894 V in the operating point, against 1.447 V with W=2).
- The keep load is W=12, which holds the outer terminal near its write level at ss.

A write switch that closes before the gate switch at the start of a write was tried as well.
It cut the step on the gate to 9.7 mV, but the read-back bench at reltol 1e-4 then read the
three cells of one level up to 0.10 mV apart at tt, and only 0.026 mV apart at reltol 3e-5,
so that order made the read-back's figures depend on the time steps. It was taken back.

Scratch decks in which each judged write starts from a sample 40 mV lower, 290 mV above VBL,
give the stored gate at the end of the write against the reference, for the three cells in
turn: -0.019 to -0.026 mV at tt, +0.073 to +0.075 mV at ss and +0.082 to +0.084 mV at ff. The
gap between a write's end and IDLE is 0.6 ns at ff, 0.8 ns at tt and 1.1 ns at ss, in which
VI rises to 0.98, 1.04 and 1.14 V before the replica pulls it back. The scratch decks are not
committed, so their figures cannot be re-run from the tree.

``readback`` prints each frozen cell's gate 0.5 ns before its write ends against a v2i and cell
that write all the time from the same follower output (``signoff sim signoff/julpeakchannel.toml
readback --corner CORNER``):

========  ==============  =======================================================
Corner    write_error_mv  Largest case
========  ==============  =======================================================
tt        0.0024          every level within 2.4 uV
ss        0.214           287 mV in cell 1, written from about 165 mV
ff        0.0114          123 mV in cell 2
========  ==============  =======================================================

The top write at ss
-------------------

At ss the write of 287 mV was not settled when its phase ended, and that reading lay 0.19 mV
above the read-back's fitted line (error_pct 0.299, spread_mv 0.423, write_error_mv 0.213 in
``signoff sim signoff/julpeakchannel.toml readback --corner ss`` on the tree of f9d80e0, 5.8
minutes). A scratch copy of the bench that saved cell 1's nodes (not committed) showed a ringing
write: the gate started 33 mV under its level, overshot by 11.9 mV at 7.7 ns, and was still
0.4 mV off with a period near 13 ns when the phase ended. The ring is the loop of the memory
device's gm, the outer terminal's capacitance and the gate switch's resistance into the 230 fF
gate. Its envelope decays at a rate set by the switch's resistance and the gate capacitance
alone, and the switch (low-threshold, W=0.84) had only about 0.2 V of overdrive with the gate
near 0.85 V at ss, 0 C and 1.7 V.

The same run showed VC, the cascode line of the cells, falling by 40 mV within 1 ns of each
write's start and recovering over about 10 ns. The fall came from IDLE opening the idle load,
whose cascode sat on VC. The written cell's drain followed VC, so its current moved during the
write, and the frozen gates of the other cells followed their drains through the memory
device's gate-drain capacitance.

Fix and what is still open
~~~~~~~~~~~~~~~~~~~~~~~~~~

The idle load's cascode has its own bias line VCI, a half-current copy of VC's diode branch
(about 3 uA more on VDDE), so IDLE no longer moves VC. A gate switch of W=1.26 with a W=0.63
dummy settles the top write at ss as well, but it bends the read-back line at tt and ff, where
the lowest level reads 55 to 60 uV over the line and the middle levels up to 69 uV under it.
That charge does not cancel, so the switch stays at W=0.84, and the top write at ss is still
open.

Each row is one ``signoff sim signoff/julpeakchannel.toml readback --corner CORNER`` run on this
tree or on a scratch copy with the change named, 6 to 17 minutes each on a loaded machine:

==============================  ======  =========  =========  ==============
Circuit                         Corner  error_pct  spread_mv  write_error_mv
==============================  ======  =========  =========  ==============
f9d80e0                         tt      0.0686     0.0312     0.0021
f9d80e0                         ss      0.299      0.423      0.213
own line VCI (this tree)        tt      0.0144     0.0131     0.0021
own line VCI (this tree)        ss      0.312      0.434      0.215
own line VCI (this tree)        ff      0.0407     0.0976     0.0099
switch W=1.26 only              ss      0.045      0.041      0.0072
VCI and switch W=1.26           tt      0.135      0.0226     0.0033
VCI and switch W=1.26           ss      0.018      0.016      0.0082
VCI and switch W=1.26           ff      0.153      0.147      0.0164
==============================  ======  =========  =========  ==============

The tt figure of f9d80e0 is the read-back log of the merged tree. On that tree the frozen gate
at read scattered by up to 10 uV around a smooth trend from event to event, three times that
on VOUT. With VCI, every level at tt lies within 0.015% of the line. At ff the cells of 123 and 205 mV
read 50 and 48 uV to either side of the line, so spread_mv is still missed there, and the frozen
gate rose 25 uV in 300 ns at 41 mV. At ff with W=1.26 the frozen
gate rose 45 to 49 uV in the 300 ns after PEAK at both ends of the range.
