import math
import re
import sys
from pathlib import Path

from coralrx import MeasurementError, command

GROUPS = [
    ("photodiode", r"^rpd$"),
    ("dummy", r"^rdum$"),
    ("feedback", r"^xdut\.xopen\.xcore\.xtia\.xrf[np]\."),
    ("tia_pair", r"^xdut\.xopen\.xcore\.xtia\.xmi[np]\."),
    ("tia_other", r"^xdut\.xopen\.xcore\.xtia\."),
    ("eq", r"^xdut\.xopen\.xcore\.xeq\."),
    ("core", r"^xdut\.xopen\.xcore\."),
    ("buffer", r"^xdut\.xopen\.xbuf\."),
    ("integrator", r"^xdut\.xopen\.xint\."),
    ("sink", r"^xdut\.xopen\.xsnk\."),
    ("bias", r"^xdut\.xopen\.xbias\."),
    ("pd_bias", r"^xdut\.xopen\.xpdb\."),
    ("bench_other", r""),
]
# A device's total, never one of its parts (a plain resistor's _thermal or _1overf,
# a MOSFET's .id, .1overf and so on). Wires of an extraction with resistance are plain
# resistors named rw and a number, and their gate poly makes noise of its own.
DEVICE = re.compile(r"^v\(onoise_total(?:\.m\.(?P<mos>.+\.m\S+_01v8)|_r\.(?P<res>.+\.r(?:body|head|w\d+))"
                    r"|_(?P<bench>[^.]+?))\)$")
PART = re.compile(r"_(?:thermal|1overf)\)$")
CLOSURE = 0.01


class NoiseError(MeasurementError):
    pass


def read_raw(path):
    """Names and values of a one-point ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} is missing")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise NoiseError(f"{path} is not an ASCII raw file") from None
    names = []
    for line in lines[start:start + count]:
        words = line.split()
        if len(words) < 2:
            raise NoiseError(f"{path}: garbled variable line '{line}'")
        names.append(words[1])
    words = " ".join(lines[values_at:]).split()
    if len(words) != count + 1:
        raise NoiseError(f"{path} holds {len(words) - 1} values for {count} variables")
    try:
        values = [float(word) for word in words[1:]]
    except ValueError as error:
        raise NoiseError(f"{path}: {error}") from None
    if not all(math.isfinite(value) for value in values):
        raise NoiseError(f"{path} holds a value that is not finite")
    return dict(zip(names, values))


def split(record):
    """Input-referred rms noise of each group that holds a device, in amperes, and the total."""
    if "v(onoise_total)" not in record or "zt_mid" not in record:
        raise NoiseError("the record has no onoise_total or no zt_mid")
    transimpedance = record["zt_mid"]
    if transimpedance <= 0:
        raise NoiseError("midband transimpedance is not positive")
    power = {}
    devices = 0.0
    for name, value in record.items():
        match = DEVICE.match(name)
        if not match or PART.search(name):
            continue
        device = match.group("mos") or match.group("res") or match.group("bench")
        devices += value ** 2
        for group, pattern in GROUPS:
            if re.search(pattern, device):
                power[group] = power.get(group, 0.0) + value ** 2
                break
    total = record["v(onoise_total)"]
    if total <= 0 or abs(math.sqrt(devices) / total - 1) > CLOSURE:
        raise NoiseError(f"device noise adds up to {math.sqrt(devices):.4g} V, "
                         f"not the total {total:.4g} V")
    result = {group: math.sqrt(value) / transimpedance for group, value in power.items()}
    result["total"] = total / transimpedance
    return result


def figures(path):
    result = split(read_raw(path))
    return {f"irn_{group}_na": result[group] * 1e9 for group, _ in GROUPS if group in result}


def main(argv=None):
    return command(argv, "Input-referred noise of each block.", "noise_contributions.raw", figures)


if __name__ == "__main__":
    sys.exit(main())
