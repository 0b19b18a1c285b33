import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LEAF_CELLS = ["bias", "coral_core", "outbuf", "dcoc_int", "dcoc_sink", "pd_bias"]
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") \
    / "libs.tech/combined/sky130.lib.spice"

# Every method of ngspice's DC operating point is switched off, so it falls back to
# a short transient from zero and the photodiode's 1 uF return stays uncharged.
FALLBACK = ".options noopiter gminsteps=0 srcsteps=0"


def forced_deck(bench, folder):
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    header = [lines[0], f".lib {LIBRARY} tt", ".temp 27",
              ".param vdd=1.8 process_skew=0 iavg=0 ipp=20u", FALLBACK]
    header += [f".include {ROOT / 'cells' / (cell + '.spice')}" for cell in LEAF_CELLS]
    deck = folder / f"{bench}_fallback.sp"
    deck.write_text("\n".join(header + lines[1:]) + "\n")
    return deck


@pytest.mark.parametrize("bench", ["offset", "ac", "dcoc_loop"])
def test_fallback_operating_point_voids_the_run(bench, tmp_path):
    deck = forced_deck(bench, tmp_path)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True,
                            text=True, timeout=600)
    log = result.stdout + result.stderr
    assert "Transient op started" in log
    assert re.search(r"^Error: no DC operating point", log, re.MULTILINE), log[-3000:]
