import math
import tomllib
from pathlib import Path

import pytest

from coralrx import crossings

ROOT = Path(__file__).resolve().parents[1]
HEADER = "row,where,value,unit,netlist\n"


def write(path, text):
    path.write_text(text)
    return path


def row(name, low=None, high=None, samples=0, statistic=None, iavg=(None,), bench="ac"):
    return crossings.Row(name=name, bench=bench, figure=name + "_v", unit="V", about="", low=low,
                         high=high, samples=samples, statistic=statistic, iavg=iavg)


def value(number, sample=None, corner="ss_cold", iavg=0.0, name="margin"):
    return crossings.Value(name, corner, {"iavg": iavg}, sample, None, number, "V")


# READING VALUES

def test_values_known_answer(tmp_path):
    path = write(tmp_path / "values.csv", HEADER
                 + "transimpedance,ff_hot_rclow iavg=5e-05,63.25,dBOhm,schematic\n"
                 + "int_tail_margin,ss_cold,0.125,V,schematic\n"
                 + "vc_margin_low,ss_cold iavg=0 sample 17,0.61,V,schematic\n"
                 + 'offset,"tt iavg=0, 3sigma of 300 samples",-6.5,mV,schematic\n')
    values = crossings.read_values(path)
    assert [item.row for item in values] == ["transimpedance", "int_tail_margin", "vc_margin_low", "offset"]
    assert values[0].corner == "ff_hot_rclow"
    assert values[0].params == {"iavg": 5e-5}
    assert values[0].value == 63.25
    assert values[1].params == {} and values[1].sample is None
    assert values[2].sample == 17
    assert values[3].statistic == "3sigma of 300 samples" and values[3].value == -6.5


def test_missing_values_fail(tmp_path):
    with pytest.raises(crossings.CrossingError, match="missing"):
        crossings.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text", [
    "row,value\n",
    HEADER + "transimpedance,ss_cold iavg=0,sixty,dBOhm,schematic\n",
    HEADER + "transimpedance,ss_cold iavg=0,nan,dBOhm,schematic\n",
    HEADER + "transimpedance,ss_cold iavg=zero,63,dBOhm,schematic\n",
    HEADER + "transimpedance,ss_cold iavg=0 sample,63,dBOhm,schematic\n",
    HEADER + "transimpedance,ss_cold iavg=0,63,dBOhm\n",
])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(crossings.CrossingError):
        crossings.read_values(write(tmp_path / "values.csv", text))


# MARGINS AND WORST PICK

def test_margin_known_answers():
    assert crossings.margin(70.5, 62, None) == pytest.approx(8.5)
    assert crossings.margin(2.5, None, 2) == pytest.approx(-0.5)
    assert crossings.margin(-6.0, -8, 8) == pytest.approx(2.0)
    assert crossings.margin(7.5, -8, 8) == pytest.approx(0.5)
    with pytest.raises(crossings.CrossingError):
        crossings.margin(1.0, None, None)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_lower_limit_in_either_order(order):
    values = [value(0.20), value(-0.036), value(0.05)][::order]
    assert crossings.worst(values, 0, None).value == -0.036


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_an_upper_limit_in_either_order(order):
    values = [value(0.4), value(1.3), value(0.9)][::order]
    assert crossings.worst(values, None, 1).value == 1.3


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_window_in_either_order(order):
    values = [value(-6.0), value(7.0)][::order]
    assert crossings.worst(values, -8, 8).value == 7.0


def test_worst_of_nothing_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.worst([], 0, None)


# JUDGING

def test_judge_picks_the_worst_sample_at_each_photocurrent():
    rows = {"margin": row("margin", low=0.15, samples=3, iavg=(0, 5e-5))}
    values = [value(0.30, 1), value(0.12, 2), value(0.25, 3)]
    values += [value(0.40, sample, iavg=5e-5) for sample in (1, 2, 3)]
    results = crossings.judge(rows, values, "ss_cold", "ac")
    assert [result["iavg"] for result in results] == ["0", "5e-05"]
    assert results[0]["value"] == 0.12 and results[0]["where"] == "sample 2"
    assert results[0]["margin"] == pytest.approx(-0.03) and results[0]["status"] == "missed"
    assert results[1]["status"] == "met" and results[1]["margin"] == pytest.approx(0.25)
    assert crossings.failed(results[0]) and not crossings.failed(results[1])


def test_judge_reads_a_lost_sample_as_not_measured():
    rows = {"margin": row("margin", low=0, samples=3, iavg=(0,))}
    results = crossings.judge(rows, [value(0.3, 1), value(0.2, 3)], "ss_cold", "ac")
    assert results[0]["status"] == "not measured (2 of 3)"
    assert crossings.failed(results[0])


