import itertools
import math
import subprocess
from pathlib import Path

import pytest

from coralrx import trim

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold")
LIMITS_TEXT = ('[[corner]]\nname = "tt"\nparams = {process_skew = 0}\n'
               '[[corner]]\nname = "ss_hot"\nparams = {process_skew = -1}\n'
               '[[corner]]\nname = "ff_cold"\nparams = {process_skew = 1}\n'
               '[[corner]]\nname = "ss_cold"\nparams = {process_skew = -1}\n')


def flat_points(zt=68.0, bw=1200.0, peaking=0.1, irn=250.0, cpd=0.3):
    return [trim.Point(code, iavg, cpd, zt, bw, peaking, irn) for iavg in trim.PHOTOCURRENTS for code in trim.CODES]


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
        lines.append(f"{point.code},{trim.code_text(point.code)},{point.iavg:g},{point.cpd_pf},{point.zt_dbohm},"
                     f"{point.bw_mhz},{point.peaking_db},{point.irn_na},0")
    return "\n".join(lines) + "\n"


def write_runs(folder, tables):
    for corner, points in tables.items():
        path = trim.table_path(folder, corner)
        path.parent.mkdir(parents=True)
        trim.write_table(path, points)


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


@pytest.mark.parametrize("bits, re_ohm, ce_pf", [
    ("0000", 286, 0.25), ("0100", 250, 0.25), ("1000", 222, 0.25), ("1100", 200, 0.25),
    ("0001", 286, 0.5), ("0010", 286, 0.75), ("0011", 286, 1.0), ("1001", 222, 0.5), ("0110", 250, 0.75),
])
def test_code_values_known_answers(bits, re_ohm, ce_pf):
    code = int(bits, 2)
    assert trim.code_re_ohm(code) == re_ohm
    assert trim.code_ce_pf(code) == ce_pf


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
    assert deck.count("\nnoise v(outp,outn) ipd dec 40 1meg 1g\n") == 32
    assert deck.count("\nac dec 40 1meg 10g\n") == 32
    assert ".include /x/header.spice" in deck and ".include /x/cells.spice" in deck
    assert "set num_threads=1" in deck
    assert "\n.option sparse\n" in deck and ".option klu" not in deck.lower()
    assert ".save" not in deck


def test_deck_sets_the_photodiode_only_when_asked():
    assert "alterparam cpd" not in trim.search_deck("/x/header.spice", "/x/cells.spice")
    deck = trim.search_deck("/x/header.spice", "/x/cells.spice", 0.21)
    assert deck.count("\nalterparam cpd = 0.21p\n") == 32


# PHOTODIODE

def test_chain_photodiode_reads():
    assert trim.chain_cpd_pf() == 0.3


@pytest.mark.parametrize("text", ["cpd iin 0 0.3p\n", ".param cpd=0.3p\n.param cpd=0.4p\n", ".param cpd=0.3\n"])
def test_chain_without_one_photodiode_parameter_fails(tmp_path, text):
    path = tmp_path / "chain.sp"
    path.write_text(text)
    with pytest.raises(trim.TrimError):
        trim.chain_cpd_pf(path)


def test_missing_chain_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="missing"):
        trim.chain_cpd_pf(tmp_path / "chain.sp")


def test_search_photodiode_from_the_environment(monkeypatch):
    monkeypatch.delenv(trim.CPD_VARIABLE, raising=False)
    assert trim.search_cpd_pf() is None
    monkeypatch.setenv(trim.CPD_VARIABLE, "0.39")
    assert trim.search_cpd_pf() == 0.39


@pytest.mark.parametrize("text", ["0.21p", "wide", "-0.3", "0", "300"])
def test_garbled_photodiode_variable_fails(monkeypatch, text):
    monkeypatch.setenv(trim.CPD_VARIABLE, text)
    with pytest.raises(trim.TrimError):
        trim.search_cpd_pf()


# PICK

