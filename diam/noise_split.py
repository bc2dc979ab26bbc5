"""Input-referred noise of a .noise run by device group, from ngspice's density plot.

The per-device entries of ngspice's integrated plot are not on the scale of inoise_total, so
each device's output density is referred to the input by the gain at each frequency and
integrated here.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

from diam.measure import MeasureError

# Vsig drives half the differential input, as in the noise bench
INPUT_SCALE = 2.0

SUBPARTS = re.compile(r"\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)$")


def read_raw(path):
    """Names and columns of an ngspice ASCII raw file with real values."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables")).split()[-1])
        points = int(next(line for line in lines if line.startswith("No. Points")).split()[-1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise MeasureError(f"{path}: not an ngspice ASCII raw file") from None
    names = [lines[start + k].split()[1] for k in range(count)]
    tokens = " ".join(lines[values_at:]).split()
    if len(tokens) != points * (count + 1):
        raise MeasureError(f"{path}: {len(tokens)} values, expected {points * (count + 1)}")
    data = np.array([float(token) for token in tokens]).reshape(points, count + 1)[:, 1:]
    return names, data


def device_name(name):
    """The device that a density column belongs to, or None for totals and sub-parts."""
    if SUBPARTS.search(name) or re.search(r"_(1overf|thermal)$", name):
        return None
    match = re.match(r"onoise\.m\.(.*?)\.msky130\w*$", name)
    if match:
        return match.group(1)
    match = re.match(r"onoise_r\.(.*)\.(rbody|rhead)$", name)
    if match:
        return match.group(1)
    return None


def group_name(device):
    """Both sides and every copy of a device in one group: xm1_p0 and xm1_n3 are xm1."""
    parts = [re.sub(r"(_[pn])?\d*$", "", part) for part in device.split(".")]
    return ".".join(part for part in parts if part and part != "xcore")


def split(path):
    names, data = read_raw(path)
    column = {name: data[:, index] for index, name in enumerate(names)}
    if not {"frequency", "inoise_spectrum", "onoise_spectrum"} <= column.keys():
        raise MeasureError(f"{path}: no noise densities")
    frequency = column["frequency"]
    gain = column["onoise_spectrum"] / column["inoise_spectrum"]
    total = INPUT_SCALE * np.sqrt(np.trapezoid(column["inoise_spectrum"] ** 2, frequency))
    groups = defaultdict(float)
    for name in names:
        device = device_name(name)
        if device:
            groups[group_name(device)] += INPUT_SCALE ** 2 * np.trapezoid(
                (column[name] / gain) ** 2, frequency)
    if not groups:
        raise MeasureError(f"{path}: no device densities (option noiseanalysis missing?)")
    return total, dict(groups)


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 -m diam.noise_split RAW [ROWS]", file=sys.stderr)
        return 2
    try:
        total, groups = split(argv[1])
    except MeasureError as error:
        print(f"noise_split: {error}", file=sys.stderr)
        return 1
    rows = int(argv[2]) if len(argv) == 3 else 20
    print(f"total {1e6 * total:.3f} uVrms, devices {1e6 * sum(groups.values()) ** 0.5:.3f} uVrms")
    for name, power in sorted(groups.items(), key=lambda item: -item[1])[:rows]:
        print(f"{1e6 * power ** 0.5:7.3f} uVrms {100 * power / total ** 2:5.1f} %  {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
