Channel reading at tt
=====================

A run of the channel bench at tt (its script in a scratch folder, on a netlist snapshot of
the tree) failed its first group. The 1 fC event read 41.77 mV against a follower peak of
69.73 mV, and VOUT moved 0.77 to 0.98 mV while held at every charge, three to nine times the
0.25% bound. Four faults were behind it, and each was found in scratch runs of one event:

- The bench took the follower's peak over the whole window from the charge, and so took the
  wake kick of 43 mV as the peak. It now takes the peak from the first cell written.
- VOUT started each event from about 1.7 V, so the hold buffer slewed through the first
  samples (``vout_idle_float.rst``).
- PEAK was clocked before a small decision had settled, one phase late
  (``peak_latch_race.rst``), and the first cell written after the wake read high
  (``first_write_settling.rst``).
- The read pair's systematic offset left VOUT 2.8 mV above the frozen sample
  (``hold_buffer_first_cut.rst``).

After these fixes ``signoff sim signoff/julpeakchannel.toml channel --corner tt`` passed every
lone, held-RESET, overload, RESET-during-HIT and race case. The figures of the full run are
in the README.
