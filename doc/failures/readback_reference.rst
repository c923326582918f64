Read-back reference collapsed at the start of the hold
======================================================

The read-back load first returned to the v2i's own reference diode, which carried 5 uA.
At PEAK, VOUT starts far from the held value, so the v2i and the frozen cell differ by
up to 20 uA, and that difference pulled the reference from 0.79 V to 0.14 V. The hold
buffer took the same node as its reference, so the loop stayed off and VOUT stayed at
ground. The load now returns to VBL, which the hold buffer also takes as its reference,
and the diode and its 5 uA are gone.
