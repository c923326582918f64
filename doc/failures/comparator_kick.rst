Comparator overloaded by the cell change on Y
=============================================

In the first pd_core runs the comparator never reported a smaller sample, even when the
later cell held 10 mV less at its gate. Between its write and its compare a cell's drain
is left open, and the cell discharges it to ground. Connecting it to Y then pulled Y
down by more than 200 mV. The auto-zeroed stages were PMOS amplifiers with 5 uA loads
and 50 fF couplings, so they integrated the kick and spent the whole compare tick
recovering from it, and their auto-zero in tick A could not bring them back either.

The fixes are these:

- The waiting cell is parked on a copy of the Y load.
- The cells change on Y in the gap after the auto-zero, before CMP.
- The first stage sees Y through a follow switch that is open during the gap.
- The auto-zero releases in order: follow switch, stages, then the memory switch.
- The stages are self-biased inverters with 20 fF couplings.
- The auto-zero runs through ticks C and A, and CMP is tick B alone.