def test_judge_keeps_corners_and_benches_apart():
    rows = {"margin": row("margin", low=0), "other": row("other", low=0, bench="offset")}
    results = crossings.judge(rows, [value(0.3, corner="ff_hot_rclow")], "ss_cold", "ac")
    assert len(results) == 1 and results[0]["status"].startswith("not measured")


def test_stretch_miss_does_not_fail():
    stretch = crossings.Row(name="bw", bench="ac", figure="bw_mhz", unit="MHz", about="", low=1000,
                            high=None, stretch=True)
    results = crossings.judge({"bw": stretch}, [value(900.0, name="bw")], "ss_cold", "ac")
    assert results[0]["status"] == "missed" and not crossings.failed(results[0])


# SAMPLE STATISTICS

def test_statistics_known_answer():
    stat = crossings.statistics([1.0, 2.0, 3.0, 6.0])
    sigma = math.sqrt((2.0 ** 2 + 1.0 ** 2 + 0.0 ** 2 + 3.0 ** 2) / 3)
    assert stat["mean"] == pytest.approx(3.0)
    assert stat["sigma"] == pytest.approx(sigma)
    assert stat["extreme"] == pytest.approx(3.0 + 3 * sigma)
    assert stat["low"] == pytest.approx(3.0 - 3 * sigma)


def test_statistics_of_a_negative_mean():
    stat = crossings.statistics([-4.0, -2.0])
    assert stat["extreme"] == pytest.approx(3.0 + 3 * math.sqrt(2))
    with pytest.raises(crossings.CrossingError):
        crossings.statistics([1.0])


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


def sample_folder(tmp_path, offsets, iavg="0"):
    folder = tmp_path / "offset"
    for sample, offset in enumerate(offsets, start=1):
        run = folder / f"tt_iavg_{iavg}_sample_{sample}"
        run.mkdir(parents=True)
        figures = {name: "0.3" for name in crossings.SAMPLE_FIGURES}
        figures["offset_mv"] = str(offset)
        write(run / "run.log", log_text(**figures))
    return folder


def bound_values(offsets):
    stat = crossings.statistics(offsets)
    return [crossings.Value("offset", "tt", {"iavg": 0.0}, None, "3sigma", bound, "mV")
            for bound in (stat["low"], stat["high"])]


def test_offset_summary_agrees_with_the_row(tmp_path):
    offsets = [1.0, -2.0, 0.5, 3.0]
    folder = sample_folder(tmp_path, offsets)
    summary = crossings.offset_summary(folder, "tt", 4, bound_values(offsets))
    assert summary[0.0]["offset_mv"]["mean"] == pytest.approx(0.625)
    assert summary[0.0]["vc_margin_low_v"]["least"] == pytest.approx(0.3)


def test_offset_summary_fails_on_a_lost_sample(tmp_path):
    offsets = [1.0, -2.0, 0.5, 3.0]
    folder = sample_folder(tmp_path, offsets)
    with pytest.raises(crossings.CrossingError, match="of 5 samples"):
        crossings.offset_summary(folder, "tt", 5, bound_values(offsets))


def test_offset_summary_fails_when_the_row_disagrees(tmp_path):
    folder = sample_folder(tmp_path, [1.0, -2.0, 0.5, 3.0])
    with pytest.raises(crossings.CrossingError, match="disagree"):
        crossings.offset_summary(folder, "tt", 4, bound_values([2.0, -4.0, 1.0, 6.0]))


# CONFIGURATION

def test_crossings_configuration_matches_the_chain():
    with (ROOT / crossings.CONFIG).open("rb") as handle:
        mine = tomllib.load(handle)
    with (ROOT / crossings.CHAIN_CONFIG).open("rb") as handle:
        chain = tomllib.load(handle)
    assert mine["include"] == chain["include"]
    assert mine["library"] == chain["library"]
    benches = {bench["name"]: bench for bench in mine["bench"]}
    assert set(crossings.BENCHES) <= set(benches)
    for bench in chain["bench"]:
        if bench["name"] in benches:
            assert benches[bench["name"]] == bench
    names = {corner["name"] for corner in mine["corner"]}
    assert set(crossings.CORNERS) - names == {"ss_cold"}


def test_every_crossing_row_has_a_run_bench():
    rows = crossings.load_rows(ROOT / crossings.CONFIG)
    with (ROOT / crossings.CONFIG).open("rb") as handle:
        own = [entry["name"] for entry in tomllib.load(handle)["spec"]]
    assert own and all(rows[name].bench in crossings.BENCHES for name in own)
    assert rows["offset"].statistic == "3sigma" and rows["offset"].iavg == (0, 5e-5)
