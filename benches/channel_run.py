#!/usr/bin/env python3
"""Channel bench: run every function case of the whole channel and judge it from its waveforms."""

import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from julpeak.decks import run_shared  # noqa: E402
from julpeak.measure import MeasureError, crossing, edges, high_at, read_waveforms, value_at  # noqa: E402
from julpeak.schedule import (AFTER_PEAK_STROBES, AFTER_SEQUENCE_NS, BASELINE, CLEAR_NS, FLAG_LIMIT_NS,  # noqa: E402
                              FLAG_STROBES, LONE, RACE_NS, READ_AFTER_NS, TAIL_NS, channel_decks, channel_order,
                              race_deck, scaled_staircase)

NAMES = ["flag", "hold_on", "hit", "peak", "strobe", "vout", "shout", "reset", "sequence", "enable",
         "g1", "g2", "g3", "rd1", "rd2", "rd3", "n1", "n2", "n3"]
ARMED = ["flag", "enable", "sequence"]
NS = 1e-9
START_NS = 0.5
HELD_PCT = 0.25
FROZEN_PCT = 0.05
READ_PCT = 3.0
AFTER_OVERLOAD_PCT = 0.5
RACE_TOLERANCE_NS = 0.5
RANGE_FC = (1.0, 7.0)
FLAG_ALONE_NS = 1.0
PROCESSES = 2  # ngspice processes that share the runs
PENDING = "pending"  # a baseline that the baseline runs will give, so the frozen-node check waits
OVERLOAD = ("overload", "after_overload")  # judged on their own row, overload_ok, and not in function_ok


class Case:
    def __init__(self, event, stop, wave, baseline=None, clear_ns=None):
        self.event = event
        self.wave = wave
        self.stop = stop
        self.baseline = baseline
        self.clear_ns = event.resets[-1][0] if clear_ns is None else clear_ns
        self.faults = []
        self.flag_ns = None
        self.reading = None
        self.frozen_pct = float("nan")
        self.exercised = False
        self.strobes = None
        self.shift_pct = None

    def fail(self, text):
        self.faults.append(text)


def frozen_cell(wave, moment, logic):
    """The one cell whose read switch is on, or None."""
    cells = [k for k in (1, 2, 3) if value_at(wave["time"], wave[f"rd{k}"], moment) > logic]
    return cells[0] if len(cells) == 1 else None


def baseline_gate(wave, moment, logic):
    """Median cell gate at a moment after a finished reset sequence, or None if no sequence had ended.

    The median is taken because the cell written last in the sequence can end at another level.
    """
    t = wave["time"]
    if not edges(t, wave["sequence"], logic, before=moment, rising=False) or value_at(t, wave["sequence"], moment) > logic:
        return None
    return float(np.median([value_at(t, wave[f"g{k}"], moment) for k in (1, 2, 3)]))


def race_fault(wave, event, logic):
    """Why the race case's first RESET edge did not come RACE_NS after HIT rose, or None."""
    t = wave["time"]
    t0 = event.time_ns * NS
    edge = event.resets[0][0] * NS
    hit = crossing(t, wave["hit"], logic, after=t0, before=edge + 5 * NS)
    if hit is not None and abs(edge - hit - RACE_NS * NS) <= RACE_TOLERANCE_NS * NS:
        return None
    lead = "no HIT" if hit is None else f"HIT at {(hit - t0) / NS:.1f} ns"
    return f"{lead} against the RESET edge at {(edge - t0) / NS:.1f} ns, so the case did not run"


def caught_flag(case, wave, logic, clear_rise):
    """The FLAG rise of a caught event before clear_rise, with its delay kept in case, or None after failing it."""
    t0 = case.event.time_ns * NS
    flag = crossing(wave["time"], wave["flag"], logic, after=t0, before=clear_rise)
    if flag is None:
        case.fail("no FLAG before the clearing RESET")
        return None
    case.flag_ns = (flag - t0) / NS
    return flag


