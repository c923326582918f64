#!/usr/bin/env python3
"""Channel bench: run every function case of the whole channel and judge it from its waveforms."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from julpeak.decks import run_decks  # noqa: E402
from julpeak.measure import MeasureError, crossing, high_at, read_waveforms, value_at  # noqa: E402
from julpeak.schedule import FLAG_LIMIT_NS, READ_AFTER_NS, channel_decks  # noqa: E402

NAMES = ["flag", "hold_on", "hit", "peak", "vout", "shout", "reset", "sequence", "enable",
         "g1", "g2", "g3", "rd1", "rd2", "rd3"]
ARMED = ["flag", "enable", "sequence"]
NS = 1e-9
START_NS = 0.5
HELD_PCT = 0.25
FROZEN_PCT = 0.05
READ_PCT = 3.0
AFTER_OVERLOAD_PCT = 0.5
CLEAR_NS = 30.0


class Case:
    def __init__(self, event, stop, wave):
        self.event = event
        self.wave = wave
        self.stop = stop
        self.faults = []
        self.flag_ns = None
        self.reading = None
        self.frozen_pct = float("nan")
        self.exercised = False

    def fail(self, text):
        self.faults.append(text)


def frozen_cell(wave, moment, logic):
    """The one cell whose read switch is on, or None."""
    cells = [k for k in (1, 2, 3) if value_at(wave["time"], wave[f"rd{k}"], moment) > logic]
    return cells[0] if len(cells) == 1 else None


def judge_hold(case, wave, logic, clear_rise):
    """A caught event: FLAG in time, VOUT read, held, the frozen node still, and cleared by clear_rise."""
    t = wave["time"]
    t0 = case.event.time_ns * NS
    flag = crossing(t, wave["flag"], logic, after=t0, before=clear_rise)
    if flag is None:
        case.fail("no FLAG before the clearing RESET")
        return
    case.flag_ns = (flag - t0) / NS
    if case.flag_ns > FLAG_LIMIT_NS:
        case.fail(f"FLAG {case.flag_ns:.0f} ns after charge")

    # read VOUT 50 ns after FLAG and against the follower's peak
    baseline = value_at(t, wave["shout"], t0)
    read = value_at(t, wave["vout"], flag + READ_AFTER_NS * NS)
    case.reading = read - baseline
    window = (t >= t0) & (t <= flag)
    top = float(wave["shout"][window].max()) - baseline
    if top <= 0 or abs(case.reading - top) > READ_PCT / 100 * top:
        case.fail(f"VOUT reads {case.reading * 1e3:.2f} mV against a follower peak of {top * 1e3:.2f} mV")

    # hold until the clearing RESET
    last = value_at(t, wave["vout"], clear_rise - 1 * NS)
    if abs(last - read) > HELD_PCT / 100 * abs(case.reading):
        case.fail(f"VOUT moved {(last - read) * 1e3:.3f} mV while held")

    # frozen storage node from PEAK to RESET
    peak = crossing(t, wave["peak"], logic, after=t0, before=flag + 1 * NS)
    if peak is None:
        case.fail("no PEAK before FLAG")
        return
    cell = frozen_cell(wave, flag + 5 * NS, logic)
    if cell is None:
        case.fail("not exactly one cell read at FLAG")
        return
    gate = wave[f"g{cell}"]
    # A run starts armed with empty cells, so the baseline is read when the case ends, after the
    # clearing RESET's sequence has written the clamped follower into every cell. The median of
    # the three is taken, because the cell written last in the sequence can end at another level.
    end = min(case.stop, t[-1])
    baseline_gate = float(np.median([value_at(t, wave[f"g{k}"], end) for k in (1, 2, 3)]))
    written = value_at(t, gate, peak) - baseline_gate
    moved = value_at(t, gate, clear_rise) - value_at(t, gate, peak)
    if written == 0 or abs(moved / written) * 100 >= FROZEN_PCT:
        case.fail(f"frozen cell {cell} moved {moved * 1e6:.1f} uV against {written * 1e3:.2f} mV written")
    if written != 0:
        case.frozen_pct = abs(moved / written) * 100


def judge_cleared(case, wave, logic, clear_rise):
    t = wave["time"]
    stop = min(case.stop, t[-1])
    for name in ("flag", "hold_on"):
        if value_at(t, wave[name], min(clear_rise + CLEAR_NS * NS, stop)) > logic:
            case.fail(f"{name.upper()} still high {CLEAR_NS:.0f} ns after the clearing RESET")
        if value_at(t, wave[name], stop) > logic:
            case.fail(f"{name.upper()} high when the next case starts")


def judge(case, logic, cases):
    wave = case.wave
    t = wave["time"]
    event = case.event
    t0 = event.time_ns * NS
    clear_rise = event.resets[-1][0] * NS

    if event.case == "reset_during_hit":
        edge = event.resets[0][0] * NS
        if value_at(t, wave["hit"], edge) < logic:
            case.fail("HIT was low at the RESET edge, so the case did not run")
    if event.case == "reset_held":
        edge = event.resets[0][0] * NS
        if value_at(t, wave["reset"], t0) < logic:
            case.fail("RESET was not high when the charge arrived")
        if crossing(t, wave["sequence"], logic, after=edge, before=t0) is None or value_at(t, wave["sequence"], t0) > logic:
            case.fail("the held RESET's sequence had not run and ended when the charge arrived, so the case did not run")

    if event.expect == "hold":
        judge_hold(case, wave, logic, clear_rise)
    else:
        flag = crossing(t, wave["flag"], logic, after=t0, before=case.stop)
        if flag is not None and flag < clear_rise:
            judge_hold(case, wave, logic, clear_rise)
        elif flag is not None:
            case.fail("FLAG rose after the clearing RESET")
    judge_cleared(case, wave, logic, clear_rise)

    if event.case.startswith("near_threshold"):
        hit_rise = crossing(t, wave["hit"], logic, after=t0, before=case.stop)
        hit_fall = crossing(t, wave["hit"], logic, after=t0, before=case.stop, rising=False)
        flag = crossing(t, wave["flag"], logic, after=t0, before=case.stop)
        edge = event.resets[0][0] * NS
        case.exercised = (hit_rise is not None and hit_fall is not None and hit_fall < edge
                          and (flag is None or edge < flag))

    if event.case == "after_overload":
        lone = next(c for c in cases if c.event.case == "full")
        overload = next(c for c in cases if c.event.case == "overload")
        quiet_from = overload.event.resets[-1][0] * NS + 300 * NS
        if crossing(t, wave["hit"], logic, after=quiet_from, before=t0) is not None:
            case.fail("HIT between the overload's RESET and the next charge")
        if case.reading is not None and lone.reading is not None:
            shift = (case.reading - lone.reading) / lone.reading * 100
            print(f"after_overload_shift_pct = {shift:.4f}")
            if abs(shift) > AFTER_OVERLOAD_PCT:
                case.fail(f"7 fC after 20 fC reads {shift:+.3f}% from the lone 7 fC")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    logic = float(os.environ.get("SIGNOFF_VDD", "1.8")) / 2
    decks = channel_decks()
    print(f"channel: {len(decks)} runs in {folder}", flush=True)
    files = run_decks("channel", decks, NAMES, folder)

    cases = []
    flag_alone_ns = 0.0
    for deck, path in zip(decks, files):
        wave = read_waveforms(path, NAMES)
        t = wave["time"]
        if t[-1] < deck.stop_ns * NS * 0.999:
            raise MeasureError(f"{deck.name}: the run ended before the schedule")
        if high := high_at(wave, ARMED, START_NS * NS, logic):
            raise MeasureError(f"{deck.name}: {', '.join(high).upper()} high at the start, so the channel did not start armed")
        stops = [e.time_ns for e in deck.events[1:]] + [deck.stop_ns]
        cases += [Case(event, stop * NS, wave) for event, stop in zip(deck.events, stops)]

        # FLAG is never high while HOLD_ON is low
        both = (wave["flag"] > logic) & (wave["hold_on"] < logic)
        flag_alone_ns += float(np.sum(np.diff(t)[both[:-1] & both[1:]])) / NS

    for case in cases:
        judge(case, logic, cases)
        state = "ok" if not case.faults else "FAIL " + "; ".join(case.faults)
        extra = f", FLAG at {case.flag_ns:.1f} ns, VOUT {case.reading * 1e3:.2f} mV" if case.flag_ns and case.reading else ""
        print(f"case {case.event.case} ({case.event.charge_fc:g} fC){extra}: {state}")

    # the staircase must have put a RESET edge between HIT falling and FLAG at least once
    stairs = [c for c in cases if c.event.case.startswith("near_threshold")]
    exercised = sum(1 for c in stairs if c.exercised)
    print(f"near-threshold steps with a RESET edge after HIT fell and before FLAG: {exercised} of {len(stairs)}")
    print(f"flag_without_hold_ns = {flag_alone_ns:.3f}")

    delays = [c.flag_ns for c in cases if c.event.case in ("one", "typical", "full") and c.flag_ns is not None]
    ok = all(not c.faults for c in cases) and exercised >= 1 and flag_alone_ns < 1.0 and len(delays) == 3
    for c in cases:
        if c.event.case in ("one", "typical", "full") and c.reading is not None:
            print(f"vout_{c.event.case}_mv = {c.reading * 1e3:.3f}")
            print(f"frozen_move_{c.event.case}_pct = {c.frozen_pct:.4f}")
    if delays:
        print(f"flag_delay_ns = {max(delays):.2f}")
    print(f"function_ok = {int(ok)}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"channel: {error}", file=sys.stderr)
        sys.exit(1)
