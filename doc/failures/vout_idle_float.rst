VOUT floating between events
============================

Between events the hold buffer is off and nothing drove VOUT. The channel's operating point
put it near 1.74 V, and at the next wake the buffer slewed it down by 0.85 V with its 35 uA
output sink into 2 pF. ``make wake_kick`` at tt saw the follower 44 mV off within 10 ns of
ENABLE and 1.9 mV off at the second sample, and the 1 fC event of the channel bench read
VOUT still settling 50 ns after FLAG.

VOUT is now parked on VBL by a minimum transmission gate while the buffer is off. The buffer
is on during the reset sequence too, where CLAMP holds SHOUT at the baseline, so VOUT has
already come down to VBL when the park closes and the gate carries no charge into VBL.

The buffer's own turn-on still kicked the follower. The follower pair's drains leaked to
ground while idle, and when the drain switches closed at the wake the pair's gate-drain
capacitance took about 20 fC from SHOUT. In scratch runs of the 1 fC event at tt the kick fell
from 43 mV to 18 mV once those drains were held near 1.35 V, like the read pair's, and the
follower was 0.13 mV off at the second sample instead of 0.51 mV. VOUT still dips by about
150 mV at the wake, because the output sink turns on before the first stage has pulled X down.
The scratch decks are not committed, so the figures cannot be re-run from the tree.