@pytest.mark.parametrize("order", [1, -1])
def test_least_noise_wins_over_the_widest_bandwidth(order):
    points = flat_points()[::order]
    set_code(points, 3, bw_mhz=1700.0, irn_na=260.0)
    set_code(points, 9, bw_mhz=1130.0, irn_na=214.0)
    set_code(points, 5, bw_mhz=1240.0, irn_na=221.0)
    best = trim.pick(trim.summarize(points))
    assert best.code == 9
    assert best.irn_na == 214.0


@pytest.mark.parametrize("order", [1, -1])
def test_bandwidth_under_the_floor_is_refused(order):
    points = flat_points()[::order]
    set_code(points, 12, bw_mhz=1099.9, irn_na=200.0)
    set_code(points, 13, bw_mhz=1100.0, irn_na=209.0)
    set_code(points, 9, bw_mhz=1130.0, irn_na=214.0)
    assert trim.pick(trim.summarize(points)).code == 13


@pytest.mark.parametrize("order", [1, -1])
def test_peaking_over_one_db_is_refused(order):
    points = flat_points()[::order]
    set_point(points, 3, 5e-5, irn_na=150.0, peaking_db=1.2)
    set_point(points, 3, 0.0, irn_na=150.0, peaking_db=0.5)
    set_code(points, 5, irn_na=200.0)
    assert trim.pick(trim.summarize(points)).code == 5


def test_peaking_of_exactly_one_db_is_refused():
    points = flat_points()
    set_code(points, 3, irn_na=150.0)
    set_point(points, 3, 0.0, peaking_db=1.0)
    assert trim.pick(trim.summarize(points)).code != 3


@pytest.mark.parametrize("order", [1, -1])
def test_transimpedance_under_the_floor_is_refused(order):
    points = flat_points()[::order]
    set_point(points, 0, 0.0, irn_na=150.0, zt_dbohm=62.4)
    set_point(points, 0, 5e-5, irn_na=150.0, zt_dbohm=63.0)
    set_code(points, 7, irn_na=200.0, zt_dbohm=62.5)
    best = trim.pick(trim.summarize(points))
    assert best.code == 7
    assert best.zt_dbohm == 62.5


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("low_at", [0.0, 5e-5])
def test_noisier_photocurrent_decides(order, low_at):
    high_at = 5e-5 if low_at == 0.0 else 0.0
    points = flat_points()[::order]
    set_point(points, 4, low_at, irn_na=200.0)
    set_point(points, 4, high_at, irn_na=245.0)
    set_point(points, 9, low_at, irn_na=238.0)
    set_point(points, 9, high_at, irn_na=231.0)
    best = trim.pick(trim.summarize(points))
    assert best.code == 9
    assert best.irn_na == 238.0


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("low_at", [0.0, 5e-5])
def test_narrower_photocurrent_decides_the_floor(order, low_at):
    high_at = 5e-5 if low_at == 0.0 else 0.0
    points = flat_points()[::order]
    set_code(points, 4, irn_na=200.0)
    set_point(points, 4, low_at, bw_mhz=1090.0)
    set_point(points, 4, high_at, bw_mhz=1400.0)
    set_code(points, 6, irn_na=210.0)
    assert trim.pick(trim.summarize(points)).code == 6


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_worst_of_each_figure(order):
    points = flat_points()[::order]
    set_point(points, 12, 0.0, zt_dbohm=70.2, bw_mhz=1180.0, peaking_db=0.05, irn_na=231.0)
    set_point(points, 12, 5e-5, zt_dbohm=69.8, bw_mhz=1210.0, peaking_db=0.30, irn_na=228.0)
    set_point(points, 13, 0.0, zt_dbohm=69.8, bw_mhz=1210.0, peaking_db=0.30, irn_na=228.0)
    set_point(points, 13, 5e-5, zt_dbohm=70.2, bw_mhz=1180.0, peaking_db=0.05, irn_na=231.0)
    for code in (12, 13):
        summary = trim.summarize(points)[code]
        assert (summary.zt_dbohm, summary.bw_mhz, summary.peaking_db, summary.irn_na) == (69.8, 1180.0, 0.30, 231.0)


