Clearing a delayed FLAG
=======================

Once FLAG waits for STROBEs after PEAK, a RESET can be accepted between PEAK and FLAG. A count
that only stopped at the accepted edge would run on while the sequence clocks 12 more phases and
raise FLAG with HOLD_ON low, and a count that was not cleared would give the next event an early
FLAG. The design review worked both cases on paper.

The control now holds FLAG's count clear while PEAK is low, while ENABLE is low and while
SEQUENCE is high, as levels. The blanking count is held clear while ENABLE is low or SEQUENCE is
high, and counts from the first STROBE after ENABLE.

The reset test (``make logic``) takes an event, accepts a RESET edge one STROBE after PEAK, runs
the sequence, and raises HIT 1 ns after SEQUENCE falls. It checks that no FLAG rises through the
sequence, that the next event is blanked for four STROBEs and flagged on exactly the third STROBE
after its PEAK, and, every 0.5 ns from the first RESET on, that no output is unknown and FLAG is
never high while HOLD_ON is low. Its PEAK is cleared whenever ENABLE is low, as the comparator's
latch is. The test passes from all zeros, all ones and unknown state, with the first RESET
3 ns long and held high: 3491 checks each, no failure. With the count never cleared, in a
scratch copy of the control (not committed), it fails on the first event, whose FLAG rises with
PEAK.

Decodes of the sequence count
-----------------------------

The end of the sequence (count 12) and the CSA reset (count below 4) were decoded from the
binary count. From 7 to 8 all four bits change on one STROBE, so for a few tens of picoseconds
the count can read 12, which would end the sequence four phases early, or below 4, which would
close the CSA reset switch for that moment. No run has shown either, but nothing prevented
them. Both are now flops that take the decode on the STROBE before (``done`` and
``switch_open``), so their outputs do not glitch.

``done`` clears ``request`` asynchronously, and ``request`` low clears the count and ``done``,
so the clear lasts until ``request`` has fallen. Yosys reports this loop as two logic loops
(rtl/channel_control.sv, where a comment says so).
