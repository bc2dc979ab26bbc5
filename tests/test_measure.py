import math

import numpy as np
import pytest

from diam import measure


FREQUENCY = 1000.0


def tone(amplitude, phase=0.0, offset=0.0, points=4000, periods=2, harmonics=()):
    time = np.linspace(0, periods / FREQUENCY, points, endpoint=False)
    signal = offset + amplitude * np.sin(2 * math.pi * FREQUENCY * time + phase)
    for order, level in harmonics:
        signal = signal + level * amplitude * np.sin(2 * math.pi * order * FREQUENCY * time)
    return time, signal


def write_pairs(path, time, *signals):
    with open(path, "w") as handle:
        for index, value in enumerate(time):
            handle.write(" ".join(f"{value:.9e} {signal[index]:.9e}" for signal in signals) + "\n")


# sine fit

def test_sine_fit_recovers_amplitude_phase_offset():
    time, signal = tone(0.3, phase=0.7, offset=0.81)
    amplitude, phase, offset = measure.sine_fit(time, signal, FREQUENCY)
    assert amplitude == pytest.approx(0.3, rel=1e-6)
    assert phase == pytest.approx(0.7, abs=1e-6)
    assert offset == pytest.approx(0.81, abs=1e-9)


def test_gain_of_known_ratio():
    time, vin = tone(0.02)
    _, vout = tone(0.02 * 10 ** (15 / 20))
    assert measure.gain_db(time, vin, vout, FREQUENCY) == pytest.approx(15.0, abs=1e-6)


def test_gain_catches_factor_of_two():
    time, vin = tone(0.02)
    _, vout = tone(0.04 * 10 ** (3 / 20))
    assert measure.gain_db(time, vin, vout, FREQUENCY) == pytest.approx(3.0 + 6.0206, abs=1e-3)


def test_inverted_output_fails():
    time, vin = tone(0.02)
    _, vout = tone(0.02, phase=math.pi)
    with pytest.raises(measure.MeasureError, match="not in phase"):
        measure.gain_db(time, vin, vout, FREQUENCY)


def test_gain_ignores_offset_and_small_delay():
    time, vin = tone(0.01, offset=0.25)
    _, vout = tone(0.01 * 2, phase=-0.05, offset=0.8)
    assert measure.gain_db(time, vin, vout, FREQUENCY) == pytest.approx(6.0206, abs=1e-4)


# harmonic distortion

def test_thd_of_known_third_harmonic():
    time, signal = tone(0.8, harmonics=[(3, 10 ** (-62 / 20))])
    assert measure.thd_db(time, signal, FREQUENCY) == pytest.approx(-62.0, abs=0.05)


def test_thd_sums_harmonics():
    time, signal = tone(0.8, harmonics=[(2, 10 ** (-70 / 20)), (3, 10 ** (-70 / 20))])
    assert measure.thd_db(time, signal, FREQUENCY) == pytest.approx(-70 + 10 * math.log10(2), abs=0.05)


def test_thd_on_nonuniform_time_with_extra_tail():
    time, signal = tone(0.5, periods=3, points=9000, harmonics=[(2, 0.01)])
    keep = np.sort(np.random.default_rng(7).choice(len(time), 6000, replace=False))
    time, signal = time[keep], signal[keep]
    assert measure.thd_db(time, signal, FREQUENCY) == pytest.approx(-40.0, abs=0.3)


def test_thd_needs_a_period():
    time, signal = tone(0.5, periods=0.5, points=500)
    with pytest.raises(measure.MeasureError):
        measure.thd_db(time, signal, FREQUENCY)


# worst of several

def test_worst_in_both_orders():
    assert measure.worst([0.1, -0.2]) == -0.2
    assert measure.worst([-0.2, 0.1]) == -0.2
    assert measure.worst([0.05, 0.3, -0.1]) == 0.3
    assert measure.worst([-0.1, 0.3, 0.05]) == 0.3


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst([])


# settling after a mode change

