#!/usr/bin/env python3
import argparse
import csv
from pathlib import Path

import numpy as np


def load(kind, folder="build/gmid"):
    path = Path(folder) / f"{kind}_01v8.csv"
    if not path.exists():
        raise SystemExit(f"{path} is missing, run make gmid")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    return {key: np.array([float(row[key]) for row in rows]) for key in rows[0]}


def point(table, length, gm_id):
    lengths = np.unique(table["l_um"])
    if length not in lengths:
        raise SystemExit(f"length {length} is not in the table: {lengths}")
    # Below about 1 nA/um the sweep reads junction leakage, not the channel.
    mask = (table["l_um"] == length) & (table["id_per_w"] > 1e-9)
    vgs = table["vgs"][mask]
    order = np.argsort(vgs)
    ratio = table["gm_id"][mask][order]

    # gm/ID is flat or even rises a little in weak inversion, so only the branch from
    # its peak upward in VGS is single-valued.
    start = int(np.argmax(ratio))
    branch = order[start:]
    ratio = ratio[start:]
    if gm_id > ratio[0] or gm_id < ratio[-1]:
        raise SystemExit(f"gm/ID {gm_id} is outside {ratio[-1]:.3g} to {ratio[0]:.3g} at L {length}")
    result = {}
    for key in ("vgs", "id_per_w", "gm_gds", "ft_ghz", "vdsat", "cgg_per_w_ff"):
        values = table[key][mask][branch]
        result[key] = float(np.interp(gm_id, ratio[::-1], values[::-1]))
    return result


def main():
    parser = argparse.ArgumentParser(description="Size a device from the gm/ID tables.")
    parser.add_argument("kind", choices=["nfet", "pfet"])
    parser.add_argument("length", type=float, help="um")
    parser.add_argument("gm_id", type=float, help="1/V")
    parser.add_argument("--current", type=float, default=None, help="drain current in A")
    parser.add_argument("--folder", default="build/gmid")
    args = parser.parse_args()
    result = point(load(args.kind, args.folder), args.length, args.gm_id)
    for key, value in result.items():
        print(f"{key:>14} {value:.4g}")
    if args.current:
        width = args.current / result["id_per_w"]
        print(f"{'width_um':>14} {width:.4g}")
        print(f"{'gm_ms':>14} {args.gm_id * args.current * 1e3:.4g}")
        print(f"{'cgg_ff':>14} {result['cgg_per_w_ff'] * width:.4g}")


if __name__ == "__main__":
    main()
