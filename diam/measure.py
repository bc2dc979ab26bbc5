"""Sine-fit gain and FFT distortion for Diam's transient benches and the production tester."""

import math
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_columns(path, count):
    """Read an ngspice wrdata file: pairs of (time, value) columns, `count` signals."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number row: {line[:60]!r}") from None
        if len(values) != 2 * count:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {2 * count}")
        rows.append(values)
    if len(rows) < 16:
        raise MeasureError(f"{path}: {len(rows)} rows, too short to measure")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, [data[:, 2 * k + 1] for k in range(count)]


def window(time, signals, start, stop):
    """The samples with start <= t < stop; fails unless the window lies inside the record."""
    step = float(np.max(np.diff(time)))
    if start < time[0] - 1e-12 or stop > time[-1] + step or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the record "
                           f"{time[0]:g} to {time[-1]:g} s")
    keep = (time >= start - 1e-12) & (time < stop - 1e-12)
    return time[keep], [signal[keep] for signal in signals]


def sine_fit(time, signal, frequency):
    """Least-squares fit of offset + a*cos + b*sin at a known frequency.

    Returns (amplitude, phase in radians, offset) with signal = offset + amplitude*sin(w t + phase).
    """
    if len(time) < 8:
        raise MeasureError("too few samples for a sine fit")
    omega = 2 * math.pi * frequency
    basis = np.column_stack([np.ones_like(time), np.sin(omega * time), np.cos(omega * time)])
    (offset, in_phase, quadrature), *_ = np.linalg.lstsq(basis, signal, rcond=None)
    amplitude = math.hypot(in_phase, quadrature)
    phase = math.atan2(quadrature, in_phase)
    return amplitude, phase, offset


def gain(time, vin, vout, frequency):
    """Complex gain of vout over vin at the tone, from two sine fits."""
    amplitude_in, phase_in, _ = sine_fit(time, vin, frequency)
    amplitude_out, phase_out, _ = sine_fit(time, vout, frequency)
    if amplitude_in <= 0:
        raise MeasureError("no input tone")
    return amplitude_out / amplitude_in * complex(math.cos(phase_out - phase_in),
                                                  math.sin(phase_out - phase_in))


def gain_db(time, vin, vout, frequency, max_phase_deg=30.0):
    """Gain in dB of a non-inverting path; an output that is inverted or far out of phase fails."""
    value = gain(time, vin, vout, frequency)
    phase = math.degrees(math.atan2(value.imag, value.real))
    if abs(phase) > max_phase_deg:
        raise MeasureError(f"output is {phase:.0f} degrees from the input, not in phase")
    return 20 * math.log10(abs(value))


def thd_db(time, signal, frequency, harmonics=9):
    """Total harmonic distortion, dB, over a whole number of tone periods.

    The record is cut to whole periods from its start and resampled uniformly, so each harmonic
    falls exactly on one FFT bin and no window is needed.
    """
    periods = math.floor((time[-1] - time[0]) * frequency + 1e-6)
    if periods < 1:
        raise MeasureError("record shorter than one period")
    points = 64 * periods * (harmonics + 1)
    uniform = time[0] + (periods / frequency) * np.arange(points) / points
    samples = np.interp(uniform, time, signal)
    spectrum = np.abs(np.fft.rfft(samples)) / points
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise MeasureError("no tone at the fundamental")
    harmonic_power = sum(spectrum[k * periods] ** 2 for k in range(2, harmonics + 1))
    if harmonic_power <= 0:
        return -300.0
    return 10 * math.log10(harmonic_power / fundamental ** 2)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to pick the worst of")
    return max(values, key=abs)


def settle_error_db(time, vin, vout, frequency, start, stop):
    """Largest |gain - final gain| of one-period fits that start at or after `start`.

    This is what the tester sees when it starts a one-period gain fit at that time. The final
    gain is the fit over the last period before `stop`; the fits step by a quarter period up to
    and including that last period.
    """
    period = 1.0 / frequency
    final_time, (final_in, final_out) = window(time, [vin, vout], stop - period, stop)
    final = gain_db(final_time, final_in, final_out, frequency)
    errors = []
    begin = start
    while begin + period <= stop + 1e-12:
        part_time, (part_in, part_out) = window(time, [vin, vout], begin, begin + period)
        errors.append(gain_db(part_time, part_in, part_out, frequency) - final)
        begin += period / 4
    if not errors:
        raise MeasureError("less than one period between the start and the stop")
    return max(abs(error) for error in errors)


# bench post scripts

NOMINAL_DB = [3.0, 6.0, 9.0, 12.0, 15.0]

# FVF source window: 0.1 V above M2's gate, and clear of the top source at full bias
X_MARGIN_LOW = 0.1
X_HEADROOM_HIGH = 0.35


def run_directory():
    import os
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(directory)


def read_times(path):
    """Key = value lines that a deck writes to tell the post script its windows."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            if not equals:
                raise ValueError
            values[name.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not 'name = number': {line[:60]!r}") from None
    return values


def chain(directory):
    """Worst gain error over the five settings, each fitted over its own window."""
    times = read_times(directory / "chain_windows.txt")
    time, (vin, vout) = read_columns(directory / "chain.txt", 2)
    frequency = times["ftone"]
    errors = []
    for index, nominal in enumerate(NOMINAL_DB):
        part_time, (part_in, part_out) = window(time, [vin, vout], times[f"start{index}"],
                                                times[f"stop{index}"])
        measured = gain_db(part_time, part_in, part_out, frequency)
        print(f"gain{index}_db = {measured:.4f}")
        errors.append(measured - nominal)
    print(f"gain_err_db = {worst(errors):.4f}")


def thd(directory):
    times = read_times(directory / "thd_windows.txt")
    time, (vin, vout) = read_columns(directory / "thd.txt", 2)
    part_time, (part_in, part_out) = window(time, [vin, vout], times["start"], times["stop"])
    amplitude, _, offset = sine_fit(part_time, part_out, times["ftone"])
    print(f"vout_pp = {2 * amplitude:.4f}")
    print(f"thd_db = {thd_db(part_time, part_out, times['ftone']):.2f}")


def tm_settle(directory):
    times = read_times(directory / "tm_settle_windows.txt")
    time, (vin, vout) = read_columns(directory / "tm_settle.txt", 2)
    errors = []
    for index in (0, 1):
        edge = times[f"edge{index}"]
        error = settle_error_db(time, vin, vout, times["ftone"], edge + times["delay"],
                                times[f"stop{index}"])
        print(f"err{index}_db = {error:.4f}")
        errors.append(error)
    print(f"err_db = {max(errors):.4f}")


def settle_time(time, conditions):
    """Earliest time from which every condition (a boolean array over time) holds to the end."""
    held = np.logical_and.reduce(conditions)
    if not held[-1]:
        return None
    failing = np.nonzero(~held)[0]
    if len(failing) == 0:
        return float(time[0])
    return float(time[failing[-1] + 1])


def power_up(directory):
    """Start-up: outputs steady at the operating point, inputs at vicm, X inside its window.

    An output that ends more than 50 mV from 0.45*vdd has latched or stalled, so the chain has
    not started within the run, and the settle time printed is the whole run.
    """
    time, (outp, outn, inp, inn, vicm, x_p, x_n, y_p, y_n, vdd) = read_columns(
        directory / "power_up.txt", 10)
    tail = time >= time[-1] - 50e-6
    final_p, final_n = float(np.mean(outp[tail])), float(np.mean(outn[tail]))
    target = 0.45 * float(np.mean(vdd[tail]))
    print(f"outp_final_v = {final_p:.4f}")
    print(f"outn_final_v = {final_n:.4f}")
    conditions = [
        np.abs(outp - final_p) <= 20e-3,
        np.abs(outn - final_n) <= 20e-3,
        np.abs(inp - vicm) <= 20e-3,
        np.abs(inn - vicm) <= 20e-3,
    ]
    # distance of each FVF source node inside its window, bottom and top; negative is outside
    window_margins = []
    for x, y in ((x_p, y_p), (x_n, y_n)):
        window_margins += [x - y - X_MARGIN_LOW, vdd - X_HEADROOM_HIGH - x]
    conditions += [margin >= 0 for margin in window_margins]
    print(f"x_p_final_v = {float(np.mean(x_p[tail])):.4f}")
    print(f"x_n_final_v = {float(np.mean(x_n[tail])):.4f}")
    inside = min(float(np.min(margin[tail])) for margin in window_margins)
    print(f"x_window_mv = {1e3 * inside:.1f}")
    settled = settle_time(time, conditions)
    if settled is None or abs(final_p - target) > 50e-3 or abs(final_n - target) > 50e-3:
        settled = float(time[-1])
        print("power_up: not started within the run", file=sys.stderr)
    print(f"settle_us = {1e6 * settled:.1f}")


POSTS = {"chain": chain, "thd": thd, "tm_settle": tm_settle, "power_up": power_up}


def main(argv):
    if len(argv) != 2 or argv[1] not in POSTS:
        print(f"usage: python3 -m diam.measure {{{'|'.join(POSTS)}}}", file=sys.stderr)
        return 2
    try:
        POSTS[argv[1]](run_directory())
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
