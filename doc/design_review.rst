Design review
=============

The plan was reviewed before any design work, and a second review of the plan followed.
Each finding below has a failing case, a severity, the fix taken into the design, and
the run that covers it. The runs named here are the sign-off benches in
``signoff/julpeakchannel.toml`` and the Icarus test behind ``make logic``. A run that
does not exist yet says so. Figures are from the schematic at the typical corner unless
a row says otherwise. The channel bench at tt printed function_ok = 0: the 1 fC event
froze early, the 7 fC event had not settled 50 ns after FLAG, and the event under a held
RESET raised no FLAG. Most of the channel cases below are therefore built but not yet
passed.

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
       of 0.05% of reading. At tt it moved about 12 mV, 17% of what was written, because
       the gate follows the drain as VI settles in the read-back. The planted fault ``write_gate_removed`` removes the cell's
       gate. function_typical fails without it, so the fault cannot be judged yet, and
       because RUN also stops N(k+1) it may stay uncaught once it can.
   * - 2
     - Reading VOUT from the frozen cell's gate adds that cell's threshold, about 2% of
       reading per sigma at 1 fC.
     - serious
     - In hold the v2i input moves to VOUT, and the hold buffer servos VOUT until the v2i
       current equals the frozen cell's, through a 20 kOhm load to VBL.
     - ``buffer_loop`` closes that loop: 62.0 degrees at tt, 59.2 at ff and 8.1 at ss,
       VOUT 1.0443 V for 1.05 V written at tt. The read-back spread make target and the linearity bench under
       mismatch are not built yet.
   * - 3
     - A gain mismatch between the comparator's inputs shifts the decision at every
       charge and widens the error over charge.
     - serious
     - Both samples pass through one PMOS memory and one chain of auto-zeroed stages.
     - The phase-sweep make target is not built yet. ``blanking`` and the channel bench
       show the decision at tt. Its offset is about 2 mV at the follower, far from the
       0.15 mV target, and is listed as open.
   * - 4
     - Powered up with ENABLE high, the first RESET left VDDE drawing 125 uA.
     - serious
     - An accepted RESET clears ENABLE, HOLD_ON, PEAK, FLAG and the blanking count.
     - ``make logic`` starts the control from zeros, ones and unknown state: 519 checks,
       no failure in each. ``standby`` powers the channel up with the enable latch set
       and reads 0.0067 uA on VDDE at tt after the first RESET.
   * - 5
     - A RESET 10 ns after a short HIT was accepted mid-event, and a RESET held through
       an event erased it.
     - serious
     - Only a rising edge of RESET with HIT low is accepted, and it clears the channel.
       The enable latch cannot set during the sequence.
     - The channel bench holds the cases RESET during HIT, RESET held through an event,
       RESET 2 ns after HIT and a staircase of 0.01 fC steps across the threshold. The
       planted fault ``reset_during_hit`` accepts the edge while HIT is high.
   * - 6
     - Waking the v2i kicked the passive shaper, 1.9% of reading at 1 fC.
     - serious
     - The shaper ends in an always-on follower, which drives the discriminator and the
       v2i.
     - The wake-kick make target is not built yet.
   * - 7
     - Samples were written while the gated bias settled.
     - moderate
     - The mirror gate lines stay biased, and each VDDE tail is gated at a series device.
     - The tail-settling run is not built yet. ``clock_start`` shows N1 10 ns after
       ENABLE at tt.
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
     - The feedback is three 20 um devices in series, biased from a replica fed at
       about 5 nA, near 2 GOhm at tt.
     - The per-corner CSA and shaper residual run is not built yet. The noise bench
       shows 40.8 mV/fC at the follower, linear between 1 and 7 fC in a scratch run.
   * - 10
     - FLAG rose before VOUT had settled.
     - moderate
     - VOUT is read 50 ns after FLAG.
     - The channel and linearity benches read VOUT 50 ns after FLAG.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run and what it showed
   * - 11
     - Blanking was counted in the control, but PEAK is latched inside pd_core. A first
       decision on old, nearly equal cells could freeze the event and stop the clock.
     - serious
     - BLANK goes from the control to the comparator and holds the PEAK latch cleared
       until the third STROBE, so the decisions of the first two phases, which read a
       cell written before the event, are never latched.
     - ``blanking`` writes the old cells from a falling and then a rising ramp, so they
       differ by -1.6 mV and +21.2 mV at the two events. PEAK comes 10.1 ns and 9.4 ns
       after the follower's maximum (blank_ok = 1). It is a row of the project's own,
       ``blanking_both_orders``.
   * - 12
     - CSA stability was checked only with the reset switch open. With it closed the
       feedback factor nears 1.
     - moderate
     - The reset switch is W=2 with a W=1 dummy and the folding current is 60 uA.
     - ``csa_loop`` runs both states and prints the lower margin: 106.8 degrees open and
       70.8 degrees closed at tt, 77.6 at ff. At ss the CSA finds no operating point.
   * - 13
     - Power was averaged over a window in which the clock stops at PEAK.
     - moderate
     - None needed in the circuit.
     - ``power`` averages VDDA, VDDE and VDDD over whole phases, from the end of wake-up
       (the third STROBE) to the STROBE that latched PEAK, with the hold buffer on:
       0.821 mW at tt.
