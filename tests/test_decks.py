"""Tests of the whole-channel decks and schedules"""

import re
from pathlib import Path

import numpy as np
import pytest

from julpeak import decks, schedule
from julpeak.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def control_text():
    return (CASES / "control_netlist.spice").read_text()


def pwl_pairs(points):
    """PWL points such as '20n 1.2e-06' as arrays of seconds and values."""
    scale = {"n": 1e-9, "": 1.0}
    times, values = [], []
    for point in points:
        time, value = point.split()
        number, unit = re.fullmatch(r"([-+.\deE]+)(n?)", time).groups()
        times.append(float(number) * scale[unit])
        values.append(float(value))
    return np.array(times), np.array(values)


def test_armed_state_sets_exactly_the_idle_registers():
    print("armed .ic from the control netlist")
    line = decks.armed_ic(control_text())
    assert line.startswith(".ic ")
    nodes = dict(item.split("=") for item in line.split()[1:])
    assert len(nodes) == 6
    for flop in ("xq_reset_sequence", "xq_n_start", "xq_enable"):
        assert nodes[f"v(xch.xctl.{flop}.a_1108_47#)"] == "0"
        assert nodes[f"v(xch.xctl.{flop}.a_1283_21#)"] == "{vdd}"
    assert "count" not in line and "blank" not in line


def test_armed_state_refuses_a_netlist_it_cannot_set():
    print("a missing register, another flop kind or no control must fail")
    with pytest.raises(MeasureError, match="start"):
        decks.armed_ic(re.sub(r"(?m)^XQ_n_start .*\n", "", control_text()))
    with pytest.raises(MeasureError, match="dfstp"):
        decks.armed_ic(control_text().replace("ENABLE sky130_fd_sc_hd__dfrtp_1", "ENABLE sky130_fd_sc_hd__dfstp_1"))
    with pytest.raises(MeasureError, match="no channel_control"):
        decks.armed_ic(".subckt pd_core A B\n.ends\n")


def test_flop_storage_nodes_are_checked_against_the_cell():
    print("the flop's storage nodes must drive Q in the cell")
    text = (CASES / "flop_cell.spice").read_text()
    decks.check_flop(text)
    with pytest.raises(MeasureError, match="no longer"):
        decks.check_flop(text.replace("a_1283_21# Q", "a_1108_47# Q"))
    with pytest.raises(MeasureError, match="no sky130_fd_sc_hd__dfrtp_1"):
        decks.check_flop(text.replace("dfrtp_1", "dfxtp_1"))


@pytest.mark.parametrize("charge_fc", [1.0, 4.9, 7.0])
def test_charge_pulse_carries_its_charge(charge_fc):
    print(f"the detector pulse of {charge_fc} fC integrates to its charge")
    event = schedule.Event("case", charge_fc, 20.0)
    times, amps = pwl_pairs(decks.charge_pwl([event]))
    integrate = getattr(np, "trapezoid", None) or np.trapz
    assert integrate(amps, times) == pytest.approx(charge_fc * 1e-15, rel=1e-6)
    assert times[np.argmax(amps)] == pytest.approx(21e-9)


def test_reset_source_is_low_while_reset_is_high():
    print("the inverted RESET source falls at each rise of RESET")
    deck = schedule.Schedule("case", 500.0, [schedule.Event("case", 4.9, 20.0, [(100.0, 120.0)])])
    times, volts = pwl_pairs(decks.reset_pwl(deck, "1.8"))
    assert np.interp(99e-9, times, volts) == pytest.approx(1.8)
    assert np.interp(101e-9, times, volts) == pytest.approx(0.0)
    assert np.interp(121e-9, times, volts) == pytest.approx(1.8)


def test_read_run_saves_its_probes_and_stops_after_the_read():
    print("a read run saves before its analysis and stops 60 ns after FLAG")
    deck = schedule.linearity_decks()[0]
    block = decks.run_block(deck, decks.probe_list(["flag", "vout"]), 1.8).splitlines()
    tran = next(index for index, line in enumerate(block) if line.startswith("tran "))
    assert block.index("save v(flag) v(vout)") < tran
    assert block.index("stop when v(flag) > 0.9") < tran
    assert "  let read_end = halted + 60n" in block[tran:]
    assert any(line.startswith("alter @iq[pwl]") for line in block[:tran])
    assert block[-3:] == [f"wrdata {deck.name}.txt v(flag) v(vout)", f"echo julpeak: ran {deck.name}", "destroy all"]


def test_deck_runs_every_schedule_in_one_netlist():
    print("one deck holds one netlist and one run per schedule")
    runs = schedule.channel_decks()
    text = decks.command_deck("channel", runs, ["flag", "vout"], "h.spice", "n.spice",
                              decks.armed_block(control_text()), 1.8)
    assert len(re.findall(r"(?m)^tran ", text)) == len(runs)
    assert len(re.findall(r"(?m)^\.ic ", text)) == 1
    assert len(re.findall(r"(?m)^XCH ", text)) == 1
    assert "set num_threads=1" in text
    with pytest.raises(MeasureError, match="no probe"):
        decks.probe_list(["flag", "nonsense"])


