#!/usr/bin/env python3
"""Look up a device's point in the gm/ID tables: width for a current at a given gm/ID and length."""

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
    mask = table["l_um"] == length
    ratio = table["gm_id"][mask]
    order = np.argsort(ratio)
    result = {}
    for key in ("vgs", "id_per_w", "gm_gds", "ft_ghz", "vdsat", "cgg_per_w_ff"):
        result[key] = float(np.interp(gm_id, ratio[order], table[key][mask][order]))
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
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