def judge_hold(case, wave, logic, clear_rise):
    """A caught event: FLAG in time, VOUT read, held, the frozen node still, and cleared by clear_rise."""
    t = wave["time"]
    t0 = case.event.time_ns * NS
    flag = caught_flag(case, wave, logic, clear_rise)
    if flag is None:
        return
    if case.flag_ns > FLAG_LIMIT_NS:
        case.fail(f"FLAG {case.flag_ns:.0f} ns after charge")

    # read VOUT 50 ns after FLAG and against the follower's peak
    baseline = value_at(t, wave["shout"], t0)
    read = value_at(t, wave["vout"], flag + READ_AFTER_NS * NS)
    case.reading = read - baseline
    # Take the follower's peak from the first sample on, because waking pd_core kicks the
    # follower for a few nanoseconds before any cell is written.
    writes = [crossing(t, wave[name], logic, after=t0, before=flag, rising=False) for name in ("n1", "n2", "n3")]
    writes = [moment for moment in writes if moment is not None]
    if not writes:
        case.fail("no cell written before FLAG")
        return
    window = (t >= min(writes)) & (t <= flag)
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
    strobes = len(edges(t, wave["strobe"], logic, after=peak, before=flag))
    if strobes != FLAG_STROBES:
        case.fail(f"FLAG rose on STROBE {strobes} after PEAK, not on STROBE {FLAG_STROBES}")
    cell = frozen_cell(wave, flag + 5 * NS, logic)
    if cell is None:
        case.fail("not exactly one cell read at FLAG")
        return
    gate = wave[f"g{cell}"]
    if case.baseline is PENDING:
        return
    if case.baseline is None:
        case.fail("no cell baseline, because no baseline run had finished its reset sequence")
        return
    written = value_at(t, gate, peak) - case.baseline
    moved = value_at(t, gate, clear_rise) - value_at(t, gate, peak)
    if written == 0 or abs(moved / written) * 100 >= FROZEN_PCT:
        case.fail(f"frozen cell {cell} moved {moved * 1e6:.1f} uV against {written * 1e3:.2f} mV written")
    if written != 0:
        case.frozen_pct = abs(moved / written) * 100


def judge_caught(case, wave, logic, clear_rise):
    """Judge a caught event in full within the 1 to 7 fC range, and outside it only its FLAG.

    The function row asks for the reading of events of 1 to 7 fC. The near-threshold steps and
    the overload are there for the RESET interlock and the recovery, so their VOUT is printed
    and not judged.
    """
    if RANGE_FC[0] <= case.event.charge_fc <= RANGE_FC[1]:
        judge_hold(case, wave, logic, clear_rise)
        return
    flag = caught_flag(case, wave, logic, clear_rise)
    if flag is not None:
        t = wave["time"]
        case.reading = value_at(t, wave["vout"], flag + READ_AFTER_NS * NS) - value_at(t, wave["shout"], case.event.time_ns * NS)


def judge_dropped(case, wave, logic, clear_rise):
    """An event whose RESET edge came between PEAK and FLAG: accepted, and no FLAG until the next charge."""
    t = wave["time"]
    t0 = case.event.time_ns * NS
    peak = crossing(t, wave["peak"], logic, after=t0, before=clear_rise)
    if peak is None:
        case.fail("no PEAK before the RESET edge, so the case did not run")
        return
    case.strobes = len(edges(t, wave["strobe"], logic, after=peak, before=clear_rise))
    if not AFTER_PEAK_STROBES <= case.strobes < FLAG_STROBES:
        case.fail(f"the RESET edge came {case.strobes} STROBEs after PEAK, so the case did not run")
    if value_at(t, wave["sequence"], clear_rise + 5 * NS) < logic:
        case.fail("the RESET edge between PEAK and FLAG started no sequence")
    stop = min(case.stop, t[-1])
    if crossing(t, wave["flag"], logic, after=t0, before=stop) is not None:
        case.fail("FLAG rose after a RESET edge accepted between PEAK and FLAG")
    if value_at(t, wave["sequence"], stop) > logic:
        case.fail("the sequence had not ended when the next charge came")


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
    clear_rise = case.clear_ns * NS

    if event.case == "reset_during_hit":
        edge = event.resets[0][0] * NS
        if value_at(t, wave["hit"], edge) < logic:
            case.fail("HIT was low at the RESET edge, so the case did not run")
    if event.case == "reset_at_hit" and (fault := race_fault(wave, event, logic)):
        case.fail(fault)
    if event.case == "reset_held":
        edge = event.resets[0][0] * NS
        if value_at(t, wave["reset"], t0) < logic:
            case.fail("RESET was not high when the charge arrived")
        if crossing(t, wave["sequence"], logic, after=edge, before=t0) is None or value_at(t, wave["sequence"], t0) > logic:
            case.fail("the held RESET's sequence had not run and ended when the charge arrived, so the case did not run")

    if event.expect == "hold":
        judge_caught(case, wave, logic, clear_rise)
    elif event.expect == "dropped":
        judge_dropped(case, wave, logic, clear_rise)
    else:
        flag = crossing(t, wave["flag"], logic, after=t0, before=case.stop)
        if flag is not None and flag < clear_rise:
            judge_caught(case, wave, logic, clear_rise)
        elif flag is not None:
            case.fail("FLAG rose after the clearing RESET")
    judge_cleared(case, wave, logic, clear_rise)

    if event.case.startswith("near_threshold"):
        hit_rise = crossing(t, wave["hit"], logic, after=t0, before=case.stop)
        hit_fall = crossing(t, wave["hit"], logic, after=t0, before=case.stop, rising=False)
        flag = crossing(t, wave["flag"], logic, after=t0, before=case.stop)
        edge = crossing(t, wave["reset"], logic, after=t0, before=clear_rise - 1 * NS)
        case.exercised = (hit_rise is not None and hit_fall is not None and edge is not None
                          and hit_fall < edge and (flag is None or edge < flag))

    if event.case == "after_sequence":
        fall = crossing(t, wave["sequence"], logic, after=(t0 - 100 * NS), before=t0, rising=False)
        if fall is None or t0 - fall > 2 * AFTER_SEQUENCE_NS * NS:
            case.fail("the charge did not come right after a sequence, so the case did not run")

    if event.case == "after_overload":
        overload = next((c for c in cases if c.event.case == "overload"), None)
        if overload is None:
            return
        quiet_from = overload.event.resets[-1][0] * NS + 300 * NS
        if crossing(t, wave["hit"], logic, after=quiet_from, before=t0) is not None:
            case.fail("HIT between the overload's RESET and the next charge")


