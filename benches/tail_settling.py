#!/usr/bin/env python3
"""Tail settling: the VDDE tail currents after ENABLE, phase by phase."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from julpeak import decks, kit  # noqa: E402
from julpeak.measure import MeasureError, crossing, edges, read_waveforms, value_at, window_means  # noqa: E402
from julpeak.schedule import SETTLE_NS, Schedule  # noqa: E402

TAILS = ["hold_tail", "hold_output_tail", "v2i_branch"]
NAMES = ["enable", "strobe", "shout"] + TAILS
PHASES = 14
FINAL_PHASES = 3
SETTLED = 1e-4
WITHIN_TS = 2
NS = 1e-9

# slow and cold, and fast and hot at low supply
CASES = [("ss", None, None), ("ff", 70.0, 1.7)]


def settle(at, folder):
    """Run one corner and print each tail's phase averages against its last; return the tails that missed."""
    logic = at.vdd / 2
    netlist = kit.netlist(folder, extra=decks.wake_channel((ROOT / "circuits" / "channel.spice").read_text()))
    wake = SETTLE_NS
    run = Schedule("tails", wake + 50 + PHASES * 30, [])
    deck = decks.wake_deck("tails", kit.header(at), netlist, [(run, wake)], NAMES, at.vdd)
    decks.run_ngspice("tails", deck, [run.name], folder)
    wave = read_waveforms(folder / "tails.txt", NAMES)
    t = wave["time"]

    # cut the run into phases at each STROBE after ENABLE
    enable = crossing(t, wave["enable"], logic, after=wake * NS)
    if enable is None:
        raise MeasureError(f"{at.name}: no ENABLE")
    strobes = edges(t, wave["strobe"], logic, after=enable)
    if len(strobes) < 6:
        raise MeasureError(f"{at.name}: only {len(strobes)} STROBE edges after ENABLE")
    ts = float(np.mean(np.diff(strobes)))
    print(f"tail_settling: {at}, ENABLE at {enable / NS:.1f} ns, Ts {ts / NS:.2f} ns, {len(strobes) - 1} phases")

    # judge the phases that start 2 Ts after ENABLE or later
    missed = []
    starts = (np.array(strobes[:-1]) - enable) / ts
    for name in TAILS:
        means = window_means(t, wave[name], strobes)
        final = float(np.mean(means[-FINAL_PHASES:]))
        if final == 0:
            raise MeasureError(f"{at.name}: {name} carries no current")
        error = np.abs(means - final) / abs(final)
        late = starts >= WITHIN_TS
        settled = [start for index, start in enumerate(starts) if np.all(error[index:] <= SETTLED)]
        start_ua = value_at(t, wave[name], enable) * 1e6
        print(f"  {name}: {final * 1e6:.4f} uA over the last {FINAL_PHASES} phases, {start_ua:.3f} uA at ENABLE")
        for start, value, part in zip(starts, means, error):
            print(f"    phase from {start:5.2f} Ts: {value * 1e6:9.4f} uA, {part:.2e} from the end")
        when = f"{settled[0]:.2f} Ts" if settled else "never"
        worst = float(error[late].max()) if np.any(late) else float("nan")
        print(f"{name}_{at.name}_error_after_{WITHIN_TS}ts = {worst:.3e}")
        print(f"  {name} settled to {SETTLED:g} from {when} after ENABLE")
        if not worst <= SETTLED:
            missed.append(name)
    return missed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "tail_settling")
    args = parser.parse_args()
    failed = []
    for name, temp, vdd in CASES:
        at = kit.corner(name, temp=temp, vdd=vdd)
        label = f"{name}_{at.temp:g}c_{at.vdd:g}v"
        try:
            missed = settle(at, args.out / label)
        except MeasureError as error:
            print(f"tail_settling: {at}: {error}", flush=True)
            failed.append(f"{label} did not run")
            continue
        failed += [f"{label} {tail}" for tail in missed]
    if failed:
        print(f"tail_settling: not settled to {SETTLED:g} within {WITHIN_TS} Ts: {', '.join(failed)}")
        sys.exit(1)
    print(f"tail_settling: every tail settled to {SETTLED:g} within {WITHIN_TS} Ts")


if __name__ == "__main__":
    main()
