"""Tests of the whole-channel decks and schedules"""

import re
import time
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
    assert len(nodes) == 8
    for flop in ("xq_reset_sequence", "xq_n_start", "xq_enable"):
        assert nodes[f"v(xch.xctl.{flop}.a_1108_47#)"] == "0"
        assert nodes[f"v(xch.xctl.{flop}.a_1283_21#)"] == "{vdd}"
    assert nodes["v(xch.xpd.xcmp.oa)"] == "{vdd}" and nodes["v(xch.xpd.xcmp.ob)"] == "0"
    assert "count" not in line and "blank" not in line


def test_armed_latch_is_the_comparators_decision_latch():
    print("the latch that the armed state sets is a cross-coupled pair in the comparator")
    text = (Path(decks.ROOT) / "circuits" / "comparator.spice").read_text()
    assert {node.split(".")[-1].upper() for node in decks.ARMED_LATCH} == {"OA", "OB"}
    assert set(decks.ARMED_LATCH.values()) == {"{vdd}", "0"}
    drain_gate = {tuple(line.split()[1:3]) for line in text.splitlines() if line[:1] == "X"}
    assert ("OA", "OB") in drain_gate and ("OB", "OA") in drain_gate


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


def test_armed_state_takes_the_extracted_flops_node_names():
    print("the first flop of the netlist sets the spelling: the kit's with #, the extracted cell's without")
    kit = (CASES / "flop_cell.spice").read_text()
    extracted = kit.replace("#", "")
    assert decks.check_flop(kit) == ("a_1108_47#", "a_1283_21#")
    assert decks.check_flop(extracted) == ("a_1108_47", "a_1283_21")
    control = control_text()
    line = decks.armed_block(extracted + control)
    assert "v(xch.xctl.xq_enable.a_1108_47)=0" in line and "#" not in line.split(".ic", 1)[1]
    assert "v(xch.xctl.xq_enable.a_1108_47#)=0" in decks.armed_block(control)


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
    assert block.index("stop when time > 4.7e-07") < tran
    assert any(line.startswith("alter @iq[pwl]") for line in block[:tran])
    assert block[-3:] == [f"wrdata {deck.name}.txt v(flag) v(vout)", f"echo julpeak: ran {deck.name}", "destroy all"]


def test_deck_runs_every_schedule_in_one_netlist():
    print("one deck holds one netlist and one run per schedule")
    runs = schedule.channel_decks()
    text = decks.command_deck("channel", runs, ["flag", "hit", "vout", "reset", "peak", "strobe", "sequence"],
                              "h.spice", "n.spice", decks.armed_block(control_text()), 1.8)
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
    assert [run.events[0].charge_fc for run in runs] == pytest.approx([1.0 + step for step in range(7)])
    for run in runs:
        assert run.stop_after_read
        assert run.stop_ns > run.events[0].time_ns + schedule.FLAG_LIMIT_NS + schedule.READ_AFTER_NS


def test_channel_cases_keep_their_timing():
    print("the channel cases and their RESETs relative to each charge")
    runs = {run.name: run for run in schedule.channel_decks() + [schedule.race_deck(44.5)]}
    cases = {event.case: event for run in runs.values() for event in run.events}
    assert {"one", "typical", "full", "reset_during_hit", "reset_held", "reset_at_hit", "overload",
            "after_overload"} <= set(cases)
    for name in ("one", "typical", "full"):
        event = cases[name]
        late = event.time_ns + schedule.FLAG_LIMIT_NS + schedule.CLEAR_AFTER_FLAG_NS
        assert event.resets == [(late, late + 20)]

    # the held RESET rises a whole sequence before the charge and falls after it
    held = cases["reset_held"]
    rise, fall = held.resets[0]
    assert held.time_ns - rise >= schedule.SEQUENCE_NS
    assert fall > held.time_ns + schedule.FLAG_LIMIT_NS / 2
    assert held.resets[1][0] > fall

    assert cases["reset_during_hit"].resets[0][0] - cases["reset_during_hit"].time_ns == 60
    assert cases["after_overload"].time_ns - cases["overload"].time_ns == 1000
    assert cases["overload"].resets[0][1] - cases["overload"].resets[0][0] == 3


