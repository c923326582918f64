Frozen gate moved by the cell's own drain
=========================================

The channel bench at tt showed the frozen cell's gate moving about 12 mV between PEAK and
RESET. A cell whose drain is left open keeps sinking its stored current, so its drain falls
to ground within a nanosecond, and the gate follows through the memory's drain capacitance,
which grows as the device enters triode. The frozen cell is left open for one tick before
PEAK, and its drain then rises again to the read-back level.

The cascode holds the memory drain at one level only while the cell conducts. In a scratch
deck of one cascoded cell, the gate dropped 6.4 mV while its outer terminal floated for
5 ns and came back to within 0.08 mV once read. Each cell now has a keep switch and a
low-threshold PMOS diode that hold its outer terminal near 0.9 V whenever it is awake and
connected to nothing else, so the frozen cell is conducting at PEAK. In a scratch pd_core
and hold-buffer deck, the frozen gate then moved 2 to 14 uV from PEAK to a read 90 ns later
over 1 to 7 fC, against 15 to 34 uV when the keep switch used the comparator's parking
node, which sits near 0.65 V. Neither scratch deck is committed, so the figures cannot be
re-run from the tree.

Keeping the third cell conducting costs one cell current, 15 to 33 uA, while awake. The
keep switch opens when the cell sleeps, so the event blocks still draw nothing between
events.
