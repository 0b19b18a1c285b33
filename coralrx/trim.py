import argparse
import csv
import math
import os
import re
import subprocess
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

from coralrx import MeasurementError
from coralrx.crossings import rst_table

ROOT = Path(__file__).resolve().parents[1]
CHAIN = ROOT / "benches" / "include" / "chain.sp"
NEXT_STAGE = ROOT / "benches" / "include" / "next_stage.sp"
TRIM_FILE = Path("benches/include/trim.sp")
LIMITS = Path("signoff/coral_rx.limits.toml")
RUNS = Path("build/trim")
TABLE_NAME = "trim_table.csv"
CODES_NAME = "codes.rst"
CPD_VARIABLE = "CORALRX_TRIM_CPD_PF"

BITS = ("re1", "re0", "ce1", "ce0")  # most significant first
CODES = range(16)
PHOTOCURRENTS = (0.0, 5e-5)
RE_OHMS = (286, 250, 222, 200)  # re1 re0 = 00, 01, 10, 11
CE_PF = (0.25, 0.5, 0.75, 1.0)  # ce1 ce0 = 00, 01, 10, 11
PROCESSES = {-1: "slow", 0: "typical", 1: "fast"}

# BOUNDS
BANDWIDTH_FLOOR_MHZ = 1100.0
PEAKING_LIMIT_DB = 1.0
TRANSIMPEDANCE_FLOOR_DBOHM = 62.5
PD_RESISTOR_LIMIT_MV = 1.0
RULE = (f"Each process keeps the code with the least input-referred noise (1 MHz to 1 GHz) at its worst corner "
        f"and photocurrent, among the codes with at least {BANDWIDTH_FLOOR_MHZ / 1000:g} GHz of bandwidth, "
        f"peaking under {PEAKING_LIMIT_DB:g} dB and at least {TRANSIMPEDANCE_FLOOR_DBOHM:g} dBOhm at every "
        f"corner of the process at 0 and 50 uA.")