@pytest.mark.parametrize("order", [1, -1])
def test_equal_noise_goes_to_the_wider_bandwidth(order):
    points = flat_points()[::order]
    set_code(points, 2, irn_na=220.0, bw_mhz=1300.0)
    set_code(points, 10, irn_na=220.0, bw_mhz=1350.0)
    assert trim.pick(trim.summarize(points)).code == 10


def test_no_code_meets_gives_none():
    assert trim.pick(trim.summarize(flat_points(peaking=1.5))) is None
    assert trim.pick(trim.summarize(flat_points(zt=62.0))) is None
    assert trim.pick(trim.summarize(flat_points(bw=1050.0))) is None


# PICK OVER THE CORNERS OF A PROCESS

@pytest.mark.parametrize("order", [1, -1])
def test_process_pick_uses_the_noisiest_corner(order):
    hot, cold = flat_points(), flat_points()
    set_code(hot, 3, irn_na=250.0)
    set_code(cold, 3, irn_na=205.0)
    set_code(hot, 9, irn_na=232.0)
    set_code(cold, 9, irn_na=236.0)
    corners = [("ss_hot", trim.summarize(hot)), ("ss_cold", trim.summarize(cold))][::order]
    best, combined = trim.pick_over_corners(dict(corners))
    assert best.code == 9
    assert best.irn_na == 236.0
    assert combined[3].irn_na == 250.0


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("narrow", ["ss_hot", "ss_cold"])
def test_process_pick_refuses_a_code_narrow_at_one_corner_only(order, narrow):
    tables = {"ss_hot": flat_points(), "ss_cold": flat_points()}
    for points in tables.values():
        set_code(points, 8, irn_na=206.0, bw_mhz=1250.0)
        set_code(points, 13, irn_na=212.0, bw_mhz=1150.0)
    set_point(tables[narrow], 8, 5e-5, bw_mhz=1080.0)
    corners = list(tables.items())[::order]
    best, combined = trim.pick_over_corners({corner: trim.summarize(points) for corner, points in corners})
    assert not combined[8].meets
    assert combined[8].bw_mhz == 1080.0
    assert best.code == 13


@pytest.mark.parametrize("order", [1, -1])
def test_process_pick_refuses_a_code_that_peaks_at_one_corner(order):
    hot, cold = flat_points(), flat_points()
    set_code(hot, 3, irn_na=190.0)
    set_code(cold, 3, irn_na=190.0)
    set_point(cold, 3, 5e-5, peaking_db=1.1)
    set_code(hot, 11, irn_na=210.0)
    set_code(cold, 11, irn_na=210.0)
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


def test_trim_file_states_the_rule_in_comments():
    text = trim.trim_text({-1: 9, 0: 10, 1: 11}, ["tt"])
    head = text[:text.index(".param")]
    assert all(line.startswith("*") or not line for line in head.splitlines())
    assert "least input-referred noise" in head and "1.1 GHz" in head and "62.5 dBOhm" in head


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
    points = flat_points(cpd=0.21)
    set_point(points, 5, 5e-5, zt_dbohm=69.5978, bw_mhz=1188.12, peaking_db=0.0115, irn_na=221.456)
    trim.write_table(tmp_path / "table.csv", points)
    again = trim.read_table(tmp_path / "table.csv")
    assert [(point.code, point.iavg) for point in again] == [(point.code, point.iavg) for point in points]
    assert trim.summarize(again)[5].bw_mhz == pytest.approx(1188.12)
    assert trim.summarize(again)[5].irn_na == pytest.approx(250.0)
    point = [point for point in again if point.code == 5 and point.iavg == 5e-5][0]
    assert (point.zt_dbohm, point.irn_na, point.cpd_pf) == (69.5978, 221.456, 0.21)


def test_missing_table_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="missing"):
        trim.read_table(tmp_path / "trim_table.csv")


