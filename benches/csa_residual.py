#!/usr/bin/env python3
"""CSA residual: the follower's peak from 1 to 7 fC against a fitted line, at every corner."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from julpeak import decks, kit  # noqa: E402
from julpeak.measure import MeasureError, fit_line, peak, read_waveforms, residual_pct, value_at  # noqa: E402
from julpeak.schedule import SETTLE_NS, Event, Schedule  # noqa: E402

CHARGES_FC = [1.0 + 0.5 * step for step in range(13)]
WINDOW_NS = 400.0
STEP_NS = 0.5
BUDGET_PCT = 0.05   # the CSA and shaper's share of the stored-peak error budget
NS = 1e-9

FRONT_END = """* supplies
VA VDDA 0 {vdd}
VD VDDD 0 {vdd}

* reference current, baseline and threshold through their source impedances
IREF VDDA IREFS 5u
RREF IREFS IREF 1k
VBLS VBLS 0 0.9
RBL VBLS VBL 1k
CBL VBL 0 100p
VTHS VTHS 0 {vthr}
RTH VTHS VTHR 10k
CTH VTHR 0 10p

* detector
CDET IN 0 1p
IQ IN 0 PWL(0 0)

* CSA reset and CLAMP held low by kit inverters
XIRS VDDD 0 0 VDDD VDDD RST sky130_fd_sc_hd__inv_1
XICL VDDD 0 0 VDDD VDDD CLAMP sky130_fd_sc_hd__inv_1

* front end with its follower load: the discriminator at mid trim code and the v2i input switch
XBIAS VDDA 0 IREF IB_CSA IB_SHA IB_DIS IB_TRIM IB_PD IB_HB bias
XCSA VDDA 0 IB_CSA IN CSAOUT RST csa
XSHA VDDA 0 IB_SHA VBL CSAOUT SHOUT CLAMP shaper
XDIS VDDA 0 IB_DIS SHOUT VTHR TRIMP TRIMN HIT discriminator
XTRM VDDA 0 IB_TRIM VDDD 0 0 TRIMP TRIMN trim_dac
CSW SHOUT 0 10f
XHB HIT 0 0 VDDA VDDA HITB sky130_fd_sc_hd__buf_1
RPD IB_PD 0 100k
RHB IB_HB 0 100k
CWCO CSAOUT 0 15f
CWSH SHOUT 0 30f
"""


def front_end_deck(at, netlist, runs):
    blocks = []
    for run in runs:
        blocks += ["", f"* run {run.name}", "delete all", "save v(shout)",
                   decks.alter_pwl("iq", decks.charge_pwl(run.events)),
                   f"tran 0.5n {run.stop_ns:g}n 0 {STEP_NS:g}n",
                   f"wrdata {run.name}.txt v(shout)", f"echo {decks.MARK} ran {run.name}", "destroy all"]
    body = "\n".join(blocks)
    return f"""* csa_residual: CSA and shaper at {at}
{kit.header(at)}.include {decks.CELLS}
.include {netlist}

{FRONT_END.format(vdd="{vdd}", vthr=decks.VTHR_V)}
* The default reltol of 1e-3 moves the peaks by up to 0.15% of reading, more than the residual
* asked for, and the front end alone runs in seconds at 1e-5.
.option klu noinit reltol=1e-5
.control
set num_threads=1
echo {decks.MARK} loaded
{body}
.endc
.end
"""


def residuals(at, folder):
    """Run one corner and print each charge's residual; return the largest in % of reading."""
    netlist = kit.netlist(folder, control=None)
    t0 = SETTLE_NS
    runs = [Schedule(f"q{q:.1f}", t0 + WINDOW_NS, [Event("charge", q, t0)]) for q in CHARGES_FC]
    decks.run_ngspice("front_end", front_end_deck(at, netlist, runs), [run.name for run in runs], folder)

    amplitudes = []
    for run in runs:
        wave = read_waveforms(folder / f"{run.name}.txt", ["shout"])
        t = wave["time"]
        _, top = peak(t, wave["shout"])
        amplitudes.append(top - value_at(t, wave["shout"], t0 * NS))
    charge = np.array(CHARGES_FC)
    amplitude = np.array(amplitudes)
    slope, intercept = fit_line(charge, amplitude)
    residual = residual_pct(charge, amplitude)
    print(f"csa_residual: {at}, {slope * 1e3:.3f} mV/fC, intercept {intercept * 1e3:+.3f} mV")
    for q, value, part in zip(charge, amplitude, residual):
        print(f"  {q:.1f} fC: follower peak {value * 1e3:8.3f} mV, residual {part:+.4f}% of reading")
    worst = float(np.max(np.abs(residual)))
    print(f"residual_pct_{at.name} = {worst:.4f}")
    return worst


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "csa_residual")
    args = parser.parse_args()
    failed = []
    for name in kit.CORNERS:
        at = kit.corner(name)
        try:
            worst = residuals(at, args.out / name)
        except MeasureError as error:
            print(f"csa_residual: {at}: {error}", flush=True)
            failed.append(f"{name} did not run")
            continue
        if worst > BUDGET_PCT:
            failed.append(f"{name} {worst:.3f}%")
    if failed:
        print(f"csa_residual: over the {BUDGET_PCT}% budget or not run: {', '.join(failed)}")
        sys.exit(1)
    print(f"csa_residual: within {BUDGET_PCT}% of reading at every corner")


if __name__ == "__main__":
    main()
