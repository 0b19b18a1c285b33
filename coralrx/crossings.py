import argparse
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

from coralrx import MeasurementError

OFFSET_ROW = "offset"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(r"^(?P<name>\w+)\s*=\s*(?P<value>\S+)$")
SAMPLE_FOLDER = re.compile(r"^(?P<corner>.+)_iavg_(?P<iavg>[^_]+)_sample_(?P<sample>\d+)$")
THREE_SIGMA = re.compile(r"^(?P<place>[^,]+), 3sigma of (?P<samples>\d+) samples$")


class CrossingError(MeasurementError):
    pass


# RUN LOGS

def read_log_figures(path, names):
    """The figures that a run log prints as 'name = number', each exactly once."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match or match.group("name") not in names:
            continue
        name, text = match.group("name"), match.group("value")
        if not re.fullmatch(NUMBER, text):
            raise CrossingError(f"{path}: {name} reads '{text}'")
        if name in found:
            raise CrossingError(f"{path} prints {name} twice")
        found[name] = float(text)
    missing = [name for name in names if name not in found]
    if missing:
        raise CrossingError(f"{path} prints no {', '.join(missing)}")
    return found


def sample_runs(folder, corner):
    """Sample run logs of one bench, by photocurrent and sample number."""
    runs = {}
    for path in sorted(Path(folder).iterdir()) if Path(folder).is_dir() else []:
        match = SAMPLE_FOLDER.match(path.name)
        if match and match.group("corner") == corner:
            runs.setdefault(float(match.group("iavg")), {})[int(match.group("sample"))] = path / "run.log"
    if not runs:
        raise CrossingError(f"{folder} holds no sample runs at {corner}")
    return runs


# SIGN-OFF TABLES

def read_table(path):
    """Header and lines of the Markdown table that signoff writes to spec/table.md."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", lines[1]):
        raise CrossingError(f"{path} holds no Markdown table")
    cells = []
    for number, line in enumerate(lines, start=1):
        if not (line.startswith("|") and line.endswith("|")):
            raise CrossingError(f"{path} line {number} is not a table line")
        cells.append([cell.strip() for cell in line[1:-1].split("|")])
    header, body = cells[0], cells[2:]
    for number, line in enumerate(body, start=3):
        if len(line) != len(header):
            raise CrossingError(f"{path} line {number} has {len(line)} cells, the header {len(header)}")

        # An empty first cell would join the line to the one above in an RST simple table
        if not line[0]:
            raise CrossingError(f"{path} line {number} names no row")
    return header, body


def read_values(path):
    """Every line of a run's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != VALUES_HEADER:
            raise CrossingError(f"{path} has no header {','.join(VALUES_HEADER)}")
        lines = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(VALUES_HEADER):
                raise CrossingError(f"{path} line {number} has {len(fields)} fields")
            line = dict(zip(VALUES_HEADER, fields))
            try:
                line["value"] = float(line["value"])
            except ValueError:
                raise CrossingError(f"{path} line {number}: '{fields[2]}' is no number") from None
            if not math.isfinite(line["value"]):
                raise CrossingError(f"{path} line {number} holds a value that is not finite")
            lines.append(line)
    return lines


def offset_statistics(lines, row=OFFSET_ROW):
    """Mean and sigma at each place, from the mean -/+ 3 sigma pair that signoff gives a 3sigma row."""
    pairs = {}
    for line in lines:
        if line["row"] != row:
            continue
        match = THREE_SIGMA.match(line["where"])
        if not match:
            raise CrossingError(f"row {row} at '{line['where']}' is no 3sigma value")
        pairs.setdefault((match.group("place"), int(match.group("samples"))), []).append(line["value"])
    if not pairs:
        raise CrossingError(f"no value of row {row}")
    statistics = []
    for (place, samples), values in pairs.items():
        if len(values) != 2:
            raise CrossingError(f"row {row} has {len(values)} values at {place}, not a pair")
        low, high = sorted(values)
        statistics.append({"place": place, "samples": samples, "mean": (low + high) / 2,
                           "sigma": (high - low) / 6, "low": low, "high": high})
    return statistics


def rst_table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for line in lines:
        out.append("  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip())
    out.append(rule)
    return "\n".join(out)


def provenance():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                             capture_output=True, text=True)
    text = commit.stdout.strip() or "unknown"
    return text + (" with uncommitted changes" if changed.stdout.strip() else "")


# OUTPUT

def crossing_text(run, made):
    header, body = read_table(Path(run) / "spec" / "table.md")
    return f"{made}\n\n" + rst_table(header, body) + "\n"


def offset_text(run, made):
    statistics = offset_statistics(read_values(Path(run) / "spec" / "values.csv"))
    lines = [[item["place"], str(item["samples"]), f"{item['mean']:+.3f}", f"{item['sigma']:.3f}",
              f"{item['low']:+.3f}", f"{item['high']:+.3f}"] for item in statistics]
    header = ["Place", "Samples", "Mean (mV)", "Sigma (mV)", "Mean-3 sigma (mV)", "Mean+3 sigma (mV)"]
    return crossing_text(run, made) + "\n" + rst_table(header, lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="RST tables of a crossing or long offset run.")
    parser.add_argument("job", choices=["crossings", "offset"])
    parser.add_argument("run", help="the run's --out folder")
    parser.add_argument("--command", required=True, help="the signoff command that made the run")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    made = f"Made by ``{args.command}`` on commit {provenance()}."
    try:
        text = (crossing_text if args.job == "crossings" else offset_text)(args.run, made)
    except CrossingError as error:
        print(f"Error: {error}")
        return 1
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
