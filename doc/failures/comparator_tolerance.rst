Comparator decisions set by the simulator's tolerance
=====================================================

With ngspice's default tolerances, a pd_core scratch deck at tt with a constant follower
input stored each cell's gate 0.15 mV differently from one write to the next, and the
comparator's output at the end of CMP varied from -10 to +6.5 mV, although every cell and
every phase was the same. The stored gates sit on 200 fF and take a few femtocoulombs from
their switches, so an error of a few tens of attocoulombs in the integrated charge is a
visible step. With reltol 1e-4 and chgtol 1e-18 the same deck stored every gate to within
0.1 uV and the output repeated to 0.01 mV, but it ran 30 times longer. The scratch decks
are not committed, so these figures cannot be re-run from the tree.

The compare bench runs with reltol 1e-4. In the same scratch deck that left about 0.3 mV of
scatter at the comparator output, about 0.03 mV at the follower, and it runs about 3.5
times longer than with the defaults. At ff, a short scratch staircase with chgtol 1e-16
added put the threshold 0.1 mV lower than reltol 1e-4 alone, so a figure at ff from the
bench carries that much of the simulator.
