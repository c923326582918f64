Idle load closing under the gate switch
=======================================

In a scratch read-back deck of pd_core and the hold buffer at tt, three identical cells
written with the same level read back up to 0.45 mV apart. The idle load on VI closed
within 0.1 ns of the write pulse's end, while the cell's gate switch was still turning
off, so the stored gate followed part of the step on VI. How far it followed depended on
the other edges of that clock tick, so it differed from cell to cell.

The idle load now closes through a kit delay cell, after the cell's write switch has
opened, and the cells in the same deck read back within 0.04 mV of each other. The deck
is not committed, so the figures cannot be re-run from the tree. ``readback`` covers the
spread.
