First sample written while the transconductor settles
=====================================================

In a scratch run of a 1 fC event through the whole channel at tt, PEAK latched 13 ns before
the follower's maximum, on the first decision that the blanking let through. That decision
compares the cell written in the first phase after the wake with the next one. The follower
rose 3.3 mV between the two samples, but the first cell read about 1.3 mV larger than the
second. Two wake effects add in that first sample:

- the follower was still 1.5 mV above its undisturbed level, 28 ns after the wake had kicked
  it, and
- the v2i's mirror gate crept 6 mV over the first 20 ns after the wake, so the current written
  into the first cell was not yet the one that the same input gives later.

Pre-charging the cells to the baseline made no difference, so the empty cells of the armed
start are not the cause. The blanking now also holds the PEAK latch clear over the decision
that reads the first cell written after the wake. BLANK ends at the fourth STROBE instead of
the third, and the first decision that can latch compares cells written 36 ns or more after
ENABLE. The same run then froze the sample 6 ns before the maximum. An event whose peak comes
early after its trigger freezes one phase later than before. The scratch decks are not
committed, so the figures cannot be re-run from the tree. ``wake_kick`` and ``tail_settling``
measure the two effects.
