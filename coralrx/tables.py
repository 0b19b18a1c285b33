import argparse
import sys
from pathlib import Path

from coralrx.crossings import CrossingError, provenance, read_values, rst_table


def number(value):
    return f"{value:.4g}"


def corner_of(where):
    return where.split()[0].rstrip(",")


def per_corner(lines, rows, corners):
    """Each row's range of values at each corner, over its photocurrents and other cases."""
    table = []
    for row in rows:
        cells = [row]
        for corner in corners:
            values = [line["value"] for line in lines
                      if line["row"] == row and corner_of(line["where"]) == corner]
            if not values:
                raise CrossingError(f"row {row} has no value at {corner}")
            low, high = min(values), max(values)
            cells.append(number(low) if low == high else f"{number(low)} to {number(high)}")
        table.append(cells)
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="Per-corner RST table of a signoff run's values.")
    parser.add_argument("run", help="the run's folder, which holds spec/values.csv")
    parser.add_argument("--rows", required=True, help="row names, comma separated")
    parser.add_argument("--corners", required=True, help="corner names, comma separated")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    try:
        lines = read_values(Path(args.run) / "spec" / "values.csv")
        table = per_corner(lines, args.rows.split(","), corners)
    except CrossingError as error:
        print(f"Error: {error}")
        return 1
    print(f"From {args.run}/spec/values.csv, commit {provenance()}.\n")
    print(rst_table(["Row"] + corners, table))
    return 0


if __name__ == "__main__":
    sys.exit(main())
