# julpeakchannel

julpeakchannel is a self-triggered readout channel for a CZT photon-counting gamma camera
on SKY130, in transistors. Detector charge is integrated by a charge-sensitive amplifier,
shaped by a CR-RC filter and caught by an event-clocked sampled peak detector. The peak
is held on VOUT and announced on FLAG until the readout answers with RESET. Between
photons only the amplifier, the shaper, the discriminator and their bias draw current.
The peak detector, its clock and the hold buffer wake on the event.

## How it works

The discriminator's HIT wakes pd_core. Its phase clock, an RC ring that runs only while
an event is being caught, writes the follower's level into three switched-current cells in
turn through a voltage-to-current stage (v2i). In every phase the comparator compares the
two cells that are not being written, through one PMOS memory and a chain of auto-zeroed
stages, and PEAK latches when the later sample is the smaller. The earlier cell is then
frozen, because PEAK gates every cell's write. The clock runs on for five more STROBEs
while the hold buffer settles, and FLAG rises on the fifth.

The hold buffer wakes with pd_core. Through the reset sequence and for the five blanked
phases of an event it stores its own input offset on two capacitors at its input pair, with
VOUT held near VBL, and it then waits there for PEAK. In hold the v2i takes VOUT as its
input, and the hold buffer servos VOUT until the v2i's current equals the frozen cell's, so
the cell's threshold and the v2i's gain cancel. The stored offset keeps VI on VBL, so the
read-back load carries no current from the buffer's mismatch. You read VOUT 50 ns after
FLAG.

A rising edge of RESET while HIT is low starts a sequence of 12 phases that closes the CSA's
reset switch for 4, clamps the shaper for the rest, clears FLAG and pd_core, and blanks the
first decisions of the next event, which would compare cells written before it.

After the supplies and IREF come up, wait 1 ms before the first RESET: the CSA's DC-feedback
gate line reaches 99% of its level only 270 to 330 us after the supplies, and until then HIT
fires by itself. Readings then settle only about 50 us after that first RESET, so discard the
events before then. The CSA's output still drifts after its reset, and the follower moved 0.21,
0.53 and -1.50 mV at tt, ss and ff in the 50 us after the sequence, against -2.48, -5.23 and
-1.79 mV from the operating point. With the RESET at 1 ms no HIT followed its sequence, and
4.9 fC 50 us later read -0.146%, -0.096% and -0.077% off a front end started from its
operating point, at tt, ss and ff, so tt misses the 0.1% that the design review asks for
(`make startup CORNER=tt`, `ss` or `ff` on commit 8960459: the front end alone, about a
minute). The benches start from a DC operating point instead.

```
          VTHR  TRIM[2:0]
            |      |
IN -> CSA -> SHAPER + FOLLOWER -+-> DISCRIMINATOR -HIT-> CHANNEL_CONTROL <- RESET
 |     ^       ^               |                        |   |   |  |
1 pF   |       +-- CLAMP ------|------------------------+   |   |  +-> FLAG
 det   +-- CSA_RESET ----------|----------------------------+   |
                               v            ENABLE, SEQUENCE, BLANK
                 +------------------- PD_CORE ------------------+
                 | V2I -> DELAY_CELL x3 -> COMPARATOR -> PEAK    |-> PEAK, STROBE
                 |          ^ N1 N2 N3   PHASE_CLOCK             |
                 +-----^------------------------------------+---+
                       | VOUT in hold                  VI   |
                 HOLD_BUFFER <------------------------------+ --> VOUT
```

## Ports

