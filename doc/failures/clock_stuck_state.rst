Phase clock stuck with both timers charged
==========================================

The first pd_core run started with RUN already high from the operating point, and the
phase clock never ticked. The gap timer was enabled by SB and the body timer by S. At
that operating point both latch outputs were high, so both capacitors sat charged and
each timer held its own side of the latch. The state was stable for as long as RUN
stayed high.

The gap timer now takes the inverse of S from an inverter instead of SB, so exactly one
timer charges at a time and the state cannot hold. Found in a pd_core scratch run at tt.

The scratch deck is not committed, so the run cannot be repeated from the tree.
``clock_start`` starts the clock from ENABLE and prints ``started``.
