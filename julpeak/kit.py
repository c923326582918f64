"""Corner headers and netlists for runs outside signoff"""

import os
from dataclasses import dataclass, replace
from pathlib import Path

from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CONTROL = ROOT / "build" / "control" / "channel_control.spice"
KIT_CELLS = ROOT / "build" / "extracted" / "kit_cells.spice"
RES_CAP = {"typical": ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    res_cap: str
    temp: float
    vdd: float

    def __str__(self):
        return f"{self.name} ({self.process}, {self.vdd:g} V, {self.temp:g} C, {self.res_cap} R and C)"


# the sign-off corners
CORNERS = {
    "tt": Corner("tt", "tt", "typical", 27.0, 1.8),
    "ss": Corner("ss", "ss", "high", 0.0, 1.7),
    "ff": Corner("ff", "ff", "low", 70.0, 1.9),
}


def corner(name, temp=None, vdd=None):
    """A corner of CORNERS, with its temperature or supply changed where given."""
    if name not in CORNERS:
        raise MeasureError(f"no corner {name}; the corners are {', '.join(CORNERS)}")
    found = CORNERS[name]
    return replace(found, temp=found.temp if temp is None else temp, vdd=found.vdd if vdd is None else vdd)


def combined():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set, so the kit cannot be found")
    folder = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not folder.is_dir():
        raise MeasureError(f"{folder}: the kit's combined models are not there")
    return folder


def header(at):
    """The kit's model files of one corner, as its .lib section lists them, with no mismatch."""
    models = combined()
    params, rescap = RES_CAP[at.res_cap]
    files = [f"continuous/parameters_fet_{at.process}.spice", f"continuous/parameters_res_{params}.spice",
             f"continuous/parameters_cap_{params}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{at.process}.spice", f"corners/{at.process}/specialized_cells.spice",
              f"rescap/res_{rescap}__cap_{rescap}.spice", f"rescap/res_{rescap}__cap_{rescap}__lin.spice"]
    lines = [f"* {at}", ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0",
             ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {models / name}" for name in files]
    lines += [f".temp {at.temp:g}", f".param vdd={at.vdd:g}"]
    return "\n".join(lines) + "\n"


def netlist(folder, control=CONTROL, extra="", kit_cells=KIT_CELLS):
    """Write the extracted kit cells, the project's circuits, the control netlist unless control is None, and extra subcircuits into one file."""
    if control is not None and not Path(control).is_file():
        raise MeasureError(f"{control}: no control netlist, run make control")
    if not Path(kit_cells).is_file():
        raise MeasureError(f"{kit_cells}: no extracted kit cells, run make kit_cells")
    parts = [Path(kit_cells).read_text(), f"* circuits of {ROOT.name}"]
    parts += [path.read_text() for path in sorted((ROOT / "circuits").glob("*.spice"))]
    if control is not None:
        parts.append(Path(control).read_text())
    parts.append(extra)
    path = Path(folder) / "cells.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(parts))
    return path
