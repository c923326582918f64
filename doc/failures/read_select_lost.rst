Read select lost when the clock stops
=====================================

The first phase clock gated P1 to P3 with RUN, like its other outputs. RUN falls with
PEAK, so every read switch opened at the moment the frozen cell had to be read. P1 to
P3 now hold the stopped phase, and only the write, auto-zero and compare outputs are
gated by RUN. Found by reading the clock against the pd_core glue.
