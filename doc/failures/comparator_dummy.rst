Memory switch error cancelled by the release order
==================================================

The first comparator balanced the charge of its memory switch with a third-size dummy on the
memory gate. That balance held for one charge split only. In the channel bench at tt the
decision then moved with the level, from 0.55 mV to 3.5 mV above the earlier sample between
1.0 and 7.0 fC, a gain mismatch near 1%. In a pd_core scratch deck at tt, which is not
committed, the memory gate still took about 5 mV from its switch, a current error of about
1.2 uA on Y.

The memory is now released in the gap of tick C, while the first stage still stores its
offset. Y settles with the earlier cell on it and the memory open, and only then, in the gap
of tick A, does the first stage let go of that level. Whatever the memory switch left on G is
in the stored level, so the decision falls where the later cell brings Y back to it, which is
at equal cell currents. The dummies on G and Y remain only to keep the step small enough for
the first stage to settle within tick A.

The release of the first stage is the remaining error. It happens at the stage's own input
level, which does not depend on the signal, and the twin input on a copy of the Y node takes
the same charge, so it cancels in the pair. The compare bench prints what is left.
