Design review
=============

The plan was reviewed before any design work, and a second review of the plan followed.
Each finding below has a failing case, a severity, the fix taken into the design, and
the run that covers it. The runs named here are the sign-off benches in
``signoff/julpeakchannel.toml`` and the Icarus test behind ``make logic``. A run that
does not exist yet says so. Figures are from the schematic at the typical corner unless
a row says otherwise, and each names the run that printed it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 40

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run and what it showed
   * - 1
     - The frozen cell k-2 is the cell that phase N(k+1) writes. A flip-flop in the path
       lets a sliver of that write through, about 1% of reading.
     - serious
     - PEAK is latched inside pd_core at the end of tick B. Each cell writes on N_k and
       not PEAK. N_k is also gated by RUN, which falls with PEAK, and N(k+1) starts two
       ticks after the latch.
     - The channel bench measures the frozen gate from PEAK to RESET and fails on a move
       of 0.05% of reading. In ``signoff sim channel`` at tt it moved 0.0385%, 0.0111% and 0.0039% of what was
       written at 1, 4.9 and 7 fC. The planted fault ``write_gate_removed`` removes the
       cell's write gate. Since the clock runs on from PEAK to FLAG, the next phase writes
       the frozen cell without it: a patched copy of commit f9d80e0 read 206.79 mV for 1 fC
       in ``signoff sim channel`` at tt. The fault is aimed at ``droop``, where it is not
       caught (finding 16).
   * - 2
     - Reading VOUT from the frozen cell's gate adds that cell's threshold, about 2% of
       reading per sigma at 1 fC.
     - serious
     - In hold the v2i input moves to VOUT, and the hold buffer servos VOUT until the v2i
       current equals the frozen cell's, through a 20 kOhm load to VBL.
     - ``readback`` writes one level into each cell and reads each frozen in turn: see
       finding 12. The linearity bench runs under 5 mismatch samples in CI
       (peak_error_mismatch).
   * - 3
     - A gain mismatch between the comparator's inputs shifts the decision at every
       charge and widens the error over charge.
     - serious
     - Both samples pass through one PMOS memory and one chain of auto-zeroed stages.
     - ``compare`` sweeps the later sample past the earlier one at three levels, as
       finding 11 gives. The sweep of the pulse's phase at 5 mismatch samples is not run
       yet and is listed in ``signoff/pending``.
   * - 4
     - Powered up with ENABLE high, the first RESET left VDDE drawing 125 uA.
     - serious
     - An accepted RESET clears ENABLE, HOLD_ON, PEAK, FLAG and the blanking count.
     - ``make logic`` starts the control from zeros, ones and unknown state: 3491 checks,
       no failure in each (the full run of commit 2618aa2). ``standby`` powers the channel up with the enable latch set
       and reads 10.2636 uA drawn by VDDE and the two event bias lines at ff and 70 C after
       the first RESET (the full run of commit ff578c8, the kit cells extracted), against 2 uA, listed in
       ``signoff/pending``.
   * - 5
     - A RESET 10 ns after a short HIT was accepted mid-event, and a RESET held through
       an event erased it.
     - serious
     - Only a rising edge of RESET with HIT low is accepted, and it clears the channel.
       The enable latch cannot set during the sequence.
     - The channel bench holds the cases RESET during HIT, RESET held through an event,
       RESET 2 ns after HIT and a staircase of five steps across the threshold, 0.48 to
       0.56 fC at tt and moved with the follower's level at other corners. The
       planted fault ``reset_during_hit`` accepts the edge while HIT is high.
   * - 6
     - Waking the v2i kicked the passive shaper, 1.9% of reading at 1 fC.
     - serious
     - The shaper ends in an always-on follower, which drives the discriminator and the
       v2i.
     - ``make wake_kick`` at tt on commit a4c160e, the kit cells extracted: the follower moves 22.7 mV within 10 ns
       of ENABLE, and +0.021 mV at the 1 fC peak time and +0.010 mV at the 7 fC one, against
       0.05 mV. Before VOUT was parked and the follower pair's drains were held, the same run
       gave 43.8 mV, -1.9 mV at the second sample and -0.059 mV.
   * - 7
     - Samples were written while the gated bias settled.
     - moderate
     - The mirror gate lines stay biased, and each VDDE tail is gated at a series device.
     - ``make tail_settling`` on commit a4c160e, the kit cells extracted: at ss and 0 C the hold buffer's
       tail and the v2i branch settle to 1e-4 from 4.50 Ts after ENABLE, and the output tail
       from 3.49 Ts, against 2 Ts. At ff, 70 C and 1.7 V they take 4.50, 3.50 and 3.50 Ts. The
       miss is listed in ``signoff/pending``. The blanking
       now also covers the decision on the first cell written after the wake
       (``doc/failures/first_write_settling.rst``).
   * - 8
     - Clearing depended on the RESET width.
     - moderate
     - An accepted RESET starts a sequence of 12 phases counted on STROBE. The CSA reset
       switch closes for the first 4, and CLAMP holds for the rest.
     - The channel bench case of 20 fC, a 3 ns RESET, then 7 fC, held within 0.5% of the
       lone 7 fC event with no HIT between.
   * - 9
     - A weak-inversion DC feedback made the CSA nonlinear.
     - moderate
     - The feedback is six W=0.5 L=15 devices in series, biased from a replica fed at
       about 13 nA, near 1.5 GOhm at tt.
     - ``make csa_residual`` on commit 53c947e: 0.0087% at tt, 0.0273% at ss and 0.0354% at
       ff, against 0.05%. With the input branch at about 90 uA (finding 44, commit 8960459)
       0.0197%, 0.0197% and 0.0619%, over at ff and listed.
   * - 10
     - FLAG rose before VOUT had settled.
     - moderate
     - VOUT is read 50 ns after FLAG.
     - The channel and linearity benches read VOUT 50 ns after FLAG.