def judge_after_overload(cases):
    """The 7 fC event after the overload against the lone 7 fC event, once both have been judged.

    A case is judged before the runs that end after it, so this waits for the whole list.
    """
    after = next((c for c in cases if c.event.case == "after_overload"), None)
    lone = next((c for c in cases if c.event.case == "full"), None)
    if after is None or lone is None:
        return
    if after.reading is None or lone.reading is None:
        after.fail("no reading of the 7 fC event after the overload or of the lone one")
        return
    after.shift_pct = (after.reading - lone.reading) / lone.reading * 100
    if abs(after.shift_pct) > AFTER_OVERLOAD_PCT:
        after.fail(f"7 fC after 20 fC reads {after.shift_pct:+.3f}% from the lone 7 fC")


def clear_edge(deck, wave, logic):
    """The last case's clearing RESET edge in ns: the scheduled one, or the one that the run placed after FLAG."""
    scheduled = deck.reset_pulses()[-1][0]
    if deck.clear_after_flag_ns is None:
        return scheduled
    before = deck.reset_pulses()[-2][1] if len(deck.reset_pulses()) > 1 else 0.0
    t = wave["time"]
    found = edges(t, wave["reset"], logic, after=(max(before, deck.events[-1].time_ns) + 0.5) * NS)
    if len(found) != 1:
        raise MeasureError(f"{deck.name}: {len(found)} RESET edges after the last charge, expected the clearing one")

    # keep the scheduled time when the run kept the scheduled pulse, so that such a run is judged as before
    return scheduled if abs(found[0] / NS - scheduled) < 1.0 else found[0] / NS


def placed_cases(deck, wave, logic):
    """The events of a run as it placed them, each with its clearing edge and the end of its case, in ns.

    A run that places its RESET after PEAK also places its second charge after the sequence, so
    both are read from the saved RESET and SEQUENCE.
    """
    if not deck.after_peak:
        stops = [event.time_ns for event in deck.events[1:]] + [deck.stop_ns]
        clears = [event.resets[-1][0] for event in deck.events[:-1]] + [clear_edge(deck, wave, logic)]
        return list(zip(deck.events, clears, stops))
    t = wave["time"]
    first, second = deck.events
    found = edges(t, wave["reset"], logic, after=(first.time_ns + 0.5) * NS)
    if not found:
        raise MeasureError(f"{deck.name}: no RESET edge after the first charge")
    edge = found[0]
    fall = crossing(t, wave["sequence"], logic, after=edge, rising=False)
    arrival = second.time_ns if fall is None else round(fall / NS + AFTER_SEQUENCE_NS, 3)
    later = [moment for moment in found[1:] if moment > arrival * NS]
    clear = later[-1] / NS if later else second.resets[-1][0]
    placed = dataclasses.replace(second, time_ns=arrival, resets=[(clear, clear + 20)])
    return [(first, edge / NS, arrival), (placed, clear, min(deck.stop_ns, clear + CLEAR_NS + TAIL_NS))]


def baseline_moment(deck):
    """The moment in ns at which the run's cells hold the baseline that a finished sequence wrote, or None.

    The run that places its second charge right after a sequence gives none, because that
    charge comes while the sequence's last write is still open.
    """
    return None if deck.after_peak else deck.baseline_ns


