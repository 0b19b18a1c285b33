import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from coralrx import MeasurementError

CONFIG = Path("benches/crossings/crossings.toml")
EXTRACTED_CONFIG = Path("benches/crossings/chain.toml")
CHAIN_CONFIG = Path("signoff/coral_rx.toml")
OUT = Path("build/crossings")
CORNERS = ["ss_cold", "ff_hot_rclow", "ff_hot_rchigh", "ss_hot_rclow", "ss_cold_rclow", "ff_cold_rchigh"]
BENCHES = ["core_ac", "tia_dummy", "dcoc_int_dc", "dcoc_int_loop", "dcoc_sink_dc", "ac", "dcoc_loop",
           "offset"]
EXTRACTED_BENCHES = {"ac", "dcoc_loop", "offset"}
OFFSET_SAMPLES = 300
OFFSET_LIMIT_MV = 8.0
VC_MARGIN_V = 0.15
SAMPLE_FIGURES = ["offset_mv", "vc_margin_low_v", "vc_margin_high_v", "buf_sink_margin_v",
                  "sink_margin_v", "reserve_margin_v", "int_tail_margin_v"]
CORES = "2"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
WHERE = re.compile(r"^(?P<corner>[\w.-]+)(?P<params>(?: \w+=[^\s,]+)*)"
                   r"(?: sample (?P<sample>\d+)|, (?P<statistic>.+))?$")
FIGURE_LINE = re.compile(r"^(?P<name>\w+)\s*=\s*(?P<value>\S+)$")
SAMPLE_FOLDER = re.compile(r"^(?P<corner>.+)_iavg_(?P<iavg>[^_]+)_sample_(?P<sample>\d+)$")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class CrossingError(MeasurementError):
    pass


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    unit: str
    about: str
    low: float | None
    high: float | None
    samples: int = 0
    statistic: str | None = None
    stretch: bool = False
    iavg: tuple = (None,)


@dataclass
class Value:
    row: str
    corner: str
    params: dict
    sample: int | None
    statistic: str | None
    value: float
    unit: str


# LIMITS

def load_rows(config):
    """Every [[spec]] row of a configuration and of the files it includes, by name."""
    config = Path(config)
    if not config.is_file():
        raise CrossingError(f"{config} is missing")
    with config.open("rb") as handle:
        data = tomllib.load(handle)
    rows = {}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows.update(load_rows(include))
    for entry in data.get("spec", []):
        bench, _, figure = entry["figure"].partition(".")
        iavg = entry.get("at", {}).get("iavg", None)
        rows[entry["name"]] = Row(
            name=entry["name"], bench=bench, figure=figure, unit=entry.get("unit", ""),
            about=entry.get("about", ""), low=entry.get("min"), high=entry.get("max"),
            samples=entry.get("samples", 0), statistic=entry.get("statistic"),
            stretch=entry.get("stretch", False),
            iavg=tuple(iavg) if isinstance(iavg, list) else (iavg,))
    return rows


def margin(value, low, high):
    """Distance inside the limits, in the figure's unit, negative outside."""
    if low is None and high is None:
        raise CrossingError("a row needs a lower or an upper limit")
    distances = []
    if low is not None:
        distances.append(value - low)
    if high is not None:
        distances.append(high - value)
    return min(distances)


def worst(values, low, high):
    """The value with the least margin, the first of equals."""
    if not values:
        raise CrossingError("no value to pick from")
    return min(values, key=lambda value: margin(value.value, low, high))


def limit_text(row):
    if row.low is not None and row.high is not None:
        return f"{row.low:g} to {row.high:g}"
    return f"at least {row.low:g}" if row.low is not None else f"at most {row.high:g}"


# RUN VALUES

def parse_where(where):
    match = WHERE.match(where)
    if not match:
        raise CrossingError(f"garbled place '{where}'")
    params = {}
    for word in match.group("params").split():
        name, _, text = word.partition("=")
        try:
            params[name] = float(text)
        except ValueError:
            raise CrossingError(f"garbled parameter '{word}' in '{where}'") from None
    sample = match.group("sample")
    return match.group("corner"), params, int(sample) if sample else None, match.group("statistic")