Review of the first cut
-----------------------

The first cut was reviewed after its first full run. Its findings are numbered on from
the first review. Runs named ``make`` are outside CI and their results are given here. A
figure marked "scratch" comes from a deck that is not committed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run and what it showed
   * - 11
     - The comparator's decision moved with the level, from 0.55 mV above the earlier
       sample at 1 fC to 3.5 mV at 4.9 fC, a gain mismatch near 1%. The memory switch's
       charge grows with the stored current, and its dummy matched one level.
     - serious
     - The memory is released a tick before the first stage stores Y, so the stored level
       holds whatever the switch left on the memory gate, and the decision falls at equal
       cell currents. The first stage is a differential pair against a twin input on a copy
       of Y, so its own release is common to both sides.
     - ``compare`` at tt: offset 0.064 mV and gain mismatch 0.019% (signoff run). Once at ff
       and 70 C, the committed deck of that time with signoff's ff header, run outside CI
       before its windows were shortened: thresholds 0.084, 0.119 and 0.102 mV, offset
       0.091 mV, gain mismatch 0.0062%.
   * - 12
     - The read-back error depended on the level, +5.2 mV at 40 mV and +3.4 mV at
       197 mV, because the memory drain sat at different voltages in write and read.
     - serious
     - Each cell and the V2I output are cascoded, and every cell's outer terminal is kept
       near 0.9 V by a keep switch while it is connected to nothing else. The cascodes share
       one bias line from a replica branch in the V2I.
     - ``readback`` in the full run of commit ff578c8: at tt error 0.0144% of reading and
       spread 0.0203 mV over four levels, each frozen in a cell in turn, against 0.05% and
       0.05 mV, and at ff 0.0393% and 0.0337 mV. At ss the top write still rings (0.1015%,
       0.141 mV), listed in ``signoff/pending`` (``doc/failures/write_settling_ss.rst``).
   * - 13
     - VOUT started each hold from about 0.1 V and was still 190 mV low 50 ns after FLAG
       at 7 fC.
     - serious
     - The hold buffer holds VOUT near VBL until PEAK and reads back from there, and FLAG
       waits five STROBEs after PEAK, so the hold settles from VBL (finding 39). VOUT is
       parked on VBL while the buffer is off, and the read-back waits about 4 ns after PEAK
       for the load to pull VI up.
     - The channel bench's read 50 ns after FLAG and its held check. ``buffer_loop``
       prints the lowest margin over the zero and the read-back at 1 and 7 fC (finding 17).
   * - 14
     - The reset sequence waited for RESET to fall, so an event under a held RESET raised
       no FLAG.
     - serious
     - The sequence is counted from the accepted edge. A flop set by that edge holds the
       count clear until the first STROBE.
     - ``make logic`` runs the reset test from zeros, ones and unknown state, with RESET
       pulsed and held: 520 checks each, no failure (the old control failed 9 with RESET
       held). The channel bench's ``reset_held`` case: FLAG 171.8 ns after a 4.9 fC charge that came under a RESET held high since the edge, read 198.73 mV, and cleared (signoff sim, tt).
   * - 15
     - A full CI run produced no channel or linearity figure. Whole-channel runs of about
       1 GB ran side by side and were killed for memory or hit their time limit.
     - serious
     - A command bench runs its schedules one after the other in one ngspice process,
       from an armed channel, saving only its probes.
     - .ci/run on a clean clone on 8 cores: SIGNOFF OPEN in 73 minutes and 204 core-minutes,
       with no run killed for memory (about 1.06 GB per whole-channel process). That misses
       the 30 minutes. The readback bench took 28.6 min and started after 20 minutes, the
       three faults ran last, and three linearity samples hit the bench's 20-minute limit,
       since raised to 40. After the linearity bench stopped at the first charge without
       FLAG and the small benches were shortened, .ci/run on a clean clone of 673be81 took
       41.5 minutes and about 128 core-minutes, with no run timed out: the main phase ended
       with readback at 28.2 minutes and the fault reruns took 13.2 more. Once FLAG waited
       three STROBEs and the channel ran at all three corners, the full run of commit 2618aa2
       took 63.9 minutes and 376 CPU-minutes, with no run killed or timed out. With the
       interlock's case run early, the full run of commit 3452c87 took 53.5 minutes and
       352 CPU-minutes. With every corner and the kit cells extracted, the full run of commit
       ff578c8 took 95.5 minutes and 617 CPU-minutes. That misses the 30 minutes and the CPU
       budget of about 200 CPU-minutes, listed in ``signoff/pending`` (``doc/failures/ci_time.rst``).
   * - 16
     - With the write gate removed, RUN still stopped the next write, so
       ``write_gate_removed`` was a fault that no row could show.
     - serious
     - ``decision_inverted`` hands the PEAK latch the inverted decision, a real slip aimed
       at function_typical. ``write_gate_removed`` is aimed at ``droop``, a 2-minute run at
       ff, and stays listed as a miss there.
     - ``decision_inverted`` is caught by function_typical: the lone 1 fC event raised no
       FLAG before its clearing RESET (the full run of commit ff578c8, the fault at tt).
       ``reset_during_hit`` is caught too: the event under a RESET edge while HIT was high
       raised no FLAG. Once the clock ran on to FLAG,
       ``write_gate_removed`` failed the channel bench at tt (a patched copy of commit
       f9d80e0, the lone 1 fC event read 206.79 mV against a follower peak of 40.76 mV),
       but ``droop`` at ff gave 0.0236% of full scale against 0.0681% unpatched, inside the
       1% limit (the full run of commit ff578c8), so it stays listed in ``signoff/pending``.
   * - 17
     - The read-back loop's gain carries the V2I's gm times the VI load, 1.3 to 2.2 over
       the range, so a buffer compensated as a follower could lose most of its margin.
     - serious
     - The input pair is degenerated for the read-back's gain, and ``buffer_loop`` runs
       the zero, where the buffer follows, and the read-back at the 1 and 7 fC levels.
     - ``buffer_loop``: 75.5 degrees at tt, 78.0 at ss and 68.4 at ff (the full run of
       commit ff578c8, on the auto-zeroed buffer of finding 39).
   * - 18
     - The droop budget ignored the read-back's gain of about 3 from the frozen gate to
       VOUT.
     - serious
     - The frozen cell must leak under 30 pA at ff and 70 C, or its storage must grow.
     - ``droop`` at ff and 70 C: 0.0681% of full scale over 5 us (the full run of commit ff578c8).
   * - 19
     - The comparator's sub-phases might not fit a tick at ff, where Ts was about 15 ns.
     - serious
     - The body timer of the phase clock grew from 280 to 360 kOhm, so Ts is 26 ns at
       tt, 0.19 of the peaking time.
     - ``clock_start``: Ts = 25.95 ns at tt, 35.40 ns at ss and 19.61 ns at ff with the kit
       cells extracted (the full run of commit ff578c8). ``compare`` at ff, as in finding 11.
   * - 20
     - The power margin was 16 uA, and the cascodes and the new comparator add to it.
     - serious
     - The current came out of the always-on front end: the CSA's input branch went from about 165 to 120 uA and its folding sinks from 60 to 19 uA, and the four front-end reference lines were halved. VDDA fell from 270 to 197 uA (``doc/failures/awake_power.rst``). Finding 44 took the branch to about 90 uA.
     - ``power`` at tt: 0.8392 mW with the kit's plain netlists, VDDA 197.26 uA, VDDE
       261.60 uA and VDDD 7.39 uA (the full run of commit 2618aa2). With the kit cells
       extracted from their layouts it reads 0.8862 mW, VDDE 278.74 uA and VDDD 16.31 uA (the
       full run of commit ff578c8), and 0.9104 mW with every one of them extracted (``make
       power_extracted``), listed in ``signoff/pending`` (finding 42).
   * - 21
     - VOUT's start error at PEAK: PEAK latches 1 to 2.5 Ts after the true peak, and VI sat
       below VBL while cells were written.
     - moderate
     - The VI load and the buffer's VI input connect only from PEAK.
     - The linearity bench reads VOUT 50 ns after FLAG: 0.694% of reading at tt, but 7.98%
       at ss and 5.78% at ff (signoff run), so the row stays open for the corners. The
       settling of the read-back from a 6% start at ss has not been run on its own.
   * - 22
     - An edge-counted sequence has no known start at power-up.
     - moderate
     - The flop set by the accepted edge clears the count until the first STROBE.
     - ``make logic``, as in finding 14.
   * - 23
     - Serial command benches made the model the longest CI job.
     - moderate
     - The model is not built yet. Its searches are to be single staircase decks.
     - Not covered yet. ``signoff/pending`` lists ``model_agreement``.

