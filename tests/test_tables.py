import pytest

from coralrx import tables
from coralrx.crossings import CrossingError

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(HEADER + text)
    return tmp_path


def test_ranges_per_corner(tmp_path):
    run = write(tmp_path, "bw,tt iavg=0,1200,MHz,schematic\n"
                          "bw,tt iavg=5e-05,1180,MHz,schematic\n"
                          "bw,ss_hot iavg=0,1100,MHz,schematic\n"
                          "bw,ss_hot iavg=5e-05,1100,MHz,schematic\n")
    lines = tables.read_values(run / "spec" / "values.csv")
    assert tables.per_corner(lines, ["bw"], ["tt", "ss_hot"]) == [["bw", "1180 to 1200", "1100"]]
    assert tables.per_corner(lines, ["bw"], ["ss_hot", "tt"]) == [["bw", "1100", "1180 to 1200"]]


def test_lines_in_either_order(tmp_path):
    run = write(tmp_path, "zt,tt iavg=5e-05,70.1,dBOhm,schematic\nzt,tt iavg=0,69.9,dBOhm,schematic\n")
    lines = tables.read_values(run / "spec" / "values.csv")
    assert tables.per_corner(lines, ["zt"], ["tt"]) == [["zt", "69.9 to 70.1"]]
    assert tables.per_corner(list(reversed(lines)), ["zt"], ["tt"]) == [["zt", "69.9 to 70.1"]]


def test_statistic_places_count_at_their_corner(tmp_path):
    run = write(tmp_path, "offset,\"tt iavg=0, mean -/+ 3sigma of 30 samples\",-4.5,mV,schematic\n"
                          "offset,\"tt iavg=0, mean -/+ 3sigma of 30 samples\",5.0,mV,schematic\n")
    lines = tables.read_values(run / "spec" / "values.csv")
    assert tables.per_corner(lines, ["offset"], ["tt"]) == [["offset", "-4.5 to 5"]]


def test_missing_row_or_corner_fails(tmp_path):
    run = write(tmp_path, "bw,tt iavg=0,1200,MHz,schematic\n")
    lines = tables.read_values(run / "spec" / "values.csv")
    with pytest.raises(CrossingError):
        tables.per_corner(lines, ["bw"], ["tt", "ff_cold"])
    with pytest.raises(CrossingError):
        tables.per_corner(lines, ["noise"], ["tt"])


def test_garbled_or_missing_values_fail(tmp_path):
    run = write(tmp_path, "bw,tt iavg=0,fast,MHz,schematic\n")
    assert tables.main([str(run), "--rows", "bw", "--corners", "tt"]) == 1
    assert tables.main([str(tmp_path / "none"), "--rows", "bw", "--corners", "tt"]) == 1
