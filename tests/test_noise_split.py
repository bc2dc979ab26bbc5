import math

import pytest

from diam import noise_split
from diam.measure import MeasureError


def write_raw(path, columns):
    names = list(columns)
    points = len(columns["frequency"])
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{columns[names[0]][point]:.12e}")
        lines += [f"\t{columns[name][point]:.12e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def flat_case(tmp_path, gain=4.0):
    # two sides of one device, 3 and 4 nV/rtHz at the input, and a resistor at 12 nV/rtHz,
    # flat from 20 Hz to 20 kHz; a sub-part column must not count twice
    frequency = [20.0, 10010.0, 20000.0]
    densities = {"onoise.m.xcore.xgm.xm1_p0.msky130_fd_pr__pfet_01v8_lvt": 3e-9,
                 "onoise.m.xcore.xgm.xm1_n0.msky130_fd_pr__pfet_01v8_lvt": 4e-9,
                 "onoise.m.xcore.xgm.xm1_n0.msky130_fd_pr__pfet_01v8_lvt.id": 4e-9,
                 "onoise_r.xcore.xgm.xr_p0.rbody": 12e-9}
    total = math.sqrt(sum(value ** 2 for name, value in densities.items() if not name.endswith(".id")))
    columns = {"frequency": frequency,
               "inoise_spectrum": [total / 2] * 3,
               "onoise_spectrum": [gain * total / 2] * 3}
    for name, value in densities.items():
        columns[name] = [gain * value / 2] * 3
    path = tmp_path / "noise.raw"
    write_raw(path, columns)
    return path


def test_groups_of_known_densities(tmp_path):
    total, groups = noise_split.split(flat_case(tmp_path))
    band = 20000.0 - 20.0
    assert total == pytest.approx(13e-9 * math.sqrt(band), rel=1e-9)
    assert groups["xgm.xm1"] == pytest.approx((3e-9 ** 2 + 4e-9 ** 2) * band, rel=1e-9)
    assert groups["xgm.xr"] == pytest.approx(12e-9 ** 2 * band, rel=1e-9)


def test_referral_divides_by_the_gain(tmp_path):
    _, at_four = noise_split.split(flat_case(tmp_path, gain=4.0))
    _, at_eight = noise_split.split(flat_case(tmp_path, gain=8.0))
    assert at_eight["xgm.xm1"] == pytest.approx(at_four["xgm.xm1"], rel=1e-9)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such raw file"):
        noise_split.split(tmp_path / "absent.raw")


def test_truncated_raw_fails(tmp_path):
    path = flat_case(tmp_path)
    path.write_text("\n".join(path.read_text().splitlines()[:-3]) + "\n")
    with pytest.raises(MeasureError, match="values, expected"):
        noise_split.split(path)
