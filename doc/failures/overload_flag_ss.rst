Overload FLAG at ss
===================

The channel bench's overload case puts 20 fC on the detector, clears it with a 3 ns RESET
450 ns after the charge, and reads 7 fC 1 us after the charge against a lone 7 fC event. The
case expects the 20 fC event's FLAG before that RESET.

With every kit cell simulated as extracted from its layout, ``signoff sim
signoff/julpeakchannel.toml channel --corner ss`` on the tree of commit e2b076b, and the full
run of commit ff578c8, gave no FLAG for the 20 fC event. HIT rose
19.4 ns after the charge and PEAK 308.4 ns after it. The follower stood 565 mV above VBL at
its maximum, 135 ns after the charge and more than twice the 7 fC level, and then fell by only
about 0.5 mV per ns, so PEAK came 173 ns after the maximum (56 ns for the lone 7 fC event).
FLAG follows PEAK by five STROBEs, and the clock's period at ss grew from 33.2 to 35.4 ns with
the extracted cells, so FLAG was due near 470 ns. The RESET edge at 450 ns came between PEAK
and FLAG, the control accepted it and dropped the event, as it must. The 7 fC event after it
raised FLAG 405.0 ns after its charge and read 241.84 mV.

Cause
-----

The case's clearing RESET comes at a fixed 450 ns, the FLAG limit, while a saturated event
latches PEAK late on its slow fall. The specification binds FLAG within 450 ns for events of
1 to 7 fC only, and a 20 fC event lies outside that range.

Fix
---

The circuit is not changed. The overload and the 7 fC event after it are judged on a row of
their own, ``overload_case`` (``channel.overload_ok``), so that they cannot hide the function
rows. The row is listed in ``signoff/pending`` while it misses at ss.

The same run showed that the held-RESET case's schedule assumed a reset sequence of 450 ns
at most, while at ss it lasted 451 ns, so the charge came before the sequence had ended and
the case did not run. The schedule now allows 520 ns (``SEQUENCE_NS`` in
``julpeak/schedule.py``), which still leaves the overload's 7 fC event 550 ns after its RESET.