def read_values(path):
    """Every value of a run's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise CrossingError(f"{path} has no header {','.join(VALUES_HEADER)}")
        values = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(VALUES_HEADER):
                raise CrossingError(f"{path} line {number} has {len(fields)} fields")
            try:
                value = float(fields[2])
            except ValueError:
                raise CrossingError(f"{path} line {number}: '{fields[2]}' is no number") from None
            if not math.isfinite(value):
                raise CrossingError(f"{path} line {number} holds a value that is not finite")
            corner, params, sample, statistic = parse_where(fields[1])
            values.append(Value(fields[0], corner, params, sample, statistic, value, fields[3]))
    return values


def judge(rows, values, corner, bench):
    """The worst value of each row of the bench at each photocurrent, with its margin."""
    results = []
    for row in rows.values():
        if row.bench != bench:
            continue
        for iavg in row.iavg:
            chosen = [value for value in values if value.row == row.name and value.corner == corner
                      and (iavg is None or math.isclose(value.params.get("iavg", math.nan), iavg,
                                                        rel_tol=1e-9, abs_tol=1e-15))]
            result = {"corner": corner, "bench": bench, "row": row.name, "figure": row.figure,
                      "iavg": "" if iavg is None else f"{iavg:g}", "value": "", "unit": row.unit,
                      "limit": limit_text(row) + (" (stretch)" if row.stretch else ""), "margin": "",
                      "where": "", "stretch": row.stretch}
            if row.samples and not row.statistic:
                expected = row.samples
                measured = len({value.sample for value in chosen})
            else:
                expected = 1
                measured = len(chosen)
            if measured < expected:
                result["status"] = f"not measured ({measured} of {expected})"
                results.append(result)
                continue
            pick = worst(chosen, row.low, row.high)
            distance = margin(pick.value, row.low, row.high)
            result.update(value=pick.value, margin=distance,
                          where=f"sample {pick.sample}" if pick.sample is not None else (pick.statistic or ""))
            result["status"] = "met" if distance >= 0 else "missed"
            results.append(result)
    return results


def failed(result):
    return result["status"] != "met" and not result["stretch"]


# TABLES

def write_csv(path, results):
    fields = ["corner", "bench", "row", "figure", "iavg", "value", "unit", "limit", "margin", "status",
              "where", "stretch"]
    with Path(path).open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        for result in results:
            writer.writerow({key: _text(result[key]) for key in fields})


def _text(value):
    return f"{value:.5g}" if isinstance(value, float) else value


def rst_table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for line in lines:
        out.append("  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip())
    out.append(rule)
    return "\n".join(out)


def wide_tables(results, corners, benches):
    """One table a bench: the worst value of each row at each corner, and the least margin."""
    sections = []
    for bench in benches:
        mine = [result for result in results if result["bench"] == bench]
        keys = list(dict.fromkeys((result["row"], result["iavg"]) for result in mine))
        if not keys:
            continue
        lines = []
        for row, iavg in keys:
            cells = {result["corner"]: result for result in mine
                     if result["row"] == row and result["iavg"] == iavg}
            first = next(iter(cells.values()))
            line = [first["figure"], iavg or "-", first["unit"], first["limit"]]
            for corner in corners:
                result = cells.get(corner)
                if result is None:
                    line.append("")
                elif result["value"] == "":
                    line.append("void")
                else:
                    mark = "" if result["status"] == "met" else " (miss)"
                    line.append(f"{result['value']:.4g}{mark}")
            measured = [result for result in cells.values() if result["margin"] != ""]
            if measured:
                least = min(measured, key=lambda result: result["margin"])
                line += [f"{least['margin']:+.3g}", least["corner"]]
            else:
                line += ["", ""]
            lines.append(line)
        header = ["Figure", "iavg", "Unit", "Limit"] + corners + ["Least margin", "At"]
        sections.append(f"{bench}\n{'~' * len(bench)}\n\n" + rst_table(header, lines))
    return "\n\n".join(sections) + "\n"


# SAMPLE STATISTICS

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


def statistics(values):
    """Mean, sample sigma, mean -/+ 3 sigma and |mean| + 3 sigma."""
    if len(values) < 2:
        raise CrossingError("a sigma needs at least two samples")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return {"samples": len(values), "mean": mean, "sigma": sigma, "low": mean - 3 * sigma,
            "high": mean + 3 * sigma, "extreme": abs(mean) + 3 * sigma,
            "least": min(values), "greatest": max(values)}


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


def offset_summary(folder, corner, samples, values):
    """Statistics of every sample figure at each photocurrent, checked against sign-off's own."""
    summary = {}
    for iavg, logs in sorted(sample_runs(folder, corner).items()):
        if sorted(logs) != list(range(1, samples + 1)):
            raise CrossingError(f"{len(logs)} of {samples} samples at iavg {iavg:g} left a run")
        figures = [read_log_figures(path, SAMPLE_FIGURES) for _, path in sorted(logs.items())]
        summary[iavg] = {name: statistics([figure[name] for figure in figures]) for name in SAMPLE_FIGURES}
        offset = summary[iavg]["offset_mv"]
        bounds = sorted(value.value for value in values if value.row == "offset" and value.corner == corner
                        and math.isclose(value.params.get("iavg", math.nan), iavg, abs_tol=1e-15))
        if len(bounds) != 2 or not all(math.isclose(bound, mine, abs_tol=1e-6)
                                       for bound, mine in zip(bounds, (offset["low"], offset["high"]))):
            raise CrossingError(f"the sample logs at iavg {iavg:g} disagree with the offset row's {bounds}")
    return summary


