Cell 3 written before N1
========================

clock_start reported N3 before N1. The start state leaves the phase ring in phase 3, so
N3 was high from the rise of RUN until the first tick, a 2 ns write into cell 3 before
phase 1. N3 is now also gated by the first-phase marker F, and clock_start prints
started = 1 at tt.