@pytest.mark.parametrize("change", [
    lambda lines: ["code,iavg,bw_mhz"] + lines[1:],
    lambda lines: lines[:-1],
    lambda lines: lines + [lines[-1]],
    lambda lines: lines[:1] + [lines[1].replace("0000", "1000")] + lines[2:],
    lambda lines: lines[:1] + [lines[1].replace(",1200.0,", ",wide,")] + lines[2:],
    lambda lines: lines[:1] + [lines[1].replace(",1200.0,", ",nan,")] + lines[2:],
    lambda lines: lines[:1] + [lines[1].replace(",1200.0,", ",")] + lines[2:],
    lambda lines: lines[:1] + [lines[1].replace(",250.0,", ",,")] + lines[2:],
    lambda lines: lines[:1] + [lines[1].replace("0,0000,0,", "0,0000,1e-05,", 1)] + lines[2:],
    lambda lines: lines[:1] + [lines[1].replace(",0.3,", ",0.39,", 1)] + lines[2:],
    lambda lines: lines[:1],
])
def test_garbled_table_fails(tmp_path, change):
    path = tmp_path / "trim_table.csv"
    path.write_text("\n".join(change(table_text(flat_points()).splitlines())) + "\n")
    with pytest.raises(trim.TrimError):
        trim.read_table(path)


# SEARCH LOG

def log_text(points, committed=10, skip=None, pins=None, pd_mv=0.0, cpd=0.3, cdum=None):
    lines = ["Circuit: coral-rx trim search", "Using SPARSE 1.3 as Direct Linear Solver", f"trim_committed {committed}"]
    for point in points:
        if (point.code, point.iavg) == skip:
            continue
        lines.append(f"trim_dc {point.code} {point.iavg:g} {pd_mv} {point.code if pins is None else pins} "
                     f"{cpd} {cpd if cdum is None else cdum}")
        peak = point.zt_dbohm + point.peaking_db
        lines.append(f"trim_ac {point.code} {point.iavg:g} {point.zt_dbohm} {peak} {point.bw_mhz * 1e6}")
        onoise = 1e-9 * point.irn_na * 10 ** (point.zt_dbohm / 20)
        lines.append(f"trim_noise {point.code} {point.iavg:g} {onoise:.10g}")
    return "\n".join(lines) + "\n"


def test_log_known_answer():
    points = flat_points()
    set_point(points, 2, 5e-5, zt_dbohm=68.9159, bw_mhz=1431.72, peaking_db=0.0685)
    committed, read = trim.read_log(log_text(points, committed=9), 0.3)
    assert committed == 9
    point = [item for item in read if item.code == 2 and item.iavg == 5e-5][0]
    assert point.zt_dbohm == pytest.approx(68.9159)
    assert point.bw_mhz == pytest.approx(1431.72)
    assert point.peaking_db == pytest.approx(0.0685)
    assert point.irn_na == pytest.approx(250.0)
    assert point.cpd_pf == 0.3


@pytest.mark.parametrize("middle, onoise, irn_na", [("60", "2.5e-4", 250.0), ("66.0206", "5e-4", 250.0),
                                                    ("69.0707", "7.39361e-4", 260.208)])
def test_log_noise_is_divided_by_the_midband_transimpedance(middle, onoise, irn_na):
    text = log_text(flat_points())
    text = text.replace("trim_ac 6 0 68.0 ", f"trim_ac 6 0 {middle} ")
    lines = [line for line in text.splitlines() if not line.startswith("trim_noise 6 0 ")]
    _, read = trim.read_log("\n".join(lines + [f"trim_noise 6 0 {onoise}"]) + "\n", 0.3)
    point = [item for item in read if item.code == 6 and item.iavg == 0.0][0]
    assert point.irn_na == pytest.approx(irn_na, rel=1e-4)


def test_log_peak_below_midband_reads_as_no_peaking():
    points = flat_points(peaking=-1e-6)
    _, read = trim.read_log(log_text(points), 0.3)
    assert all(point.peaking_db == 0.0 for point in read)


def test_log_at_another_photodiode_reads():
    _, read = trim.read_log(log_text(flat_points(), cpd=0.39), 0.39)
    assert {point.cpd_pf for point in read} == {0.39}


