import itertools
import subprocess
from pathlib import Path

import pytest

from coralrx import trim

ROOT = Path(__file__).resolve().parents[1]


def flat_points(zt=68.0, bw=1000.0, peaking=0.1):
    return [trim.Point(code, iavg, zt, bw, peaking) for iavg in trim.PHOTOCURRENTS for code in trim.CODES]


def set_point(points, code, iavg, **figures):
    for point in points:
        if point.code == code and point.iavg == iavg:
            for name, value in figures.items():
                setattr(point, name, value)


def set_code(points, code, **figures):
    for iavg in trim.PHOTOCURRENTS:
        set_point(points, code, iavg, **figures)


def table_text(points):
    lines = [",".join(trim.TABLE_FIELDS)]
    for point in points:
        lines.append(f"{point.code},{trim.code_text(point.code)},{point.iavg:g},{point.zt_dbohm},"
                     f"{point.bw_mhz},{point.peaking_db},0")
    return "\n".join(lines) + "\n"


# CODES AND BITS

def test_code_bits_known_answers():
    assert trim.code_bits(8) == (1, 0, 0, 0)
    assert trim.code_bits(1) == (0, 0, 0, 1)
    assert trim.code_bits(9) == (1, 0, 0, 1)
    assert trim.code_bits(4) == (0, 1, 0, 0)
    assert trim.code_text(10) == "1010"
    assert trim.code_text(11) == "1011"
    assert trim.bits_code((1, 0, 0, 0)) == 8
    assert trim.bits_code((0, 0, 1, 0)) == 2


def test_bits_round_trip():
    for code in trim.CODES:
        assert trim.bits_code(trim.code_bits(code)) == code


@pytest.mark.parametrize("code", [-1, 16])
def test_code_outside_range_fails(code):
    with pytest.raises(trim.TrimError):
        trim.code_bits(code)


def test_deck_sets_re1_as_the_top_bit():
    lines = trim.point_lines(8, 0.0)
    assert "alterparam re1_code = 1" in lines
    assert "alterparam ce0_code = 0" in lines
    lines = trim.point_lines(1, 5e-5)
    assert "alterparam re1_code = 0" in lines
    assert "alterparam ce0_code = 1" in lines
    assert "alterparam iavg = 5e-05" in lines
    assert trim.pin_code().startswith("8*(v(re1)")


def test_deck_covers_every_code_at_both_photocurrents():
    deck = trim.search_deck("/x/header.spice", "/x/cells.spice")
    assert deck.count("\nreset\n") == 32
    assert ".include /x/header.spice" in deck and ".include /x/cells.spice" in deck
    assert "set num_threads=1" in deck


# PICK

@pytest.mark.parametrize("order", [1, -1])
def test_widest_bandwidth_wins(order):
    points = flat_points()[::order]
    set_point(points, 6, 0.0, bw_mhz=1300.0)
    set_point(points, 6, 5e-5, bw_mhz=1250.0)
    set_code(points, 2, bw_mhz=1200.0)
    best = trim.pick(trim.summarize(points))
    assert best.code == 6
    assert best.bw_mhz == 1250.0


@pytest.mark.parametrize("order", [1, -1])
def test_peaking_over_one_db_is_refused(order):
    points = flat_points()[::order]
    set_point(points, 3, 5e-5, bw_mhz=1500.0, peaking_db=1.2)
    set_point(points, 3, 0.0, bw_mhz=1500.0, peaking_db=0.5)
    set_code(points, 5, bw_mhz=1100.0)
    assert trim.pick(trim.summarize(points)).code == 5


def test_peaking_of_exactly_one_db_is_refused():
    points = flat_points()
    set_code(points, 3, bw_mhz=1500.0)
    set_point(points, 3, 0.0, peaking_db=1.0)
    assert trim.pick(trim.summarize(points)).code != 3


