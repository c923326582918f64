#!/usr/bin/env python3
"""Write the event, droop, power and standby bench decks from their schedules."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from julpeak.decks import CELLS, PROBES, STEP_NS, fixture, probe_list, schedule_comment  # noqa: E402
from julpeak.schedule import FLAG_LIMIT_NS, READ_AFTER_NS, Event, Schedule  # noqa: E402

# These decks start with a RESET, so that the cells hold the baseline that its sequence writes
# when the charge comes. Power and droop are measured on a channel in that state.
FIRST_RESET = (40.0, 60.0)
EVENT_NS = 500.0

# The step limit is lifted only while the phase clock is stopped: from 20 ns after the first
# reset sequence has ended to 20 ns before the charge, and through the hold. ngspice takes the
# limit again at every resume, 0.2 ns or, with nostepsizelimit set, a fiftieth of the run.
SETTLED_NS = 20
FINE_FROM_NS = EVENT_NS - 20

# fine steps through the RESET and its sequence, until the clock has stopped after the sequence's last write
IDLE_STAGES = [
    (False, [], f"time > {FIRST_RESET[1]:g}n"),
    (False, [], f"{PROBES['clock_sequence']} < 0.9", "reset sequence over, clock stopped"),
    (False, [f"let settled = halted + {SETTLED_NS:g}n"], "time > $&settled"),
]

# droop reads VOUT 50 ns after FLAG and 5 us later, against the follower's baseline before the charge
DROOP_CONTROL = f"""meas tran baseline FIND v(xch.shout) AT={EVENT_NS - 10:g}n
meas tran tflag WHEN v(flag)=0.9 RISE=1
let tread = tflag + 50n
let tlate = tflag + 5.05u
meas tran vread FIND v(vout) AT=$&tread
meas tran vlate FIND v(vout) AT=$&tlate
let droop = 100 * abs(vlate - vread) / (vread - baseline)
let held = 1000 * (vread - baseline)
echo "held_mv = $&held"
echo "droop_pct_fs = $&droop"
"""

# fine steps from 20 ns before the charge to 10 ns after the read, coarse through the hold
DROOP_STAGES = IDLE_STAGES + [
    (True, [], f"time > {FINE_FROM_NS:g}n"),
    (False, [], "v(flag) > 0.9"),
    (False, ["let flagged = halted", "let read_end = halted + 60n"], "time > $&read_end"),
    (True, ["let hold_end = flagged + 5.06u"], "time > $&hold_end"),
]

# fine steps from 20 ns before the charge to 10 ns after the read
EVENT_STAGES = IDLE_STAGES + [
    (True, [], f"time > {FINE_FROM_NS:g}n", "idle until the charge"),
    (False, [], "v(flag) > 0.9", "FLAG"),
    (False, ["let read_end = halted + 60n"], "time > $&read_end", "VOUT read"),
]

# one event read the way a readout would: FLAG delay from the charge, VOUT 50 ns after FLAG
EVENT_CONTROL = f"""meas tran baseline FIND v(xch.shout) AT={EVENT_NS - 10:g}n
meas tran tflag WHEN v(flag)=0.9 RISE=1
let tread = tflag + 50n
meas tran vread FIND v(vout) AT=$&tread
let delay = 1e9 * tflag - {EVENT_NS:g}
let held = 1000 * (vread - baseline)
echo "flag_delay_ns = $&delay"
echo "vout_held_v = $&vread"
echo "vout_step_mv = $&held"
"""

POWER_NAMES = ["enable", "strobe", "peak", "flag"]
POWER_PROBES = probe_list(POWER_NAMES) + " i(va) i(ve) i(vd)"

POWER_CONTROL = f"wrdata power.txt {POWER_PROBES}\n"

# power_post reads up to 1 ns after PEAK, so the run ends 10 ns after it
POWER_STAGES = IDLE_STAGES + [
    (True, [], f"time > {FINE_FROM_NS:g}n"),
    (False, [], f"{PROBES['peak']} > 0.9"),
    (False, ["let run_end = halted + 10n"], "time > $&run_end"),
]

# ENABLE is forced high from the start and the first RESET must bring VDDE back to leakage.
# The node names are those of the flop extracted from its layout, which have no '#'.
STANDBY_IC = """* power up with the enable latch set, on the node names of the flop extracted from its layout
.ic v(xch.xctl.xq_enable.a_1108_47)=1.7 v(xch.xctl.xq_enable.a_1283_21)=0 v(xch.enable)=1.7
"""

# the bias lines are read at the diode that ends each of them in its block
STANDBY_LINES = probe_list(["comparator_line", "hold_line"])

STANDBY_CONTROL = f"""meas tran forced FIND v(xch.enable) AT=30n
meas tran idle AVG i(ve) FROM=500n TO=1000n
meas tran comparator_line AVG {PROBES['comparator_line']} FROM=500n TO=1000n
meas tran hold_line AVG {PROBES['hold_line']} FROM=500n TO=1000n
if forced > 0.9
  let vdde_ua = -1e6 * idle
  let comparator_ua = 1e6 * comparator_line
  let hold_ua = 1e6 * hold_line
  echo "standby: VDDE $&vdde_ua uA, IB_PD $&comparator_ua uA, IB_HB $&hold_ua uA"
  let standby = vdde_ua + comparator_ua + hold_ua
  echo "event_blocks_ua = $&standby"