def test_log_check_catches_errors_and_the_fallback_operating_point():
    print("an ngspice error or a transient operating point must fail")
    decks.check_log("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", "deck.sp")
    with pytest.raises(MeasureError, match="failed"):
        decks.check_log("Error: The operating point could not be simulated successfully.\n", "deck.sp")
    with pytest.raises(MeasureError, match="fallback"):
        decks.check_log("Warning: source stepping failed\nNote: Transient op started\n", "deck.sp")
    with pytest.raises(MeasureError, match="failed"):
        decks.check_log("doAnalyses: TRAN:  Timestep too small; time = 1e-07\n", "deck.sp")
    with pytest.raises(MeasureError, match="does not have"):
        decks.check_log("Warning : IC on non-existent node - xch.xctl.xq_n_start.a_1108_47#, ignored\n", "deck.sp")


def test_run_needs_the_corner(monkeypatch, tmp_path):
    print("a run without signoff's header and netlist must fail")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_HEADER"):
        decks.run_decks("channel", schedule.linearity_decks()[:1], ["flag"], tmp_path)


def test_linearity_windows_cannot_cut_a_read():
    print("each linearity run reaches past a read at the FLAG limit")
    runs = schedule.linearity_decks()
    assert [run.events[0].charge_fc for run in runs] == pytest.approx([1.0 + 0.5 * step for step in range(13)])
    for run in runs:
        assert run.stop_after_read
        assert run.stop_ns > run.events[0].time_ns + schedule.FLAG_LIMIT_NS + schedule.READ_AFTER_NS


def test_channel_cases_keep_their_timing():
    print("the channel cases and their RESETs relative to each charge")
    runs = {run.name: run for run in schedule.channel_decks()}
    cases = {event.case: event for run in runs.values() for event in run.events}
    assert {"one", "typical", "full", "reset_during_hit", "reset_held", "reset_at_hit", "overload",
            "after_overload"} <= set(cases)
    for name in ("one", "typical", "full"):
        event = cases[name]
        assert event.resets == [(event.time_ns + 450, event.time_ns + 470)]
        assert runs[name].stop_ns == event.time_ns + 800

    # the held RESET rises a whole sequence before the charge and falls after it
    held = cases["reset_held"]
    rise, fall = held.resets[0]
    assert held.time_ns - rise >= schedule.SEQUENCE_NS
    assert fall > held.time_ns + schedule.FLAG_LIMIT_NS / 2
    assert held.resets[1][0] > fall

    race = cases["reset_at_hit"]
    assert race.resets[0][0] - race.time_ns == pytest.approx(schedule.HIT_DELAY_NS + 2)
    assert cases["after_overload"].time_ns - cases["overload"].time_ns == 1000


def test_staircase_steps_in_one_run():
    print("the near-threshold staircase in 0.01 fC steps, each after the last one's sequence")
    run = next(run for run in schedule.channel_decks() if run.name == "near_threshold")
    charges = [event.charge_fc for event in run.events]
    assert charges == pytest.approx([0.52, 0.53, 0.54, 0.55, 0.56])
    for before, after in zip(run.events, run.events[1:]):
        assert after.time_ns - before.resets[-1][0] >= schedule.SEQUENCE_NS
    assert run.stop_ns >= run.events[-1].resets[-1][0] + 200


def test_wake_channel_cuts_exactly_the_bench_controls():
    print("the wake bench's channel takes HIT, CLAMP, CSA reset and BLANK from the bench")
    text = decks.wake_channel((CASES / "channel_netlist.spice").read_text())
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line[:1] in ".X"}
    assert lines[".subckt"][1] == "channel_wake"
    assert lines[".subckt"][-4:] == ["WAKE", "CLAMP_SHAPER", "RESET_CSA", "BLANK_CORE"]
    assert lines["XCTL"][3] == "WAKE" and "HIT" not in lines["XCTL"]
    assert lines["XCTL"][10:14] == ["CLAMP", "CSA_RESET", "SEQUENCE", "BLANK"]
    assert lines["XSHA"][-2] == "CLAMP_SHAPER"
    assert lines["XCSA"][-2] == "RESET_CSA"
    assert lines["XPD"][7] == "BLANK_CORE"
    assert lines["XDIS"][-2] == "HIT"
    assert lines[".ends"] == [".ends", "channel_wake"]
    assert len(decks.WAKE_CHANNEL.splitlines()[0].split()) == len(lines[".subckt"])


def test_wake_channel_refuses_a_netlist_it_cannot_rewire():
    print("a missing instance or an ambiguous net must fail")
    text = (CASES / "channel_netlist.spice").read_text()
    with pytest.raises(MeasureError, match="XSHA"):
        decks.wake_channel(re.sub(r"(?m)^XSHA .*\n", "", text))
    with pytest.raises(MeasureError, match="2 connections to CLAMP"):
        decks.wake_channel(text.replace("CSAOUT SHOUT CLAMP shaper", "CLAMP SHOUT CLAMP shaper"))
    with pytest.raises(MeasureError, match="no .subckt channel"):
        decks.wake_channel(text.replace(".subckt channel ", ".subckt front_end "))
