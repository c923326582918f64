Compare thresholds moving with the level at ss
==============================================

At ss, 0 C and 1.7 V the compare bench finds thresholds that move with the level, although the
comparator decides on Y at a fixed point. In ``signoff sim signoff/julpeakchannel.toml compare
--corner ss`` the threshold is -0.11 mV at 40 mV and -0.23 mV
at 150 mV, and at 290 mV it lies below -0.8 mV, out of the bench's reach, so the run prints no
figure. That is a level dependence near 0.1% of the level, from the cells and not the comparator.

Two samples of the same level do not give the same Y. In a scratch pd_core run at ss with the
follower held at 290 mV (not committed), Y was 0.10 mV lower when CMP ended than when the
comparator stored it, at every compare, and 0.02 mV lower at 40 mV. The cells' cascode line VC
was 1.39 mV higher when CMP ended than at the end of SEL at 290 mV (0.45 mV at 40 mV, 0.19 mV at
tt), because the next cell is being written while the comparator reads, and its write moves VC.
The connected cell's current follows VC through its cascode, so the earlier sample is read with
VC at rest and the later one with VC lifted by the write.

The comparator's own threshold in the same run lay within 0.02 mV of equal Y. The fix belongs to
the cells' cascode bias: a line stiff enough, or one per role, that the write in progress does
not move the cell being read.

With its own line
-----------------

The idle load's cascode now has its own bias line VCI (``write_settling_ss.rst``), which removes
the largest kick on VC, the 40 mV fall as IDLE opens at the start of each write at ss. The compare
bench then finds every threshold at ss, although they still move with the level. Each row is one
``signoff sim signoff/julpeakchannel.toml compare --corner CORNER`` run on a scratch copy of the
tree with VCI and a gate switch of W=1.26, which was later taken back (13.7 minutes at ss and
about 12 minutes at tt on a loaded machine):

======  =========  ==========  ==========  =========  ==================
Corner  40 mV      150 mV      290 mV      offset_mv  gain_mismatch_pct
======  =========  ==========  ==========  =========  ==================
tt      0.0125     -0.025      -0.1125     0.039      0.051
ss      -0.1125    -0.225      -0.7125     0.042      0.245
======  =========  ==========  ==========  =========  ==================

On this tree, with the switch back at W=0.84, the tt run gave thresholds of -0.0125, -0.025 and
-0.1125 mV, offset_mv 0.016 and gain_mismatch_pct 0.041 (a little over 6 minutes), and the ff run gave thresholds of 0.0875, 0.125 and
0.0125 mV, offset_mv 0.127 and gain_mismatch_pct 0.032 (7.5 minutes). The merged tree before the
change gave 0.0885 mV and 0.180% at tt. At ss on this tree, with the switch at W=0.84, the thresholds are -0.1125 mV at 40 mV and -0.2 mV
at 150 mV, and at 290 mV they lie beyond the bench's reach again, so the run prints no figure
(6.9 minutes). With W=1.26 the gain mismatch at ss was still above the specification's 0.2%. What is left is the written cell's own start, which moves
VC while the comparator reads, and a line with a lower impedance, or one switched to the written
cell alone, is still needed there.
