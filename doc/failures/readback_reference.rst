Read-back reference collapsed at the start of the hold
======================================================

The read-back load first returned to the v2i's own reference diode, which carried 5 uA.
At PEAK, VOUT starts far from the held value, so the v2i and the frozen cell differ by
up to 20 uA, and that difference pulled the reference from 0.79 V to 0.14 V. The hold
buffer took the same node as its reference, so the loop stayed off and VOUT stayed at
ground. The load now returns to VBL, which the hold buffer also takes as its reference,
and the diode and its 5 uA are gone.

The load is now 10 kOhm rather than 20, which moves the VI pole from near 60 MHz to near
130 MHz, and the read-back pair's degeneration was raised to keep the loop gain. VI
settles within 4 mV of VBL, the buffer's offset, at every level. At tt it sits 2.1 mV above
VBL, so the load carries about 0.21 uA, which the v2i's gm turns into about 2.6 mV on VOUT
at 41 mV and 2.1 mV at 287 mV. The fitted line absorbs most of that as offset and slope,
and a scratch read-back deck of four fully settled levels left a bow of 15 uV. That deck is
not committed, so the figure cannot be re-run from the tree.