def settling(final_db, start_db, tau):
    time = np.linspace(0, 3e-3, 12001)
    vin = 0.01 * np.sin(2 * math.pi * FREQUENCY * time)
    gain_db = final_db + (start_db - final_db) * np.exp(-time / tau)
    return time, vin, vin * 10 ** (gain_db / 20)


def test_settle_error_from_below():
    time, vin, vout = settling(3.0, 2.0, 0.3e-3)
    error = measure.settle_error_db(time, vin, vout, FREQUENCY, 0.2e-3, 3e-3)
    assert 0.12 < error < 0.18


def test_settle_error_from_above_is_positive_too():
    time, vin, vout = settling(3.0, 4.0, 0.3e-3)
    error = measure.settle_error_db(time, vin, vout, FREQUENCY, 0.2e-3, 3e-3)
    assert 0.12 < error < 0.18


def test_settled_gain_gives_small_error():
    time, vin, vout = settling(3.0, 3.0, 0.3e-3)
    assert measure.settle_error_db(time, vin, vout, FREQUENCY, 0.2e-3, 3e-3) < 1e-6


# files

def test_read_columns(tmp_path):
    time, signal = tone(0.1)
    write_pairs(tmp_path / "wave.txt", time, signal, 2 * signal)
    read_time, (first, second) = measure.read_columns(tmp_path / "wave.txt", 2)
    assert np.allclose(read_time, time)
    assert np.allclose(second, 2 * first, atol=1e-8)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such waveform file"):
        measure.read_columns(tmp_path / "absent.txt", 2)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "wave.txt").write_text("0 0.1 0 0.2\n1e-6 nonsense 1e-6 0.2\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_columns(tmp_path / "wave.txt", 2)


def test_wrong_column_count_fails(tmp_path):
    time, signal = tone(0.1)
    write_pairs(tmp_path / "wave.txt", time, signal)
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_columns(tmp_path / "wave.txt", 2)


def test_window_outside_record_fails():
    time, signal = tone(0.1)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.window(time, [signal], 1e-3, 3e-3)


def test_chain_post_prints_worst_error(tmp_path, monkeypatch, capsys):
    segments, inputs, outputs = [], [], []
    lines = [f"ftone = {FREQUENCY}"]
    errors = [0.02, -0.11, 0.05, 0.0, 0.03]
    for index, nominal in enumerate(measure.NOMINAL_DB):
        time, vin = tone(0.01, periods=1, points=1000)
        segments.append(time + index * 1e-3)
        inputs.append(vin)
        outputs.append(vin * 10 ** ((nominal + errors[index]) / 20))
        lines += [f"start{index} = {index * 1e-3}", f"stop{index} = {(index + 1) * 1e-3}"]
    write_pairs(tmp_path / "chain.txt", np.concatenate(segments), np.concatenate(inputs),
                np.concatenate(outputs))
    (tmp_path / "chain_windows.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "chain"]) == 0
    assert "gain_err_db = -0.1100" in capsys.readouterr().out


def test_chain_post_without_waveform_fails(tmp_path, monkeypatch):
    (tmp_path / "chain_windows.txt").write_text("ftone = 1000\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "chain"]) == 1


# start-up

def test_settle_time_is_last_entry_into_band():
    time = np.arange(10.0)
    inside = np.array([1, 1, 0, 0, 1, 0, 1, 1, 1, 1], dtype=bool)
    assert measure.settle_time(time, [inside]) == 6.0
    assert measure.settle_time(time, [inside, np.ones(10, dtype=bool)]) == 6.0


def test_settle_time_none_when_it_ends_outside():
    time = np.arange(5.0)
    assert measure.settle_time(time, [np.array([1, 1, 1, 1, 0], dtype=bool)]) is None


def power_up_record(tmp_path, final_out, x_level=0.7):
    time = np.linspace(0, 2.5e-3, 2501)
    rise = 1 - np.exp(-time / 0.2e-3)
    vdd = np.full_like(time, 1.8)
    vicm = np.full_like(time, 0.25)
    columns = [final_out * rise + 0.005, final_out * rise - 0.005, vicm.copy(), vicm.copy(), vicm,
               x_level * rise, x_level * rise, 0.45 * rise, 0.45 * rise, vdd]
    write_pairs(tmp_path / "power_up.txt", time, *columns)


def test_power_up_settles(tmp_path, monkeypatch, capsys):
    power_up_record(tmp_path, 0.81)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "power_up"]) == 0
    settle = float(capsys.readouterr().out.split("settle_us = ")[1])
    # 20 mV of 0.81 V: t = 0.2 ms * ln(0.81 / 0.02)
    assert settle == pytest.approx(1e3 * 0.2 * math.log(0.81 / 0.02), abs=2)


def test_power_up_latched_output_is_not_settled(tmp_path, monkeypatch, capsys):
    power_up_record(tmp_path, 0.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "power_up"]) == 0
    assert "settle_us = 2500.0" in capsys.readouterr().out


