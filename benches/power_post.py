#!/usr/bin/env python3
"""Awake power over whole clock phases between the end of wake-up and PEAK."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from julpeak.measure import MeasureError, crossing, read_waveforms  # noqa: E402

NAMES = ["enable", "strobe", "peak", "flag", "ia", "ie", "id"]
NS = 1e-9
LOGIC_V = 0.9
WAKE_PHASES = 2
integrate = getattr(np, "trapezoid", None) or np.trapz


def strobe_rises(t, strobe, start, stop):
    rises = []
    moment = start
    while True:
        rise = crossing(t, strobe, LOGIC_V, after=moment, before=stop)
        if rise is None:
            return rises
        rises.append(rise)
        moment = rise + 0.1 * NS


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    wave = read_waveforms(folder / "power.txt", NAMES)
    t = wave["time"]

    enable = crossing(t, wave["enable"], LOGIC_V, after=400 * NS)
    if enable is None:
        raise MeasureError("ENABLE never rose")
    peak = crossing(t, wave["peak"], LOGIC_V, after=enable)
    if peak is None:
        raise MeasureError("PEAK never rose")

    # whole phases from the end of wake-up to the STROBE that latched PEAK
    rises = strobe_rises(t, wave["strobe"], enable, peak + 1 * NS)
    if len(rises) < WAKE_PHASES + 2:
        raise MeasureError(f"only {len(rises)} STROBE edges between ENABLE and PEAK")
    start, stop = rises[WAKE_PHASES], rises[-1]
    inside = (t >= start) & (t <= stop)

    # supply currents flow out of the sources' positive ends
    total = -(wave["ia"] + wave["ie"] + wave["id"])
    average = integrate(total[inside], t[inside]) / (t[inside][-1] - t[inside][0])
    print(f"power: {len(rises) - 1 - WAKE_PHASES} phases from {start / NS:.1f} to {stop / NS:.1f} ns")
    for name, label in (("ia", "vdda"), ("ie", "vdde"), ("id", "vddd")):
        part = -integrate(wave[name][inside], t[inside]) / (t[inside][-1] - t[inside][0])
        print(f"{label}_ua = {part * 1e6:.2f}")
    print(f"awake_mw = {average * vdd * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"power_post: {error}", file=sys.stderr)
        sys.exit(1)