# RUNS

def provenance():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                             capture_output=True, text=True)
    text = commit.stdout.strip() or "unknown"
    return text + (" with uncommitted changes" if changed.stdout.strip() else "")


def simulate(config, bench, corner, out, extra=()):
    signoff = os.environ.get("SIGNOFF", "signoff")
    command = [signoff, "sim", str(config), bench, "--corner", corner, *extra, "-j", CORES, "--out", str(out)]
    print(" ".join(command), flush=True)

    # A configuration error stops sign-off before it empties the folder, and the old values
    # must not stand in for the new run.
    shutil.rmtree(out, ignore_errors=True)
    result = subprocess.run(command, capture_output=True, text=True)
    Path(f"{out}.log").write_text(result.stdout + result.stderr)


def config_of(bench):
    """The chain benches run on the extracted core, the block benches on its schematic."""
    return EXTRACTED_CONFIG if bench in EXTRACTED_BENCHES else CONFIG


def run_crossings(corners, benches, simulating=True):
    OUT.mkdir(parents=True, exist_ok=True)
    rows = load_rows(CONFIG)
    if simulating:
        (OUT / "crossings.commit").write_text(provenance() + "\n")
    results = []
    for corner in corners:
        for bench in benches:
            out = OUT / f"{corner}_{bench}"
            if simulating:
                simulate(config_of(bench), bench, corner, out)
            try:
                values = read_values(out / "spec" / "values.csv")
            except CrossingError as error:
                print(f"Error: {error}")
                values = []
            results += judge(rows, values, corner, bench)
    write_crossings(results, corners, benches)
    return results


def write_crossings(results, corners, benches):
    write_csv(OUT / "table.csv", results)
    commit = OUT / "crossings.commit"
    made = (f"Made by ``make crossings`` (``signoff sim CONFIG BENCH --corner NAME -j {CORES}``) "
            f"on commit {commit.read_text().strip() if commit.is_file() else 'unknown'}. The block "
            f"benches use {CONFIG}, with every block as schematic. The chain benches "
            f"({', '.join(sorted(EXTRACTED_BENCHES))}) use {EXTRACTED_CONFIG}, with the extracted "
            f"core and the other blocks as schematic.\n\n")
    (OUT / "table.rst").write_text(made + wide_tables(results, corners, benches))
    misses = [result for result in results if failed(result)]
    for result in misses:
        print(f"{result['status']}: {result['row']} at {result['corner']} iavg {result['iavg'] or '-'}"
              f" {_text(result['value'])} {result['unit']} ({result['limit']})")
    print(f"{len(results)} figures, {len(misses)} missed or not measured; table in {OUT / 'table.rst'}")