@pytest.mark.parametrize("order", [1, -1])
def test_transimpedance_under_floor_is_refused(order):
    points = flat_points()[::order]
    set_point(points, 0, 0.0, bw_mhz=1600.0, zt_dbohm=62.4)
    set_point(points, 0, 5e-5, bw_mhz=1600.0, zt_dbohm=63.0)
    set_code(points, 7, bw_mhz=1200.0, zt_dbohm=62.5)
    best = trim.pick(trim.summarize(points))
    assert best.code == 7
    assert best.zt_dbohm == 62.5


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("low_at", [0.0, 5e-5])
def test_worse_photocurrent_decides(order, low_at):
    high_at = 5e-5 if low_at == 0.0 else 0.0
    points = flat_points()[::order]
    set_point(points, 4, low_at, bw_mhz=1050.0)
    set_point(points, 4, high_at, bw_mhz=1900.0)
    set_point(points, 9, low_at, bw_mhz=1300.0)
    set_point(points, 9, high_at, bw_mhz=1200.0)
    best = trim.pick(trim.summarize(points))
    assert best.code == 9
    assert best.bw_mhz == 1200.0


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_worst_of_each_figure(order):
    points = flat_points()[::order]
    set_point(points, 12, 0.0, zt_dbohm=70.2, bw_mhz=980.0, peaking_db=0.05)
    set_point(points, 12, 5e-5, zt_dbohm=69.8, bw_mhz=1010.0, peaking_db=0.30)
    summary = trim.summarize(points)[12]
    assert (summary.zt_dbohm, summary.bw_mhz, summary.peaking_db) == (69.8, 980.0, 0.30)


def test_no_code_meets_gives_none():
    assert trim.pick(trim.summarize(flat_points(peaking=1.5))) is None
    assert trim.pick(trim.summarize(flat_points(zt=62.0))) is None


# PICK OVER THE CORNERS OF A PROCESS

@pytest.mark.parametrize("order", [1, -1])
def test_process_pick_uses_the_worst_corner(order):
    hot, cold = flat_points(bw=900.0), flat_points(bw=900.0)
    set_code(hot, 3, bw_mhz=1500.0)
    set_code(cold, 3, bw_mhz=1050.0)
    set_code(hot, 9, bw_mhz=1200.0)
    set_code(cold, 9, bw_mhz=1250.0)
    corners = [("ss_hot", trim.summarize(hot)), ("ss_cold", trim.summarize(cold))][::order]
    best, combined = trim.pick_over_corners(dict(corners))
    assert best.code == 9
    assert best.bw_mhz == 1200.0
    assert combined[3].bw_mhz == 1050.0


@pytest.mark.parametrize("order", [1, -1])
def test_process_pick_refuses_a_code_that_fails_at_one_corner(order):
    hot, cold = flat_points(bw=900.0), flat_points(bw=900.0)
    set_code(hot, 3, bw_mhz=1500.0)
    set_code(cold, 3, bw_mhz=1500.0)
    set_point(cold, 3, 5e-5, peaking_db=1.1)
    set_code(hot, 11, bw_mhz=1100.0)
    set_code(cold, 11, bw_mhz=1100.0)
    corners = [("ss_hot", trim.summarize(hot)), ("ss_cold", trim.summarize(cold))][::order]
    best, combined = trim.pick_over_corners(dict(corners))
    assert not combined[3].meets
    assert best.code == 11


def test_process_pick_needs_a_corner():
    with pytest.raises(trim.TrimError):
        trim.pick_over_corners({})


# TRIM FILE

def test_present_codes_write_the_familiar_expressions():
    text = trim.trim_text({-1: 9, 0: 10, 1: 11}, ["tt", "ss_hot", "ff_cold", "ss_cold"])
    assert text.startswith("* ")
    assert ".param re1_code = 1\n" in text
    assert ".param re0_code = 0\n" in text
    assert ".param ce1_code = {process_skew < 0 ? 0 : 1}\n" in text
    assert ".param ce0_code = {process_skew == 0 ? 0 : 1}\n" in text
    assert "rtrim_ce0 ce0_drive ce0 1k\n" in text
    assert "vtrim_re1 re1_drive 0 {re1_code*vdd}\n" in text


def test_written_trim_file_reads_back_for_every_code_set(tmp_path):
    path = tmp_path / "trim.sp"
    for slow, typical, fast in itertools.product(trim.CODES, repeat=3):
        codes = {-1: slow, 0: typical, 1: fast}
        path.write_text(trim.trim_text(codes, ["tt"]))
        assert trim.read_trim(path) == codes