def test_race_edge_follows_the_measured_hit():
    print("the race edge comes 2 ns after the HIT it is given, in both orders of two HIT times")
    for hit_ns in (44.5, 37.25):
        event = schedule.race_deck(hit_ns).events[0]
        assert event.resets[0][0] == pytest.approx(hit_ns + 2.0)
        assert event.resets[-1][0] == event.time_ns + schedule.LATEST_CLEAR_NS
        assert event.expect == "either"


def test_every_run_ends_just_after_its_clear_judgement():
    print("each run stops 40 ns after its last clearing edge, and never before the judgement")
    for run in schedule.channel_decks() + [schedule.race_deck(44.5)]:
        clear = run.events[-1].resets[-1][0]
        assert run.stop_ns == pytest.approx(clear + schedule.CLEAR_NS + schedule.TAIL_NS)
        assert run.stop_ns > clear + schedule.CLEAR_NS
        assert run.reset_pulses()[-1][0] == clear


def test_sequences_that_later_cases_need_are_kept():
    print("a charge that follows a clearing edge in the same run waits for its sequence")
    for run in schedule.channel_decks():
        for before, after in zip(run.events, run.events[1:]):
            assert after.time_ns - before.resets[-1][0] >= schedule.SEQUENCE_NS
        for rise, _ in run.reset_pulses():
            later = [event.time_ns for event in run.events if event.time_ns > rise]
            if later:
                assert min(later) - rise >= schedule.SEQUENCE_NS


def test_baseline_moments_follow_a_finished_sequence_and_precede_a_charge():
    print("a baseline moment lies a whole sequence after a RESET edge and before the next charge")
    runs = [run for run in schedule.channel_decks() if run.baseline_ns is not None]
    assert {run.name for run in runs} == {"reset_held", "overload"}
    for run in runs:
        edges = [rise for rise, _ in run.reset_pulses() if rise < run.baseline_ns]
        assert edges and run.baseline_ns - max(edges) >= schedule.SEQUENCE_NS - 20
        charges = [event.time_ns for event in run.events]
        assert run.baseline_ns < min(time for time in charges if time > max(edges))
        assert not any(max(edges) < time <= run.baseline_ns for time in charges)


def test_staircase_steps_run_apart():
    print("the near-threshold staircase in 0.03 fC steps about 0.52 fC at tt, one armed run each")
    runs = [run for run in schedule.channel_decks() if run.name.startswith("near_threshold")]
    assert [run.events[0].charge_fc for run in runs] == pytest.approx([0.46, 0.49, 0.52, 0.55, 0.58])
    assert len({run.name for run in runs}) == len(runs)
    for run in runs:
        event = run.events[0]
        assert len(run.events) == 1 and event.expect == "either"
        assert [rise - event.time_ns for rise, _ in event.resets] == [360]
        assert run.after_hit_ns == schedule.AFTER_HIT_NS


def test_staircase_follows_the_follower_level():
    print("a follower a fifth lower at PEAK moves the staircase a quarter higher in charge")
    nominal = [run.events[0].charge_fc for run in schedule.scaled_staircase(schedule.NOMINAL_STEP_MV)]
    moved = [run.events[0].charge_fc for run in schedule.scaled_staircase(schedule.NOMINAL_STEP_MV * 0.8)]
    assert moved == pytest.approx([round(charge * 1.25, 2) for charge in nominal], abs=0.011)
    assert len({run.name for run in schedule.scaled_staircase(schedule.NOMINAL_STEP_MV * 0.8)}) == 5


