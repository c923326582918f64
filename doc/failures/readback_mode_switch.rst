Read-back start kicked by the hold buffer's mode change
=======================================================

At PEAK the hold buffer stops following SHOUT and servos VI to VBL. Two events at that
moment set most of the read-back error and of the spread between cells.

The idle read pair's drains (D1R and XR) float between holds and leak to ground. In a
scratch deck of pd_core and the hold buffer at tt, with the staircase at the current clock
timing and cell 1 frozen at four levels, the first hold after the reset sequence closed the
drain switches on drains at 0.05 V. Charging them to about 0.97 V took their charge from X,
which fell from 1.29 to 1.14 V, so VOUT jumped 50 mV above the answer, swung 20 mV below
it and settled with a time constant near 12 ns. Read 68 ns after PEAK, that event was still
0.33 mV short at 41 mV, while the later events, whose read pair had been on a few hundred
nanoseconds before, were within 0.04 mV. The line fitted at that read time missed by 0.20%
of reading. On a chip every hold follows a long idle, so every hold would start like the
first. Each idle drain is now held near 1.35 V by a minimum NMOS source follower from VDDE
(XMQ1 and XMQ2), which conducts only while READ is low. The hold still starts with a swing
of about 20 mV. It is the same after every long idle, but a hold that follows the last one
by about 100 ns starts from lower drains (see ``readback_first_hold.rst``).

The read-back load also connects at PEAK, when VI still sits at the idle load's level,
up to 110 mV under VBL at the lowest level. A read pair connected at the same moment
saw that step. The mode change now waits for a copy of PEAK delayed about 4 ns by a 5 uA
mirror discharging 20 fF, so the buffer follows SHOUT until VI has come up to within a few
millivolts of VBL. Neither change adds static current.

With both changes the same scratch deck started every hold alike, and the fitted line
missed by 0.034% of reading at 68 ns and 0.028% when fully settled. A second scratch deck
with three cells at 41 and 287 mV read the cells back within 0.015 mV of each other at
60 to 100 ns after PEAK, against 0.30 mV at 40 ns. ``buffer_loop`` is unchanged at 70.3
degrees at tt, 73.8 at ss and 60.7 at ff (signoff sim, each corner). The scratch decks are
not committed, so their figures cannot be re-run from the tree.