def test_power_up_x_outside_window_is_not_settled(tmp_path, monkeypatch, capsys):
    power_up_record(tmp_path, 0.81, x_level=0.5)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "power_up"]) == 0
    assert "settle_us = 2500.0" in capsys.readouterr().out


def slow_record(tmp_path, monkeypatch, final_out, windows):
    """A power_up record under power_up_slow's names, with its windows file."""
    power_up_record(tmp_path, final_out)
    (tmp_path / "power_up.txt").rename(tmp_path / "power_up_slow.txt")
    (tmp_path / "power_up_slow_windows.txt").write_text(windows + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def test_power_up_slow_counts_from_its_origin(tmp_path, monkeypatch, capsys):
    slow_record(tmp_path, monkeypatch, 0.81, "origin = 0.5e-3")
    assert measure.main(["measure", "power_up_slow"]) == 0
    settle = float(capsys.readouterr().out.split("settle_us = ")[1])
    assert settle == pytest.approx(1e3 * 0.2 * math.log(0.81 / 0.02) - 500, abs=2)


def test_power_up_slow_settled_before_origin_reads_zero(tmp_path, monkeypatch, capsys):
    slow_record(tmp_path, monkeypatch, 0.81, "origin = 1.5e-3")
    assert measure.main(["measure", "power_up_slow"]) == 0
    assert "settle_us = 0.0" in capsys.readouterr().out


def test_power_up_slow_latched_reads_rest_of_run(tmp_path, monkeypatch, capsys):
    slow_record(tmp_path, monkeypatch, 0.0, "origin = 0.5e-3")
    assert measure.main(["measure", "power_up_slow"]) == 0
    assert "settle_us = 2000.0" in capsys.readouterr().out


def test_power_up_slow_without_origin_fails(tmp_path, monkeypatch):
    slow_record(tmp_path, monkeypatch, 0.81, "start = 0.5e-3")
    assert measure.main(["measure", "power_up_slow"]) == 1


def test_power_up_slow_origin_past_the_record_fails(tmp_path, monkeypatch):
    slow_record(tmp_path, monkeypatch, 0.81, "origin = 3e-3")
    assert measure.main(["measure", "power_up_slow"]) == 1


# recovery from the low state

def low_state_record(tmp_path, final_out, tau=0.1e-3, replica_error=0.0, input_offsets=(0, 0),
                     input_tau=None, name="low_state.txt"):
    """Inputs sit at vicm plus an offset a side, which decays with input_tau (or stays)."""
    time = np.linspace(0, 2.5e-3, 2501)
    rise = 1 - np.exp(-time / tau)
    vdd = np.full_like(time, 1.8)
    vicm = 0.5 * rise
    level = np.full_like(time, 0.8)
    decay = np.ones_like(time) if input_tau is None else np.exp(-time / input_tau)
    inp = vicm + input_offsets[0] * decay
    inn = vicm + input_offsets[1] * decay
    columns = [final_out * rise, final_out * rise, inp, inn, vicm,
               np.full_like(time, 1.0), np.full_like(time, 1.0), np.full_like(time, 0.40),
               np.full_like(time, 0.40), vdd, level + replica_error * (1 - rise), level]
    write_pairs(tmp_path / name, time, *columns)


def test_low_state_recovers(tmp_path, monkeypatch, capsys):
    low_state_record(tmp_path, 0.81)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "low_state"]) == 0
    out = capsys.readouterr().out
    recovered = float(out.split("recover_us = ")[1])
    # 20 mV of 0.81 V: t = 0.1 ms * ln(0.81 / 0.02)
    assert recovered == pytest.approx(1e3 * 0.1 * math.log(0.81 / 0.02), abs=2)
    assert "vicm_final_v = 0.5000" in out
    assert "x_window_mv = 450.0" in out


