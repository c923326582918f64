Latch decision alternating near the threshold
=============================================

In a scratch copy of the compare bench at tt, with the latch outputs driving the set-reset
pair of the decision directly, the decisions within about 0.3 mV of the threshold at the
latch input took turns, one compare smaller and the next larger. Each output of the
regenerative latch passes through the threshold of the gate it drives while it regenerates,
and the input capacitance of a set-reset gate depends on the state of its other input, which
is the last decision. The scratch copy is not committed, so the run cannot be repeated from
the tree.

Each latch output now drives an inverter whose output loads one gate held by DEC and one
held by DECB, so its load is the same whatever the last decision was.
