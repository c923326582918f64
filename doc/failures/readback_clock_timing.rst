Read-back bench tied to the typical clock
=========================================

The ``readback`` bench writes a level into a cell of pd_core through its own clock, lets the
comparator freeze that cell, and reads it back through the hold buffer. Its staircase of
follower levels had every step placed by hand in a gap between two writes of the clock at tt
(Ts near 24.6 ns), so it could not run at ss (Ts 33.1 ns) or ff (Ts 18.8 ns). It read each
of 10 levels from all three cells, 30 events, and took 20.7 minutes at tt in the full CI run
of 673be81 and 27.5 minutes in a ``signoff sim`` run at tt on this tree before the change.

How the bench runs now
----------------------

The run places its own stimulus from the clock's phases. It halts on each rise and fall of
the write phases (``stop when``), and after each write moves the follower's source 2 ns later,
inside the gap. ENABLE and BLANK are placed the same way: BLANK falls after the second write of
each event, and ENABLE drops for 14 ns after each read. Level e is frozen in cell e mod 3 + 1,
so the cells are read in turn. The phases before that cell's write rise 10 mV each, the next
write drops by 10% of the level plus 20 mV, and the follower then stands 5.5% under the level
when PEAK latches, as it does in the channel, so that the hold starts from there. VOUT is read
2.2 Ts plus 50 ns after PEAK, where FLAG and the reader take it in the channel, with Ts measured
in the same event from the rise of the first write phase to the rise of the second.

The bench takes 4 levels (41, 123, 205 and 287 mV) at every corner. Until commit a65aded it
took 10 levels from 41 to 287 mV at 1.8 V, six events more at about 6 CPU-minutes each. It
prints:

==================  =====================================================================
Figure              Meaning
==================  =====================================================================
error_pct           largest distance of VOUT from a line fitted to the written levels, in
                    % of reading
spread_mv           largest difference between the cells' mean distances from that line
write_error_mv      largest difference of a frozen cell's gate, 0.5 ns before its write
                    ends, from a v2i and cell that write all the time from the same source
settle_low_ns,      time after PEAK from which VOUT stays within 0.05% of its value 300 ns
settle_high_ns      after PEAK, at 41 and 287 mV
==================  =====================================================================

Because each level is read from one cell, spread_mv compares the cells through the line
rather than at one level. Note that it therefore also carries the line's curvature, at most a
few microvolts in the runs below.

Runtime
-------

``signoff sim signoff/julpeakchannel.toml readback --corner tt`` took 9 min 6 s with one or two
other ngspice processes on the machine, and 11 min 55 s on the same circuits with three to six.
At ss the 4 levels took 4 min 15 s and at ff 4 min 48 s. The target of 8 minutes at one corner
is therefore not met at tt on this machine.

The clock's phases set the time. A scratch run of pd_core writing for 240 ns at tt held about
660 time points a phase at reltol 1e-4, about 14 s a phase here, and 10 events freeze their
cells after 3, 4 and 5 phases, 39 phases in all, with 4 more for the reset sequence. The holds
cost little. What was tried, none of it in the bench:

- A step limit lifted through each hold (``set nostepsizelimit``) saved no measurable time
  and left VOUT stepping by up to 15 uV from one time point to the next at 41 mV.
- A scratch deck of two events at reltol 3e-4 took 2 min 28 s against 3 min 24 s at 1e-4, but
  read 49 and 137 uV higher at 41 and 287 mV; at 1e-3 it took 1 min 33 s and read 1 and 28 uV
  higher. Neither tolerance is safe for figures of tens of microvolts.
- An ``option reltol`` between a stop and its ``resume`` is not applied to the rest of the run
  (a scratch RC deck kept the same number of time points), so the tolerance cannot be loosened
  outside the writes.

The scratch decks are not committed, so their figures cannot be re-run from the tree.

Figures
-------

Each row is one ``signoff sim signoff/julpeakchannel.toml readback --corner CORNER`` run on the
committed circuits. The read comes 104 ns after PEAK at tt, 123 ns at ss and 91 ns at ff.

======  =========  =========  ==============  =======================  =======================
Corner  error_pct  spread_mv  write_error_mv  settle_low_ns (41 mV)    settle_high_ns (287 mV)
======  =========  =========  ==============  =======================  =======================
tt      0.0211     0.0105     0.0024          74.2                     72.9
ss      0.317      0.430      0.214           81.2                     84.7
ff      0.0865     0.0840     0.0114          75.0                     56.1
======  =========  =========  ==============  =======================  =======================

Every level at tt lies within 9 uV of the line, the first hold of the run 8.7 uV under it. At ss
the 287 mV write is not settled (``write_settling_ss.rst``), and at ff the frozen gate at 41 mV
moves 16.5 uV in the 300 ns after PEAK, which puts the 41 mV reading 37 uV over the line. VOUT
starts 11 to 19% under its final value at PEAK at 41 mV, and 7 to 8% at 287 mV, because the
hold buffer changes mode 4 ns after PEAK while VI comes up from its write level.
