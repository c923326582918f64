Reset sequence held by the RESET level
======================================

In the channel bench at tt, an event that arrived while RESET was still held high after
an accepted edge raised no FLAG. The sequence count was held clear for as long as the
accepted RESET stayed high, because the RESET level gave the counter a known start from
any power-up state. The sequence therefore began only when RESET fell, and the enable
latch could not set while it ran.

The sequence now counts from the accepted edge. A flop ``start``, set by that edge and
cleared by the next STROBE, holds the count clear, so the count starts from zero whatever
it powered up with. ``make logic`` runs the reset test from all zeros, all ones and
unknown state, each with a 3 ns first RESET and with the first RESET held high through
the whole sequence. The earlier logic fails the held case with 9 failures in that test.
