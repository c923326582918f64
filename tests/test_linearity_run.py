"""Tests of the linearity bench's reading"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from julpeak import schedule
from julpeak.measure import MeasureError

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "linearity_run.py"
spec = importlib.util.spec_from_file_location("linearity_run", SCRIPT)
linearity_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(linearity_run)

NS = 1e-9


def write_run(path, flag_ns=None, enable_ns=60.0):
    """A waveform file of the bench's names: VOUT steps 10 uV every 10 ns from 0.9 V, midway between the reads, FLAG high from flag_ns."""
    time = np.arange(0.0, 530.05, 0.5) * NS
    columns = {"flag": np.where(time >= (flag_ns or 1e9) * NS, 1.8, 0.0),
               "vout": 0.9 + 1e-5 * np.floor((time + 5 * NS) / (10 * NS)),
               "shout": np.full_like(time, 0.9),
               "enable": np.where(time >= enable_ns * NS, 1.8, 0.0),
               "sequence": np.zeros_like(time)}
    table = np.column_stack([item for name in linearity_run.NAMES for item in (time, columns[name])])
    np.savetxt(path, table)


def test_reading_follows_flag_and_falls_back_to_the_limit(tmp_path):
    print("VOUT is read 50 ns after FLAG, and there is no reading when no FLAG comes")
    deck = schedule.linearity_decks()[0]
    write_run(tmp_path / "flag.txt", flag_ns=250.0)
    value, delay = linearity_run.reading(deck, tmp_path / "flag.txt", 0.9)
    assert delay == pytest.approx(230.0, abs=0.5)
    assert value == pytest.approx(30e-5, abs=1e-7)
    write_run(tmp_path / "none.txt")
    assert linearity_run.reading(deck, tmp_path / "none.txt", 0.9) == (None, None)


def test_a_late_flag_counts_as_none_and_an_armed_start_is_checked(tmp_path):
    print("a FLAG after the limit is no FLAG; ENABLE high at the start fails")
    deck = schedule.linearity_decks()[0]
    write_run(tmp_path / "late.txt", flag_ns=480.0)
    assert linearity_run.reading(deck, tmp_path / "late.txt", 0.9)[1] is None
    write_run(tmp_path / "awake.txt", flag_ns=250.0, enable_ns=0.0)
    with pytest.raises(MeasureError, match="ENABLE high at the start"):
        linearity_run.reading(deck, tmp_path / "awake.txt", 0.9)


def test_a_charge_without_flag_loses_its_reading():
    print("a missing FLAG costs 100% of reading whatever the others do; a bent line is measured in both orders")
    charges = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0]
    line = [0.041 * q for q in charges]
    assert linearity_run.peak_error(charges, line) == pytest.approx(0.0, abs=1e-9)
    assert linearity_run.peak_error(charges, [None] + line[1:]) == 100.0
    assert linearity_run.peak_error(charges, [None] * 7) == 100.0
    high = line[:3] + [line[3] * 1.02] + line[4:]
    low = line[:3] + [line[3] * 0.98] + line[4:]
    assert 1.0 < linearity_run.peak_error(charges, high) < 2.0
    assert linearity_run.peak_error(charges, low) == pytest.approx(linearity_run.peak_error(charges, high), rel=0.05)
    assert linearity_run.peak_error(charges, [None] + high[1:]) == 100.0


class FakeSession:
    """Writes each run's waveforms: FLAG 230 ns after the charge up to 2 fC, and none from 3 fC on."""
    ran = []

    def __init__(self, title, names, folder, planned):
        self.folder = Path(folder)

    def __enter__(self):
        return self

    def __exit__(self, *args):
        return False

    def run(self, runs):
        deck, = runs
        FakeSession.ran.append(deck.name)
        path = self.folder / f"{deck.name}.txt"
        write_run(path, flag_ns=250.0 if deck.events[0].charge_fc < 2.5 else None)
        return [path]


def test_the_bench_stops_at_the_first_charge_without_flag(monkeypatch, tmp_path, capsys):
    print("no run follows a charge without FLAG, and the error is then 100% of reading")
    monkeypatch.setattr(linearity_run, "Session", FakeSession)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    FakeSession.ran.clear()
    linearity_run.main()
    text = capsys.readouterr().out
    assert FakeSession.ran == ["q1.0", "q2.0", "q3.0"]
    assert "charges_without_flag = 1" in text and "peak_error_pct = 100.0000" in text
    assert "not run after the charge without FLAG: 4.0, 5.0, 6.0, 7.0 fC" in text
    assert "gain_mv_per_fc" not in text


def test_the_short_charge_set_runs_away_from_the_typical_corner(tmp_path):
    print("seven charges at tt, four at the other corners and the mismatch samples, seven on request")
    nominal = tmp_path / "nominal.spice"
    nominal.write_text("* tt\n.param MC_MM_SWITCH=0\n")
    sample = tmp_path / "sample.spice"
    sample.write_text("* tt sample 1\n.param MC_MM_SWITCH=1\n")
    assert linearity_run.charge_set({"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": str(nominal)}) == schedule.SWEEP_CHARGES_FC
    assert linearity_run.charge_set({"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": str(sample)}) == schedule.SHORT_CHARGES_FC
    assert linearity_run.charge_set({"SIGNOFF_CORNER": "ss", "SIGNOFF_HEADER": str(nominal)}) == schedule.SHORT_CHARGES_FC
    assert linearity_run.charge_set({"SIGNOFF_CORNER": "ff", "SIGNOFF_HEADER": str(sample),
                                     "LINEARITY_SWEEP": "1"}) == schedule.SWEEP_CHARGES_FC
    assert [run.events[0].charge_fc for run in schedule.linearity_decks(schedule.SHORT_CHARGES_FC)] == [1.0, 3.0, 5.0, 7.0]
