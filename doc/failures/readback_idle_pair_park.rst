Idle read pair left to drift between holds
==========================================

The hold buffer reads back through its own pair, which is idle while the buffer follows SHOUT.
Its drains were held up by minimum source followers and its tail and sources floated, so the
state in which a hold started depended on how long ago the last hold had ended. In the
``readback`` run of 673be81 at tt the first hold of the run, after the operating point, read
25 uV above the fitted line at 41 mV, every other within 0.021% (``readback_first_hold.rst``).

An idle tail for the pair had evened the holds but slowed the hold's settling in the channel,
because it moved the idle pair away from its rest state.

Fix
---

While READ is low, the idle pair is now parked by three minimum switches: both drains to the
load node D1, and the tail to the reference VREF. The pair's gates sit at VREF as well, so the
parked pair carries no current, and the switches reach their levels within a few nanoseconds
of the end of a hold or of the wake. D1 is the node that the drain D1R joins when READ rises,
and X, which XR joins, sits at D1's level, so the drains no longer step at the start of a hold.
XR is parked at D1 and not at X, so that no path through the idle pair joins D1 and X while the
buffer follows.

Figures
-------

``signoff sim signoff/julpeakchannel.toml readback --corner tt`` with the parked pair, on the
clock-timed bench (``readback_clock_timing.rst``), read the first hold of the run (41 mV, cell 1)
8.7 uV under the fitted line, and every level within 9 uV of it (error_pct 0.021, spread_mv
0.010). The hold settles to within 0.05% by 74 ns after PEAK at 41 mV and 73 ns at 287 mV,
against a read at 104 ns. ``buffer_loop`` moved by 0.02 degree at tt and ss with the parked
pair (75.6 and 78.3 degrees, signoff sim at each corner).
