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


class Times(dict):
    """Values read from a deck's windows file; a name the deck did not write fails."""

    def __init__(self, path):
        super().__init__()
        self.path = path

    def __missing__(self, name):
        raise MeasureError(f"{self.path}: no value for {name!r}")


def read_times(path):
    """Key = value lines that a deck writes to tell the post script its windows."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = Times(path)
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


def settle_time(time, conditions):
    """Earliest time from which every condition (a boolean array over time) holds to the end."""
    held = np.logical_and.reduce(conditions)
    if not held[-1]:
        return None
    failing = np.nonzero(~held)[0]
    if len(failing) == 0:
        return float(time[0])
    return float(time[failing[-1] + 1])


def x_window_margins(vdd, x_nodes, y_nodes):
    """Distance of each FVF source node inside its window, bottom and top; negative is outside."""
    margins = []
    for x, y in zip(x_nodes, y_nodes):
        margins += [x - y - X_MARGIN_LOW, vdd - X_HEADROOM_HIGH - x]
    return margins


def start_up(path, origin=0.0, figure="settle_us", replica=False, input_window=20e-3):
    """Start-up time from `origin`: outputs steady at the operating point, inputs within
    `input_window` of vicm, X inside its window, and with `replica` the vicm replica's loop in
    regulation (its two inputs within 10 mV, read from two more columns).

    An output that ends more than 50 mV from 0.45*vdd has latched or stalled, so the chain has
    not started within the run, and the figure printed is the rest of the run.
    """
    count = 12 if replica else 10
    time, columns = read_columns(path, count)
    outp, outn, inp, inn, vicm, x_p, x_n, y_p, y_n, vdd = columns[:10]
    if not time[0] <= origin < time[-1] - 50e-6:
        raise MeasureError(f"{path}: origin {origin:g} s is outside the record")
    tail = time >= time[-1] - 50e-6
    final_p, final_n = float(np.mean(outp[tail])), float(np.mean(outn[tail]))
    target = 0.45 * float(np.mean(vdd[tail]))
    print(f"outp_final_v = {final_p:.4f}")
    print(f"outn_final_v = {final_n:.4f}")
    print(f"vicm_final_v = {float(np.mean(vicm[tail])):.4f}")
    margins = x_window_margins(vdd, (x_p, x_n), (y_p, y_n))
    conditions = [
        np.abs(outp - final_p) <= 20e-3,
        np.abs(outn - final_n) <= 20e-3,
        np.abs(inp - vicm) <= input_window,
        np.abs(inn - vicm) <= input_window,
    ] + [margin >= 0 for margin in margins]
    if replica:
        sense, level = columns[10:12]
        conditions.append(np.abs(sense - level) <= 10e-3)
        print(f"replica_err_mv = {1e3 * float(np.mean((sense - level)[tail])):.1f}")
    print(f"x_p_final_v = {float(np.mean(x_p[tail])):.4f}")
    print(f"x_n_final_v = {float(np.mean(x_n[tail])):.4f}")
    inside = min(float(np.min(margin[tail])) for margin in margins)
    print(f"x_window_mv = {1e3 * inside:.1f}")

    after = time >= origin
    settled = settle_time(time[after], [condition[after] for condition in conditions])
    if settled is None or abs(final_p - target) > 50e-3 or abs(final_n - target) > 50e-3:
        settled = float(time[-1])
        print(f"{path.name}: not started within the run", file=sys.stderr)
    print(f"{figure} = {1e6 * (settled - origin):.1f}")


def power_up(directory):
    start_up(directory / "power_up.txt")


def power_up_slow(directory):
    """Start-up counted from the end of a slow supply ramp; the deck writes where that is."""
    times = read_times(directory / "power_up_slow_windows.txt")
    start_up(directory / "power_up_slow.txt", times["origin"])


def low_state(directory):
    """Recovery from a start with the summing nodes, vicm and the outputs at vss: the start-up
    conditions with both inputs within 5 mV of vicm, and the vicm replica back in regulation."""
    start_up(directory / "low_state.txt", figure="recover_us", replica=True, input_window=5e-3)


def average(time, signal, start, stop):
    """Time average of a signal from start to stop, linear between samples."""
    if start < time[0] - 1e-12 or stop > time[-1] + 1e-12 or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the record "
                           f"{time[0]:g} to {time[-1]:g} s")
    inner = (time > start) & (time < stop)
    part_time = np.concatenate([[start], time[inner], [stop]])
    part = np.interp(part_time, time, signal)
    return float(np.trapezoid(part, part_time) / (stop - start))


def bias_fraction(idle, test_mode, full):
    """Share of the step from idle to full bias that the test mode gives: 1 is full bias, 0 a
    dead test mode."""
    if not full - idle > 0:
        raise MeasureError(f"full-bias current {1e6 * full:.2f} uA is not above idle "
                           f"{1e6 * idle:.2f} uA")
    return (test_mode - idle) / (full - idle)


def tm_settle(directory):
    """Gain settling after each tm edge, and the supply current that the test mode draws.

    The currents are averaged over `idle` before each edge, over `span` from `delay` after it,
    and over the full-bias window after a normal-mode full-scale burst.
    """
    times = read_times(directory / "tm_settle_windows.txt")
    time, (vin, vout, idd, env) = read_columns(directory / "tm_settle.txt", 4)
    frequency, delay = times["ftone"], times["delay"]

    full = average(time, idd, times["full_start"], times["full_stop"])
    print(f"full_ua = {1e6 * full:.2f}")
    print(f"env_full_v = {average(time, env, times['full_start'], times['full_stop']):.4f}")

    errors, fractions = [], []
    for index in (0, 1):
        edge, stop = times[f"edge{index}"], times[f"stop{index}"]
        part_time, (part_out,) = window(time, [vout], stop - 1 / frequency, stop)
        amplitude, _, _ = sine_fit(part_time, part_out, frequency)
        print(f"vout{index}_peak_mv = {1e3 * amplitude:.2f}")
        error = settle_error_db(time, vin, vout, frequency, edge + delay, stop)
        print(f"err{index}_db = {error:.4f}")
        errors.append(error)

        idle = average(time, idd, edge - times["idle"], edge)
        test_mode = average(time, idd, edge + delay, edge + delay + times["span"])
        fraction = bias_fraction(idle, test_mode, full)
        print(f"idle{index}_ua = {1e6 * idle:.2f}")
        print(f"tm{index}_ua = {1e6 * test_mode:.2f}")
        print(f"tm{index}_fraction = {fraction:.4f}")
        fractions.append(fraction)
    print(f"err_db = {max(errors):.4f}")
    print(f"tm_fraction = {min(fractions):.4f}")


POSTS = {"chain": chain, "thd": thd, "tm_settle": tm_settle, "power_up": power_up,
         "power_up_slow": power_up_slow, "low_state": low_state}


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
