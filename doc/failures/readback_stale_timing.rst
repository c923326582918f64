Read-back staircase left behind by the clock
============================================

The ``readback`` bench writes each level with a staircase whose steps must fall between two
writes. Its steps were placed for a clock tick near 19.4 ns, and the clock now runs near
24.6 ns at tt. In the ``readback`` run at tt (signoff sim, 16 min 48 s) the drop of the first
event fell on the end of cell 1's write, and in the second and third event of every level
the comparator froze cell 1 again, written with the drop level. The bench found that the
read select was not on the cell that it expected, in 20 of 30 events, and printed no figure.

The staircase was placed again at the middle of each gap between writes, as a scratch deck
of one event showed them at tt: N1 from 11.4 to 27.8 ns after ENABLE, N2 from 36.0 to
52.4 ns, N3 from 60.7 to 77.1 ns, with PEAK 70.0, 94.6 and 119.3 ns after ENABLE when cell
1, 2 and 3 is frozen. BLANK now ends 57 ns after ENABLE, between the second and the third
compare. You must place the staircase again whenever the clock's timing changes.

The bench also measured both levels against VBL, which the read-back load moves by up to
0.1 mV through the bench's 1 kOhm and 100 pF. In a scratch deck of four levels VBL sat
67 uV higher at the write of a later event than at the first, although the v2i takes SHOUT
and VOUT against ground. Both levels are now taken against the ideal baseline source.

Two more faults of the bench showed up in a ``readback`` run at tt (signoff sim) with the
new staircase, which printed error_pct 0.076 and spread_mv 0.052. The written level was
taken where the write phase crosses mid-supply, and the write's own edge kicks SHOUT by up
to 50 uV for about half a nanosecond there. Cell 3's sample caught that kick 20 uV lower
than the others, so cell 3 read back about 25 uV high at every level, while SHOUT 0.5 ns
before the edge was the same within 3 uV for all three cells. The written level is now
taken 1 ns before the write ends. That run also started the first event 80 ns into the
deck, after a reset sequence of 55 ns, and its first reading came out 52 uV below the other
two cells of the level. With the first event at 130 ns after 94 ns of reset sequence, as
before, a scratch deck of three cells at 41 and 287 mV read the first event within 12 uV
of the others, so the bench keeps that start.

A full ``readback`` run of the bench in this form at tt (signoff sim) stopped at the bench's
30-minute limit while the machine's load average was near 6, so its figures are not known
yet. The run before it, 1% shorter in simulated time, took 24 min 27 s. The scratch decks are
not committed, so their figures cannot be re-run from the tree.
