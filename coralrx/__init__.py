import argparse
import os
from pathlib import Path


class MeasurementError(Exception):
    pass


def record_path(path, name):
    """The record named on the command line, else NAME in the run folder, else None."""
    if path is not None:
        return Path(path)
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) / name if folder else None


def command(argv, description, name, measure):
    """Print the figures that measure takes from the record, or one Error line and status 1."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("path", nargs="?", default=None)
    args = parser.parse_args(argv)
    path = record_path(args.path, name)
    try:
        if path is None:
            raise MeasurementError("no record named and SIGNOFF_DIR is not set")
        figures = measure(path)
    except MeasurementError as error:
        print(f"Error: {error}")
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0
