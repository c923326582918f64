"""Tests of the corner headers for runs outside signoff"""

import re
from pathlib import Path

import pytest

from julpeak import kit
from julpeak.measure import MeasureError


@pytest.fixture
def pdk(monkeypatch, tmp_path):
    (tmp_path / "sky130A" / "libs.tech" / "combined").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return tmp_path / "sky130A" / "libs.tech" / "combined"


def test_slow_corner_takes_slow_devices_and_high_passives(pdk):
    print("the ss header names the slow, high-R and high-C files")
    text = kit.header(kit.corner("ss"))
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert str(pdk / "continuous/parameters_fet_ss.spice") in includes
    assert str(pdk / "continuous/parameters_res_high.spice") in includes
    assert str(pdk / "continuous/parameters_cap_high.spice") in includes
    assert str(pdk / "rescap/res_high__cap_high.spice") in includes
    files = [Path(name).name for name in includes]
    assert not any("_tt" in name or "_ff" in name or "low" in name for name in files)
    assert ".temp 0" in text and ".param vdd=1.7" in text
    assert ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0" in text


def test_corner_changes_only_what_is_asked(pdk):
    print("fast and hot at low supply keeps the fast files")
    at = kit.corner("ff", vdd=1.7)
    assert (at.process, at.res_cap, at.temp, at.vdd) == ("ff", "low", 70.0, 1.7)
    text = kit.header(at)
    assert "parameters_fet_ff.spice" in text and "res_low__cap_low.spice" in text
    assert ".temp 70" in text and ".param vdd=1.7" in text
    assert kit.corner("tt").vdd == 1.8


def test_unknown_corner_and_missing_kit_fail(monkeypatch, tmp_path):
    print("an unknown corner or a missing kit must fail")
    with pytest.raises(MeasureError, match="no corner nokit"):
        kit.corner("nokit")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(MeasureError, match="not there"):
        kit.header(kit.corner("tt"))


def test_netlist_needs_the_control_and_the_extracted_kit_cells(tmp_path):
    print("a run fails without the control netlist or the extracted kit cells, which come first")
    cells = tmp_path / "kit_cells.spice"
    with pytest.raises(MeasureError, match="make control"):
        kit.netlist(tmp_path, control=tmp_path / "absent.spice", kit_cells=cells)
    with pytest.raises(MeasureError, match="make kit_cells"):
        kit.netlist(tmp_path, control=None, kit_cells=cells)
    cells.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    text = kit.netlist(tmp_path, control=None, extra=".subckt extra A\n.ends\n", kit_cells=cells).read_text()
    assert ".subckt extra A" in text
    assert text.index("sky130_fd_sc_hd__inv_1") < text.index("* circuits of")


KIT_PATH = re.compile(r"(\S*)sky130A/")
FROM_ENVIRONMENT = ("$PDK_ROOT/", "$(PDK_ROOT)/", "{PDK_ROOT}/")


def written_kit_paths(text):
    """Lines of text that reach the kit by a path not taken from PDK_ROOT."""
    return [line.strip() for line in text.splitlines()
            if any(not prefix.endswith(FROM_ENVIRONMENT) for prefix in KIT_PATH.findall(line))]


def test_no_deck_or_script_names_the_kit_by_path():
    print("every deck and script takes the kit from PDK_ROOT")
    root = Path(__file__).resolve().parent.parent
    files = [root / "Makefile"] + [path for folder in ("benches", "circuits", "julpeak", "tools", "rtl", "tests")
                                   for path in (root / folder).rglob("*")
                                   if path.is_file() and path.suffix != ".pyc" and path != Path(__file__).resolve()]
    found = [f"{path.relative_to(root)}: {line}" for path in files for line in written_kit_paths(path.read_text(errors="replace"))]
    assert not found, "\n".join(found)
    assert len(files) > 20


def test_a_written_kit_path_is_found():
    print("the path check finds an install path and passes the environment's")
    assert written_kit_paths(".include /somewhere/pdk/sky130A/libs.ref/x.spice\n.include $PDK_ROOT/sky130A/y.spice")
    assert not written_kit_paths(".include $PDK_ROOT/sky130A/y.spice\nCELLS := $(PDK_ROOT)/sky130A/z.lib")


def test_every_kit_cell_of_the_channel_is_extracted():
    print("each kit cell in the circuits and the control is a C-extracted cell of the channel and linearity benches")
    import tomllib
    root = Path(__file__).resolve().parent.parent
    config = tomllib.loads((root / "signoff" / "julpeakchannel.toml").read_text())
    extracted = {cell["name"] for cell in config["cell"] if cell.get("parasitics") == "c" and cell.get("schematic") == ""}
    sources = list((root / "circuits").glob("*.spice"))
    if kit.CONTROL.is_file():
        sources.append(kit.CONTROL)
    used = {name for path in sources for name in re.findall(r"sky130_fd_sc_hd__\w+", path.read_text())}
    assert used and used <= extracted, sorted(used - extracted)
    benches = {bench["name"]: set(bench.get("cell", [])) for bench in config["bench"]}
    for name in ("channel", "linearity"):
        assert used <= benches[name], (name, sorted(used - benches[name]))