def run_offset(samples, simulating=True):
    OUT.mkdir(parents=True, exist_ok=True)
    out = OUT / f"offset_{samples}"
    record = OUT / f"offset_{samples}.commit"
    command = f"signoff sim {CHAIN_CONFIG} offset --corner tt --samples {samples} -j {CORES} --out {out}"
    if simulating:
        commit = provenance()
        simulate(CHAIN_CONFIG, "offset", "tt", out, ["--samples", str(samples)])
        record.write_text(commit + "\n")
    commit = record.read_text().strip() if record.is_file() else "unknown"
    values = read_values(out / "spec" / "values.csv")
    summary = offset_summary(out / "spec" / "offset", "tt", samples, values)

    # LONG FORM
    keys = ("mean", "sigma", "low", "high", "extreme", "least", "greatest")
    with (OUT / f"offset_{samples}.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["iavg", "figure", "samples", "mean", "sigma", "mean_minus_3sigma",
                         "mean_plus_3sigma", "abs_mean_plus_3sigma", "least", "greatest"])
        for iavg, figures in summary.items():
            for name, stat in figures.items():
                writer.writerow([f"{iavg:g}", name, stat["samples"]] + [f"{stat[key]:.5g}" for key in keys])

    # OFFSET AND MARGINS
    offsets = []
    for iavg, figures in summary.items():
        offset = figures["offset_mv"]
        offsets.append([f"{iavg:g}", str(offset["samples"]), f"{offset['mean']:+.3f}", f"{offset['sigma']:.3f}",
                        f"{offset['low']:+.3f}", f"{offset['high']:+.3f}", f"{offset['extreme']:.3f}",
                        f"{OFFSET_LIMIT_MV - offset['extreme']:+.3f}"])
    margins = []
    met = all(figures["offset_mv"]["extreme"] <= OFFSET_LIMIT_MV for figures in summary.values())
    for name in SAMPLE_FIGURES[1:]:
        floor = VC_MARGIN_V if name.startswith("vc_") else 0.0
        margins.append([name] + [f"{figures[name]['least']:.3f}" for figures in summary.values()]
                       + [f"at least {floor:g}"])
        met = met and all(figures[name]["least"] >= floor for figures in summary.values())
    columns = [f"Least at iavg {iavg:g} (V)" for iavg in summary]
    text = (f"Made by ``make offset-300`` (``{command}``) on commit {commit}, with the extracted core and the other blocks as schematic.\n\n"
            + rst_table(["iavg (A)", "Samples", "Mean (mV)", "Sigma (mV)", "Mean-3 sigma (mV)",
                         "Mean+3 sigma (mV)", "\\|mean\\|+3 sigma (mV)", "Margin to 8 mV"], offsets)
            + "\n\n" + rst_table(["Figure"] + columns + ["Limit"], margins) + "\n")
    (OUT / f"offset_{samples}.rst").write_text(text)
    print(text)
    return met


def main(argv=None):
    parser = argparse.ArgumentParser(description="Crossing corners and the long offset run.")
    parser.add_argument("job", choices=["crossings", "offset"])
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--samples", type=int, default=OFFSET_SAMPLES)
    parser.add_argument("--from-runs", action="store_true", help="rebuild the tables from the runs in build")
    args = parser.parse_args(argv)
    try:
        if args.job == "crossings":
            results = run_crossings(args.corners.split(","), args.benches.split(","), not args.from_runs)
            return 1 if any(failed(result) for result in results) else 0
        return 0 if run_offset(args.samples, not args.from_runs) else 1
    except CrossingError as error:
        print(f"Error: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