else
  echo "standby: ENABLE was not high before the first RESET, so the case did not run"
end
"""

STANDBY_STAGES = IDLE_STAGES + [(True, [], None)]

READ_SAVES = probe_list(["shout", "flag", "vout"])


def lone(name, charge_fc, window_ns):
    return Schedule(name, EVENT_NS + window_ns, [Event(name, charge_fc, EVENT_NS)], resets=[FIRST_RESET])


def staged_run(schedule, stages):
    """Control lines of one transient run in stages, each with its step limit and the condition that ends it.

    A stage's lines run before it starts, and a stage without a condition runs to the end. A
    stage with a note echoes it and the time at which the stage ended, so that a run reports its
    progress. The later stages are skipped once the run has reached its end.
    """
    end = f"{(schedule.stop_ns - 1) * 1e-9:g}"
    lines = []
    before = False
    for index, (coarse, lets, condition, *note) in enumerate(stages):
        body = [f"{'set' if coarse else 'unset'} nostepsizelimit"] if coarse != before else []
        body += lets
        before = coarse
        if condition:
            body.append(f"stop when {condition}")
        report = ["let halted_ns = 1e9 * halted", f'echo "{schedule.name}: {note[0]} at $&halted_ns ns"'] if note else []
        if index == 0:
            lines += body + [f"tran {STEP_NS:g}n {schedule.stop_ns:g}n", "let halted = time[length(time) - 1]", *report]
        else:
            lines += [f"if halted < {end}", "  delete all", *(f"  {line}" for line in body), "  resume",
                      "  let halted = time[length(time) - 1]", *(f"  {line}" for line in report), "end"]
    return "\n".join(lines) + "\n"


def deck(title, schedule, saves, control, extra, stages=None):
    if stages:
        run = staged_run(schedule, stages)
    else:
        run = f"tran 0.5n {schedule.stop_ns:g}n 0 {STEP_NS:g}n\n"
    return f"""* {title}
* Generated by tools/make_benches.py from julpeak/schedule.py and julpeak/decks.py: edit those and run make benches.
.include {CELLS}
.include ../circuits/pd_core.spice
.include ../circuits/channel.spice

* schedule
{schedule_comment(schedule)}

{fixture(schedule)}
{extra}.option klu
.control
set num_threads=1
save {saves}
{run}{control}.endc
.end
"""


SEQUENCE_SAVE = probe_list(["clock_sequence"])

BENCHES = [
    ("event", "event: one 4.9 fC event through the whole channel", lone("event", 4.9, FLAG_LIMIT_NS + READ_AFTER_NS + 10),
     f"{READ_SAVES} {SEQUENCE_SAVE}", EVENT_CONTROL, "", EVENT_STAGES),
    ("droop", "droop: 7 fC held for 5 us", lone("droop", 7.0, 5600), f"{READ_SAVES} {SEQUENCE_SAVE}",
     DROOP_CONTROL, "", DROOP_STAGES),
    ("power", "power: whole channel awake on a 4.9 fC event", lone("power", 4.9, 400),
     f"{POWER_PROBES} {SEQUENCE_SAVE}", POWER_CONTROL, "", POWER_STAGES),
    ("standby", "standby: whole channel idle after RESET, powered up with ENABLE high",
     Schedule("standby", 1000.0, [], resets=[FIRST_RESET]), f"{probe_list(['enable'])} {SEQUENCE_SAVE} i(ve) {STANDBY_LINES}",
     STANDBY_CONTROL, STANDBY_IC, STANDBY_STAGES),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "benches")
    args = parser.parse_args()
    for name, title, schedule, saves, control, extra, stages in BENCHES:
        path = args.out / f"{name}.sp"
        path.write_text(deck(title, schedule, saves, control, extra, stages))
        print(f"make_benches: wrote {path}")


if __name__ == "__main__":
    main()