| Port | Kind | Use |
|---|---|---|
| VDDA | supply | always-on analog: bias, CSA, shaper, discriminator, trim DAC |
| VDDE | supply | event-powered analog: pd_core and hold buffer |
| VDDD | supply | channel_control in sky130_fd_sc_hd cells |
| VSS | ground | substrate ground |
| IN | analog input | detector anode |
| IREF | bias | 5 uA sunk from the bench's reference |
| VBL | bias | 0.9 V baseline of the shaper, the hold buffer and the read-back load |
| VTHR | bias | hit threshold, VBL plus 0.5 fC of the typical channel (0.9185 V) |
| TRIM2, TRIM1, TRIM0 | digital input | threshold trim code |
| RESET | digital input | readout request to clear, acted on at its rising edge while HIT is low |
| FLAG | digital output | a peak is held on VOUT |
| VOUT | analog output | held peak, read 50 ns after FLAG, drives 2 pF |

## Set-up

You need ngspice, Yosys with read_slang, Icarus Verilog, Magic, the sky130A kit under
`$PDK_ROOT`, Python 3 with pip, and `signoff`, the project's sign-off command, on your path. Every deck
takes the kit from `$PDK_ROOT`. Install the Python packages (numpy, scipy, pytest) with:

    make deps

## Running one event

    make event

