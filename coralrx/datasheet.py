import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from coralrx import MeasurementError
from coralrx.crossings import provenance, read_log_figures, rst_table

CONFIG = Path("benches/datasheet/datasheet.toml")
OUT = Path("build/transients")
CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold"]
FIGURES = {
    "startup": [
        ("supply_90_us", "us", "Supply at 90 % of its settled value, from the start of the ramp"),
        ("startup_us", "us", "Every node below inside its band for good, after the supply reaches 90 %"),
        ("iin_settle_us", "us", "iin within 20 mV of its operating point for good"),
        ("inn_settle_us", "us", "inn within 20 mV of its operating point for good"),
        ("tail_settle_us", "us", "TIA tail within 20 mV of its operating point for good"),
        ("vc_settle_us", "us", "vc within 20 mV of its operating point for good"),
        ("offset_settle_us", "us", "Output offset within 8 mV of its operating point for good"),
        ("op_vc_v", "V", "vc at the DC operating point"),
        ("op_tail_v", "V", "TIA tail at the DC operating point"),
    ],
    "overload": [
        ("vc_overload_min_v", "V", "Lowest vc during the 300 uA overload"),
        ("vc_overload_max_v", "V", "Highest vc during the 300 uA overload"),
        ("overload_offset_mv", "mV", "Output offset at the end of the overload"),
        ("recovery_us", "us", "Output offset inside 8 mV for good, after the step back to 10 uA"),
        ("start_vc_v", "V", "vc at 10 uA before the overload"),
        ("end_vc_error_mv", "mV", "vc at the end of the run less that before the overload"),
    ],
}
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b", re.I)


class DatasheetError(MeasurementError):
    pass


def run_log(out, corner, bench):
    return Path(out) / f"{corner}_{bench}" / "spec" / bench / corner / "run.log"


def read_run(path, bench):
    """The figures of one run, which must hold no error line."""
    path = Path(path)
    if path.is_file():
        errors = [line.strip() for line in path.read_text(errors="replace").splitlines() if ERROR_LINE.match(line)]
        if errors:
            raise DatasheetError(f"{path}: {errors[0][:160]}")
    try:
        return read_log_figures(path, [name for name, _, _ in FIGURES[bench]])
    except MeasurementError as error:
        raise DatasheetError(str(error)) from None


def table(out=OUT, corners=CORNERS):
    sections = []
    for bench, figures in FIGURES.items():
        values = {corner: read_run(run_log(out, corner, bench), bench) for corner in corners}
        lines = [[name, unit] + [f"{values[corner][name]:.4g}" for corner in corners] + [about]
                 for name, unit, about in figures]
        sections.append(f"{bench}\n{'~' * len(bench)}\n\n"
                        + rst_table(["Figure", "Unit"] + corners + ["Meaning"], lines))
    return "\n\n".join(sections) + "\n"


def simulate(out, corners=CORNERS):
    """Both benches of each corner side by side, so two simulations run at a time."""
    signoff = os.environ.get("SIGNOFF", "signoff")
    for corner in corners:
        running = []
        for bench in FIGURES:
            folder = Path(out) / f"{corner}_{bench}"
            command = [signoff, "sim", str(CONFIG), bench, "--corner", corner, "--out", str(folder)]
            print(" ".join(command), flush=True)

            # Old figures must not stand in for a run that stops before it empties its folder.
            shutil.rmtree(folder, ignore_errors=True)
            log = Path(f"{folder}.log").open("w")
            running.append((subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT), log))
        for process, log in running:
            process.wait()
            log.close()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Start-up and overload transients for the datasheet.")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--from-runs", action="store_true", help="rebuild the table from the runs in --out")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    record = out / "transients.commit"
    if not args.from_runs:
        record.write_text(provenance() + "\n")
        simulate(out)
    try:
        text = table(out)
    except DatasheetError as error:
        print(f"Error: {error}")
        return 1
    commit = record.read_text().strip() if record.is_file() else "unknown"
    made = (f"Made by ``make transients`` (``signoff sim {CONFIG} BENCH --corner NAME``) on commit "
            f"{commit}, with the extracted core and the other blocks as schematic.\n\n")
    (out / "table.rst").write_text(made + text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