TABLE_FIELDS = ["code", "bits", "iavg", "cpd_pf", "zt_dbohm", "bw_mhz", "peaking_db", "irn_na", "pd_resistor_mv"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DC_LINE = re.compile(rf"^trim_dc (\d+) ({NUMBER}) (\S+) (\S+) (\S+) (\S+)$")
AC_LINE = re.compile(rf"^trim_ac (\d+) ({NUMBER}) (\S+) (\S+) (\S+)$")
NOISE_LINE = re.compile(rf"^trim_noise (\d+) ({NUMBER}) (\S+)$")
COMMITTED_LINE = re.compile(r"^trim_committed (\S+)$")
CPD_PARAM = re.compile(rf"^\.param\s+cpd\s*=\s*({NUMBER})p\s*$", re.I)
LOG_FAULT = re.compile(r"^\s*(error|fatal)\b|\bmeas\w*\b.*\bfailed|timestep too small|aborted|"
                       r"no such vector|transient op started|using klu", re.I)


class TrimError(MeasurementError):
    pass


@dataclass
class Point:
    code: int
    iavg: float
    cpd_pf: float
    zt_dbohm: float
    bw_mhz: float
    peaking_db: float
    irn_na: float
    pd_resistor_mv: float = 0.0


@dataclass
class Summary:
    code: int
    zt_dbohm: float  # least
    bw_mhz: float  # least
    peaking_db: float  # most
    irn_na: float  # most

    @property
    def meets(self):
        return (self.bw_mhz >= BANDWIDTH_FLOOR_MHZ and self.peaking_db < PEAKING_LIMIT_DB
                and self.zt_dbohm >= TRANSIMPEDANCE_FLOOR_DBOHM)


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


def code_re_ohm(code):
    re1, re0, _, _ = code_bits(code)
    return RE_OHMS[2 * re1 + re0]


def code_ce_pf(code):
    _, _, ce1, ce0 = code_bits(code)
    return CE_PF[2 * ce1 + ce0]


# PHOTODIODE

def chain_cpd_pf(chain=CHAIN):
    """The photodiode capacitance that the chain's board model sets, in pF."""
    chain = Path(chain)
    if not chain.is_file():
        raise TrimError(f"{chain} is missing")
    values = [float(match[1]) for line in chain.read_text().splitlines() if (match := CPD_PARAM.match(line.strip()))]
    if len(values) != 1:
        raise TrimError(f"{chain} does not set .param cpd in pF exactly once")
    return values[0]


def search_cpd_pf():
    """The photodiode capacitance asked of the search in pF, or None for the chain's own."""
    text = os.environ.get(CPD_VARIABLE, "").strip()
    if not text:
        return None
    value = number(text, CPD_VARIABLE)
    if not 0 < value < 10:
        raise TrimError(f"{CPD_VARIABLE} = {text} is not a capacitance in pF")
    return value


def same_cpd(first, second):
    return math.isclose(first, second, rel_tol=1e-6)


# SEARCH DECK

def search_deck(header, netlist, cpd_pf=None):
    lines = [
        "coral-rx trim search, 16 codes at 0 and 50 uA",
        f".include {header}",
        f".include {netlist}",
        f".include {CHAIN}",
        f".include {NEXT_STAGE}",
        ".param iavg=0",

        # KLU breaks .noise, so the solver is named here and a log that uses KLU is refused.
        # The deck has no .save, because ngspice then runs no .noise at all.
        ".option sparse",
        "",
        "xdut iin outp outn ibias inn pdb re1 re0 ce1 ce0 vdd 0 coral_rx",
        "ipd pdb iin dc {iavg} ac 1",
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
            lines += [""] + point_lines(code, iavg, cpd_pf)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pin_code():
    """The code that the trim pins carry at the operating point."""
    return " + ".join(f"{1 << shift}*(v({bit}) gt v(vdd)/2)" for bit, shift in zip(BITS, (3, 2, 1, 0)))


def point_lines(code, iavg, cpd_pf=None):
    tag = f"{code}_{PHOTOCURRENTS.index(iavg)}"
    lines = [f"* CODE {code_text(code)} AT {iavg * 1e6:g} UA"]
    lines += [f"alterparam {bit}_code = {value}" for bit, value in zip(BITS, code_bits(code))]
    if cpd_pf is not None:
        lines.append(f"alterparam cpd = {cpd_pf:g}p")
    lines += [
        f"alterparam iavg = {iavg:g}",
        "reset",
        "op",
        f"let pd_{tag} = 1000*(v(iin) - v(pdret))",
        f"let pins_{tag} = " + pin_code(),
        f"let cpd_{tag} = 1e12*@cpd[capacitance]",
        f"let cdum_{tag} = 1e12*@cdum[capacitance]",
        f'echo "trim_dc {code} {iavg:g} $&pd_{tag} $&pins_{tag} $&cpd_{tag} $&cdum_{tag}"',
        "ac dec 40 1meg 10g",
        "let zt_chain = db(v(outp) - v(outn))",
        f"meas ac mid_{tag} find zt_chain at=10meg",
        f"meas ac peak_{tag} max zt_chain from=10meg to=10g",
        f"let edge_{tag} = mid_{tag} - 3",
        f"meas ac high_{tag} when zt_chain=$&edge_{tag} cross=last",
        f'echo "trim_ac {code} {iavg:g} $&mid_{tag} $&peak_{tag} $&high_{tag}"',
        "noise v(outp,outn) ipd dec 40 1meg 1g",
        f"let onoise_{tag} = onoise_total",
        f'echo "trim_noise {code} {iavg:g} $&onoise_{tag}"',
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


def read_log(text, cpd_pf):
    """The committed code and one point for each code and photocurrent, from the search deck's log.
    cpd_pf is the photodiode capacitance that the deck was asked for."""
    faults = [line.strip() for line in text.splitlines() if LOG_FAULT.search(line)]
    if faults:
        raise TrimError(f"ngspice: {faults[0][:160]}")
    wanted = {(code, iavg) for iavg in PHOTOCURRENTS for code in CODES}
    committed = None
    lines = {"dc": {}, "ac": {}, "noise": {}}
    for line in text.splitlines():
        line = line.strip()
        if match := COMMITTED_LINE.match(line):
            if committed is not None:
                raise TrimError("the log gives the committed code twice")
            committed = int(number(match[1], "the committed code"))
            continue
        for kind, pattern in (("dc", DC_LINE), ("ac", AC_LINE), ("noise", NOISE_LINE)):
            if match := pattern.match(line):
                key = (int(match[1]), float(match[2]))
                if key not in wanted or key in lines[kind]:
                    raise TrimError(f"unexpected or repeated line '{line[:80]}'")
                lines[kind][key] = tuple(number(word, f"{kind} figure at {key}") for word in match.groups()[2:])
                break
        else:
            if line.startswith("trim_"):
                raise TrimError(f"garbled line '{line[:80]}'")
    if committed not in CODES:
        raise TrimError("the log gives no committed code")

    points = []
    for iavg in PHOTOCURRENTS:
        for code in CODES:
            key = (code, iavg)
            where = f"code {code_text(code)} at {iavg * 1e6:g} uA"
            if any(key not in found for found in lines.values()):
                raise TrimError(f"no figures for {where}")
            pd_mv, pins, cpd, cdum = lines["dc"][key]
            if pins != code:
                raise TrimError(f"the trim pins carry {pins:g} where code {code} was set")
            if abs(pd_mv) > PD_RESISTOR_LIMIT_MV:
                raise TrimError(f"no DC operating point for {where}, the photodiode resistor carries {pd_mv:g} mV")
            if not (same_cpd(cpd, cpd_pf) and same_cpd(cdum, cpd_pf)):
                raise TrimError(f"the photodiodes hold {cpd:g} pF and {cdum:g} pF at {where}, not {cpd_pf:g} pF")
            middle, peak, high = lines["ac"][key]
            (onoise,) = lines["noise"][key]
            if onoise <= 0:
                raise TrimError(f"no output noise at {where}")

            # A response that only falls above midband has no peaking, as in the ac bench.
            irn_na = 1e9 * onoise / 10 ** (middle / 20)
            points.append(Point(code, iavg, cpd_pf, middle, high / 1e6, max(peak - middle, 0.0), irn_na, pd_mv))
    return committed, points


# TABLE

def write_table(path, points):
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(TABLE_FIELDS)
        for point in points:
            writer.writerow([point.code, code_text(point.code), f"{point.iavg:g}", f"{point.cpd_pf:g}",
                             f"{point.zt_dbohm:.4f}", f"{point.bw_mhz:.2f}", f"{point.peaking_db:.4f}",
                             f"{point.irn_na:.3f}", f"{point.pd_resistor_mv:.3g}"])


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
    if any(not same_cpd(point.cpd_pf, points[0].cpd_pf) for point in points):
        raise TrimError(f"{where} mixes photodiode capacitances")


def table_cpd_pf(points):
    check_points(points, "the table")
    return points[0].cpd_pf


# PICK

def summarize(points):
    """Each code's worst figures over the photocurrents, by code."""
    check_points(points, "the table")
    summaries = {}
    for code in CODES:
        mine = [point for point in points if point.code == code]
        summaries[code] = Summary(code, min(point.zt_dbohm for point in mine), min(point.bw_mhz for point in mine),
                                  max(point.peaking_db for point in mine), max(point.irn_na for point in mine))
    return summaries


def pick(summaries):
    """The code that meets the bounds with the least worst noise, else None. Equal noise goes to the
    wider bandwidth, then to the lower code."""
    meeting = [summaries[code] for code in CODES if summaries[code].meets]
    if not meeting:
        return None
    return min(meeting, key=lambda summary: (summary.irn_na, -summary.bw_mhz, summary.code))


def pick_over_corners(tables):
    """The code that meets the bounds at every corner given, with the least noise of its worst corner,
    and each code's worst case. tables maps a corner to its summaries."""
    if not tables:
        raise TrimError("no corner to pick from")
    combined = {}
    for code in CODES:
        each = [summaries[code] for summaries in tables.values()]
        combined[code] = Summary(code, min(item.zt_dbohm for item in each), min(item.bw_mhz for item in each),
                                 max(item.peaking_db for item in each), max(item.irn_na for item in each))
    return pick(combined), combined


def widest(combined):
    """The code with the widest worst bandwidth among those that meet the peaking and transimpedance
    bounds, else None."""
    keeping = [item for item in combined.values()
               if item.peaking_db < PEAKING_LIMIT_DB and item.zt_dbohm >= TRANSIMPEDANCE_FLOOR_DBOHM]
    return max(keeping, key=lambda item: (item.bw_mhz, -item.code), default=None)


def select(tables, skews):
    """For each process_skew, its corners, the picked code's worst case (or None) and every code's."""
    chosen = {}
    for skew, process in PROCESSES.items():
        corners = [corner for corner in skews if skews[corner] == skew]
        if not corners:
            raise TrimError(f"no locked corner is of the {process} process")
        best, combined = pick_over_corners({corner: tables[corner] for corner in corners})
        chosen[skew] = (corners, best, combined)
    return chosen


# CODE TABLE

CODE_HEADER = ["Process", "Corners", "Code", "Re (Ohm)", "Ce (pF)", "Worst noise (nA)", "Least bw (MHz)",
               "Most peaking (dB)", "Least Zt (dBOhm)"]


def code_row(process, corners, item, note=""):
    cells = [process, ", ".join(corners)]
    if item is None:
        return cells + ["none"] + ["-"] * 6
    return cells + [code_text(item.code) + note, f"{code_re_ohm(item.code)}", f"{code_ce_pf(item.code):.2f}",
                    f"{item.irn_na:.1f}", f"{item.bw_mhz:.0f}", f"{item.peaking_db:.2f}", f"{item.zt_dbohm:.2f}"]


def code_table(chosen, cpd_pf, previous=None):
    """The rule, the code table and a line for each process that no code serves."""
    rows, notes = [], []
    for skew, (corners, best, combined) in chosen.items():
        process = PROCESSES[skew]
        rows.append(code_row(process, corners, best))
        if previous is not None and (best is None or previous[skew] != best.code):
            held = combined[previous[skew]]
            note = " (committed before)" if held.meets else " (committed before, out of bounds)"
            rows.append(code_row(process, corners, held, note))
        if best is None:
            near = widest(combined)
            notes.append(f"No code meets the bounds at every {process} corner. "
                         + (f"The widest that keeps peaking and transimpedance is {code_text(near.code)} "
                            f"with {near.bw_mhz:.0f} MHz." if near else
                            "None keeps both peaking and transimpedance."))
    lines = textwrap.wrap(RULE, 100) + [f"Photodiode and dummy photodiode of {cpd_pf:g} pF. Codes are re1 re0 ce1 ce0.",
                                        "", rst_table(CODE_HEADER, rows)]
    return "\n".join(lines + ([""] + notes if notes else [])) + "\n"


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
        f"* Slow {code_text(codes[-1])}, typical {code_text(codes[0])}, fast {code_text(codes[1])} (re1 re0 ce1 ce0).",
    ]
    lines += ["* " + line for line in textwrap.wrap(RULE, 96)]
    lines += ["* The code follows the process only, so it is held across supply and temperature."]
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
    asked = search_cpd_pf()
    cpd_pf = chain_cpd_pf() if asked is None else asked
    deck = folder / "trim.sp"
    deck.write_text(search_deck(header, netlist, asked))
    log = folder / "trim.log"
    with log.open("w") as handle:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise TrimError(f"ngspice exited with {done.returncode}, see {log}")
    committed, points = read_log(text, cpd_pf)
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
        figures = {"code": best.code, "irn_na": best.irn_na, "bw_mhz": best.bw_mhz, "zt_dbohm": best.zt_dbohm,
                   "peaking_db": best.peaking_db}
    figures |= {"committed_code": committed, "committed_meets": int(held.meets), "committed_irn_na": held.irn_na,
                "committed_bw_mhz": held.bw_mhz, "cpd_pf": cpd_pf}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if best is None:
        raise TrimError(f"no code has {BANDWIDTH_FLOOR_MHZ:g} MHz, peaking under {PEAKING_LIMIT_DB:g} dB "
                        f"and {TRANSIMPEDANCE_FLOOR_DBOHM:g} dBOhm at this corner")


def need(name):
    value = os.environ.get(name)
    if not value:
        raise TrimError(f"{name} is not set")
    return value


def read_runs(runs, skews):
    return {corner: read_table(table_path(runs, corner)) for corner in skews}


def write(runs=RUNS, limits=LIMITS, target=TRIM_FILE, chain=CHAIN):
    skews = locked_corners(limits)
    points = read_runs(runs, skews)
    nominal = chain_cpd_pf(chain)
    for corner, mine in points.items():
        if not same_cpd(table_cpd_pf(mine), nominal):
            raise TrimError(f"{corner} was searched with a {table_cpd_pf(mine):g} pF photodiode, "
                            f"{TRIM_FILE} is written from the chain's {nominal:g} pF only")
    previous = read_trim(target)
    chosen = select({corner: summarize(mine) for corner, mine in points.items()}, skews)
    print(code_table(chosen, nominal, previous), end="")
    missing = [PROCESSES[skew] for skew, (_, best, _) in chosen.items() if best is None]
    if missing:
        raise TrimError(f"no code for the {', '.join(missing)} process, {target} is left as it was")
    codes = {skew: best.code for skew, (_, best, _) in chosen.items()}
    Path(target).write_text(trim_text(codes, list(skews)))
    if read_trim(target) != codes:
        raise TrimError(f"{target} does not read back as written")
    return codes, previous


def tabulate(runs, limits=LIMITS):
    """The code table of a search at any photodiode capacitance, printed and kept in the runs folder.
    Returns each process_skew's code, None where no code meets the bounds."""
    skews = locked_corners(limits)
    points = read_runs(runs, skews)
    capacitances = {round(table_cpd_pf(mine), 6) for mine in points.values()}
    if len(capacitances) != 1:
        raise TrimError(f"the runs in {runs} do not share one photodiode capacitance")
    chosen = select({corner: summarize(mine) for corner, mine in points.items()}, skews)
    text = code_table(chosen, capacitances.pop())
    print(text, end="")
    (Path(runs) / CODES_NAME).write_text(text)
    return {skew: None if best is None else best.code for skew, (_, best, _) in chosen.items()}


def table_path(runs, corner):
    return Path(runs) / corner / "spec" / "trim" / corner / TABLE_NAME


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim search of the Re and Ce codes.")
    parser.add_argument("job", choices=["search", "write", "table"])
    parser.add_argument("--runs", default=str(RUNS), help="folder of the per-corner signoff sim runs")
    args = parser.parse_args(argv)
    try:
        if args.job == "search":
            search()
        elif args.job == "table":
            if None in tabulate(Path(args.runs)).values():
                return 1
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