@pytest.mark.parametrize("codes", [{-1: 9, 0: 10, 1: 11}, {-1: 3, 0: 12, 1: 5}, {-1: 0, 0: 15, 1: 0}])
def test_written_trim_file_drives_the_pins_in_ngspice(tmp_path, codes):
    (tmp_path / "trim.sp").write_text(trim.trim_text(codes, ["tt"]))
    for skew, code in codes.items():
        deck = tmp_path / f"pins_{skew + 1}.sp"
        loads = "\n".join(f"rload_{bit} {bit} 0 1meg" for bit in trim.BITS)
        deck.write_text(f"trim pins\n.param vdd=1.8 process_skew={skew}\n.include {tmp_path / 'trim.sp'}\n"
                        f"{loads}\n.control\nop\nprint v(re1) v(re0) v(ce1) v(ce0)\n.endc\n.end\n")
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                                timeout=60)
        volts = {}
        for line in result.stdout.splitlines():
            words = line.replace("=", " ").split()
            if len(words) == 2 and words[0] in {f"v({bit})" for bit in trim.BITS}:
                volts[words[0][2:-1]] = float(words[1])
        assert sorted(volts) == sorted(trim.BITS), result.stdout[-2000:]
        assert trim.bits_code([int(volts[bit] > 0.9) for bit in trim.BITS]) == code


def test_committed_trim_file_reads():
    codes = trim.read_trim(ROOT / trim.TRIM_FILE)
    assert sorted(codes) == [-1, 0, 1]
    assert all(code in trim.CODES for code in codes.values())


@pytest.mark.parametrize("change", [
    lambda text: text.replace(".param ce0_code", ".param ce2_code"),
    lambda text: text.replace("{process_skew < 0 ? 0 : 1}", "{process_skew < 0 ? 0 : 2}"),
    lambda text: text.replace("rtrim_re0 re0_drive re0 1k", "rtrim_re0 re0_drive re0 10k"),
    lambda text: text.replace(".param re1_code = 1", ".param re1_code = {re0_code}"),
    lambda text: text + ".param re1_code = 0\n",
])
def test_garbled_trim_file_fails(tmp_path, change):
    path = tmp_path / "trim.sp"
    path.write_text(change(trim.trim_text({-1: 9, 0: 10, 1: 11}, ["tt"])))
    with pytest.raises(trim.TrimError):
        trim.read_trim(path)


def test_missing_trim_file_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="missing"):
        trim.read_trim(tmp_path / "trim.sp")


# TABLE

def test_table_round_trip(tmp_path):
    points = flat_points()
    set_point(points, 5, 5e-5, zt_dbohm=69.5978, bw_mhz=1188.12, peaking_db=0.0115)
    trim.write_table(tmp_path / "table.csv", points)
    again = trim.read_table(tmp_path / "table.csv")
    assert [(point.code, point.iavg) for point in again] == [(point.code, point.iavg) for point in points]
    assert trim.summarize(again)[5].bw_mhz == pytest.approx(1000.0)
    assert [point for point in again if point.code == 5 and point.iavg == 5e-5][0].zt_dbohm == 69.5978


def test_missing_table_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="missing"):
        trim.read_table(tmp_path / "trim_table.csv")


@pytest.mark.parametrize("change", [
    lambda lines: ["code,iavg,bw_mhz"] + lines[1:],
    lambda lines: lines[:-1],
    lambda lines: lines + [lines[-1]],
    lambda lines: lines[:1] + [lines[1].replace("0000", "1000")] + lines[2:],
    lambda lines: lines[:1] + [lines[1].replace(",1000.0,", ",wide,")] + lines[2:],
    lambda lines: lines[:1] + [lines[1].replace(",1000.0,", ",nan,")] + lines[2:],
    lambda lines: lines[:1] + [lines[1].replace(",1000.0,", ",")] + lines[2:],
    lambda lines: lines[:1] + [lines[1].replace("0,0000,0,", "0,0000,1e-05,", 1)] + lines[2:],
    lambda lines: lines[:1],
])
def test_garbled_table_fails(tmp_path, change):
    path = tmp_path / "trim_table.csv"
    path.write_text("\n".join(change(table_text(flat_points()).splitlines())) + "\n")
    with pytest.raises(trim.TrimError):
        trim.read_table(path)


# SEARCH LOG

