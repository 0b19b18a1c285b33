#!/usr/bin/env python3
import argparse
import csv
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

LENGTHS = [0.15, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0, 4.0]
WIDTH = 5.0
VDS = 0.6
VSB = 0.0
DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
QUANTITIES = ["id", "gm", "gds", "cgg", "vth", "vdsat"]


def deck(kind, lib):
    model = DEVICES[kind]
    sign = 1 if kind == "nfet" else -1
    lines = [f"gm/ID sweep of {model}", f".lib {lib} tt", ".temp 27"]
    lines.append(f"vg g 0 0")
    lines.append(f"vb b 0 {-sign * VSB}")
    saves = []
    for index, length in enumerate(LENGTHS):
        area = WIDTH * 0.29
        perimeter = 2 * (WIDTH + 0.29)
        lines.append(f"vd{index} d{index} 0 {sign * VDS}")
        lines.append(
            f"xm{index} d{index} g 0 b {model} w={WIDTH} l={length} nf=1 "
            f"ad={area:.4f} as={area:.4f} pd={perimeter:.3f} ps={perimeter:.3f}")
        for quantity in QUANTITIES:
            saves.append(f"@m.xm{index}.m{model}[{quantity}]")
    stop = sign * 1.8
    step = sign * 0.01
    lines += [".control", "set num_threads=1", "save " + " ".join(saves),
              f"dc vg 0 {stop} {step}", "set wr_singlescale", "set wr_vecnames",
              "wrdata sweep.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(kind, lib, folder):
    work = folder / kind
    work.mkdir(parents=True, exist_ok=True)
    (work / "sweep.sp").write_text(deck(kind, lib))
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work,
                            capture_output=True, text=True)
    if result.returncode != 0 or not (work / "sweep.txt").exists():
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise SystemExit(f"ngspice sweep of {kind} failed")
    data = np.loadtxt(work / "sweep.txt", skiprows=1)
    vgs = np.abs(data[:, 0])
    columns = data[:, 1:]
    rows = []
    for index, length in enumerate(LENGTHS):
        block = columns[:, index * len(QUANTITIES):(index + 1) * len(QUANTITIES)]
        values = dict(zip(QUANTITIES, np.abs(block.T)))
        for point in range(len(vgs)):
            current = values["id"][point]
            if current < 1e-12:
                continue
            gm = values["gm"][point]
            cgg = values["cgg"][point]
            rows.append({
                "l_um": length, "vgs": round(vgs[point], 4),
                "id_per_w": current / WIDTH, "gm_id": gm / current,
                "gm_gds": gm / max(values["gds"][point], 1e-15),
                "ft_ghz": gm / (2 * np.pi * cgg) / 1e9 if cgg > 0 else 0.0,
                "vth": values["vth"][point], "vdsat": values["vdsat"][point],
                "cgg_per_w_ff": cgg / WIDTH * 1e15,
            })
    with open(folder / f"{kind}_01v8.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def main():
    parser = argparse.ArgumentParser(description="Write gm/ID tables at tt and 27 C.")
    parser.add_argument("--out", default="build/gmid")
    args = parser.parse_args()
    lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") \
        / "libs.tech/combined/sky130.lib.spice"
    if not lib.exists():
        raise SystemExit(f"model library not found: {lib}")
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    for kind in DEVICES:
        run(kind, lib, folder)
        print(f"wrote {folder / (kind + '_01v8.csv')}")


if __name__ == "__main__":
    main()
