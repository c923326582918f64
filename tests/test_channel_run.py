"""Tests of the channel bench's judgements"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from julpeak import schedule
from julpeak.measure import MeasureError

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "channel_run.py"
spec = importlib.util.spec_from_file_location("channel_run", SCRIPT)
channel_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(channel_run)

NS = 1e-9


def wave(sequence_edges, gates, hit_rise=None, stop_ns=600.0):
    """A record with SEQUENCE high between the given pairs, constant cell gates and one HIT rise."""
    time = np.arange(0.0, stop_ns + 0.05, 0.1) * NS
    sequence = np.zeros_like(time)
    for rise, fall in sequence_edges:
        sequence[(time >= rise * NS) & (time < fall * NS)] = 1.8
    hit = np.zeros_like(time) if hit_rise is None else np.where(time >= hit_rise * NS, 1.8, 0.0)
    found = {"time": time, "sequence": sequence, "hit": hit}
    for k, level in enumerate(gates, 1):
        found[f"g{k}"] = np.full_like(time, level)
    return found


def test_baseline_is_the_median_gate_after_a_finished_sequence():
    print("the median of three gates, whichever cell is the odd one")
    for gates in ([0.7698, 0.7498, 0.7499], [0.7499, 0.7498, 0.7735], [0.7498, 0.7745, 0.7499]):
        level = channel_run.baseline_gate(wave([(20, 330)], gates), 460 * NS, 0.9)
        assert level == pytest.approx(sorted(gates)[1])


def test_baseline_needs_a_sequence_that_has_ended():
    print("no sequence, or one still running at the moment, gives no baseline")
    gates = [0.75, 0.75, 0.75]
    assert channel_run.baseline_gate(wave([], gates), 460 * NS, 0.9) is None
    assert channel_run.baseline_gate(wave([(20, 500)], gates), 460 * NS, 0.9) is None
    with pytest.raises(MeasureError, match="outside the record"):
        channel_run.baseline_gate(wave([(20, 330)], gates, stop_ns=400), 460 * NS, 0.9)


def test_race_case_must_see_its_edge_2_ns_after_hit():
    print("the race edge must follow HIT by 2 ns; early, late or without HIT it fails")
    event = schedule.race_deck(44.5).events[0]
    gates = [0.75, 0.75, 0.75]
    assert channel_run.race_fault(wave([], gates, hit_rise=44.5), event, 0.9) is None
    assert "did not run" in channel_run.race_fault(wave([], gates, hit_rise=48.0), event, 0.9)
    assert "did not run" in channel_run.race_fault(wave([], gates, hit_rise=40.0), event, 0.9)
    assert "no HIT" in channel_run.race_fault(wave([], gates), event, 0.9)


def reset_wave(rises, stop_ns=600.0):
    """A record whose RESET is high for 20 ns from each rise."""
    time = np.arange(0.0, stop_ns + 0.05, 0.1) * NS
    reset = np.zeros_like(time)
    for rise in rises:
        reset[(time >= rise * NS) & (time < (rise + 20) * NS)] = 1.8
    return {"time": time, "reset": reset}


def test_clearing_edge_is_read_from_the_run():
    print("a placed clearing edge is read from RESET; a kept one keeps its scheduled time")
    run = {run.name: run for run in schedule.channel_decks()}["reset_during_hit"]
    assert channel_run.clear_edge(run, reset_wave([80.0, 364.3]), 0.9) == pytest.approx(364.3, abs=0.1)
    assert channel_run.clear_edge(run, reset_wave([80.0, 720.05], stop_ns=800.0), 0.9) == 720.0
    with pytest.raises(MeasureError, match="2 RESET edges"):
        channel_run.clear_edge(run, reset_wave([80.0, 300.0, 470.0]), 0.9)
    stairs = schedule.staircase(0.52, 1)[0]
    assert channel_run.clear_edge(stairs, reset_wave([70.0, 380.0]), 0.9) == 380.0


def test_early_stop_names_what_was_not_run(capsys):
    print("a failed group reports the cases left out, flag_delay_ns from the lone events and function_ok = 0")
    runs = schedule.channel_decks()
    cases = []
    for run, flag in zip(runs[:3], (119.0, 194.0, 192.0)):
        case = channel_run.Case(run.events[0], run.stop_ns * NS, None, channel_run.PENDING)
        case.flag_ns, case.reading = flag, 0.1
        cases.append(case)
    cases[0].fail("VOUT moved 2.891 mV while held")
    channel_run.stop_early(cases, 0.0, runs[3:5] + ["reset_at_hit"])
    text = capsys.readouterr().out
    assert "case one (1 fC), FLAG at 119.0 ns, VOUT 100.00 mV: FAIL VOUT moved" in text
    assert "not run: reset_held, overload, after_overload, reset_at_hit" in text
    assert "flag_delay_ns = 194.00" in text
    assert "frozen_move" not in text
    assert text.rstrip().endswith("function_ok = 0")

    cases[1].flag_ns = None
    channel_run.stop_early(cases, 0.0, [])
    text = capsys.readouterr().out
    assert "flag_delay_ns" not in text.replace("no flag_delay_ns", "")


def test_overload_is_judged_on_its_own_figure(capsys):
    print("a failed overload run gives overload_ok = 0 and leaves function_ok's cases alone")
    runs = {run.name: run for run in schedule.channel_decks()}
    lone = channel_run.Case(runs["full"].events[0], 600 * NS, None)
    twenty, after = (channel_run.Case(event, 600 * NS, None) for event in runs["overload"].events)
    twenty.fail("no FLAG before the clearing RESET")
    cases = [twenty, after, lone]
    assert channel_run.function_cases(cases) == [lone]
    capsys.readouterr()
    channel_run.report_overload(cases)
    assert capsys.readouterr().out.strip() == "overload_ok = 0"
    channel_run.report_overload(cases[:2])
    assert "no overload_ok" in capsys.readouterr().out
    twenty.faults.clear()
    channel_run.report_overload(cases)
    assert capsys.readouterr().out.strip() == "overload_ok = 1"


def test_event_after_overload_is_read_against_the_lone_one_whatever_the_order():
    print("the 7 fC after 20 fC is compared with the lone 7 fC even when that run ended later")
    runs = {run.name: run for run in schedule.channel_decks()}
    lone = channel_run.Case(runs["full"].events[0], 600 * NS, None)
    after = channel_run.Case(runs["overload"].events[1], 600 * NS, None)
    after.reading, lone.reading = 0.2435, 0.2428
    channel_run.judge_after_overload([after, lone])
    assert after.shift_pct == pytest.approx(0.2883, abs=1e-4) and not after.faults
    after.reading = 0.2460
    channel_run.judge_after_overload([after, lone])
    assert after.faults and "from the lone 7 fC" in after.faults[0]
    missing = channel_run.Case(runs["overload"].events[1], 600 * NS, None)
    channel_run.judge_after_overload([missing, lone])
    assert missing.faults


def caught_wave(top_mv, read_mv, stop_ns=600.0):
    """An event at 20 ns whose follower peaks at top_mv, FLAG at 200 ns, and VOUT at read_mv from then."""
    time = np.arange(0.0, stop_ns + 0.05, 0.1) * NS
    rise = np.clip((time / NS - 20.0) / 100.0, 0.0, 1.0)
    shout = 0.9 + top_mv * 1e-3 * rise * (time < 200 * NS)
    found = {"time": time, "shout": shout, "flag": np.where(time >= 200 * NS, 1.8, 0.0),
             "vout": np.where(time >= 200 * NS, 0.9 + read_mv * 1e-3, 0.9)}
    found["n1"] = np.where((time >= 60 * NS) & (time < 80 * NS), 1.8, 0.0)
    return found


def test_reading_is_judged_only_within_the_range():
    print("a reading 10% low fails at 1 fC and is only printed at 0.52 fC")
    for charge, fails in ((1.0, True), (0.52, False)):
        case = channel_run.Case(schedule.Event("probe", charge, 20.0, [(500.0, 520.0)]), 600 * NS, None)
        judged = []
        original = channel_run.judge_hold
        channel_run.judge_hold = lambda case, wave, logic, clear: judged.append(case) or case.fail("judged")
        try:
            channel_run.judge_caught(case, caught_wave(40.0, 36.0), 0.9, 500 * NS)
        finally:
            channel_run.judge_hold = original
        assert bool(judged) is fails
        assert bool(case.faults) is fails
        if not fails:
            assert case.flag_ns == pytest.approx(180.0, abs=0.2)
            assert case.reading == pytest.approx(36e-3, abs=1e-5)


def logic_wave(stop_ns=1000.0, **levels):
    """A record of logic waveforms, each high between the (rise, fall) pairs given for it."""
    time = np.arange(0.0, stop_ns + 0.05, 0.1) * NS
    found = {"time": time}
    for name, pulses in levels.items():
        found[name] = np.zeros_like(time)
        for rise, fall in pulses:
            found[name][(time >= rise * NS) & (time < fall * NS)] = 1.8
    return found


STROBES = [(start, start + 8) for start in range(40, 1000, 25)]


def test_dropped_event_needs_its_edge_between_peak_and_flag():
    print("an edge one STROBE after PEAK, a sequence and no FLAG passes; no STROBE, a FLAG or no sequence fails")
    event = schedule.reset_after_peak().events[0]

    def judged(edge, flag=(), sequence=None, stop=700.0):
        wave = logic_wave(peak=[(203, edge)], strobe=STROBES, flag=list(flag), hold_on=[(60, edge)],
                          sequence=[sequence or (edge, 560)], reset=[(edge, edge + 10)])
        case = channel_run.Case(event, stop * NS, wave, clear_ns=edge)
        channel_run.judge(case, 0.9, [case])
        return case

    good = judged(230.0)
    assert good.faults == [] and good.strobes == 1
    assert any("0 STROBEs after PEAK" in fault for fault in judged(210.0).faults)
    late = 215.0 + 25.0 * (schedule.FLAG_STROBES - 1) + 2.0
    assert any(f"{schedule.FLAG_STROBES} STROBEs after PEAK" in fault for fault in judged(late).faults)
    assert any("FLAG rose" in fault for fault in judged(230.0, flag=[(600, 700)]).faults)
    assert any("started no sequence" in fault for fault in judged(230.0, sequence=(300, 560)).faults)
    assert any("had not ended" in fault for fault in judged(230.0, sequence=(230, 800)).faults)


def test_flag_must_rise_on_its_strobe_after_peak():
    print("a FLAG one STROBE early or late after PEAK fails, on its own STROBE it passes")
    event = schedule.Event("probe", 4.9, 20.0, [(700.0, 720.0)])
    own = 215.4 + 25.0 * (schedule.FLAG_STROBES - 1)
    for flag, fails in ((own, False), (own - 25.0, True), (own + 25.0, True)):
        wave = logic_wave(peak=[(203, 700)], strobe=STROBES, flag=[(flag, 700)])
        wave.update(caught_wave(200.0, 199.0, stop_ns=1000.0))
        wave["flag"] = logic_wave(flag=[(flag, 700)])["flag"]
        for name in ("g1", "g2", "g3", "rd1", "rd2", "rd3", "n2", "n3"):
            wave[name] = np.zeros_like(wave["time"])
        wave["rd1"][wave["time"] > 205 * NS] = 1.8
        case = channel_run.Case(event, 1000 * NS, wave, channel_run.PENDING)
        channel_run.judge_hold(case, wave, 0.9, 700 * NS)
        assert any(f"not on STROBE {schedule.FLAG_STROBES}" in fault for fault in case.faults) is fails, (flag, case.faults)


def test_placed_times_are_read_from_reset_and_sequence():
    print("the edge after PEAK, the second charge after SEQUENCE falls and its clear come from the record")
    run = schedule.reset_after_peak()
    wave = logic_wave(stop_ns=1700.0, reset=[(231.3, 241.3), (1050.2, 1070.2)], sequence=[(231.8, 540.0)])
    (first, edge, arrival), (second, clear, stop) = channel_run.placed_cases(run, wave, 0.9)
    assert first.case == "reset_after_peak" and edge == pytest.approx(231.3, abs=0.1)
    assert arrival == pytest.approx(542.0, abs=0.1) and second.time_ns == arrival
    assert clear == pytest.approx(1050.2, abs=0.1) and stop == pytest.approx(clear + 40.0)
    assert channel_run.baseline_moment(run) is None
    with pytest.raises(MeasureError, match="no RESET edge"):
        channel_run.placed_cases(run, logic_wave(reset=[], sequence=[]), 0.9)
