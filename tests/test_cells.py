import re
from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parents[1] / "cells"
KIT_DEVICES = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
               "sky130_fd_pr__res_high_po", "sky130_fd_pr__cap_mim_m3_1"}
JUNCTIONS = ("ad", "as", "pd", "ps")


def statements(path):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits():
    names = set()
    for path in CELLS.glob("*.spice"):
        names.update(re.findall(r"^\.subckt\s+(\S+)", path.read_text(), re.MULTILINE | re.IGNORECASE))
    return names


@pytest.mark.parametrize("path", sorted(CELLS.glob("*.spice")), ids=lambda path: path.name)
def test_cells_hold_only_kit_devices(path):
    own = subcircuits()
    for line in statements(path):
        words = line.split()
        name = words[0].lower()
        if name.startswith("."):
            continue
        if name.startswith("cwire_"):
            # Estimated wire loads are the one ideal element allowed, to ground or rail.
            assert len(words) == 4, line
            continue
        assert name.startswith("x"), f"{path.name}: element other than a kit device: {line}"
        parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
        model = [word for word in words[1:] if "=" not in word][-1]
        assert model in KIT_DEVICES or model in own, f"{path.name}: unknown model in {line}"
        assert "m" not in parameters and "mult" not in parameters, f"{path.name}: copies share one mismatch draw: {line}"
        if model.endswith("fet_01v8"):
            missing = [key for key in JUNCTIONS if key not in parameters]
            assert not missing, f"{path.name}: no {missing} in {line}"


def test_every_listed_leaf_cell_exists():
    own = subcircuits()
    for cell in ("bias", "coral_core", "outbuf", "dcoc_int", "dcoc_sink", "tia", "eq",
                 "coral_rx_open", "coral_rx"):
        assert cell in own
