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

The channel works at the typical corner, from the schematic, with no layout. The whole
channel runs in ngspice with its logic as kit cells. At tt it catches, holds, reads and
clears every case of the channel bench, and the stored peak of 1 to 7 fC lies within
@PEAK_TT@ of reading of a fitted line. The slow and fast corners are not closed yet, and
pd_core is not drawn. Every unmet row and every part that is not built yet is listed in
`signoff/pending`, which CI prints.

## Results

Figures are from the schematic, from the full sign-off run of this commit (`make test` in a
clean clone, @CI_MINUTES@ minutes on 8 cores) unless the run column names another. A row
judged at several corners gives tt first. Runtimes are each bench's own serial time at tt
in that run, on one core, with the machine loaded by the rest of CI.

@RESULTS_TABLE@

The channel bench judges every event of 1 to 7 fC in full: FLAG within 450 ns, VOUT read
50 ns after FLAG within 3% of the follower's peak, held within 0.25% until the clearing
RESET, the frozen gate still within 0.05% of what was written, and FLAG and HOLD_ON low
30 ns after the clearing edge. The 0.52 to 0.56 fC steps and the 20 fC overload lie outside
that range. They are there for the RESET interlock and the recovery, so their FLAG and
clearing are judged and their VOUT is printed only. The bench stops at the first group with
a failing case and names the cases that it did not run.

Runs outside CI, recorded in `doc/design_review.rst`:

| Run | What it printed at tt | Target |
|---|---|---|
| `make wake_kick` | -0.078 mV at the 1 fC peak time, -0.044 mV at 7 fC | 0.05 mV |
| `make tail_settling` | settled to 1e-4 from 3.47 Ts after ENABLE at ss and 0 C, and from 4.48 Ts at ff, 70 C and 1.7 V | 2 Ts |
| `make csa_residual` | 0.0114% at tt, 0.0260% at ss, 0.0362% at ff | 0.05% |
| `make recovery` | 7 fC after 20 fC 0.22% low, SHOUT 0.10 to 0.28 mV off 200 ns after CLAMP | 0.1%, 0.05 mV |

The reset test of the control (`make logic`) runs 520 checks from each of all zeros, all
ones and unknown state, with RESET pulsed and with RESET held high, with no failure.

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
