#!/usr/bin/env python3
"""Hit threshold at every trim code"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "trim_point.sp"
CIRCUITS = ROOT / "circuits"
CELLS = ["bias", "csa", "shaper", "discriminator", "trim_dac"]
LOCAL_MODELS = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"

CHARGE_FC = 1.0
TARGET_FC = 0.5
CODES = 8
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
FAILURE = re.compile(r"^\s*(error|.*\bfailed!?\s*$)", re.IGNORECASE)


class TrimError(RuntimeError):
    """A run or a report that cannot give a threshold."""


def recovered(lines, index):
    """True when a failed dynamic gmin stepping at lines[index] is followed by a completed true one."""
    if "dynamic gmin stepping failed" not in lines[index].lower():
        return False
    rest = [line.strip().lower() for line in lines[index + 1:index + 3]]
    return rest == ["note: starting true gmin stepping", "note: true gmin stepping completed"]


def parse_report(text):
    """Baseline, peak and the trip of every code from ngspice's output, or TrimError.

    ngspice falls back from dynamic to true gmin stepping on its own. A fallback that completed
    found the operating point, so it is not a failure. Any other failure line is.
    """
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if FAILURE.match(line) and not recovered(lines, index):
            raise TrimError(f"ngspice reported: {line.strip()}")
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        wanted = name in ("baseline_v", "peak_v") or re.fullmatch(r"trip_v_code[0-7]", name)
        if not wanted:
            continue
        if name in values:
            raise TrimError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise TrimError(f"{name} is not a number: '{value}'") from None
        if not math.isfinite(number):
            raise TrimError(f"{name} is not finite: {value}")
        values[name] = number
    names = ["baseline_v", "peak_v"] + [f"trip_v_code{code}" for code in range(CODES)]
    missing = [name for name in names if name not in values]
    if missing:
        raise TrimError(f"missing from the report: {', '.join(missing)}")
    trips = np.array([values[f"trip_v_code{code}"] for code in range(CODES)])
    return values["baseline_v"], values["peak_v"], trips


def gain_mv_per_fc(baseline_v, peak_v, charge_fc=CHARGE_FC):
    """Follower gain from one pulse of known charge."""
    gain = (peak_v - baseline_v) * 1000.0 / charge_fc
    if not gain > 0:
        raise TrimError(f"no pulse at the follower: peak {peak_v} V, baseline {baseline_v} V")
    return gain


def trips_to_fc(trips_v, baseline_v, gain):
    """Trip voltages at the follower as charge above the baseline."""
    return (np.asarray(trips_v, dtype=float) - baseline_v) * 1000.0 / gain


def pretrim_fc(thresholds_fc):
    """Threshold with the DAC balanced, halfway between codes 3 and 4."""
    thresholds_fc = np.asarray(thresholds_fc, dtype=float)
    return float(0.5 * (thresholds_fc[3] + thresholds_fc[4]))


def best_code(thresholds_fc, target_fc=TARGET_FC):
    """Code whose threshold is nearest the target, the lower code on a tie."""
    thresholds_fc = np.asarray(thresholds_fc, dtype=float)
    return int(np.argmin(np.abs(thresholds_fc - target_fc)))


def lsb_fc(thresholds_fc):
    """Mean step from one code to the next."""
    thresholds_fc = np.asarray(thresholds_fc, dtype=float)
    return float((thresholds_fc[-1] - thresholds_fc[0]) / (thresholds_fc.size - 1))


def is_monotonic(thresholds_fc):
    return bool(np.all(np.diff(np.asarray(thresholds_fc, dtype=float)) > 0))


def local_files(work_dir):
    """Header and netlist for a run outside signoff, at tt without mismatch."""
    header = work_dir / "header.spice"
    header.write_text(f".lib {LOCAL_MODELS}\n.temp 27\n.param vdd=1.8\n")
    netlist = work_dir / "cells.spice"
    netlist.write_text((CIRCUITS / "discriminator.spice").read_text())
    return header, netlist


def defined_cells(netlist_text):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text, re.MULTILINE | re.IGNORECASE)}


def build_deck(bench_text, header, netlist):
    """The bench with the header, the netlist and the project's other cells below its title line."""
    defined = defined_cells(Path(netlist).read_text())
    if not defined:
        raise TrimError(f"{netlist}: no subcircuit in the netlist")
    includes = [f".include {header}", f".include {netlist}"]
    includes += [f".include {CIRCUITS / cell}.spice" for cell in CELLS if cell not in defined]
    title, _, body = bench_text.partition("\n")
    return "\n".join([title] + includes + [body])


def run_deck(deck_text, work_dir, name="trim_point"):
    deck = work_dir / f"{name}.sp"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=work_dir, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (work_dir / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise TrimError(f"ngspice exited with {result.returncode}, see {work_dir / name}.log")
    return output


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work-dir", default=str(ROOT / "build" / "trim_search"), help="folder for a run outside signoff")
    args = parser.parse_args()

    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    try:
        # Take the run folder and the model files from signoff when it runs us
        if header and netlist:
            work_dir = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
            header, netlist = Path(header).resolve(), Path(netlist).resolve()
            for path in (header, netlist):
                if not path.is_file():
                    raise TrimError(f"{path}: no such file")
        else:
            work_dir = Path(args.work_dir).resolve()
            work_dir.mkdir(parents=True, exist_ok=True)
            header, netlist = local_files(work_dir)
        print(f"corner {os.environ.get('SIGNOFF_CORNER', 'tt')}, seed {os.environ.get('SIGNOFF_SEED', 'none')}, "
              f"running in {work_dir}", flush=True)

        # Simulate the baseline, one pulse and the trip of every code in one run
        start = time.monotonic()
        output = run_deck(build_deck(BENCH.read_text(), header, netlist), work_dir)
        print(f"ngspice done in {time.monotonic() - start:.1f} s", flush=True)
        baseline, peak, trips = parse_report(output)

        # Convert to charge with this sample's own gain
        gain = gain_mv_per_fc(baseline, peak)
        thresholds = trips_to_fc(trips, baseline, gain)
        print(f"baseline {baseline * 1000:.2f} mV, gain {gain:.2f} mV/fC", flush=True)
        for code in range(CODES):
            print(f"code {code}: trip {trips[code] * 1000:.2f} mV, {thresholds[code]:.4f} fC", flush=True)
        if not is_monotonic(thresholds):
            print("warning: the threshold is not monotonic in the code", flush=True)
        code = best_code(thresholds)
        print(f"best code {code}, lsb {lsb_fc(thresholds):.4f} fC", flush=True)
        print(f"threshold_fc = {thresholds[code]:.4f}")
        print(f"pretrim_fc = {pretrim_fc(thresholds):.4f}")
        return 0
    except (TrimError, OSError) as error:
        print(f"trim_search: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