def test_low_state_output_at_half_level_is_not_recovered(tmp_path, monkeypatch, capsys):
    low_state_record(tmp_path, 0.405)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "low_state"]) == 0
    assert "recover_us = 2500.0" in capsys.readouterr().out


def test_low_state_held_low_is_not_recovered(tmp_path, monkeypatch, capsys):
    low_state_record(tmp_path, 0.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "low_state"]) == 0
    assert "recover_us = 2500.0" in capsys.readouterr().out


def test_low_state_without_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "low_state"]) == 1

def test_low_state_replica_out_of_regulation_is_not_recovered(tmp_path, monkeypatch, capsys):
    # replica inputs 3 V apart at the start, decaying with the outputs' time constant:
    # inside 10 mV after 0.1 ms * ln(3 / 0.01), later than the outputs' 20 mV band
    low_state_record(tmp_path, 0.81, replica_error=-3.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "low_state"]) == 0
    recovered = float(capsys.readouterr().out.split("recover_us = ")[1])
    assert recovered == pytest.approx(1e3 * 0.1 * math.log(3.0 / 0.01), abs=2)
    assert recovered > 1e3 * 0.1 * math.log(0.81 / 0.02) + 5


def test_low_state_with_replica_columns_missing_fails(tmp_path, monkeypatch):
    time = np.linspace(0, 2.5e-3, 2501)
    write_pairs(tmp_path / "low_state.txt", time, *[np.zeros_like(time)] * 10)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "low_state"]) == 1



# test-mode current

def test_average_of_a_ramp_is_its_midpoint():
    time = np.linspace(0, 1e-3, 1001)
    assert measure.average(time, 2 * time, 0.2e-3, 0.4e-3) == pytest.approx(0.6e-3, rel=1e-3)


def test_average_outside_record_fails():
    time = np.linspace(0, 1e-3, 1001)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.average(time, time, 0.9e-3, 1.2e-3)


def test_bias_fraction_known_values():
    assert measure.bias_fraction(46.5e-6, 86.1e-6, 90.5e-6) == pytest.approx(0.9)
    assert measure.bias_fraction(46.5e-6, 46.5e-6, 90.5e-6) == pytest.approx(0.0)
    assert measure.bias_fraction(46.5e-6, 134.5e-6, 90.5e-6) == pytest.approx(2.0)


def test_bias_fraction_with_full_below_idle_fails():
    with pytest.raises(measure.MeasureError, match="not above idle"):
        measure.bias_fraction(-46.5e-6, -86.1e-6, -90.5e-6)
    with pytest.raises(measure.MeasureError, match="not above idle"):
        measure.bias_fraction(90.5e-6, 86.1e-6, 46.5e-6)


