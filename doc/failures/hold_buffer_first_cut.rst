Hold buffer first cut
=====================

The first hold buffer had its tail mirror in triode (13 uA instead of 20) and only
30 degrees of phase margin around the read-back loop, because the v2i adds gain of its
own to the loop. The input pair is now LVT W=8 L=0.5 with 22 kOhm source degeneration,
with 9 uA in the tail, 36 uA in the output stage, Cc of 0.3 pF and Rz of 20 kOhm.
buffer_loop printed 62.0 degrees at tt in the full sign-off run, and 59.2 at ff and 8.1 at ss,
which is listed as open.
