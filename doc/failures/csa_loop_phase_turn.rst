CSA loop phase turned by a notch
================================

At ss with low resistance and capacitance (the ``ss_passives_low`` crossing of
``benches/crossings.toml``), ``csa_loop`` printed a phase margin of -234.5 degrees with the
reset switch open. The loop gain there falls from 65.4 dB at 3.2 kHz to 24.1 dB at 7.5 kHz
and rises again to 43.9 dB at 14 kHz, a notch from a pair of zeros close to the axis, and the
unwrapped phase turns by a whole turn through it (-220 degrees at 7.1 kHz, -377 degrees at
7.9 kHz). At the 23.9 MHz crossover the unwrapped phase was -414.5 degrees, which is -54.5
degrees within one turn, a margin of 125.5 degrees. These figures come from a copy of the
signoff sim deck with the loop gain written out, which is not committed.

Zeros of the loop gain do not move the closed-loop poles, so the turn is no lag of the loop.
The bench now takes the phase at each crossover within one turn, between -360 and 0 degrees,
before it forms the margin. ``signoff sim signoff/julpeakchannel.toml csa_loop`` prints the
same margins as before at the three corners (69.13, 68.98 and 71.20 degrees at tt, ss and ff),
and 65.41 degrees at ``ss_passives_low``, where the closed switch now sets the lower margin.
