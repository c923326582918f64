Read-back spread from the simulator's tolerance
===============================================

The first full ``readback`` run at tt (signoff sim) printed a cell-to-cell spread of
0.37 mV, from four events out of thirty that read back 0.15 to 0.35 mV below the other
two cells of their level. A scratch copy of two of its levels with every node saved
showed the stored gate of the odd cell settling 80 uV lower after its write, with the
same waveforms otherwise. With the time step limited to 0.05 ns instead of 0.2 ns the odd
cell read back within 0.05 mV of the others, and with a relative tolerance of 1e-4 instead
of the default 1e-3 within 0.03 mV. The gate switch turns off in about 0.2 ns, and at the
default tolerance its charge split was integrated differently from event to event.

``readback`` now sets the relative tolerance to 1e-4, which makes it about 2.5 times
slower. The scratch copies are not committed, so their figures cannot be re-run from the
tree. The whole-channel decks still run at the default tolerance, so their read-back
figures carry the same error of a few tenths of a millivolt.

Shorter runs were looked for in scratch copies of one ``readback`` event at tt, none of
which is committed. With reltol 1e-3 and chgtol 1e-16 the event took more time than with
reltol 1e-4 alone, and PEAK came 4 ns earlier, because the clock's period moved with the
tolerance. Gear integration took a third more time points, and a step limit of 1 ns instead
of 0.2 ns ran slower. While the clock runs, the deck needs about 25 time points per
nanosecond, and the holds are held to 5 by the step limit. The clocked part of the 30 events
is about 2.8 us, so the bench cannot come near 6 minutes at this tolerance without fewer
clocked phases per event.
