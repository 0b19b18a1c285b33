import argparse
import csv
from pathlib import Path

import numpy as np

from coralrx import MeasurementError
from coralrx.crossings import read_log_figures, sample_runs
from coralrx.eye import UI, last_period_starts, measure, read_record

CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold")
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ff_cold": "tab:blue", "ss_cold": "tab:purple"}


class PlotError(MeasurementError):
    pass


# RECORDS

def read_columns(path, names):
    """Columns of a wrdata file with a header, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise PlotError(f"{path} holds fewer than two rows")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise PlotError(f"{path} has no column {', '.join(missing)}")
    try:
        data = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError:
        raise PlotError(f"{path} holds a line that is not numeric") from None
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise PlotError(f"{path} has ragged or non-finite rows")
    return {name: data[:, header.index(name)] for name in names}


def run_folder(out, bench, corner, iavg="0.0"):
    folder = Path(out) / "spec" / bench / f"{corner}_iavg_{iavg}"
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing")
    return folder


def eye_figures(out, corners, row="eye"):
    """A row's figure at each corner's eye run, from sign-off's values.csv."""
    path = Path(out) / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    found = {}
    with path.open() as handle:
        for entry in csv.DictReader(handle):
            if entry["row"] != row:
                continue
            corner = entry["where"].split()[0]
            try:
                found[corner] = float(entry["value"])
            except ValueError:
                raise PlotError(f"{path}: {row} at {corner} reads '{entry['value']}'") from None
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise PlotError(f"{path} has no {row} at {', '.join(missing)}")
    return {corner: found[corner] for corner in corners}


def worst_corner(figures, largest=False):
    """The corner of the smallest figure (an eye opening), or of the largest (a jitter); the
    first listed wins a tie."""
    if not figures:
        raise PlotError("no eye figures")
    if largest:
        return max(figures, key=lambda corner: figures[corner])
    return min(figures, key=lambda corner: figures[corner])


# FIGURES

def plot_transimpedance(axes, out, corners, record="zt.txt", column="zt_chain"):
    for corner in corners:
        columns = read_columns(run_folder(out, "ac", corner) / record, ["frequency", column])
        axes.semilogx(columns["frequency"], columns[column], color=COLOURS[corner], label=corner)
    axes.set_xlim(1e3, 1e10)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Transimpedance (dBOhm)")
    axes.axhline(62, color="grey", linestyle=":", linewidth=1)
    axes.legend(loc="lower center")
    axes.grid(True, which="both", linewidth=0.3)


def plot_noise(axes, out, corners):
    for corner in corners:
        columns = read_columns(run_folder(out, "noise", corner) / "noise_density.txt",
                               ["frequency", "inoise_spectrum"])
        axes.loglog(columns["frequency"], 1e12 * columns["inoise_spectrum"], color=COLOURS[corner], label=corner)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input-referred noise (pA/rtHz)")
    axes.legend(loc="upper left")
    axes.grid(True, which="both", linewidth=0.3)


def plot_eye(axes, out, corner, periods=3):
    time, volts = read_record(run_folder(out, "eye", corner, "1e-05_ipp_2e-05") / "eye.txt")
    figures = measure(time, volts, periods=periods)
    delay = figures["delay_ps"] * 1e-12

    # Two UI around each decision instant of the last pattern period
    window = np.linspace(-UI, UI, 201)
    for start in last_period_starts(periods):
        centre = start + delay
        axes.plot(1e12 * window, 1e3 * np.interp(centre + window, time, volts), color="tab:blue",
                  linewidth=0.4, alpha=0.5)
    axes.axvline(0, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("Time from the decision instant (ps)")
    axes.set_ylabel("Differential output (mV)")
    axes.set_title(f"{corner}, eye {figures['eye_pct']:.1f} %, {figures['bit_errors']} bit errors")


def offsets(folder, corner="tt"):
    """Every sample's offset at each photocurrent."""
    runs = sample_runs(folder, corner)
    return {iavg: [read_log_figures(path, ["offset_mv"])["offset_mv"] for _, path in sorted(logs.items())]
            for iavg, logs in sorted(runs.items())}


def plot_offset(axes, folder):
    # The two photocurrents share their mismatch draws, so the second is dashed
    for (iavg, values), style in zip(offsets(folder).items(), ("solid", "dashed", "dotted")):
        axes.hist(values, bins=30, histtype="step", linestyle=style, label=f"{1e6 * iavg:g} uA, {len(values)} samples")
    for limit in (-8, 8):
        axes.axvline(limit, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("Output offset (mV)")
    axes.set_ylabel("Samples")
    axes.legend(loc="upper left")


# OUTPUT

def save(draw, path, *args):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    draw(axes, *args)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
    print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from sign-off runs.")
    parser.add_argument("--small-signal", required=True, help="signoff sim output of ac and noise at every corner")
    parser.add_argument("--eye", required=True, help="signoff sim output of eye at every corner")
    parser.add_argument("--offset", required=True, help="offset sample runs of the 300-sample run")
    parser.add_argument("--receiver-ac", help="signoff sim output of the receiver's ac at every corner")
    parser.add_argument("--receiver-eye", help="signoff sim output of the receiver's eye at every corner")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        worst = worst_corner(eye_figures(args.eye, CORNERS))
        save(plot_transimpedance, out / "transimpedance.png", args.small_signal, CORNERS)
        save(plot_noise, out / "noise_density.png", args.small_signal, CORNERS)
        save(plot_eye, out / "eye_worst.png", args.eye, worst)
        save(plot_offset, out / "offset_histogram.png", args.offset)
        if args.receiver_ac:
            save(plot_transimpedance, out / "rx_transimpedance.png", args.receiver_ac, CORNERS, "zt_rx.txt", "zt_rx")
        if args.receiver_eye:
            jitter = worst_corner(eye_figures(args.receiver_eye, CORNERS, row="jitter"), largest=True)
            save(plot_eye, out / "rx_eye_worst.png", args.receiver_eye, jitter, 2)
    except MeasurementError as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