def test_edge_after_hit_is_placed_by_the_run():
    print("the run halts at HIT's rise and fall, and adds a RESET pulse only while FLAG is low")
    run = schedule.staircase(0.52, 1)[0]
    block = decks.run_block(run, decks.probe_list(["flag", "hit", "reset"]), 1.8).splitlines()
    assert block.index("stop when v(xch.hit) > 0.9") < block.index("tran 0.2n 420n")
    assert block.index("  stop when v(xch.hit) < 0.9") < block.index("  resume")
    guard = next(index for index, line in enumerate(block) if line.strip().startswith("if flagged < 0.9"))
    alters = [index for index, line in enumerate(block) if "alter @vrs[pwl]" in line]
    assert len(alters) == 2 and alters[0] < block.index("tran 0.2n 420n") < guard < alters[1]
    alter = alters[1]
    assert "halted < 3.55e-07" in block[guard]
    assert "let edgea = halted + 4.5n" in [line.strip() for line in block]
    points = block[alter].split("= [")[1].split("]")[0].split()
    assert points[:10] == ["0", "1.8", "$&edgea", "1.8", "$&edgeb", "0", "$&backa", "0", "$&backb", "1.8"]
    assert points[10:] == ["379.5n", "1.8", "380.5n", "0", "389.5n", "0", "390.5n", "1.8"]
    with pytest.raises(MeasureError, match="HIT and FLAG"):
        decks.run_block(run, decks.probe_list(["flag", "reset"]), 1.8)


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


def test_order_starts_the_lone_events_first_with_the_long_runs_beside_them():
    print("each run once, the first lone event beside the interlock, then the baseline runs and the other lone events, the staircase last")
    runs = schedule.channel_decks()
    order = [run.name for run in schedule.channel_order(runs)]
    assert sorted(order) == sorted(run.name for run in runs)
    assert order[:7] == ["one", "reset_during_hit", "overload", "typical", "reset_after_peak", "full", "reset_held"]
    assert all(name.startswith("near_threshold") for name in order[-5:])
    with pytest.raises(ValueError, match="baseline"):
        schedule.channel_order([run for run in runs if run.name != "overload"])
    with pytest.raises(ValueError, match="lone"):
        schedule.channel_order([run for run in runs if run.name != "typical"])


def test_clearing_edge_follows_flag_where_the_case_allows():
    print("the clearing edge of each held case moves after FLAG; the staircase keeps its own")
    runs = {run.name: run for run in schedule.channel_decks() + [schedule.race_deck(44.5)]}
    placed = {name for name, run in runs.items() if run.clear_after_flag_ns is not None}
    assert placed == {"one", "typical", "full", "reset_held", "overload", "reset_during_hit", "reset_at_hit"}
    assert {name for name, run in runs.items() if run.after_peak} == {"reset_after_peak"}
    assert schedule.CLEAR_AFTER_FLAG_NS == schedule.READ_AFTER_NS + schedule.HELD_NS
    assert schedule.HELD_NS == 200
    assert not any(run.clear_after_flag_ns for run in schedule.linearity_decks())


def test_placed_clear_keeps_the_earlier_pulses():
    print("the run halts at the last charge and at FLAG, then replaces only the last pulse")
    run = {run.name: run for run in schedule.channel_decks()}["overload"]
    block = decks.run_block(run, decks.probe_list(["flag", "reset"]), 1.8).splitlines()
    tran = block.index("tran 0.2n 1760n")
    assert block[tran - 1] == "stop when time > 1.02e-06"
    assert "  stop when v(flag) > 0.9" in block[tran:]
    guard = next(line.strip() for line in block if line.strip().startswith("if halted < 1.47e-06"))
    assert guard == "if halted < 1.47e-06 & halted > 2.24e-07"
    assert "let cleara = halted + 249.5n" in [line.strip() for line in block]
    assert "let run_end = halted + 290n" in [line.strip() for line in block]
    alters = [line for line in block if "alter @vrs[pwl]" in line]
    assert len(alters) == 2
    points = alters[1].split("= [")[1].split("]")[0].split()
    assert points[:10] == ["0", "1.8", "469.5n", "1.8", "470.5n", "0", "472.5n", "0", "473.5n", "1.8"]
    assert points[10:] == ["$&cleara", "1.8", "$&clearb", "0", "$&backa", "0", "$&backb", "1.8"]
    with pytest.raises(MeasureError, match="FLAG and RESET"):
        decks.run_block(run, decks.probe_list(["flag", "vout"]), 1.8)
    both = schedule.flag_cleared(schedule.staircase(0.52, 1)[0])
    with pytest.raises(MeasureError, match="not more than one"):
        decks.run_block(both, decks.probe_list(["flag", "hit", "reset"]), 1.8)