def test_swapped_pins_fail():
    points = flat_points()
    text = log_text(points)
    for point in points:
        swapped = trim.bits_code(tuple(reversed(trim.code_bits(point.code))))
        text = text.replace(f"trim_dc {point.code} {point.iavg:g} 0.0 {point.code} ",
                            f"trim_dc {point.code} {point.iavg:g} 0.0 {swapped} ")
    with pytest.raises(trim.TrimError, match="pins"):
        trim.read_log(text, 0.3)


def drop_line(text, start):
    return "".join(line for line in text.splitlines(keepends=True) if not line.startswith(start))


def replace_line(text, start, new):
    return "".join(new + "\n" if line.startswith(start) else line for line in text.splitlines(keepends=True))


@pytest.mark.parametrize("text", [
    log_text(flat_points(), skip=(7, 5e-5)),
    drop_line(log_text(flat_points()), "trim_noise 7 5e-05 "),
    drop_line(log_text(flat_points()), "trim_ac 0 0 "),
    drop_line(log_text(flat_points()), "trim_dc 15 5e-05 "),
    replace_line(log_text(flat_points()), "trim_noise 3 0 ", "trim_noise 3 0 "),
    replace_line(log_text(flat_points()), "trim_noise 3 0 ", "trim_noise 3 0 nan"),
    replace_line(log_text(flat_points()), "trim_noise 3 0 ", "trim_noise 3 0 0"),
    replace_line(log_text(flat_points()), "trim_noise 3 0 ", "trim_noise 3 0 -2e-4"),
    replace_line(log_text(flat_points()), "trim_ac 4 0 ", "trim_ac 4 0 68.0 68.1"),
    replace_line(log_text(flat_points()), "trim_ac 4 0 ", "trim_ac 4 0 nan 68.1 1.2e9"),
    replace_line(log_text(flat_points()), "trim_dc 5 0 ", "trim_dc 5 0 0 5 0.3"),
    log_text(flat_points()) + "trim_noise 3 0 6e-4\n",
    log_text(flat_points()) + "trim_noise 16 0 6e-4\n",
    log_text(flat_points()) + "trim_committed 10\n",
    log_text(flat_points(), pins=0),
    log_text(flat_points(), pd_mv=3.2),
    log_text(flat_points(), cpd=0.39),
    log_text(flat_points(), cdum=0.21),
    log_text(flat_points()).replace("trim_committed 10", ""),
    log_text(flat_points()) + "meas ac high_3_1 failed!\n",
    log_text(flat_points()) + "Error: no such vector high_3_1\n",
    log_text(flat_points()) + "Error: no data saved for Noise analysis; analysis not run\n",
    log_text(flat_points()) + "Transient op started\n",
    log_text(flat_points()) + "Using KLU as Direct Linear Solver\n",
])
def test_garbled_log_fails(text):
    with pytest.raises(trim.TrimError):
        trim.read_log(text, 0.3)


# WRITE AND TABLE

def process_tables():
    """Per process, a least-noise code that differs from the widest one."""
    tables = {corner: flat_points(bw=1000.0) for corner in CORNERS}
    set_code(tables["tt"], 3, bw_mhz=1700.0, irn_na=260.0)
    set_code(tables["tt"], 6, bw_mhz=1400.0, irn_na=234.0)
    set_code(tables["tt"], 9, bw_mhz=1130.0, irn_na=215.0)
    set_code(tables["ff_cold"], 13, bw_mhz=1400.0, irn_na=225.0)
    set_code(tables["ff_cold"], 12, bw_mhz=1200.0, irn_na=221.0)
    set_code(tables["ss_hot"], 1, bw_mhz=1300.0, irn_na=240.0)
    set_code(tables["ss_cold"], 1, bw_mhz=1250.0, irn_na=232.0)
    set_code(tables["ss_hot"], 14, bw_mhz=1150.0, irn_na=228.0)
    set_code(tables["ss_cold"], 14, bw_mhz=1180.0, irn_na=236.0)
    set_code(tables["ss_hot"], 4, bw_mhz=1200.0, irn_na=210.0)
    set_code(tables["ss_cold"], 4, bw_mhz=1200.0, irn_na=210.0)
    set_point(tables["ss_cold"], 4, 0.0, bw_mhz=1090.0)
    return tables


