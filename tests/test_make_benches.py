"""Tests of the generated whole-channel decks"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_committed_decks_match_their_generator(tmp_path):
    print("make_benches writes the same decks as those committed in benches/")
    subprocess.run([sys.executable, str(ROOT / "tools" / "make_benches.py"), "--out", str(tmp_path)], check=True)
    written = sorted(tmp_path.glob("*.sp"))
    assert written
    for path in written:
        print(f"comparing {path.name}")
        assert path.read_text() == (ROOT / "benches" / path.name).read_text(), f"benches/{path.name} is stale"
