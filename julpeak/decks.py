"""Whole-channel decks built from a schedule, and their runs"""

import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .measure import MeasureError
from .schedule import PULSE_NS

ROOT = Path(__file__).resolve().parent.parent
CELLS = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
VTHR_V = 0.9185
STEP_NS = 0.2

FIXTURE = """* supplies
VA VDDA 0 {{vdd}}
VE VDDE 0 {{vdd}}
VD VDDD 0 {{vdd}}

* reference current, baseline and threshold through their source impedances
IREF VDDA IREFS 5u
RREF IREFS IREF 1k
VBLS VBLS 0 0.9
RBL VBLS VBL 1k
CBL VBL 0 100p
VTHS VTHS 0 {vthr}
RTH VTHS VTHR 10k
CTH VTHR 0 10p

* mid trim code 100
RT2 VDDD TRIM2 1k
RT1 TRIM1 0 1k
RT0 TRIM0 0 1k

* detector
CDET IN 0 1p
{charge}

* RESET through a kit inverter
{reset}
XRS RESETB 0 0 VDDD VDDD RESET sky130_fd_sc_hd__inv_1

* channel and its loads
XCH VDDA VDDE VDDD 0 IN IREF VBL VTHR TRIM2 TRIM1 TRIM0 RESET FLAG VOUT channel
XFL FLAG 0 0 VDDD VDDD FLAGBUF sky130_fd_sc_hd__buf_1
CVO VOUT 0 2p
"""


def charge_pwl(events):
    """Detector current: each charge as a 5 ns trapezoid, pulled out of IN."""
    points = ["0 0"]
    for event in events:
        amps = event.charge_fc * 1e-15 / ((PULSE_NS - 1.0) * 1e-9)
        t0 = event.time_ns
        for t, i in ((t0, 0.0), (t0 + 1, amps), (t0 + PULSE_NS - 1, amps), (t0 + PULSE_NS, 0.0)):
            points.append(f"{t:g}n {i:.6g}")
    return points


def reset_pwl(schedule):
    """RESET before the bench's inverter, so high means RESET low."""
    points = ["0 {vdd}"]
    for rise, fall in schedule.reset_pulses():
        points += [f"{rise - 0.5:g}n {{vdd}}", f"{rise + 0.5:g}n 0", f"{fall - 0.5:g}n 0", f"{fall + 0.5:g}n {{vdd}}"]
    return points


def wrap(name, points):
    return "\n".join([f"{name} PWL("] + [f"+ {point}" for point in points] + ["+ )"])


def fixture(schedule):
    return FIXTURE.format(vthr=VTHR_V, charge=wrap("IQ IN 0", charge_pwl(schedule.events)),
                          reset=wrap("VRS RESETB 0", reset_pwl(schedule)))


def schedule_comment(schedule):
    return "\n".join(f"* {event.case}: {event.charge_fc:g} fC at {event.time_ns:g} ns, RESET {event.resets}"
                     for event in schedule.events)


def command_deck(schedule, probes, header, netlist):
    """A deck for a command bench: signoff's header and netlist, the levels above the leaves, and the schedule."""
    return f"""* {schedule.name}: whole channel at one corner
.include {header}
.include {CELLS}
.include {netlist}
.include {ROOT / 'circuits' / 'pd_core.spice'}
.include {ROOT / 'circuits' / 'channel.spice'}

* schedule
{schedule_comment(schedule)}

{fixture(schedule)}
.option klu
.control
set num_threads=1
tran 0.5n {schedule.stop_ns:g}n 0 {STEP_NS:g}n
wrdata {schedule.name}.txt {probes}
.endc
.end
"""


def run_decks(schedules, probes, folder, workers=None):
    """Write and run one deck per schedule in folder, side by side; a failed run raises."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and netlist")
    folder = Path(folder)
    workers = workers or int(os.environ.get("JULPEAK_WORKERS", "4"))

    def run(schedule):
        deck = folder / f"{schedule.name}.sp"
        deck.write_text(command_deck(schedule, probes, header, netlist))
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        (folder / f"{schedule.name}.log").write_text(result.stdout + result.stderr)
        errors = [line for line in (result.stdout + result.stderr).splitlines() if line.lower().startswith("error")]
        if result.returncode != 0 or errors:
            raise MeasureError(f"ngspice failed on {deck.name}, see {schedule.name}.log")
        print(f"ran {schedule.name}", flush=True)
        return folder / f"{schedule.name}.txt"

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(run, schedules))