def tm_settle_record(tmp_path, test_mode_ua, full_ua=90.0, idle_ua=46.0):
    time = np.linspace(0, 5e-3, 20001)
    frequency = FREQUENCY
    edges, stops = (0.3e-3, 2.9e-3), (2.3e-3, 4.9e-3)
    vin = np.zeros_like(time)
    vout = np.zeros_like(time)
    idd = np.full_like(time, idle_ua * 1e-6)
    for edge, stop, level in zip(edges, stops, test_mode_ua):
        on = (time >= edge) & (time < stop)
        vin[on] = 0.0177 * np.sin(2 * math.pi * frequency * time[on])
        vout[on] = vin[on] * 10 ** (3 / 20)
        idd[on & (time >= edge + 20e-6)] = level * 1e-6
    full = (time >= 2.4e-3) & (time < 2.6e-3)
    idd[full] = full_ua * 1e-6
    env = np.where(full, 0.52, 0.0)
    write_pairs(tmp_path / "tm_settle.txt", time, vin, vout, idd, env)
    (tmp_path / "tm_settle_windows.txt").write_text(
        "ftone = 1000\ndelay = 200e-6\nspan = 10e-6\nidle = 50e-6\n"
        "edge0 = 0.3e-3\nstop0 = 2.3e-3\nfull_start = 2.45e-3\nfull_stop = 2.55e-3\n"
        "edge1 = 2.9e-3\nstop1 = 4.9e-3\n")


def test_tm_settle_post_prints_worse_fraction(tmp_path, monkeypatch, capsys):
    tm_settle_record(tmp_path, (90.0, 81.6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "tm_settle"]) == 0
    out = capsys.readouterr().out
    assert "tm0_fraction = 1.0000" in out
    assert "tm_fraction = 0.8091" in out
    assert "full_ua = 90.00" in out
    assert "err_db = 0.0000" in out
    assert "vout0_peak_mv = 25.00" in out


def test_tm_settle_post_dead_test_mode_reads_zero(tmp_path, monkeypatch, capsys):
    tm_settle_record(tmp_path, (46.0, 46.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "tm_settle"]) == 0
    assert "tm_fraction = 0.0000" in capsys.readouterr().out


def test_tm_settle_post_without_current_column_fails(tmp_path, monkeypatch):
    tm_settle_record(tmp_path, (90.0, 90.0))
    time, columns = measure.read_columns(tmp_path / "tm_settle.txt", 4)
    write_pairs(tmp_path / "tm_settle.txt", time, *columns[:2])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "tm_settle"]) == 1


def test_tm_settle_post_without_a_window_fails(tmp_path, monkeypatch, capsys):
    tm_settle_record(tmp_path, (90.0, 90.0))
    windows = tmp_path / "tm_settle_windows.txt"
    windows.write_text(windows.read_text().replace("span = 10e-6\n", ""))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "tm_settle"]) == 1
    assert "no value for 'span'" in capsys.readouterr().err


@pytest.mark.parametrize("offsets", [(0.1, -0.05), (-0.05, 0.1)])
def test_low_state_waits_for_inputs_within_5mv(tmp_path, monkeypatch, capsys, offsets):
    # the input 100 mV off enters 5 mV at 0.2 ms * ln(20), after the outputs and the other input
    low_state_record(tmp_path, 0.81, input_offsets=offsets, input_tau=0.2e-3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "low_state"]) == 0
    recovered = float(capsys.readouterr().out.split("recover_us = ")[1])
    assert recovered == pytest.approx(1e3 * 0.2 * math.log(0.1 / 0.005), abs=2)


@pytest.mark.parametrize("offsets", [(0.01, 0.0), (0.0, -0.01)])
def test_input_10mv_off_fails_low_state_only(tmp_path, monkeypatch, capsys, offsets):
    low_state_record(tmp_path, 0.81, input_offsets=offsets)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "low_state"]) == 0
    assert "recover_us = 2500.0" in capsys.readouterr().out

    # the same record passes power_up's 20 mV (its first ten columns)
    rows = (tmp_path / "low_state.txt").read_text().splitlines()
    (tmp_path / "power_up.txt").write_text(
        "\n".join(" ".join(row.split()[:20]) for row in rows) + "\n")
    assert measure.main(["measure", "power_up"]) == 0
    settle = float(capsys.readouterr().out.split("settle_us = ")[1])
    assert settle == pytest.approx(1e3 * 0.1 * math.log(0.81 / 0.02), abs=2)
