Comparator overloaded by the cell change on Y
=============================================

In the first pd_core runs the comparator never reported a smaller sample, even when the
later cell held 10 mV less at its gate. Between its write and its compare a cell's drain
is left open, and the cell discharges it to ground. Connecting it to Y then pulled Y
down by more than 200 mV. The auto-zeroed gain stages integrate their input at a few uA,
so they spent the whole compare tick recovering from the kick.

Three changes fix it. The cell is parked on a copy of the Y load while it waits. The
cell change on Y happens in the gap after auto-zero, before CMP. The first gain stage
follows Y only during AZ and CMP, through a series switch, so it never sees the kick.