def load(deck, path, logic):
    wave = read_waveforms(path, NAMES)
    stop_ns = deck.stop_ns
    if deck.clear_after_flag_ns is not None:
        stop_ns = min(stop_ns, clear_edge(deck, wave, logic) + CLEAR_NS + TAIL_NS)
    if deck.after_peak:
        stop_ns = placed_cases(deck, wave, logic)[-1][2]
    if wave["time"][-1] < stop_ns * NS * 0.999:
        raise MeasureError(f"{deck.name}: the run ended before the schedule")
    if high := high_at(wave, ARMED, START_NS * NS, logic):
        raise MeasureError(f"{deck.name}: {', '.join(high).upper()} high at the start, so the channel did not start armed")
    return wave


def cell_baseline(decks, waves, logic, report=False):
    """The median cell gate over the runs that mark a baseline moment, or None."""
    levels = []
    for deck, wave in zip(decks, waves):
        moment = baseline_moment(deck)
        if moment is not None:
            level = baseline_gate(wave, moment * NS, logic)
            if report:
                state = "no finished reset sequence" if level is None else f"{level * 1e3:.3f} mV"
                print(f"channel: cell baseline in {deck.name} at {moment:g} ns: {state}")
            if level is not None:
                levels.append(level)
    return float(np.median(levels)) if levels else None


def judge_runs(decks, waves, logic, baseline):
    """Every case of the runs judged, and the time FLAG spent high while HOLD_ON was low."""
    cases = []
    flag_alone_ns = 0.0
    for deck, wave in zip(decks, waves):
        t = wave["time"]
        cases += [Case(event, stop * NS, wave, baseline, clear) for event, clear, stop in placed_cases(deck, wave, logic)]

        # FLAG is never high while HOLD_ON is low
        both = (wave["flag"] > logic) & (wave["hold_on"] < logic)
        flag_alone_ns += float(np.sum(np.diff(t)[both[:-1] & both[1:]])) / NS

    for case in cases:
        judge(case, logic, cases)
    judge_after_overload(cases)
    return cases, flag_alone_ns


def report_cases(cases):
    for case in cases:
        state = "ok" if not case.faults else "FAIL " + "; ".join(case.faults)
        extra = f", FLAG at {case.flag_ns:.1f} ns, VOUT {case.reading * 1e3:.2f} mV" if case.flag_ns and case.reading else ""
        if case.strobes is not None:
            extra += f", RESET edge {case.strobes} STROBE{'s' if case.strobes != 1 else ''} after PEAK"
        print(f"case {case.event.case} ({case.event.charge_fc:g} fC){extra}: {state}")


def report_lone(cases):
    """The lone events' figures, and flag_delay_ns if all three gave a FLAG; the delays found."""
    delays = [c.flag_ns for c in cases if c.event.case in LONE and c.flag_ns is not None]
    for c in cases:
        if c.event.case in LONE and c.reading is not None:
            print(f"vout_{c.event.case}_mv = {c.reading * 1e3:.3f}")
            if c.baseline is not PENDING:
                print(f"frozen_move_{c.event.case}_pct = {c.frozen_pct:.4f}")
    if len(delays) == len(LONE):
        print(f"flag_delay_ns = {max(delays):.2f}")
    return delays


def function_cases(cases):
    """The cases that function_ok judges: all but the overload and the event after it."""
    return [case for case in cases if case.event.case not in OVERLOAD]


def report_overload(cases):
    """overload_ok: the 20 fC event caught and cleared, and the 7 fC after it read as the lone one, if all three ran."""
    ran = [case for case in cases if case.event.case in OVERLOAD]
    if len(ran) < len(OVERLOAD) or not any(case.event.case == "full" for case in cases):
        print("channel: no overload_ok, because the overload run or the lone 7 fC event was not run through")
        return
    after = next(case for case in ran if case.event.case == "after_overload")
    if after.shift_pct is not None:
        print(f"after_overload_shift_pct = {after.shift_pct:.4f}")
    print(f"overload_ok = {int(not any(case.faults for case in ran))}")


