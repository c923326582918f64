#!/usr/bin/env python3
"""Block benches at the crossings of the supply, temperature and passive ranges"""

import subprocess
import sys
import time
from pathlib import Path

CONFIG = "benches/crossings.toml"
CORNERS = ["ss", "ff_low_supply", "ss_passives_low", "ff_passives_high"]
BENCHES = {
    "csa": "csa_loop",
    "csa and shaper": "noise",
    "discriminator and trim_dac": "trim",
    "phase_clock": "clock_start",
    "v2i": "v2i",
    "comparator": "compare",
    "delay_cell and hold_buffer": "readback",
    "hold_buffer loop": "buffer_loop",
}


def run(bench, corner, folder):
    """One bench at one corner; its row lines, or the reason it printed none."""
    out = folder / f"{bench}.{corner}"
    log = folder / f"{bench}.{corner}.log"
    with log.open("w") as handle:
        status = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out)],
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    rows = [line.strip() for line in log.read_text().splitlines() if line.startswith("row ")]
    if status != 0 or not rows:
        rows.append(f"{bench} at {corner}: no row judged (exit {status}), see {log}")
    return rows


def main():
    wanted = sys.argv[1:] or list(BENCHES.values())
    unknown = [bench for bench in wanted if bench not in BENCHES.values()]
    if unknown:
        print(f"crossings: no bench {', '.join(unknown)}; the benches are {', '.join(BENCHES.values())}")
        return 2
    folder = Path("build/crossings")
    folder.mkdir(parents=True, exist_ok=True)
    jobs = [(corner, block, bench) for corner in CORNERS for block, bench in BENCHES.items() if bench in wanted]
    print(f"crossings: {len(jobs)} runs, one at a time", flush=True)

    # run each bench at each crossing
    summary = []
    for corner, block, bench in jobs:
        began = time.monotonic()
        rows = run(bench, corner, folder)
        print(f"crossings: {block} ({bench}) at {corner}, {time.monotonic() - began:.0f} s", flush=True)
        for row in rows:
            print(f"  {row}", flush=True)
        summary += [f"{corner}\t{bench}\t{row}" for row in rows]

    # sum up
    (folder / "summary.tsv").write_text("\n".join(summary) + "\n")
    missed = [line for line in summary if "missed" in line or "no row judged" in line]
    print(f"crossings: {len(summary)} rows, {len(missed)} missed or not judged; summary in {folder / 'summary.tsv'}")
    for line in missed:
        print(f"  {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
