Whole-channel runs with a coarse time step
==========================================

To save time, a whole-channel run was tried with a maximum step of 1 ns and with no
limit. Both runs moved the phase clock's ticks by up to 25%, and with no limit the
comparator fired on the rising edge, 36 ns after ENABLE. The RC timers ramp over only
about 5 ns. The whole-channel decks now use a maximum step of 0.2 ns and KLU. The channel
and linearity benches run one short deck per case or charge, side by side.

The two coarse-step runs were scratch variants of the channel deck that are not
committed, so the 25% figure cannot be re-run from the tree.
