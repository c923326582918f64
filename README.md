# julpeakchannel

julpeakchannel is a self-triggered readout channel for a CZT photon-counting gamma camera
on SKY130, in transistors. Detector charge is integrated by a charge-sensitive amplifier,
shaped by a CR-RC filter and caught by an event-clocked sampled peak detector. The peak
is held on VOUT and announced on FLAG until the readout answers with RESET. Between
photons only the amplifier, the shaper, the discriminator and their bias draw current.
The peak detector, its clock and the hold buffer wake on the event.

The peak detector samples the follower output on a grid started by the discriminator.
A voltage-to-current stage writes three switched-current cells in turn, and a current
comparator compares the two stored samples that are not being written, through the same
devices, and freezes the earlier one when the later is smaller. In hold, the
voltage-to-current stage takes VOUT as its input, and the hold buffer servos VOUT until
its current equals the frozen cell's.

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

## Status

This is a first cut at the typical corner, from the schematic, with no layout. The
whole channel runs in ngspice with its logic as kit cells, and it catches, holds and
clears events, but the main function row is not met yet. The comparator decides about
2 mV from the follower's peak instead of 0.15 mV, so small events freeze early,
VOUT has not settled 50 ns after FLAG at 7 fC, and the frozen cell's gate moves about
12 mV between PEAK and RESET while its drain follows the read-back node. Every unmet row and every part that is
not built yet is listed in `signoff/pending`, which CI prints.

## Results

Figures are from the schematic at the typical corner (tt, 1.8 V, 27 C, or 70 C where the
row names it), from the sign-off run named in the first column. Runtimes are for one
bench at tt on one core, except where a bench runs its own decks side by side.

| Row | Figure at tt | Limit | Run | Bench runtime at tt |
|---|---|---|---|---|
| function_typical | function_ok = 0 | 1 | signoff sim channel, tt | about 8 min, 12 decks on 6 cores |
| flag_delay | 155 ns, worst of 1.0, 4.9 and 7.0 fC | 450 ns | signoff sim channel, tt | (channel) |
| peak_error | not measured; 1 fC reads about 47% low in the channel bench | 1% of reading | signoff run | did not finish in 20 min in the full run |
| enc | 230 electrons at 70 C, .noise estimate | 300 | signoff run | about 4 s |
| threshold | 0.466 to 0.539 fC over 16 samples | 0.4 to 0.6 fC | signoff run | about 10 s a sample |
| threshold_pretrim_spread | 0.121 fC sigma | printed | signoff run | (trim) |
| droop | 2.08% of full scale, at ff and 70 C (the row's only corner) | 1% | signoff run | not timed alone |
| power_awake | 0.821 mW | 0.85 mW | signoff run | about 1 min |
| standby | 0.0067 uA at tt, 0.0745 uA at ff and 70 C | 2 uA | signoff sim standby, tt; signoff run, ff | about 1.5 min |
| csa_stability | 70.8 degrees, the lower of switch open (106.8) and closed | 60 | signoff run | about 2 s |
| buffer_stability | 62.0 degrees | 60 | signoff run | about 1 s |
| clock_startup | started = 1, Ts 20.4 ns, N1 10 ns after ENABLE | 1 | signoff run | about 1.5 min |
| blanking_both_orders | blank_ok = 1, PEAK 10 ns after the follower's maximum | 1 | signoff run | about 3 min |
| model_agreement | not built | 0.5% of full scale | | |
| logic_bench, logic_routing, logic_setup_slack, logic_hold_slack | not built | | | |

Every figure is from the schematic. The full run is the `signoff run` of this commit's
configuration before the time limits of the channel and linearity benches were raised to
30 minutes. The `signoff sim` runs were made one bench at a time at tt on this commit's
circuits. The reset test of the control (`make logic`) runs 519 checks from each of all
zeros, all ones and unknown state, with no failure.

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
| FLAG | digital output | a peak is frozen |
| VOUT | analog output | held peak, read 50 ns after FLAG, drives 2 pF |

## Files

| Path | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block, plus `pd_core.spice` and `channel.spice` above them |
| `rtl/` | `channel_control.sv` and its Yosys script |
| `tools/` | the cell-netlist generator of the control, the trim search, the deck generator |
| `benches/` | sign-off benches: ngspice decks and the command benches of the channel, linearity and trim |
| `julpeak/` | measurement code: peak finding, the fitted line, error in % of reading, worst case; bench schedules |
| `tests/` | pytest tests, the Icarus reset test of the control, test inputs and the planted faults |
| `doc/` | the design review and a note for each design failure met so far |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |

The leaf blocks are hand-written SPICE subcircuits rather than xschem schematics.
`build/control/channel_control.spice` is generated from the synthesised netlist and is not
committed. `benches/droop.sp`, `benches/power.sp`, `benches/standby.sp` and
`benches/event.sp` are generated by `tools/make_benches.py` and committed with it.

## Using it

You need the tools this machine has on its path: ngspice, Yosys with read_slang, Icarus
Verilog, the sky130A kit under `$PDK_ROOT`, Python 3 with pip, and `signoff`, the
project's sign-off command. Only a `signoff` run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Run one 4.9 fC event through the whole channel at tt, printing the FLAG delay and the
held VOUT:

    make event

Build everything, then run pytest, the Icarus reset test and `signoff run` on the
configuration:

    make test

`make test` installs numpy, scipy and pytest from `requirements.txt` first. The whole
sign-off run took 39 minutes on 8 cores in a clean clone, most of it in the channel and
linearity benches.
