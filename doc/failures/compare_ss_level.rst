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
