import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from coralrx import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CHAIN = ROOT / "benches" / "include" / "chain.sp"
TRIM_FILE = Path("benches/include/trim.sp")
LIMITS = Path("signoff/coral_rx.limits.toml")
RUNS = Path("build/trim")
TABLE_NAME = "trim_table.csv"

BITS = ("re1", "re0", "ce1", "ce0")  # most significant first
CODES = range(16)
PHOTOCURRENTS = (0.0, 5e-5)
PEAKING_LIMIT_DB = 1.0
TRANSIMPEDANCE_FLOOR_DBOHM = 62.5
PD_RESISTOR_LIMIT_MV = 1.0
TABLE_FIELDS = ["code", "bits", "iavg", "zt_dbohm", "bw_mhz", "peaking_db", "pd_resistor_mv"]
PROCESSES = {-1: "slow", 0: "typical", 1: "fast"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DC_LINE = re.compile(rf"^trim_dc (\d+) ({NUMBER}) (\S+) (\S+)$")
AC_LINE = re.compile(rf"^trim_ac (\d+) ({NUMBER}) (\S+) (\S+) (\S+)$")
COMMITTED_LINE = re.compile(r"^trim_committed (\S+)$")
LOG_FAULT = re.compile(r"^\s*(error|fatal)\b|\bmeas\w*\b.*\bfailed|timestep too small|aborted|"
                       r"no such vector|transient op started", re.I)


class TrimError(MeasurementError):
    pass


@dataclass
class Point:
    code: int
    iavg: float
    zt_dbohm: float
    bw_mhz: float
    peaking_db: float
    pd_resistor_mv: float = 0.0


@dataclass
class Summary:
    code: int
    zt_dbohm: float  # least of the photocurrents
    bw_mhz: float  # least of the photocurrents
    peaking_db: float  # most of the photocurrents

    @property
    def meets(self):
        return self.peaking_db < PEAKING_LIMIT_DB and self.zt_dbohm >= TRANSIMPEDANCE_FLOOR_DBOHM


# CODES

def code_bits(code):
    """(re1, re0, ce1, ce0) of a code number, re1 the most significant."""
    if code not in CODES:
        raise TrimError(f"code {code} is outside 0 to 15")
    return tuple((code >> shift) & 1 for shift in (3, 2, 1, 0))


def bits_code(bits):
    if len(bits) != 4 or any(bit not in (0, 1) for bit in bits):
        raise TrimError(f"bits {bits} are not four of 0 or 1")
    return sum(bit << shift for bit, shift in zip(bits, (3, 2, 1, 0)))


def code_text(code):
    return "".join(str(bit) for bit in code_bits(code))


# SEARCH DECK

def search_deck(header, netlist):
    lines = [
        "coral-rx trim search, 16 codes at 0 and 50 uA",
        f".include {header}",
        f".include {netlist}",
        f".include {CHAIN}",
        ".param iavg=0",
        "",
        "xdut iin outp outn ibias inn re1 re0 ce1 ce0 vdd 0 coral_rx",
        "ipd 0 iin dc {iavg} ac 1",
        ".save v(outp) v(outn) v(iin) v(pdret) v(vdd) v(re1) v(re0) v(ce1) v(ce0)",
        "",
        ".control",
        "set num_threads=1",
        "",
        "* COMMITTED CODE",
        "op",
        "let committed = " + pin_code(),
        'echo "trim_committed $&committed"',
        "destroy all",
    ]
    for iavg in PHOTOCURRENTS:
        for code in CODES:
            lines += [""] + point_lines(code, iavg)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pin_code():
    """The code that the trim pins carry at the operating point."""
    return " + ".join(f"{1 << shift}*(v({bit}) gt v(vdd)/2)" for bit, shift in zip(BITS, (3, 2, 1, 0)))


def point_lines(code, iavg):
    tag = f"{code}_{PHOTOCURRENTS.index(iavg)}"
    lines = [f"* CODE {code_text(code)} AT {iavg * 1e6:g} UA"]
    lines += [f"alterparam {bit}_code = {value}" for bit, value in zip(BITS, code_bits(code))]
    lines += [
        f"alterparam iavg = {iavg:g}",
        "reset",
        "op",
        f"let pd_{tag} = 1000*(v(iin) - v(pdret))",
        f"let pins_{tag} = " + pin_code(),
        f'echo "trim_dc {code} {iavg:g} $&pd_{tag} $&pins_{tag}"',
        "ac dec 40 1meg 10g",
        "let zt_chain = db(v(outp) - v(outn))",
        f"meas ac mid_{tag} find zt_chain at=10meg",
        f"meas ac peak_{tag} max zt_chain from=10meg to=10g",
        f"let edge_{tag} = mid_{tag} - 3",
        f"meas ac high_{tag} when zt_chain=$&edge_{tag} cross=last",
        f'echo "trim_ac {code} {iavg:g} $&mid_{tag} $&peak_{tag} $&high_{tag}"',
        "destroy all",
    ]
    return lines


# SEARCH LOG

def number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise TrimError(f"{what} reads '{text}'")
    value = float(text)
    if not math.isfinite(value):
        raise TrimError(f"{what} is not finite")
    return value


def read_log(text):
    """The committed code and one point for each code and photocurrent, from the search deck's log."""
    faults = [line.strip() for line in text.splitlines() if LOG_FAULT.search(line)]
    if faults:
        raise TrimError(f"ngspice: {faults[0][:160]}")
    committed = None
    dc, ac = {}, {}
    for line in text.splitlines():
        line = line.strip()
        if match := COMMITTED_LINE.match(line):
            committed = int(number(match[1], "the committed code"))
        elif match := DC_LINE.match(line):
            key = (int(match[1]), float(match[2]))
            dc[key] = (number(match[3], f"pd resistor at {key}"), number(match[4], f"trim pins at {key}"))
        elif match := AC_LINE.match(line):
            key = (int(match[1]), float(match[2]))
            ac[key] = tuple(number(word, f"ac figure at {key}") for word in match.group(3, 4, 5))
    if committed not in CODES:
        raise TrimError("the log gives no committed code")
    points = []
    for iavg in PHOTOCURRENTS:
        for code in CODES:
            key = (code, iavg)
            if key not in dc or key not in ac:
                raise TrimError(f"no figures for code {code_text(code)} at {iavg * 1e6:g} uA")
            pd_mv, pins = dc[key]
            if pins != code:
                raise TrimError(f"the trim pins carry {pins:g} where code {code} was set")
            if abs(pd_mv) > PD_RESISTOR_LIMIT_MV:
                raise TrimError(f"no DC operating point for code {code_text(code)} at {iavg * 1e6:g} uA, "
                                f"the photodiode resistor carries {pd_mv:g} mV")
            middle, peak, high = ac[key]

            # A response that only falls above midband has no peaking, as in the ac bench.
            points.append(Point(code, iavg, middle, high / 1e6, max(peak - middle, 0.0), pd_mv))
    return committed, points


# TABLE

def write_table(path, points):
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(TABLE_FIELDS)
        for point in points:
            writer.writerow([point.code, code_text(point.code), f"{point.iavg:g}", f"{point.zt_dbohm:.4f}",
                             f"{point.bw_mhz:.2f}", f"{point.peaking_db:.4f}", f"{point.pd_resistor_mv:.3g}"])


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != TABLE_FIELDS:
            raise TrimError(f"{path} has no header {','.join(TABLE_FIELDS)}")
        points = []
        for line, fields in enumerate(reader, start=2):
            if len(fields) != len(TABLE_FIELDS):
                raise TrimError(f"{path} line {line} has {len(fields)} fields")
            where = f"{path} line {line}"
            code = int(number(fields[0], where))
            if code not in CODES or fields[1] != code_text(code):
                raise TrimError(f"{where}: code {fields[0]} with bits {fields[1]}")
            values = [number(text, where) for text in fields[2:]]
            points.append(Point(code, *values))
    check_points(points, path)
    return points


def check_points(points, where):
    keys = [(point.code, point.iavg) for point in points]
    wanted = [(code, iavg) for iavg in PHOTOCURRENTS for code in CODES]
    if sorted(keys) != sorted(wanted):
        raise TrimError(f"{where} does not hold each of the 16 codes once at 0 and 50 uA")


# PICK

def summarize(points):
    """Each code's worst figures over the photocurrents, by code."""
    check_points(points, "the table")
    summaries = {}
    for code in CODES:
        mine = [point for point in points if point.code == code]
        summaries[code] = Summary(code, min(point.zt_dbohm for point in mine),
                                  min(point.bw_mhz for point in mine), max(point.peaking_db for point in mine))
    return summaries


def pick(summaries):
    """The code that meets both conditions with the widest worst bandwidth, else None."""
    best = None
    for code in CODES:
        summary = summaries[code]
        if summary.meets and (best is None or summary.bw_mhz > best.bw_mhz):
            best = summary
    return best


def pick_over_corners(tables):
    """The code that meets both conditions at every corner given, with the widest bandwidth of its
    worst corner, and that worst case. tables maps a corner to its summaries."""
    if not tables:
        raise TrimError("no corner to pick from")
    combined = {}
    for code in CODES:
        each = [summaries[code] for summaries in tables.values()]
        combined[code] = Summary(code, min(item.zt_dbohm for item in each), min(item.bw_mhz for item in each),
                                 max(item.peaking_db for item in each))
    return pick(combined), combined


# TRIM FILE

def bit_expression(slow, typical, fast):
    if slow == typical == fast:
        return str(slow)
    if slow == typical:
        return f"{{process_skew > 0 ? {fast} : {slow}}}"
    if typical == fast:
        return f"{{process_skew < 0 ? {slow} : {typical}}}"
    return f"{{process_skew == 0 ? {typical} : {slow}}}"


def trim_text(codes, corners):
    """benches/include/trim.sp for the codes of each process, by process_skew."""
    slow, typical, fast = (code_bits(codes[skew]) for skew in (-1, 0, 1))
    lines = [
        f"* Written by make trim (python3 -m coralrx.trim write) from the trim search at {', '.join(corners)}",
        "",
        "* CODE PER PROCESS",
        f"* Slow {code_text(codes[-1])}, typical {code_text(codes[0])}, fast {code_text(codes[1])} "
        "(re1 re0 ce1 ce0). The code follows the",
        "* process only, so it is held across supply and temperature.",
    ]
    for index, bit in enumerate(BITS):
        lines.append(f".param {bit}_code = {bit_expression(slow[index], typical[index], fast[index])}")
    lines += ["", "* TRIM PIN DRIVERS"]
    lines += [f"vtrim_{bit} {bit}_drive 0 {{{bit}_code*vdd}}" for bit in BITS]
    lines += [f"rtrim_{bit} {bit}_drive {bit} 1k" for bit in BITS]
    return "\n".join(lines) + "\n"


PARAM_LINE = re.compile(r"^\.param (\w+)_code = (.+)$")
CONSTANT = re.compile(r"^([01])$")
TERNARY = re.compile(r"^\{process_skew (<|>|==) 0 \? ([01]) : ([01])\}$")
COMPARE = {"<": lambda skew: skew < 0, ">": lambda skew: skew > 0, "==": lambda skew: skew == 0}


def read_trim(path):
    """The code that a trim file gives each process_skew, from the form that trim_text writes."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines()]
    expressions = {}
    for line in lines:
        if match := PARAM_LINE.match(line):
            if match[1] not in BITS or match[1] in expressions:
                raise TrimError(f"{path}: unexpected parameter in '{line}'")
            expressions[match[1]] = match[2]
    if sorted(expressions) != sorted(BITS):
        raise TrimError(f"{path} does not set each of {', '.join(b + '_code' for b in BITS)} once")
    for bit in BITS:
        if f"vtrim_{bit} {bit}_drive 0 {{{bit}_code*vdd}}" not in lines \
                or f"rtrim_{bit} {bit}_drive {bit} 1k" not in lines:
            raise TrimError(f"{path} has no 1 kOhm driver for {bit}")
    codes = {}
    for skew in PROCESSES:
        bits = []
        for bit in BITS:
            text = expressions[bit]
            if match := CONSTANT.match(text):
                bits.append(int(match[1]))
            elif match := TERNARY.match(text):
                bits.append(int(match[2] if COMPARE[match[1]](skew) else match[3]))
            else:
                raise TrimError(f"{path}: {bit}_code = {text} is not a form this reader knows")
        codes[skew] = bits_code(bits)
    return codes


# CORNERS

def locked_corners(limits=LIMITS):
    """Each locked corner's process_skew, in the file's order."""
    limits = Path(limits)
    if not limits.is_file():
        raise TrimError(f"{limits} is missing")
    with limits.open("rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    skews = {corner["name"]: corner.get("params", {}).get("process_skew") for corner in corners}
    if not skews or any(skew not in PROCESSES for skew in skews.values()):
        raise TrimError(f"{limits} gives a corner no process_skew of -1, 0 or 1")
    return skews


# COMMANDS

def search():
    folder = Path(need("SIGNOFF_DIR"))
    header, netlist = need("SIGNOFF_HEADER"), need("SIGNOFF_NETLIST")
    deck = folder / "trim.sp"
    deck.write_text(search_deck(header, netlist))
    log = folder / "trim.log"
    with log.open("w") as handle:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise TrimError(f"ngspice exited with {done.returncode}, see {log}")
    committed, points = read_log(text)
    write_table(folder / TABLE_NAME, points)

    skew = int(number(need("SIGNOFF_PROCESS_SKEW"), "SIGNOFF_PROCESS_SKEW"))
    expected = read_trim(ROOT / TRIM_FILE).get(skew)
    if expected != committed:
        raise TrimError(f"the trim pins carry {code_text(committed)}, {TRIM_FILE} gives {expected}")

    summaries = summarize(points)
    held = summaries[committed]
    best = pick(summaries)
    figures = {}
    if best is not None:
        figures = {"code": best.code, "bw_mhz": best.bw_mhz, "zt_dbohm": best.zt_dbohm,
                   "peaking_db": best.peaking_db}
    figures |= {"committed_code": committed, "committed_meets": int(held.meets), "committed_bw_mhz": held.bw_mhz}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if best is None:
        raise TrimError("no code keeps peaking under 1 dB and transimpedance at 62.5 dBOhm or more")


def need(name):
    value = os.environ.get(name)
    if not value:
        raise TrimError(f"{name} is not set")
    return value


def write(runs=RUNS, limits=LIMITS, target=TRIM_FILE):
    skews = locked_corners(limits)
    tables = {corner: summarize(read_table(table_path(runs, corner))) for corner in skews}
    previous = read_trim(target)
    codes, lines = {}, []
    for skew, process in PROCESSES.items():
        corners = [corner for corner in skews if skews[corner] == skew]
        if not corners:
            raise TrimError(f"no locked corner is of the {process} process")
        best, combined = pick_over_corners({corner: tables[corner] for corner in corners})
        if best is None:
            raise TrimError(f"no code meets both conditions at every {process} corner ({', '.join(corners)})")
        codes[skew] = best.code
        for code, note in ((best.code, "chosen"), (previous[skew], "committed before")):
            item = combined[code]
            lines.append([process, ", ".join(corners), code_text(code), note, f"{item.bw_mhz:.1f}",
                          f"{item.zt_dbohm:.2f}", f"{item.peaking_db:.3f}", "yes" if item.meets else "no"])
    Path(target).write_text(trim_text(codes, list(skews)))
    if read_trim(target) != codes:
        raise TrimError(f"{target} does not read back as written")
    header = ["Process", "Corners", "Code", "", "Worst bw (MHz)", "Worst Zt (dBOhm)", "Worst peaking (dB)", "Meets"]
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    for line in [header] + lines:
        print("  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip())
    return codes, previous


def table_path(runs, corner):
    return Path(runs) / corner / "spec" / "trim" / corner / TABLE_NAME


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim search of the Re and Ce codes.")
    parser.add_argument("job", choices=["search", "write"])
    parser.add_argument("--runs", default=str(RUNS), help="folder of the per-corner signoff sim runs")
    args = parser.parse_args(argv)
    try:
        if args.job == "search":
            search()
        else:
            codes, previous = write(Path(args.runs))
            for skew, process in PROCESSES.items():
                if codes[skew] != previous[skew]:
                    print(f"{process} code changed from {code_text(previous[skew])} to {code_text(codes[skew])}")
    except TrimError as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
