import re

import pytest

from coralrx import extract

SCHEMATIC = """\
.subckt pair b a g vss
xm1 a g mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xm2 mid g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends pair
"""

CAPACITANCE = """\
.subckt pair_flat a b g vss
X0 a g a_10_20# vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 a_10_20# g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 a_10_20# vss 3f
C1 a g 1f
.ends
"""

# The a net reaches its device through 0.03 Ohm, mid has a node between its devices,
# b has two equal paths and the bodies sit on pieces of vss.
RESISTANCE = """\
.subckt pair_flat a b g vss
X0 a.t1 g.t1 a_10_20.t1 vss.t1 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 a_10_20.t2 g.t2 b.t1 vss.t2 sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 a a.n1 0.01
R1 a.n1 a.t1 0.02
R2 a_10_20.t1 a_10_20.n1 2
R3 a_10_20.n1 a_10_20.t2 3
R4 b b.t1 10
R5 b b.t1 10
R6 g g.t1 1
R7 g g.t2 1
R8 vss vss.t1 100
R9 vss vss.t2 100
C0 a_10_20.n1 vss 1f $ **FLOATING
C1 a.t1 vss 2f
.ends
"""


@pytest.fixture
def extracted(tmp_path):
    paths = {}
    for name, text in (("pair.spice", SCHEMATIC), ("c.spice", CAPACITANCE), ("r.spice", RESISTANCE)):
        paths[name] = tmp_path / name
        paths[name].write_text(text)
    return extract.extract(paths["c.spice"], paths["r.spice"], paths["pair.spice"], "pair", 0.05, 1e6)


def elements(text, letter):
    return [line.split() for line in text.splitlines() if re.match(rf"^{letter}\w* ", line)]


def test_ports_follow_the_schematic(extracted):
    text, _, _ = extracted
    assert ".subckt pair b a g vss" in text


def test_internal_net_takes_the_schematic_name(extracted):
    text, _, _ = extracted
    devices = elements(text, "X")
    assert devices[0][1:5] == ["a", "g__t1", "mid", "vss"]
    assert devices[1][1] == "mid__t2"


def test_series_and_parallel_paths_are_exact(extracted):
    text, count, _ = extracted
    wires = {tuple(sorted(words[1:3])): float(words[3]) for words in elements(text, "Rw")}
    assert count == len(wires) == 4
    assert wires[("mid", "mid__t2")] == pytest.approx(5.0)
    assert wires[("b", "b__t1")] == pytest.approx(5.0)
    assert wires[("g", "g__t1")] == pytest.approx(1.0)


def test_capacitance_is_the_first_extraction(extracted):
    text, _, farads = extracted
    assert farads == pytest.approx(4e-15)
    grounded = {words[1]: float(words[3]) for words in elements(text, "Cw") if words[2] == "vss"}
    assert grounded == pytest.approx({"mid": 1.8e-15, "mid__t2": 1.2e-15})


def test_merging_stops_at_the_tolerance():
    resistors = [(f"w.n{n}", f"w.n{n + 1}", 0.02) for n in range(10)]
    network = extract.Network(resistors, {"w.n0", "w.n10"}, {})
    network.merge(lambda net: 0.05)
    network.eliminate()
    (a, b, ohms), = network.wires()
    assert {a, b} == {network.node("w.n0"), network.node("w.n10")}
    assert 0.05 < ohms < 0.2


def test_unmatched_net_is_an_error(tmp_path):
    (tmp_path / "pair.spice").write_text(SCHEMATIC.replace("xm2 mid g b", "xm2 mid b g"))
    (tmp_path / "c.spice").write_text(CAPACITANCE)
    (tmp_path / "r.spice").write_text(RESISTANCE)
    with pytest.raises(extract.ExtractError, match="mid"):
        extract.extract(tmp_path / "c.spice", tmp_path / "r.spice", tmp_path / "pair.spice", "pair", 0.05, 1e6)


RES = "sky130_fd_pr__res_high_po_0p35"
CAP = "sky130_fd_pr__cap_mim_m3_1"
TWINS = [(["a", "p1", "vss"], RES), (["a", "p2", "vss"], RES), (["p1", "b"], CAP), (["p2", "b"], CAP)]


def test_interchangeable_nets_keep_magic_names():
    drawn = [([{"p1": "m7", "p2": "m9"}.get(net, net) for net in nets], model) for nets, model in TWINS]
    assert extract.schematic_names(drawn, TWINS, ["a", "b", "vss"]) == {}


def test_interchangeable_nets_must_match_in_number():
    drawn = [(["a", "m7", "vss"], RES), (["a", "m9", "vss"], RES), (["m7", "b"], CAP), (["m9", "a"], CAP)]
    with pytest.raises(extract.ExtractError, match="p1 p2"):
        extract.schematic_names(drawn, TWINS, ["a", "b", "vss"])