Project review of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run and what it showed
   * - 24
     - Blanking was counted in the control, but PEAK is latched inside pd_core. A first
       decision on old, nearly equal cells could freeze the event and stop the clock.
     - serious
     - BLANK goes from the control to the comparator and holds the PEAK latch cleared
       for the first five STROBEs after ENABLE, so the decisions that read a cell written
       before the event are never latched (four STROBEs before finding 39).
     - ``blanking`` writes the old cells of the two events from two ramps, so they differ
       by 0.17 mV and -3.62 mV, and PEAK comes 50.8 ns after the follower's maximum in
       both (blank_ok = 1, the full run of commit ff578c8). It is a row of the project's
       own, ``blanking_both_orders``.
   * - 25
     - CSA stability was checked only with the reset switch open. With it closed the
       feedback factor nears 1.
     - moderate
     - The reset switch is W=2 with a W=1 dummy, and OUT carries 2 pF through a switch
       while the reset switch is closed (``overload_recovery_corners.rst``).
     - ``csa_loop`` runs both states and prints the lower margin, that with the switch
       closed: 82.3 degrees at tt, 80.8 at ss and 78.9 at ff (the full run of commit ff578c8).
   * - 26
     - Power was averaged over a window in which the clock stops at PEAK.
     - moderate
     - None needed in the circuit.
     - ``power`` averages VDDA, VDDE and VDDD over whole phases, from the end of wake-up
       (the third STROBE) to the STROBE that latched PEAK, with the hold buffer on:
       0.8862 mW at tt (the full run of commit ff578c8).

