#!/usr/bin/env python3
"""Wake kick: the follower's disturbance when pd_core wakes with no charge."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from julpeak import decks, kit  # noqa: E402
from julpeak.measure import MeasureError, crossing, edges, peak, read_waveforms, value_at  # noqa: E402
from julpeak.schedule import SETTLE_NS, Event, Schedule  # noqa: E402

NAMES = ["shout", "hit", "enable", "n1", "n2", "n3"]
CHARGES_FC = (1.0, 7.0)
WINDOW_NS = 350.0
TARGET_MV = 0.05
NS = 1e-9


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "wake_kick")
    args = parser.parse_args()
    at = kit.corner(args.corner)
    logic = at.vdd / 2
    netlist = kit.netlist(args.out, extra=decks.wake_channel((ROOT / "circuits" / "channel.spice").read_text()))
    t0 = SETTLE_NS
    print(f"wake_kick: {at}, runs in {args.out}", flush=True)

    # find the trigger and the follower's peak of each charge with pd_core asleep
    references = [Schedule(f"charge_{q:g}fc", t0 + WINDOW_NS, [Event("charge", q, t0)]) for q in CHARGES_FC]
    deck = decks.wake_deck("references", kit.header(at), netlist, [(run, None) for run in references], NAMES, at.vdd)
    decks.run_ngspice("references", deck, [run.name for run in references], args.out)
    timing = {}
    for q, run in zip(CHARGES_FC, references):
        wave = read_waveforms(args.out / f"{run.name}.txt", NAMES)
        t = wave["time"]
        hit = crossing(t, wave["hit"], logic, after=t0 * NS)
        if hit is None:
            raise MeasureError(f"{q:g} fC: no HIT")
        if crossing(t, wave["enable"], logic) is not None:
            raise MeasureError(f"{q:g} fC: pd_core woke in the run that must leave it asleep")
        top, _ = peak(t, wave["shout"])
        timing[q] = (hit - t0 * NS, top - t0 * NS)
        print(f"wake_kick: {q:g} fC triggers {timing[q][0] / NS:.1f} ns after the charge, "
              f"follower peak at {timing[q][1] / NS:.1f} ns", flush=True)

    # wake with no charge at each trigger time, and once not at all
    stop = t0 + max(top for _, top in timing.values()) / NS + 20
    quiet = Schedule("quiet", stop, [])
    wakes = [(Schedule(f"wake_{q:g}fc", stop, []), t0 + timing[q][0] / NS) for q in CHARGES_FC]
    deck = decks.wake_deck("wakes", kit.header(at), netlist, [(quiet, None)] + wakes, NAMES, at.vdd)
    decks.run_ngspice("wakes", deck, ["quiet"] + [run.name for run, _ in wakes], args.out)
    still = read_waveforms(args.out / "quiet.txt", NAMES)
    if crossing(still["time"], still["enable"], logic) is not None:
        raise MeasureError("the run with no wake woke")

    # compare the follower at the sample times and at the peak time
    missed = []
    for q, (run, _) in zip(CHARGES_FC, wakes):
        wave = read_waveforms(args.out / f"{run.name}.txt", NAMES)
        t = wave["time"]
        enable = crossing(t, wave["enable"], logic, after=t0 * NS)
        if enable is None:
            raise MeasureError(f"the wake at the {q:g} fC trigger time raised no ENABLE")
        top = t0 * NS + timing[q][1]

        def kick(moment):
            return (value_at(t, wave["shout"], moment) - value_at(still["time"], still["shout"], moment)) * 1e3

        print(f"wake_kick: woken at the {q:g} fC trigger, ENABLE {(enable - t0 * NS) / NS:.1f} ns after the charge time")
        window = (t >= enable) & (t <= enable + 10 * NS)
        step = float(max(abs(kick(moment)) for moment in t[window]))
        print(f"  largest difference within 10 ns of ENABLE: {step:.2f} mV")
        samples = sorted(edge for name in ("n1", "n2", "n3")
                         for edge in edges(t, wave[name], logic, after=enable, before=top, rising=False))
        for edge in samples:
            print(f"  sample at {(edge - t0 * NS) / NS:6.1f} ns: {kick(edge):+.4f} mV")
        at_peak = kick(top)
        print(f"  peak at {timing[q][1] / NS:6.1f} ns: {at_peak:+.4f} mV")
        print(f"kick_at_peak_{q:g}fc_mv = {at_peak:.5f}")
        if abs(at_peak) >= TARGET_MV:
            missed.append(f"{q:g} fC")
    if missed:
        print(f"wake_kick: the difference at the peak time is {TARGET_MV} mV or more at {', '.join(missed)}")
        sys.exit(1)
    print(f"wake_kick: under {TARGET_MV} mV at the peak time for every charge")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"wake_kick: {error}", file=sys.stderr)
        sys.exit(1)
