import tomllib
from pathlib import Path

import pytest

from coralrx import crossings

ROOT = Path(__file__).resolve().parents[1]
HEADER = "row,where,value,unit,netlist\n"
TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB bandwidth | at least 800 | 1137.2 | MHz | ff_hot_rclow iavg=0 | 1137.2 | 1648.9 | met |
| Peaking of the TIA's own closed-loop transimpedance | at most 1 |  | dB |  |  |  | not measured |
"""


def write(path, text):
    path.write_text(text)
    return path


def offset_line(where, value):
    return f'offset,"{where}",{value},mV,schematic\n'


# SIGN-OFF TABLE

def test_table_known_answer(tmp_path):
    header, body = crossings.read_table(write(tmp_path / "table.md", TABLE))
    assert header[0] == "Row" and header[-1] == "Status"
    assert body[0] == ["-3 dB bandwidth", "at least 800", "1137.2", "MHz", "ff_hot_rclow iavg=0", "1137.2",
                       "1648.9", "met"]
    assert body[1][2] == "" and body[1][-1] == "not measured"


def test_rst_of_a_table_keeps_every_cell(tmp_path):
    (tmp_path / "spec").mkdir()
    write(tmp_path / "spec" / "table.md", TABLE)
    text = crossings.crossing_text(tmp_path, "Made by a test.")
    lines = text.splitlines()
    assert lines[0] == "Made by a test."
    assert lines[2] == lines[4] == lines[-1] and set(lines[2]) == {"=", " "}
    assert lines[5].split() == ["-3", "dB", "bandwidth", "at", "least", "800", "1137.2", "MHz", "ff_hot_rclow",
                                "iavg=0", "1137.2", "1648.9", "met"]
    assert lines[6].split()[-5:] == ["most", "1", "dB", "not", "measured"]


def test_missing_table_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="missing"):
        crossings.read_table(tmp_path / "table.md")


@pytest.mark.parametrize("text", [
    "",
    "| Row | Limit |\n| Row | Limit |\n",
    TABLE + "| bandwidth | at least 800 | 1137.2 |\n",
    TABLE + "bandwidth at least 800\n",
    TABLE + "|  | at most 2 | 2.1 | dB | tt iavg=0 | 2.1 | 2.1 | missed |\n",
])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises(crossings.CrossingError):
        crossings.read_table(write(tmp_path / "table.md", text))


# OFFSET STATISTICS

@pytest.mark.parametrize("order", [1, -1])
def test_offset_statistics_in_either_order(tmp_path, order):
    lines = [offset_line("tt iavg=0, 3sigma of 300 samples", -4.403),
             offset_line("tt iavg=0, 3sigma of 300 samples", 4.437)][::order]
    lines += ["vc_margin_low,tt iavg=0 sample 3,0.329,V,schematic\n"]
    values = crossings.read_values(write(tmp_path / "values.csv", HEADER + "".join(lines)))
    [item] = crossings.offset_statistics(values)
    assert item["place"] == "tt iavg=0" and item["samples"] == 300
    assert item["mean"] == pytest.approx(0.017)
    assert item["sigma"] == pytest.approx(1.47333, abs=1e-5)
    assert (item["low"], item["high"]) == (-4.403, 4.437)


def test_offset_statistics_keep_places_apart(tmp_path):
    lines = [offset_line("tt iavg=0, 3sigma of 30 samples", -3.0), offset_line("tt iavg=0, 3sigma of 30 samples", 3.0),
             offset_line("tt iavg=5e-05, 3sigma of 30 samples", 1.0),
             offset_line("tt iavg=5e-05, 3sigma of 30 samples", 7.0)]
    values = crossings.read_values(write(tmp_path / "values.csv", HEADER + "".join(lines)))
    statistics = crossings.offset_statistics(values)
    assert [item["place"] for item in statistics] == ["tt iavg=0", "tt iavg=5e-05"]
    assert [item["mean"] for item in statistics] == [0.0, 4.0]
    assert [item["sigma"] for item in statistics] == [1.0, 1.0]


def test_missing_values_fail(tmp_path):
    with pytest.raises(crossings.CrossingError, match="missing"):
        crossings.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text", [
    "row,value\n",
    HEADER + offset_line("tt iavg=0, 3sigma of 30 samples", "eight"),
    HEADER + offset_line("tt iavg=0, 3sigma of 30 samples", "nan"),
    HEADER + "offset,tt iavg=0,1.0,mV\n",
])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(crossings.CrossingError):
        crossings.read_values(write(tmp_path / "values.csv", text))


@pytest.mark.parametrize("lines", [
    [],
    [offset_line("tt iavg=0, 3sigma of 30 samples", 1.0)],
    [offset_line("tt iavg=0, 3sigma of 30 samples", value) for value in (1.0, 2.0, 3.0)],
    [offset_line("tt iavg=0 sample 4", 1.0), offset_line("tt iavg=0 sample 5", 2.0)],
])
def test_offset_statistics_need_a_pair(tmp_path, lines):
    values = crossings.read_values(write(tmp_path / "values.csv", HEADER + "".join(lines)))
    with pytest.raises(crossings.CrossingError):
        crossings.offset_statistics(values)


# RUN LOGS

def log_text(**figures):
    lines = ["Circuit: * run at tt", "No. of Data Rows : 1"]
    lines += [f"{name} = {number}" for name, number in figures.items()]
    return "\n".join(lines) + "\n"


def test_log_figures_known_answer(tmp_path):
    path = write(tmp_path / "run.log", log_text(offset_mv="-1.2500000000e+00", vc_v="9.1e-01")
                 + "zt_tia_peak         =  6.535836e+01 at=  1.778279e+07\n")
    assert crossings.read_log_figures(path, ["offset_mv"]) == {"offset_mv": -1.25}


@pytest.mark.parametrize("text", [
    log_text(vc_v="0.9"),
    log_text(offset_mv="nan"),
    log_text(offset_mv="1.2.3"),
    log_text(offset_mv="1.0") + "offset_mv = 2.0\n",
])
def test_garbled_log_fails(tmp_path, text):
    with pytest.raises(crossings.CrossingError):
        crossings.read_log_figures(write(tmp_path / "run.log", text), ["offset_mv"])


def test_sample_runs_known_answer(tmp_path):
    for name in ("tt_iavg_0_sample_2", "tt_iavg_0_sample_1", "tt_iavg_5e-05_sample_1", "ss_cold_iavg_0_sample_1"):
        (tmp_path / name).mkdir()
    runs = crossings.sample_runs(tmp_path, "tt")
    assert sorted(runs) == [0.0, 5e-5]
    assert sorted(runs[0.0]) == [1, 2] and runs[0.0][2] == tmp_path / "tt_iavg_0_sample_2" / "run.log"
    with pytest.raises(crossings.CrossingError):
        crossings.sample_runs(tmp_path, "ff_cold")
    with pytest.raises(crossings.CrossingError):
        crossings.sample_runs(tmp_path / "none", "tt")


# CONFIGURATION

def load(path):
    with (ROOT / path).open("rb") as handle:
        return tomllib.load(handle)


def test_crossings_simulate_the_chain_as_configured():
    mine, chain = load("benches/crossings/crossings.toml"), load("signoff/coral_rx.toml")
    assert all(path in mine["include"] for path in chain["include"])
    assert mine["library"] == chain["library"]
    assert load(f"benches/crossings/{mine['vars']['core']}.toml")["cell"] == chain["cell"]
    assert "cell" not in load("benches/crossings/schematic.toml")
    decks = {bench["name"]: bench for bench in chain["bench"]}
    for bench in mine["bench"]:
        if bench["name"] in decks:
            assert bench == decks[bench["name"]]