Review of the corners
---------------------

The channel of commit 55be574 was run at ss and ff with more nodes saved, and the revised plan
was reviewed once more. Findings 27 to 33 come from those runs and 34 to 38 from the review of
the revised plan. Finding 39 comes from a mismatch sample of the whole channel, finding 40 from the standby bench, finding 41 from a start-up run of the front end, and findings 42 and 43 from the full runs with the kit cells extracted. Figures named ``signoff sim`` are one bench at one corner on the commit
given, and those named ``make`` are runs outside CI. Where a figure is given with the kit
cells extracted, the deck benches still ran the 21 kinds of kit cell inside the control, the
phase clock and the comparator from the kit's schematic netlists (see the README's Results).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run and what it showed
   * - 27
     - At ss, 0 C and 1.7 V the write did not settle. The idle switch let VI climb to 1.31 V
       between writes, and the frozen gate of 4.9 fC ended 4.9 mV high, so VOUT read 9.7% high.
     - serious
     - The idle load is a replica of a cell's write path, so idle and write put VI at the same
       level at every corner. Write switches are W=6, and the replica's cascode has its own
       bias line (VCI), because its switching moved the cells' line by 40 mV at ss
       (``write_settling_ss.rst``).
     - ``readback`` now times its staircase from the clock. ``signoff sim`` on commit
       33013ac: 0.0144% and 0.0131 mV at tt, 0.0407% and 0.0976 mV at ff, 0.312% and 0.434 mV
       at ss, where the top write (287 mV) still rings with a period near 13 ns. A wider gate
       switch settled it (0.018%) but bent the line at tt and ff, so it was taken back. With
       the kit cells extracted the full run of commit ff578c8 gave 0.0144% and 0.0203 mV at
       tt, 0.0393% and 0.0337 mV at ff, and 0.1015% and 0.141 mV at ss, where the miss stands
       in ``signoff/pending``.
   * - 28
     - VOUT rang and was 1.8% low 50 ns after FLAG at ss for 7 fC.
     - serious
     - FLAG rises a fixed count of STROBEs after PEAK, now five, so its delay follows Ts
       (``flag_before_settling.rst``).
     - ``signoff sim event`` at tt: FLAG 234.46 ns after the charge, VOUT 198.71 mV above
       the baseline (``make event`` on commit b173a81, 5.0 minutes, 1.2 GB). At ff 200.79 ns
       on commit 9d9be40. The linearity bench, read 50 ns after FLAG, gives 0.5975% of
       reading at tt, 0.4978% at ss and 0.4130% at ff (the full run of commit 2618aa2).
       With five STROBEs and the kit cells extracted: FLAG 296.96 ns and VOUT 198.18 mV
       (``make event`` on commit a4c160e), and 0.2661%, 0.1928% and 0.1091% (the full run of
       commit ff578c8, four charges at ss and ff).
   * - 29
     - The comparator found no threshold at ff or ss, and at ff the latch seemed to decide
       against 13 mV.
     - serious
     - The gain stages were too slow and Y had not settled from the cell change. The
       comparator was rebuilt with four 5 uA stages, a buffer and an equalized latch, its
       window running from the end of SEL to the middle of tick C, timed by the clock's own RC
       timers (``comparator_corner_decisions.rst``). The latch alone decided down to 0.08 mV.
     - ``compare`` is timed from the clock's writes. ``signoff sim`` on commit 33013ac:
       offset 0.0156 mV and gain mismatch 0.041% at tt, 0.127 mV and 0.032% at ff. At ss
       the thresholds are -0.11 mV at 40 mV and -0.2 mV at 150 mV and out of reach at
       290 mV, because the write of the next cell moves the cells' cascode line while the
       comparator reads (``compare_ss_level.rst``). With the kit cells extracted the bench
       finds its thresholds at ss too: offset 0.0657 mV and gain mismatch 0.2233% against
       0.2%, listed in ``signoff/pending``, and 0.0094 mV and 0.041% at tt, 0.0598 mV and
       0.043% at ff (the full run of commit ff578c8).
   * - 30
     - Runs started armed from an operating point left the decision latch at its balance
       point.
     - serious
     - The armed start sets every flop and latch, the decision latch included
       (``armed_start_state.rst``). The linearity bench counts a charge without FLAG as 100%
       of reading and stops there.
     - ``peak_error_mismatch`` prints a figure at each of its 5 samples, and every charge
       raised FLAG: 0.1108, 0.3981, 0.6702, 0.3269 and 0.5703% of reading, four charges
       each (the full run of commit ff578c8).
   * - 31
     - Under mismatch sample 1 the comparator's threshold was about 0.9 mV off.
     - moderate
     - Each stage now stores from the decision until its own window ends, in stage order, so
       each release is stored by the stage after it (``comparator_mismatch_offset.rst``).
       What the last stage, the buffer and the latch leave is not cancelled yet.
     - ``make compare_seeds`` on commit 85a3cbf: 0.017 mV nominal, 0.151 and 0.217 mV at
       seeds 2 and 5, and no figure at seeds 1, 3 and 4, against 0.15 mV. Listed in
       ``signoff/pending``. It has not been rerun on the current tree.
   * - 32
     - A 1.1 ns write at the end of the reset sequence moved a cell's gate by up to 30 mV.
     - moderate
     - pd_core holds the sequence until the open write ends, so the last write is a whole
       phase (``sequence_end_write.rst``).
     - ``blanking`` at tt: old cells 13.052 and -8.811 mV apart, against 13.866 and
       -35.090 mV with the glitch (``signoff sim``, commits 26feabd and a6d9fa4), and 0.17
       and -3.62 mV with PEAK 50.8 ns after the follower's maximum in both, with the kit
       cells extracted (the full run of commit ff578c8).
   * - 33
     - Decks and scripts named the kit by the machine's path.
     - moderate
     - Every deck and script takes the kit from ``$PDK_ROOT``.
     - ``tests/test_kit.py`` finds no absolute kit path in any deck or script.
   * - 34
     - The v2i's output current moved with VI at ff, 70 C and 1.7 V, 0.15% per 0.1 V.
     - serious
     - The output cascode is a high-threshold PMOS, W=64 and L=1.5, with its gate at VSS
       (``v2i_vi_sensitivity.rst``).
     - ``v2i`` at tt, ss and ff: 0.0097, 0.0122 and 0.0120% per 0.1 V (``signoff sim``,
       commit 33013ac, and the same in the full run of commit ff578c8). At ff, 70 C and 1.7 V it gives 0.0334%,
       against 0.02, listed with the crossings.
   * - 35
     - A RESET between PEAK and a delayed FLAG left FLAG's count running through the
       sequence.
     - serious
     - SEQUENCE holds PEAK, FLAG, FLAG's count and the blanking count clear as levels, and
       blanking counts from the first STROBE after ENABLE (``delayed_flag_clear.rst``).
     - ``make logic``: an edge one STROBE after PEAK and HIT 1 ns after the sequence, 3491
       checks from each start, no failure. The channel bench's ``reset_after_peak`` and
       ``after_sequence`` cases passed at tt and ss (the full run of commit ff578c8), and at
       ff in the full run of commit 2618aa2, before the bench came to stop at ff at the 1 fC
       case.
   * - 36
     - Two STROBEs after PEAK left about 23 ns at ff to settle a start 2 to 5.5% low.
     - serious
     - Three STROBEs, and five since the hold starts from VBL (finding 39).
     - As finding 28. ``flag_delay`` was 234.46 ns at tt, 309.57 ns at ss and 202.61 ns at ff
       with three STROBEs (the full run of commit 2618aa2), and is 324.51 ns at tt and
       404.69 ns at ss with five and the kit cells extracted, with no figure at ff (the full
       run of commit ff578c8).
   * - 37
     - The comparator's targets were three times its share of the 0.5% stretch.
     - moderate
     - 0.15 mV and 0.2% stay the targets for the 1% limit, and 0.05 mV and 0.05% are printed
       as stretch rows.
     - ``compare_offset_stretch`` and ``compare_gain_mismatch_stretch``: 0.0094 mV and
       0.041% at tt, 0.0657 mV and 0.2233% at ss, 0.0598 mV and 0.043% at ff (the full run
       of commit ff578c8).
   * - 38
     - A leakage target of 100 pA broke the droop budget.
     - moderate
     - 10 pA at ff and 70 C.
     - ``droop`` at ff and 70 C: 0.0681% of full scale over 5 us (the full run of commit ff578c8). The
       channel bench's frozen-node check.
   * - 39
     - The buffer's offset held VI off VBL, and the load's current read 1 fC 2.1% off at a
       mismatch sample.
     - serious
     - The buffer auto-zeroes while BLANK is high (``readback_buffer_offset.rst``).
     - ``readback_offset`` at tt: 1.023% (commit 811ddee), 0.0542% (the full run of
       commit ff578c8).
   * - 40
     - Between photons the bias fed 5 uA into each sleeping block's diode, 10.26 uA against
       2 uA.
     - serious
     - None; a switched chain met it twice, taken back (``standby_bias_lines.rst``).
     - ``standby`` at ff: 10.2636 uA (full run, ff578c8); listed.
   * - 41
     - A RESET 100 us after power-up read 4.9 fC 10% low (scratch deck); readings settle 50 us after the first RESET.
     - moderate
     - README: wait 1 ms, discard 50 us.
     - ``make startup``, three corners: within 0.1% on commit 544bb59; -0.146% at tt on commit 8960459 (finding 44), listed.
   * - 42
     - Kit cells ran from plain netlists without junctions or wiring; power read 0.841 mW.
     - moderate
     - Kit cells are simulated extracted from their layouts; the deck benches still miss 21 kinds.
     - ``power`` at tt: 0.8862 mW (full run, ff578c8), 0.9104 mW all extracted (``make power_extracted``); see finding 44.
   * - 44
     - With every kit cell extracted the power read 0.9104 mW. The control clocked 14 flops on every STROBE, and the CSA drew 131 uA.
     - serious
     - Latched enables pass STROBE to each count only while it can move. The CSA's input branch fell to about 90 uA.
     - ``make power_extracted``: 0.8383 mW (commit 7b01412). ``blanking`` found the sequence a phase short in 8960459, mended. Residual and recovery worse, listed.
   * - 43
     - At ss the 20 fC overload's RESET at 450 ns fell between PEAK and FLAG, dropping the event.
     - moderate
     - Judged on its own row, ``overload_case``; circuit unchanged.
     - ``channel`` at ss (full run, ff578c8): function_ok 1, overload_ok 0; listed.