def log_text(points, committed=10, skip=None, pins=None, pd_mv=0.0):
    lines = ["Circuit: coral-rx trim search", f"trim_committed {committed}"]
    for point in points:
        if (point.code, point.iavg) == skip:
            continue
        lines.append(f"trim_dc {point.code} {point.iavg:g} {pd_mv} {point.code if pins is None else pins}")
        peak = point.zt_dbohm + point.peaking_db
        lines.append(f"trim_ac {point.code} {point.iavg:g} {point.zt_dbohm} {peak} {point.bw_mhz * 1e6}")
    return "\n".join(lines) + "\n"


def test_log_known_answer():
    points = flat_points()
    set_point(points, 2, 5e-5, zt_dbohm=68.9159, bw_mhz=1431.72, peaking_db=0.0685)
    committed, read = trim.read_log(log_text(points, committed=9))
    assert committed == 9
    point = [item for item in read if item.code == 2 and item.iavg == 5e-5][0]
    assert point.zt_dbohm == pytest.approx(68.9159)
    assert point.bw_mhz == pytest.approx(1431.72)
    assert point.peaking_db == pytest.approx(0.0685)


def test_log_peak_below_midband_reads_as_no_peaking():
    points = flat_points(peaking=-1e-6)
    _, read = trim.read_log(log_text(points))
    assert all(point.peaking_db == 0.0 for point in read)


def test_swapped_pins_fail():
    points = flat_points()
    text = log_text(points)
    for point in points:
        swapped = trim.bits_code(tuple(reversed(trim.code_bits(point.code))))
        text = text.replace(f"trim_dc {point.code} {point.iavg:g} 0.0 {point.code}\n",
                            f"trim_dc {point.code} {point.iavg:g} 0.0 {swapped}\n")
    with pytest.raises(trim.TrimError, match="pins"):
        trim.read_log(text)


@pytest.mark.parametrize("text", [
    log_text(flat_points(), skip=(7, 5e-5)),
    log_text(flat_points(), pins=0),
    log_text(flat_points(), pd_mv=3.2),
    log_text(flat_points()).replace("trim_committed 10", ""),
    log_text(flat_points()) + "meas ac high_3_1 failed!\n",
    log_text(flat_points()) + "Error: no such vector high_3_1\n",
    log_text(flat_points()) + "Transient op started\n",
    log_text(flat_points()).replace("trim_ac 4 0 68.0", "trim_ac 4 0 nan"),
])
def test_garbled_log_fails(text):
    with pytest.raises(trim.TrimError):
        trim.read_log(text)


# WRITE

def test_write_picks_per_process(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nparams = {process_skew = 0}\n'
                      '[[corner]]\nname = "ss_hot"\nparams = {process_skew = -1}\n'
                      '[[corner]]\nname = "ff_cold"\nparams = {process_skew = 1}\n'
                      '[[corner]]\nname = "ss_cold"\nparams = {process_skew = -1}\n')
    tables = {corner: flat_points(bw=900.0) for corner in ("tt", "ss_hot", "ff_cold", "ss_cold")}
    set_code(tables["tt"], 6, bw_mhz=1400.0)
    set_code(tables["ff_cold"], 13, bw_mhz=1400.0)
    set_code(tables["ss_hot"], 3, bw_mhz=1500.0)
    set_code(tables["ss_cold"], 3, bw_mhz=1500.0)
    set_point(tables["ss_cold"], 3, 0.0, peaking_db=1.3)
    set_code(tables["ss_hot"], 14, bw_mhz=1300.0)
    set_code(tables["ss_cold"], 14, bw_mhz=1350.0)
    for corner, points in tables.items():
        path = trim.table_path(tmp_path / "runs", corner)
        path.parent.mkdir(parents=True)
        trim.write_table(path, points)
    target = tmp_path / "trim.sp"
    target.write_text(trim.trim_text({-1: 9, 0: 10, 1: 11}, ["tt"]))
    codes, previous = trim.write(tmp_path / "runs", limits, target)
    assert codes == {-1: 14, 0: 6, 1: 13}
    assert previous == {-1: 9, 0: 10, 1: 11}
    assert trim.read_trim(target) == codes


def test_write_fails_on_a_missing_corner(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nparams = {process_skew = 0}\n')
    target = tmp_path / "trim.sp"
    target.write_text(trim.trim_text({-1: 9, 0: 10, 1: 11}, ["tt"]))
    with pytest.raises(trim.TrimError, match="missing"):
        trim.write(tmp_path / "runs", limits, target)
    assert trim.read_trim(target) == {-1: 9, 0: 10, 1: 11}