FAKE_NGSPICE = """#!/usr/bin/env python3
import sys
import time
print("Circuit: fake", flush=True)
print("julpeak: loaded", flush=True)
for line in sys.stdin:
    if line.startswith("quit"):
        break
    if line.startswith("wrdata "):
        open(line.split()[1], "w").write("0 0\\n")
    if line.startswith("echo "):
        print("ngspice 1 -> " + line.strip(), flush=True)
        if line.strip().endswith("ran slow"):
            time.sleep(60)
        print(line[5:].strip(), flush=True)
"""


def use_fake_ngspice(monkeypatch, tmp_path):
    """Put the fake ngspice first on the path, with the control netlist as the channel's."""
    tool = tmp_path / "bin"
    tool.mkdir()
    (tool / "ngspice").write_text(FAKE_NGSPICE)
    (tool / "ngspice").chmod(0o755)
    (tmp_path / "n.spice").write_text(control_text())
    monkeypatch.setenv("PATH", f"{tool}:/usr/bin:/bin")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "n.spice"))


def test_session_sends_runs_a_group_at_a_time(monkeypatch, tmp_path, capsys):
    print("the pipe session reads the netlist once, reports each run and quits cleanly")
    use_fake_ngspice(monkeypatch, tmp_path)
    runs = schedule.channel_decks()
    with decks.Session("channel", ["flag", "hit", "reset"], tmp_path / "work", 4) as session:
        first = session.run(runs[:3])
        second = session.run(runs[3:4])
    assert [path.name for path in first + second] == ["one.txt", "typical.txt", "full.txt", "reset_held.txt"]
    text = capsys.readouterr().out
    assert "channel: run 4 of 4, reset_held" in text and "channel: 4 runs in" in text
    assert "julpeak: ran reset_held" in (tmp_path / "work" / "channel.log").read_text()


def test_edge_after_peak_waits_for_a_strobe_and_for_hit_to_fall():
    print("the run halts at PEAK, one STROBE, HIT's fall and SEQUENCE's fall, then places the charge and the clear")
    run = schedule.reset_after_peak()
    probes = decks.probe_list(["flag", "reset", "hit", "peak", "strobe", "sequence"])
    block = [line.strip() for line in decks.run_block(run, probes, 1.8).splitlines()]
    order = ["stop when v(xch.peak) > 0.9", f"tran 0.2n {run.stop_ns:g}n", "stop when v(xch.strobe) < 0.9",
             "stop when v(xch.strobe) > 0.9", "stop when v(xch.hit) < 0.9", "let edgea = halted + 0.5n",
             "stop when v(xch.sequence) < 0.9", "let second = halted + 2n", "stop when v(flag) > 0.9",
             "let cleara = halted + 249.5n", "set nostepsizelimit", "unset nostepsizelimit"]
    found = [block.index(line) for line in order]
    assert found == sorted(found)
    assert block.index("let placed = 0") < found[0] < block.index("let placed = 1")
    assert block[-7:-3] == [f"if placed = 0 & halted < {run.stop_ns * 1e-9:g}", "delete all", "resume", "end"]
    first_charge = next(line for line in block if line.startswith("alter @iq[pwl]"))
    assert "$&second" not in first_charge
    placed = [line for line in block if line.startswith("alter @iq[pwl]")][1]
    assert placed.split("= [")[1].split()[:2] == ["0", "0"]
    assert "$&second0 0 $&second1 1.225e-06 $&second2 1.225e-06 $&second3 0 ]" in placed
    clears = [line for line in block if line.startswith("alter @vrs[pwl]")]
    assert len(clears) == 3 and all("$&edgea" in line and "$&cleara" in line for line in clears[1:])
    with pytest.raises(MeasureError, match="STROBE"):
        decks.run_block(run, decks.probe_list(["flag", "reset", "hit", "peak", "sequence"]), 1.8)
    single = schedule.Schedule("single", 900.0, run.events[:1], after_peak=True)
    with pytest.raises(MeasureError, match="two charges"):
        decks.run_block(single, probes, 1.8)


