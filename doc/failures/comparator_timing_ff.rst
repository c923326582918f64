Comparator steps too long for a phase at ff
===========================================

With the phase clock of the first cut, Ts was 20.4 ns at tt and 15.4 ns at ff and 70 C. In
short scratch staircases of pd_core at ff, the first stage had not finished storing its
offset when it was released, and Y still moved during the compare, which put the threshold
0.25 to 0.35 mV above the earlier sample. The scratch decks are not committed, so these
figures cannot be re-run from the tree.

The body timer of the clock is now 360 kOhm instead of 280 kOhm. clock_start prints Ts =
24.7 ns at tt, 0.18 of the 135 ns peaking time, and a scratch run at ss gave 33.1 ns, so the
clock_start bench now holds ENABLE for 300 ns to see three N1 edges there. A scratch
staircase at ff, 1.9 V and 70 C, also not committed, gave this budget for one phase of 18.8 ns:

======================================================  ===========
Step                                                    Length (ns)
======================================================  ===========
cell change to the start of CMP                         1.1
Y settles from the change, stages 2 and 3 store         1.8
first stage output held, then released                  0.2
integration to the end of CMP, latch decides            4.2
memory auto-zero in tick C                              4.6
Y and the first stage settle with the memory open       6.4
first stage stores Y, then the cell change              0.4
======================================================  ===========

PEAK is taken about 0.7 ns after CMP ends at ff, about 12 ns before the next write of the
frozen cell starts.
