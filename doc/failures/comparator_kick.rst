Comparator overloaded by the cell change on Y
=============================================

In the first pd_core runs the comparator never reported a smaller sample, even when the
later cell held 10 mV less at its gate. Between its write and its compare a cell's drain
was left open, and the cell discharged it to ground. Connecting it to Y then pulled Y
down by more than 200 mV, and the auto-zeroed gain stages spent the whole compare tick
recovering.

A change of cells still kicks Y by 10 to 45 mV, because the old cell stops sinking a few
tens of picoseconds before the new one starts, and the memory's current charges Y in
between. The comparator is built so that the kick never reaches a stage that integrates:

- The waiting cell is parked on a copy of the Y load until its connection has closed.
- The connection is a flop for each cell, so the cells change once per phase.
- The first stage's output is held at zero from its release until Y has settled.
- Stages 2 and 3 store their offsets until then, so they absorb what the first stage shows.
- Integration starts about 2.5 ns after CMP at tt, when the kick has decayed below 10 uV.

The follow switch of the first cut is gone. Opening it after the first stage had stored Y
put a transient on the floating input, and the first stage integrated it.