def test_hold_lifts_the_step_limit_only_between_the_read_and_the_clear():
    print("fine steps to 60 ns after FLAG and from 10 ns before the clear, none limited between")
    lines = decks.hold_lines("halted", "cleara", "run_end")
    assert lines[:2] == ["let read_end = halted + 60n", "let hold_end = cleara - 10n"]
    lifted, back = lines.index("set nostepsizelimit"), lines.index("unset nostepsizelimit")
    assert lines.index("stop when time > $&read_end") < lifted < lines.index("stop when time > $&hold_end") < back
    assert lines[-2:] == ["stop when time > $&run_end", "resume"]
    block = decks.run_block(schedule.lone("one", 1.0), decks.probe_list(["flag", "reset"]), 1.8)
    assert "    set nostepsizelimit" in block.splitlines()


def test_shared_runs_take_the_queue_in_two_processes(monkeypatch, tmp_path, capsys):
    print("two sessions run every queued schedule once, take added ones and stop when told")
    use_fake_ngspice(monkeypatch, tmp_path)
    runs = schedule.linearity_decks()
    names = ["flag", "vout"]

    seen = []
    queue = runs[:4]

    def finished(run, path):
        seen.append(run.name)
        if run.name == runs[0].name:
            queue.append(runs[5])
        return True

    left = decks.run_shared("lin", names, tmp_path / "a", queue, finished, 2, 5)
    assert left == [] and sorted(seen) == sorted(run.name for run in runs[:4] + [runs[5]])
    assert {(tmp_path / "a" / f"lin_{index}.log").is_file() for index in (1, 2)} == {True}
    assert "run 5 of 5" in capsys.readouterr().out

    seen.clear()
    queue = list(runs)
    left = decks.run_shared("lin", names, tmp_path / "b", queue, lambda run, path: seen.append(run.name) or False, 2, 7)
    assert 1 <= len(seen) <= 2 and len(left) == len(runs) - len(seen)

    def broken(run, path):
        raise MeasureError("garbled")

    with pytest.raises(MeasureError, match="garbled"):
        decks.run_shared("lin", names, tmp_path / "c", list(runs), broken, 2, 7)


def test_a_decided_bench_ends_the_run_under_way(monkeypatch, tmp_path, capsys):
    print("when a run decides the bench, the other session's run is ended and listed as not run")
    use_fake_ngspice(monkeypatch, tmp_path)
    fast, slow, later = (schedule.Schedule(name, 100.0, [schedule.Event(name, 1.0, 20.0)]) for name in ("fast", "slow", "later"))
    began = time.monotonic()
    left = decks.run_shared("ch", ["flag", "hit"], tmp_path, [slow, fast, later], lambda run, path: run is not fast, 2, 3)
    assert time.monotonic() - began < 30
    assert left == [slow, later]
    assert "run ended, because an earlier run decided the bench" in capsys.readouterr().out
