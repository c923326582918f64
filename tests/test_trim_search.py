"""Tests of the trim search helpers"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "trim_search.py"
spec = importlib.util.spec_from_file_location("trim_search", SCRIPT)
trim_search = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_search)

REPORT = """baseline_v = 0.9
peak_v = 0.94
trip_v_code0 = 0.908
trip_v_code1 = 0.911
trip_v_code2 = 0.914
trip_v_code3 = 0.917
trip_v_code4 = 0.920
trip_v_code5 = 0.923
trip_v_code6 = 0.926
trip_v_code7 = 0.929
"""


def test_known_report_gives_known_thresholds():
    print("thresholds from a known report")
    baseline, peak, trips = trim_search.parse_report("Circuit: * trim\n" + REPORT + "Note: done\n")
    gain = trim_search.gain_mv_per_fc(baseline, peak)
    thresholds = trim_search.trips_to_fc(trips, baseline, gain)
    assert gain == pytest.approx(40.0)
    assert thresholds == pytest.approx([0.2 + 0.075 * code for code in range(8)])
    assert trim_search.pretrim_fc(thresholds) == pytest.approx(0.2 + 0.075 * 3.5)
    assert trim_search.lsb_fc(thresholds) == pytest.approx(0.075)
    assert trim_search.is_monotonic(thresholds)
    assert trim_search.best_code(thresholds) == 4


def test_best_code_in_both_orders():
    print("best code of rising and falling thresholds")
    rising = np.array([0.21, 0.29, 0.37, 0.46, 0.53, 0.61, 0.69, 0.77])
    assert trim_search.best_code(rising) == 4
    assert trim_search.best_code(rising[::-1]) == 3
    assert trim_search.best_code([0.9, 0.3, 0.48, 0.7]) == 2
    assert trim_search.best_code([0.48, 0.7, 0.3, 0.9]) == 0


def test_not_monotonic():
    print("a step down is not monotonic")
    assert not trim_search.is_monotonic([0.1, 0.2, 0.19, 0.3])


@pytest.mark.parametrize("broken", [
    REPORT.replace("trip_v_code5 = 0.923\n", ""),
    REPORT.replace("peak_v = 0.94\n", ""),
    REPORT.replace("trip_v_code2 = 0.914", "trip_v_code2 = "),
    REPORT.replace("trip_v_code2 = 0.914", "trip_v_code2 = out_of_range"),
    REPORT.replace("trip_v_code2 = 0.914", "trip_v_code2 = 0.9.14"),
    REPORT.replace("baseline_v = 0.9", "baseline_v = nan"),
    REPORT + "trip_v_code7 = 0.93\n",
    REPORT + " meas tran peak max v(shout) from=10n to=300n failed!\n",
    REPORT + "Error: measure  peak  (WHEN) : out of interval\n",
    "",
])
def test_missing_or_garbled_report_fails(broken):
    print("a missing or garbled report raises")
    with pytest.raises(trim_search.TrimError):
        trim_search.parse_report(broken)


def test_no_pulse_fails():
    print("a follower that does not rise gives no gain")
    with pytest.raises(trim_search.TrimError):
        trim_search.gain_mv_per_fc(0.9, 0.9)


def test_deck_adds_only_missing_cells(tmp_path):
    print("the deck includes the project's cells that the netlist lacks")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt discriminator VDDA VSS IB INP INN TRIMP TRIMN HIT\n.ends\n")
    deck = trim_search.build_deck("* title\nV1 a 0 1\n.end\n", tmp_path / "header.spice", netlist)
    lines = deck.splitlines()
    assert lines[0] == "* title"
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert lines[2] == f".include {netlist}"
    included = [line.split("/")[-1] for line in lines if line.startswith(".include")][2:]
    assert included == ["bias.spice", "csa.spice", "shaper.spice", "trim_dac.spice"]


def test_empty_netlist_fails(tmp_path):
    print("a netlist with no subcircuit is refused")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* nothing\n")
    with pytest.raises(trim_search.TrimError):
        trim_search.build_deck("* title\n.end\n", tmp_path / "header.spice", netlist)


def test_gmin_fallback_that_completed_is_no_failure():
    text = ("Circuit: * trim\nNote: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
            "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n" + REPORT + "Note: done\n")
    baseline, peak, trips = trim_search.parse_report(text)
    assert len(trips) == trim_search.CODES


def test_gmin_fallback_that_did_not_complete_fails():
    text = ("Circuit: * trim\nNote: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
            "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n" + REPORT)
    with pytest.raises(trim_search.TrimError, match="gmin stepping failed"):
        trim_search.parse_report(text)