The crossings
~~~~~~~~~~~~~

``make crossings`` runs each block's shortest bench at ss (0 C, 1.7 V), at ff with 70 C and
1.7 V, at ss with low resistance and capacitance, and at ff with high. It was run once, on
commit 02553eb, before the front end's clamp, the CSA's recovery and the idle load's own line
were merged. It took about 60 minutes with two runs at a time, and the compare bench took 12.4
to 13.1 minutes of it at each crossing. The script now runs one bench at a time. The rows that
it missed:

=================== ==================== ================================================
Crossing            Bench                What it printed
=================== ==================== ================================================
ss                  compare              no threshold within reach
ss                  readback             0.2989% and 0.42274 mV
ff, 1.7 V           v2i                  0.0334% per 0.1 V
ff, 1.7 V           compare              no threshold within reach
ff, 1.7 V           readback             spread 0.0528 mV
ss, low passives    compare              no threshold within reach
ss, low passives    readback             23.0% and 28.4 mV
ss, low passives    buffer_loop          59.2 degrees
ff, high passives   compare              gain mismatch 0.081%, against the 0.05% stretch
ff, high passives   readback             0.0840% and 0.0766 mV
=================== ==================== ================================================

Every other row was met: csa_loop 65.4 to 75.2 degrees, enc 170.5 to 181.1 electrons,
threshold 0.4463 to 0.5621 fC over 16 samples, clock_start, and buffer_loop 66.7 to 81.8
degrees elsewhere. These misses stand in ``signoff/pending`` under ``corner_crossings``. The
readback at ss with low passives has not been traced yet.