def stop_early(cases, flag_alone_ns, remaining):
    """Report a failed case and the runs that it leaves out; function_ok is then 0."""
    report_cases(cases)
    failed = [case.event.case for case in function_cases(cases) if case.faults]
    why = f"case {', '.join(failed)} failed" if failed else f"FLAG was high for {flag_alone_ns:.3f} ns while HOLD_ON was low"
    left = [case for deck in remaining for case in ([deck] if isinstance(deck, str) else [event.case for event in deck.events])]
    print(f"channel: {why}, so function_ok is 0 and these cases were not run: {', '.join(left)}")
    delays = report_lone(cases)
    if len(delays) < len(LONE):
        print("channel: no flag_delay_ns, because a lone event was not run or gave no FLAG")
    report_overload(cases)
    print("function_ok = 0")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    logic = float(os.environ.get("SIGNOFF_VDD", "1.8")) / 2
    queue = channel_order(channel_decks())
    planned = len(queue) + 1
    print(f"channel: {planned - 1} runs and the race in {folder}, in {PROCESSES} ngspice processes", flush=True)

    decks, waves = [], []
    verdict = {}

    def finished(deck, path):
        """Judge every run so far as each ends, and stop the bench at the first failed case."""
        waves.append(load(deck, path, logic))
        decks.append(deck)

        # move the staircase to this corner's threshold, from the follower's level at PEAK for 1 fC
        if deck.name == "one":
            charge = deck.events[0].time_ns * NS
            time_axis, follower = waves[-1]["time"], waves[-1]["shout"]
            peak = crossing(time_axis, waves[-1]["peak"], logic, after=charge)
            if peak is None:
                # the case fails below, and the bench stops there with function_ok = 0
                print("channel: one gave no PEAK, so the staircase stays at the typical corner's charges", flush=True)
                return judge_so_far()
            step_mv = (value_at(time_axis, follower, peak) - value_at(time_axis, follower, charge - NS)) * 1e3
            stairs = [index for index, queued in enumerate(queue) if queued.name.startswith("near_threshold")]
            for index in reversed(stairs):
                del queue[index]
            moved = scaled_staircase(step_mv)
            queue.extend(moved)
            print(f"channel: the follower stands {step_mv:.2f} mV at PEAK for 1 fC, so the staircase runs "
                  f"{', '.join(f'{run.events[0].charge_fc:.2f}' for run in moved)} fC", flush=True)

        # time the race from the typical case, which runs the same charge from the same start
        if deck.name == "typical":
            charge = deck.events[0].time_ns * NS
            hit = crossing(waves[-1]["time"], waves[-1]["hit"], logic, after=charge)
            if hit is None:
                # the case fails below, and the bench stops there with function_ok = 0
                print("channel: typical gave no HIT, so the race case cannot be timed", flush=True)
                return judge_so_far()
            print(f"channel: typical HIT at {hit / NS - deck.events[0].time_ns:.1f} ns after charge, "
                  f"race edge {RACE_NS:g} ns later", flush=True)
            queue.insert(0, race_deck(hit / NS))

        return judge_so_far()

    def judge_so_far():
        # judge the frozen nodes only once the baseline runs have given their level
        done = {deck.name for deck in decks}
        baseline = cell_baseline(decks, waves, logic) if set(BASELINE) <= done else PENDING
        cases, flag_alone_ns = judge_runs(decks, waves, logic, baseline)
        if any(case.faults for case in function_cases(cases)) or flag_alone_ns >= FLAG_ALONE_NS:
            verdict["failed"] = (cases, flag_alone_ns)
            return False
        return True

    left = run_shared("channel", NAMES, folder, queue, finished, PROCESSES, planned)
    if "failed" in verdict:
        stop_early(*verdict["failed"], left + ([] if any(deck.name == "reset_at_hit" for deck in decks + left)
                                               else ["reset_at_hit"]))
        return

    # judge the whole bench
    baseline = cell_baseline(decks, waves, logic, report=True)
    cases, flag_alone_ns = judge_runs(decks, waves, logic, baseline)
    report_cases(cases)

    # the staircase must have put a RESET edge between HIT falling and FLAG at least once
    stairs = [c for c in cases if c.event.case.startswith("near_threshold")]
    exercised = sum(1 for c in stairs if c.exercised)
    print(f"near-threshold steps with a RESET edge after HIT fell and before FLAG: {exercised} of {len(stairs)}")
    print(f"flag_without_hold_ns = {flag_alone_ns:.3f}")

    delays = [c.flag_ns for c in cases if c.event.case in LONE and c.flag_ns is not None]
    raced = any(c.event.case == "reset_at_hit" for c in cases)
    if not raced:
        print("channel: the race case was not run")
    ok = all(not c.faults for c in function_cases(cases)) and raced and exercised >= 1 and flag_alone_ns < FLAG_ALONE_NS and len(delays) == 3
    report_lone(cases)
    report_overload(cases)
    print(f"function_ok = {int(ok)}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"channel: {error}", file=sys.stderr)
        sys.exit(1)
