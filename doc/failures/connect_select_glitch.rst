Wrong cell on Y after each phase step
=====================================

In a pd_core scratch run at tt, Y dropped by about 50 mV at the start of every tick A, in
the middle of the memory's auto-zero. The connection select was a multiplexer between two
phase outputs, switched by SEL delayed through two delay cells. The phase ring steps when
tick A starts, and for the delay of SEL the multiplexer selected the cell that would only be
compared next, then switched back. The scratch deck is not committed, so the figure cannot
be re-run from the tree.

Each connection is now a flop that takes its phase when the delayed SEL falls, so the cells
on Y change exactly once per phase, after the first stage has stored Y.