runs one 4.9 fC event through the whole channel at tt: power-up, an accepted RESET and its
sequence, the charge at 500 ns, FLAG, and VOUT read 50 ns later. It prints a progress line
every 20 s and each stage as it is reached. With the kit cells that pd_core and the channel
instantiate extracted (see Results), on commit a4c160e, it took 13.4 minutes beside seven other ngspice runs on 8 cores (5.7 minutes of one core and 1.2 GB at commit
6b7496d, with the kit's plain netlists), and printed:

    event tt: baseline=0.90079, tflag=7.9696e-07, vread=1.099, flag_delay_ns=296.96, vout_held_v=1.099, vout_step_mv=198.18

FLAG comes 297 ns after the charge, and VOUT stands 198.2 mV above the baseline for 4.9 fC.
`signoff sim signoff/julpeakchannel.toml event --corner ss` (or ff) runs the same event at
another corner, and `signoff sim signoff/julpeakchannel.toml BENCH --corner CORNER` runs any
bench of the configuration on its own.

## Running the checks

    make test

builds the control's cell netlist, then runs pytest, the Icarus reset test of the control and
`signoff run` on `signoff/julpeakchannel.toml`. Only a `signoff` run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, which CI prints. `.ci/run` installs what it needs, runs `make test` with
an empty home, and prints `signoff/pending`. `.ci/run` on a clean clone of commit 5792368,
whose circuits are those of commit ff578c8, ended SIGNOFF OPEN in 63.0 minutes on 8 cores (AMD
EPYC) and took 454 CPU-minutes, with no run killed or timed out and nothing else on the
machine. That is longer than the 30 minutes that CI aims at and the CPU budget of about 200
CPU-minutes. The channel bench at tt and ss (40.8 and 39.7 minutes on two ngspice processes),
the linearity bench (31.6 minutes at tt, 14.8 to 21.6 minutes at ss, ff and each sample), the
read-back, read-back offset and compare benches (13 to 19 minutes each) and the fault reruns
(7.8 minutes) are most of it. To save time, the linearity bench reads seven charges (1 to 7 fC) at
tt and four (1, 3, 5 and 7 fC) at ss, ff and the mismatch samples, and the read-back benches
read four levels at every corner.
`make linearity_sweep CORNER=ss` runs all seven charges at one corner. The four charges read
lower than the seven where a dropped charge set the figure (see `signoff/pending`).
`doc/failures/ci_time.rst` records what was tried.
`.ci/run` on a clean clone of commit 7b01412 (the power repair) ended SIGNOFF OPEN in 109.4
minutes and 751 CPU-minutes (time), with another run of the blanking deck beside it for part of
the time. Rows that the table gives without a commit are from the full run of commit ff578c8.

## Results

Figures are from the schematic, from the full run of commit ff578c8 (`.ci/run` on a clean
clone). The full run of commit 5792368, whose circuits are the same, printed the same
figures. The channel's figures come from ngspice on the whole channel. The kit cells are
simulated as signoff extracts them from the kit's own layouts with Magic, with their junction
areas and wiring capacitance (`parasitics = "c"` in `signoff/julpeakchannel.toml`), but not
all of them in every bench. The channel, linearity and trim benches, and the targets `make
wake_kick`, `tail_settling`, `recovery` and `startup`, simulate every kit cell extracted. The
deck benches (power, standby, droop, blanking, readback, readback_offset, compare,
clock_start and event) get the extracted netlists only of the 13 or 14 kit cells that pd_core
and the channel instantiate themselves, because signoff takes a deck's cell list only from
the cells that the deck instantiates. The kit cells inside the control, the phase clock and
the comparator (21 kinds) run there from the kit's schematic netlists. With every kit cell
extracted, the power deck reads 0.8383 mW at tt (`make power_extracted` on commit 7b01412,
about 8 minutes).
The project's own blocks have no layout yet. For the runs outside signoff, `make kit_cells`
extracts the cells into `build/extracted/`, and the targets that need them call it. A row
judged at several corners gives tt, then ss and ff. Bench time is the wall time of the bench at tt in that run, with the machine fully
loaded by the rest of CI.

| Row | Figure | Limit | Met | Bench time at tt |
|---|---|---|---|---|
| function_typical | every case of the channel bench passed, 3 of 5 near-threshold steps put the RESET edge between HIT and FLAG | 1 | yes | 59.1 min, 13 runs on two processes |
| function_corners | every case passed at tt and ss, with 3 and 4 of 5 near-threshold steps exercised; at ff the 1 fC event read 44.60 mV against a follower peak of 46.26 mV and the bench stopped there, full run of commit 7b01412 | 1 | no at ff | 56.7 min at ss, 8.1 at ff |
| flag_delay | 328.28 and 409.87 ns, worst of 1.0, 4.9 and 7.0 fC, no figure at ff, full run of commit 7b01412 | 450 ns | no figure at ff | (channel) |
| overload_case | 20 fC raised FLAG 293.7 ns after its charge at tt and the 7 fC after it read +0.1134% from the lone one; at ss the clearing RESET came between PEAK and FLAG and dropped the 20 fC event (the 7 fC after it -0.1332%); no figure at ff; full run of commit 7b01412 | 1 | no at ss and ff | (channel) |
| peak_error | 0.3107% of reading for seven charges, 0.1873 and 0.3474% for four, full run of commit 7b01412 | 1% | yes | 45.0 min, 7 charges |
| peak_error_mismatch | 0.4188, 0.4373, 0.2221, 0.3228 and 0.1525% at 5 samples, four charges each, every charge flagged, full run of commit 7b01412 | 1% | yes | 23.6 to 25.6 min a sample |
| enc | 188.9 electrons at 70 C, 185.1 at ss, full run of commit 7b01412 | 300 | yes | 12 s |
| threshold | 0.4543 to 0.5426 fC over 16 samples, trimmed | 0.4 to 0.6 fC | yes | 0.9 to 1.5 min a sample |
| threshold_pretrim_spread | 0.092 fC sigma at the mid code | printed | | (trim) |
| droop | 0.0681% of full scale at ff and 70 C, the row's only corner | 1% | yes | 15.6 min at ff |
| power_awake | 0.8149 mW (VDDA 169.16 uA, VDDE 276.54 uA, VDDD 7.02 uA), full run of commit 7b01412 | 0.85 mW | yes | (7b01412) |
| standby | 10.2636 uA at ff and 70 C, the row's only corner: VDDE 0.3236 uA and the event bias lines 4.9696 and 4.9704 uA | 2 uA | no | 9.2 min at ff |
| csa_stability | 87.2, 87.2 and 84.0 degrees, reset switch closed, full run of commit 7b01412 | 60 | yes | 12 s |
| buffer_stability | 75.5, 78.0 and 68.4 degrees, lowest of the zero and the read-back at 1 and 7 fC | 60 | yes | 6 s |
| clock_startup | started, Ts 25.95, 35.40 and 19.61 ns | 1 | yes | 9.0 min |
| readback_error | 0.0144, 0.1015 and 0.0393% of reading, four levels | 0.05% | no at ss | 31.8 min |
| readback_spread | 0.0203, 0.1410 and 0.0337 mV | 0.05 mV | no at ss | (readback) |
| readback_offset | 0.0542% of reading for the 41 mV level with the read pair's reference-side threshold 12 mV high | 1% | yes | 30.6 min |
| compare_offset | 0.0094, 0.0657 and 0.0598 mV | 0.15 mV | yes | 25.1 min |
| compare_gain_mismatch | 0.041, 0.2233 and 0.043% | 0.2% | no at ss | (compare) |
| compare_offset_stretch | as compare_offset | 0.05 mV | no at ss and ff | (compare) |
| compare_gain_mismatch_stretch | as compare_gain_mismatch | 0.05% | no at ss | (compare) |
| v2i_vi_sensitivity | 0.0097, 0.0122 and 0.0120% for 0.1 V | 0.02 | yes | 12 s |
| blanking_both_orders | PEAK 50.8 and 50.8 ns after the follower's maximum with the old cells 0.17 and -3.62 mV apart | 1 | yes | 17.8 min |
| model_agreement, logic_bench, logic_routing, logic_setup_slack, logic_hold_slack | not built | | no | |

The readback, compare, v2i and blanking rows are the project's own. The stretch rows are
printed and do not fail CI.

The planted faults are patches in `tests/faults/` that signoff applies to a copy:

| Fault | Slip | Result |
|---|---|---|
| `decision_inverted` | the PEAK latch takes the inverted decision | caught by function_typical: the lone 1 fC event raised no FLAG before its clearing RESET, and the bench stopped there |
| `reset_during_hit` | the control accepts a RESET edge while HIT is high | caught by function_typical: the event under a RESET edge while HIT was high raised no FLAG, and the bench stopped there |
| `write_gate_removed` | PEAK no longer gates the cell's write | not caught by droop, which read 0.0236% of full scale on the patched copy, inside the 1% limit; listed |

The channel bench judges every event of 1 to 7 fC in full: FLAG within 450 ns, VOUT read
50 ns after FLAG within 3% of the follower's peak, held within 0.25% for 200 ns, the frozen
gate within 0.05% of what was written, and FLAG and HOLD_ON low 30 ns after the clearing edge.
The near-threshold steps lie outside that range, so their FLAG and clearing are judged and
their VOUT is printed only. The 20 fC overload, cleared by a 3 ns RESET 450 ns after its
charge, and the 7 fC event 1 us after it are judged on their own row, overload_case, and not
in function_ok. The 20 fC event must raise FLAG before that RESET, and the 7 fC event must read
within 0.5% of the lone 7 fC one. The steps run 0.47 to 0.60 fC at tt and
move with the follower's level at PEAK for 1 fC at other corners, so that they straddle the
threshold there too.

Runs outside CI are recorded in `doc/design_review.rst`:

| Run | What it printed | Target |
|---|---|---|
| `make crossings` | 66 rows at four crossings, 20 missed or not judged, on commit 02553eb | every row |
| `make recovery CORNER=tt` (ss, ff), commit 8960459, kit cells extracted, phases of the extracted clock | 7 fC after 20 fC -0.046% (-0.077%, +0.31%); the follower 1.89 mV (1.96, 3.22) up before a charge after a sequence with no charge | 0.1%, 0.05 mV |
| `make linearity_sweep CORNER=ss` (ff) | not run yet; the linearity bench with seven charges at every corner and sample read 0.4711% (0.0963%), and 0.1929 to 0.4993% at the five samples, in the full run of commit 6b7496d with the kit's plain netlists | 1% |
| `make wake_kick`, commit a4c160e, kit cells extracted | +0.021 mV at the 1 fC peak time, +0.010 mV at the 7 fC one | 0.05 mV |
| `make tail_settling`, commit a4c160e, kit cells extracted | 4.50 Ts at ss and 0 C and at ff, 70 C and 1.7 V (the hold buffer's tail) | 2 Ts |
| `make csa_residual`, commit 8960459 | 0.0197%, 0.0197% and 0.0619% (0.0087%, 0.0273% and 0.0354% on commit 53c947e, before the CSA's input branch was cut for the power) | 0.05% |
| `make compare_seeds` | 0.151 and 0.217 mV at seeds 2 and 5, none at 1, 3 and 4, on commit 85a3cbf; not rerun since | 0.15 mV |

`make logic` runs the reset test of the control from all zeros, all ones and unknown state,
with RESET pulsed and held high: 3778 checks each, no failure.

## Open items

Every unmet row and every part that is not built yet is listed in `signoff/pending`, which
CI prints. The main ones:

- The deck benches still run the kit cells inside the control, the phase clock and the
  comparator from the kit's schematic netlists, because signoff extracts for a deck only the
  cells that it instantiates.
- At ff the lone 1 fC event reads 3.6% under the follower's peak in the channel bench, against
  3%: since the hold buffer waits near VBL instead of following, PEAK latches two phases later
  there (`doc/failures/readback_buffer_offset.rst`).
- Between photons the bias block still feeds both event lines, so the event-powered blocks draw
  10.26 uA at ff against 2 uA. A switched chain with a keep-alive current met the row but was
  taken back twice, the second time because its new devices redrew the mismatch samples and
  one of them then missed the stored-peak row (`doc/failures/standby_bias_lines.rst`).
- At ss, 0 C and 1.7 V the top write of the cells still rings, so the read-back misses its
  rows there, and the comparator's gain mismatch reads 0.2233% against 0.2%.
- At ss the 20 fC overload's clearing RESET comes between PEAK and FLAG and drops the event
  (`doc/failures/overload_flag_ss.rst`).
- The comparator's offset under mismatch is not cancelled by construction (0.151 and
  0.217 mV at two of five seeds and out of the bench's reach at three, `make compare_seeds`
  on commit 85a3cbf).
- After a reset sequence with no charge, the follower is still up to 3.22 mV off its rest
  when the next charge comes. The CSA's input branch was cut to about 90 uA for the awake
  power, which made this worse (1.83 mV before) and put the CSA's residual at ff over its
  0.05% share (0.0619%, `doc/failures/awake_power.rst`).
- The crossings missed the rows listed in `doc/design_review.rst`.
- pd_core is not drawn, the model, the configuration logic and its flow are not built, and
  the leaf blocks are SPICE subcircuits, not xschem schematics.
- CI takes longer than its 30 minutes and its CPU budget (63.0 minutes and 454 CPU-minutes in
  the run above), and on a 2-core machine it could not finish within 120 minutes.

## Files

| Path | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block, plus `pd_core.spice` and `channel.spice` above them |
| `rtl/` | `channel_control.sv` and its Yosys script |
| `tools/` | the cell-netlist generator of the control, the trim search, the deck generator, the crossings |
| `benches/` | sign-off benches: ngspice decks and the command benches of the channel, linearity and trim |
| `julpeak/` | measurement code and the schedules of the whole-channel benches |
| `tests/` | pytest tests, the Icarus reset test of the control, test inputs and the planted faults |
| `doc/` | the design review and a note for each design failure met so far |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |

The leaf blocks are hand-written SPICE subcircuits rather than xschem schematics.
`build/control/channel_control.spice` is generated from the synthesised netlist and is not
committed. `benches/droop.sp`, `benches/power.sp`, `benches/standby.sp` and
`benches/event.sp` are generated by `tools/make_benches.py` and committed with it.
