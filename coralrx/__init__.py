import os
from pathlib import Path


def record_path(path, name):
    """The record named on the command line, else NAME in the run folder, else None."""
    if path is not None:
        return Path(path)
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) / name if folder else None