def test_write_picks_per_process(tmp_path, capsys):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS_TEXT)
    write_runs(tmp_path / "runs", process_tables())
    target = tmp_path / "trim.sp"
    target.write_text(trim.trim_text({-1: 1, 0: 10, 1: 11}, ["tt"]))
    codes, previous = trim.write(tmp_path / "runs", limits, target)
    assert codes == {-1: 14, 0: 9, 1: 12}
    assert previous == {-1: 1, 0: 10, 1: 11}
    assert trim.read_trim(target) == codes
    printed = capsys.readouterr().out
    assert "least input-referred noise" in printed
    assert "0001 (committed before) " in printed
    assert "1010 (committed before, out of bounds)" in printed


def test_write_refuses_another_photodiode(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS_TEXT)
    tables = process_tables()
    for point in tables["ss_cold"]:
        point.cpd_pf = 0.39
    write_runs(tmp_path / "runs", tables)
    target = tmp_path / "trim.sp"
    target.write_text(trim.trim_text({-1: 9, 0: 10, 1: 11}, ["tt"]))
    with pytest.raises(trim.TrimError, match="0.39 pF"):
        trim.write(tmp_path / "runs", limits, target)
    assert trim.read_trim(target) == {-1: 9, 0: 10, 1: 11}


def test_write_leaves_the_file_when_a_process_has_no_code(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS_TEXT)
    tables = process_tables()
    for code in trim.CODES:
        set_point(tables["ss_hot"], code, 5e-5, bw_mhz=1050.0)
    write_runs(tmp_path / "runs", tables)
    target = tmp_path / "trim.sp"
    target.write_text(trim.trim_text({-1: 9, 0: 10, 1: 11}, ["tt"]))
    with pytest.raises(trim.TrimError, match="slow"):
        trim.write(tmp_path / "runs", limits, target)
    assert trim.read_trim(target) == {-1: 9, 0: 10, 1: 11}


def test_write_fails_on_a_missing_corner(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nparams = {process_skew = 0}\n')
    target = tmp_path / "trim.sp"
    target.write_text(trim.trim_text({-1: 9, 0: 10, 1: 11}, ["tt"]))
    with pytest.raises(trim.TrimError, match="missing"):
        trim.write(tmp_path / "runs", limits, target)
    assert trim.read_trim(target) == {-1: 9, 0: 10, 1: 11}


def test_table_at_another_photodiode(tmp_path, capsys):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS_TEXT)
    tables = process_tables()
    for points in tables.values():
        for point in points:
            point.cpd_pf = 0.21
    for code in trim.CODES:
        set_point(tables["ss_cold"], code, 0.0, bw_mhz=1000.0)
    set_point(tables["ss_cold"], 1, 0.0, bw_mhz=1080.0)
    write_runs(tmp_path / "runs", tables)
    codes = trim.tabulate(tmp_path / "runs", limits)
    assert codes == {-1: None, 0: 9, 1: 12}
    printed = capsys.readouterr().out
    assert "0.21 pF" in printed
    assert "The widest that keeps peaking and transimpedance is 0001 with 1080 MHz" in printed
    row = [line for line in printed.splitlines() if line.startswith("typical")][0].split()
    assert row[2:] == ["1001", "222", "0.50", "215.0", "1130", "0.10", "68.00"]
    assert (tmp_path / "runs" / trim.CODES_NAME).read_text() == printed


def test_table_refuses_mixed_photodiodes(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS_TEXT)
    tables = process_tables()
    for point in tables["tt"]:
        point.cpd_pf = 0.39
    write_runs(tmp_path / "runs", tables)
    with pytest.raises(trim.TrimError, match="one photodiode"):
        trim.tabulate(tmp_path / "runs", limits)
