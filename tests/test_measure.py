import math

import numpy as np
import pytest
from scipy.optimize import brentq

from dogwatch import measure


# READ_WRDATA

def write(tmp_path, text, name="wave.txt"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_read_wrdata_real_columns(tmp_path):
    path = write(tmp_path, " time  v(out)  i(vdd)\n"
                           " 0.000000e+00  9.000000e-01 -1.000000e-03\n"
                           " 1.000000e-09  9.500000e-01 -2.000000e-03\n")
    data = measure.read_wrdata(path)
    assert list(data) == ["time", "v(out)", "i(vdd)"]
    assert data["time"] == pytest.approx([0, 1e-9])
    assert data["v(out)"] == pytest.approx([0.9, 0.95])
    assert data["i(vdd)"] == pytest.approx([-1e-3, -2e-3])


def test_read_wrdata_complex_columns(tmp_path):
    # ngspice 45 AC layout: real scale, then real and imaginary columns under one name twice
    path = write(tmp_path, " frequency  v(out)  v(out)  v(in)  v(in)\n"
                           " 1.0e+00  3.0e+00 -4.0e+00  1.0e+00 0.0e+00\n"
                           " 1.0e+01 -5.0e-01  2.0e-01  1.0e+00 0.0e+00\n")
    data = measure.read_wrdata(path)
    assert list(data) == ["frequency", "v(out)", "v(in)"]
    assert not np.iscomplexobj(data["frequency"])
    assert data["frequency"] == pytest.approx([1, 10])
    assert data["v(out)"] == pytest.approx([3 - 4j, -0.5 + 0.2j])
    assert abs(data["v(out)"][0]) == pytest.approx(5)


@pytest.mark.parametrize("text", [
    "",
    " time v(out)\n",
    " time v(out)\n 0.0 0.9 0.1\n",
    " time v(out)\n 0.0 0.9\n 1.0\n",
    " time v(out)\n 0.0 0.9\n 1.0 abc\n",
    " time v(out) i(vdd) v(out)\n 0.0 0.9 1.0 0.9\n",
], ids=["empty", "header only", "extra column", "short row", "non-numeric", "repeated name"])
def test_read_wrdata_garbled(tmp_path, text):
    with pytest.raises(ValueError):
        measure.read_wrdata(write(tmp_path, text))


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        measure.read_wrdata(str(tmp_path / "absent.txt"))


# BITSTREAM

PERIOD = 1e-6


def bit_wave(pattern, edge=2e-9, delay=10e-9, vdd=1.8):
    """Bit held for a cycle from delay after each cycle start, 2 ns transitions."""
    time, voltage = [0.0], [vdd if pattern[0] > 0 else 0.0]
    for k, bit in enumerate(pattern):
        level = vdd if bit > 0 else 0.0
        start = k * PERIOD + delay
        time += [start, start + edge]
        voltage += [voltage[-1], level]
    time.append(len(pattern) * PERIOD)
    voltage.append(voltage[-1])
    return np.array(time), np.array(voltage)


PATTERN = [1, 1, -1, 1, -1, -1, -1, 1, 1, -1]


@pytest.mark.parametrize("pattern", [PATTERN, PATTERN[::-1]], ids=["forward", "reversed"])
def test_bitstream_pattern(pattern):
    time, voltage = bit_wave(pattern)
    bits = measure.bitstream(time, voltage, PERIOD, 2, 7, 400e-9, 0.9)
    assert list(bits) == pattern[2:9]


def test_bitstream_phase_selects_cycle():
    time, voltage = bit_wave(PATTERN)
    before = measure.bitstream(time, voltage, PERIOD, 2, 5, 5e-9, 0.9)
    after = measure.bitstream(time, voltage, PERIOD, 2, 5, 20e-9, 0.9)
    assert list(before) == PATTERN[1:6]
    assert list(after) == PATTERN[2:7]


def test_bitstream_too_short():
    time, voltage = bit_wave(PATTERN)
    with pytest.raises(ValueError, match="does not cover"):
        measure.bitstream(time, voltage, PERIOD, 5, 6, 400e-9, 0.9)


def test_bitstream_sample_at_transition():
    time, voltage = bit_wave(PATTERN)
    with pytest.raises(ValueError, match="transition"):
        measure.bitstream(time, voltage, PERIOD, 1, 5, 12e-9, 0.9)


def test_bitstream_nan():
    time, voltage = bit_wave(PATTERN)
    voltage[5] = np.nan
    with pytest.raises(ValueError):
        measure.bitstream(time, voltage, PERIOD, 1, 5, 400e-9, 0.9)


# REPEATED TIMES

def test_merge_repeated_times_keeps_the_later_point():
    data = {"time": np.array([0.0, 1.0, 1.0, 2.0]), "v": np.array([5.0, 6.0, 7.0, 8.0])}
    merged = measure.merge_repeated_times(data)
    assert list(merged["time"]) == [0.0, 1.0, 2.0]
    assert list(merged["v"]) == [5.0, 7.0, 8.0]


def test_merge_repeated_times_rejects_time_going_back():
    data = {"time": np.array([0.0, 2.0, 1.0]), "v": np.zeros(3)}
    with pytest.raises(ValueError, match="backwards"):
        measure.merge_repeated_times(data)


# WRONG DECISIONS

def decision_wave(levels, answers, period=1e-6, step=1e-9):
    """Comparator input held at levels[k] over cycle k, clock rising at k * period + 10 ns,
    and a bit that settles to answers[k] 5 ns after that edge."""
    time = np.arange(0, len(levels) * period, step)
    cycle = np.minimum((time // period).astype(int), len(levels) - 1)
    phase = time - cycle * period
    difference = np.asarray(levels, dtype=float)[cycle]
    clock = np.where((phase > 10e-9) & (phase < 510e-9), 1.8, 0.0)
    previous = np.concatenate(([answers[0]], answers[:-1]))
    bit = np.where(phase > 15e-9, np.asarray(answers)[cycle], previous[cycle]) * 1.8
    return time, difference, clock, bit


def test_wrong_decisions_counts_disagreements():
    levels = [0.02, -0.03, 0.01, -0.002, 0.04, -0.05]
    answers = [1, 1, 1, 0, 0, 0]
    time, difference, clock, bit = decision_wave(levels, answers)
    wrong, judged = measure.wrong_decisions(time, difference, clock, bit, 0.9, 5e-3, 250e-9, 0)
    assert (wrong, judged) == (2, 5)


def test_wrong_decisions_sign():
    levels = [0.02, -0.03, 0.01, -0.04]
    right = [1, 0, 1, 0]
    time, difference, clock, bit = decision_wave(levels, right)
    assert measure.wrong_decisions(time, difference, clock, bit, 0.9, 5e-3, 250e-9, 0) == (0, 4)
    time, difference, clock, bit = decision_wave(levels, [1 - value for value in right])
    assert measure.wrong_decisions(time, difference, clock, bit, 0.9, 5e-3, 250e-9, 0) == (4, 4)


def test_wrong_decisions_reads_after_the_edge():
    # read 2 ns after the edge, before the bit settles, the previous answers come back
    levels = [0.02, -0.03, 0.01, -0.04]
    time, difference, clock, bit = decision_wave(levels, [1, 0, 1, 0])
    wrong, _ = measure.wrong_decisions(time, difference, clock, bit, 0.9, 5e-3, 2e-9, 0.5e-6)
    assert wrong == 3


def test_wrong_decisions_start():
    levels = [0.02, -0.03, 0.01, -0.04]
    time, difference, clock, bit = decision_wave(levels, [0, 0, 1, 0])
    assert measure.wrong_decisions(time, difference, clock, bit, 0.9, 5e-3, 250e-9, 0) == (1, 4)
    assert measure.wrong_decisions(time, difference, clock, bit, 0.9, 5e-3, 250e-9, 1e-6) == (0, 3)


def test_wrong_decisions_no_edge():
    time = np.linspace(0, 1e-6, 100)
    flat = np.zeros(100)
    with pytest.raises(ValueError, match="no rising clock edge"):
        measure.wrong_decisions(time, flat + 0.01, flat, flat, 0.9, 5e-3, 250e-9, 0)


def test_wrong_decisions_garbled():
    time, difference, clock, bit = decision_wave([0.02, -0.03], [1, 0])
    with pytest.raises(ValueError):
        measure.wrong_decisions(time, difference, clock[:-1], bit, 0.9, 5e-3, 250e-9, 0)
    difference[3] = np.nan
    with pytest.raises(ValueError):
        measure.wrong_decisions(time, difference, clock, bit, 0.9, 5e-3, 250e-9, 0)


# LARGEST DEVIATION

def test_largest_deviation_either_sign():
    time = np.linspace(0, 10, 11)
    signal = np.where(time < 5, 0.002, -0.007)
    assert measure.largest_deviation(time, signal, [1, 2, 6]) == pytest.approx(0.007)
    assert measure.largest_deviation(time, signal, [1, 2]) == pytest.approx(0.002)


@pytest.mark.parametrize("times", [[-1, 5], [5, 11], []])
def test_largest_deviation_outside_record(times):
    time = np.linspace(0, 10, 11)
    with pytest.raises(ValueError):
        measure.largest_deviation(time, time, times)


def test_largest_deviation_nan():
    time = np.linspace(0, 10, 11)
    signal = np.zeros(11)
    signal[4] = np.nan
    with pytest.raises(ValueError):
        measure.largest_deviation(time, signal, [2, 8])


# DRIFT

def test_drift_either_way():
    time = np.linspace(0, 10, 11)
    assert measure.drift(time, 0.9 + 0.001 * time, 2, 8) == pytest.approx(0.006)
    assert measure.drift(time, 0.9 - 0.001 * time, 2, 8) == pytest.approx(0.006)


@pytest.mark.parametrize("start, end", [(-1, 5), (5, 11), (6, 5)])
def test_drift_outside_record(start, end):
    time = np.linspace(0, 10, 11)
    with pytest.raises(ValueError):
        measure.drift(time, time, start, end)


def test_drift_nan():
    time = np.linspace(0, 10, 11)
    signal = time.copy()
    signal[4] = np.nan
    with pytest.raises(ValueError):
        measure.drift(time, signal, 2, 8)


# MEAN_ERROR_PCT

def test_mean_error_pct():
    bits = [1, 1, 1, -1]
    assert measure.mean_error_pct(bits, 0.25) == pytest.approx(25)
    assert measure.mean_error_pct(bits, 0.75) == pytest.approx(25)
    assert measure.mean_error_pct(bits, -0.5) == pytest.approx(100)
    assert measure.mean_error_pct(bits, 0.5) == pytest.approx(0)


@pytest.mark.parametrize("bits, u", [([1, 0, -1], 0.0), ([], 0.0), ([1, -1], 1.5), ([1, -1], np.nan)])
def test_mean_error_pct_bad(bits, u):
    with pytest.raises(ValueError):
        measure.mean_error_pct(bits, u)


# LOOP GAIN AND PHASE MARGIN

def two_pole(freq, dc_gain, f1, f2):
    s = 1j * freq
    return dc_gain / ((1 + s / f1) * (1 + s / f2))


def two_pole_margin(dc_gain, f1, f2):
    unity = brentq(lambda f: abs(two_pole(f, dc_gain, f1, f2)) - 1, f1, 1e3 * f2)
    return unity, 180 - math.degrees(math.atan(unity / f1) + math.atan(unity / f2))


def test_loop_gain_tian_recovers_loop():
    freq = np.logspace(0, 8, 81)
    loop = two_pole(freq, 1e4, 10, 1e6)
    ratio = (0.3 + 0.2j) * (1 + 1j * freq / 1e5)
    tv = loop * (1 + ratio) + ratio
    ti = loop * (1 + 1 / ratio) + 1 / ratio
    assert measure.loop_gain_tian(tv, ti) == pytest.approx(loop, rel=1e-9)
    assert measure.loop_gain_tian([21.0], [21.0]) == pytest.approx([10.0])


def test_loop_gain_tian_bad():
    with pytest.raises(ValueError):
        measure.loop_gain_tian([1.0, 2.0], [1.0])
    with pytest.raises(ValueError):
        measure.loop_gain_tian([1.0, np.nan], [1.0, 2.0])


@pytest.mark.parametrize("f2", [2e5, 1e6])
def test_phase_margin_two_pole(f2):
    freq = np.logspace(0, 9, 451)
    unity, margin = measure.phase_margin(freq, two_pole(freq, 1e4, 10, f2))
    expected_unity, expected_margin = two_pole_margin(1e4, 10, f2)
    assert unity == pytest.approx(expected_unity, rel=5e-3)
    assert margin == pytest.approx(expected_margin, abs=0.3)


def test_phase_margin_at_a_point():
    freq = np.array([1e3, 1e4, 1e5, 1e6, 1e7])
    gain = np.array([100, 10, 1, 0.1, 0.01]) * np.exp(1j * np.radians([0, -90, -120, -150, -170]))
    assert measure.phase_margin(freq, gain) == pytest.approx((1e5, 60.0))


@pytest.mark.parametrize("phase, expected", [
    ([-130, -130, -60, -60, -90, -90, -90], (10 ** 3.25, 50.0)),
    ([-90, -90, -60, -60, -130, -130, -130], (10 ** 5.25, 50.0)),
], ids=["worst first", "worst last"])
def test_phase_margin_picks_worst_crossing(phase, expected):
    # |T| crosses unity at 10^3.25 (down), 10^4.25 (up) and 10^5.25 Hz (down)
    freq = 10 ** np.array([3, 3.5, 4, 4.5, 5, 5.5, 6])
    gain = 10.0 ** np.array([1, -1, -1, 1, 1, -1, -1]) * np.exp(1j * np.radians(phase))
    assert measure.phase_margin(freq, gain) == pytest.approx(expected)


def test_phase_margin_sign():
    freq = np.logspace(0, 9, 451)
    _, margin = measure.phase_margin(freq, two_pole(freq, 1e4, 10, 1e6))
    _, inverted = measure.phase_margin(freq, -two_pole(freq, 1e4, 10, 1e6))
    assert inverted == pytest.approx(margin + 180, abs=0.5)


@pytest.mark.parametrize("dc_gain", [0.5, 1e6])
def test_phase_margin_no_crossing(dc_gain):
    freq = np.logspace(0, 3, 31)
    with pytest.raises(ValueError, match="never crosses"):
        measure.phase_margin(freq, two_pole(freq, dc_gain, 1e6, 1e7))


def test_phase_margin_garbled():
    freq = np.logspace(0, 9, 91)
    gain = two_pole(freq, 1e4, 10, 1e6)
    gain[40] = np.nan
    with pytest.raises(ValueError):
        measure.phase_margin(freq, gain)
    with pytest.raises(ValueError, match="increase"):
        measure.phase_margin(freq[::-1], two_pole(freq[::-1], 1e4, 10, 1e6))


# DC_GAIN_DB

def test_dc_gain_db():
    assert measure.dc_gain_db(np.array([-1000 + 0j, 500, 10])) == pytest.approx(60)
    assert measure.dc_gain_db([1e-3, 2]) == pytest.approx(-60)


@pytest.mark.parametrize("freq, gain", [([1, 10, 100], [1000, 500, 10]), ([100, 10, 1], [10, 500, 1000])],
                         ids=["rising", "falling"])
def test_dc_gain_db_lowest_frequency(freq, gain):
    assert measure.dc_gain_db(gain, freq) == pytest.approx(60)


@pytest.mark.parametrize("gain", [[], [np.nan, 1.0], [0.0, 1.0], ["60", "1"]])
def test_dc_gain_db_bad(gain):
    with pytest.raises(ValueError):
        measure.dc_gain_db(gain)


# AVERAGE_POWER

def square_current(duty, periods=10, high=1e-3, edge=1e-9):
    """High for duty x period from the start of each 1 us period, 1 ns ramps centred on the edges."""
    time, current = [0.0], [high]
    for k in range(periods):
        fall = k * PERIOD + duty * PERIOD
        rise = (k + 1) * PERIOD
        time += [fall - edge / 2, fall + edge / 2, rise - edge / 2, rise + edge / 2]
        current += [high, 0.0, 0.0, high]
    return np.array(time[:-2]), np.array(current[:-2])


@pytest.mark.parametrize("duty", [0.25, 0.6])
def test_average_power_duty(duty):
    time, current = square_current(duty)
    power = measure.average_power(time, current, 1.8, 2e-6, 8e-6)
    assert power == pytest.approx(1.8 * 1e-3 * duty, rel=1e-6)


def test_average_power_partial_window():
    time, current = square_current(0.25)
    power = measure.average_power(time, current, 1.8, 0.1e-6, 0.6e-6)
    assert power == pytest.approx(1.8 * 1e-3 * 0.15 / 0.5, rel=1e-3)


def test_average_power_ramp():
    time = np.linspace(0, 1e-6, 11)
    power = measure.average_power(time, 1e3 * time, 2.0, 0.25e-6, 0.75e-6)
    assert power == pytest.approx(2.0 * 0.5e-3)


@pytest.mark.parametrize("window", [(0.6e-6, 0.1e-6), (0.5e-6, 20e-6), (-1e-6, 1e-6)])
def test_average_power_bad_window(window):
    time, current = square_current(0.25)
    with pytest.raises(ValueError):
        measure.average_power(time, current, 1.8, *window)


def test_average_power_nan():
    time, current = square_current(0.25)
    current[3] = np.nan
    with pytest.raises(ValueError):
        measure.average_power(time, current, 1.8, 1e-6, 2e-6)


# SETTLE_TIME

def test_settle_time_exponential():
    tau = 20e-9
    time = np.linspace(0, 400e-9, 40001)
    rising = 1 - np.exp(-time / tau)
    assert measure.settle_time(time, rising, 1.0, 0.01, 0) == pytest.approx(tau * math.log(100), rel=1e-4)
    assert measure.settle_time(time, 2 - rising, 1.0, 1e-3, 0) == pytest.approx(tau * math.log(1e3), rel=1e-4)


@pytest.mark.parametrize("signal, expected", [
    ([0, 0.995, 1.02, 1.0, 1.0, 1.0], 2.5),
    ([0, 1.02, 0.995, 0.98, 1.0, 1.0], 3.5),
])
def test_settle_time_last_entry(signal, expected):
    time = np.arange(6.0)
    assert measure.settle_time(time, signal, 1.0, 0.01, 0.0) == pytest.approx(expected)


def test_settle_time_from_start():
    time = np.arange(6.0)
    assert measure.settle_time(time, [0, 0.995, 1.02, 1.0, 1.0, 1.0], 1.0, 0.01, 3.0) == 3.0
    assert measure.settle_time(time, [0, 0.995, 1.02, 1.0, 1.0, 1.0], 1.0, 0.01, 1.5) == pytest.approx(2.5)


def test_settle_time_never():
    time = np.arange(6.0)
    with pytest.raises(ValueError, match="outside"):
        measure.settle_time(time, [0, 1.0, 1.0, 1.0, 1.0, 1.1], 1.0, 0.01, 0.0)
    with pytest.raises(ValueError):
        measure.settle_time(time, [0, 1.0, np.nan, 1.0, 1.0, 1.0], 1.0, 0.01, 0.0)


# INTEGRATOR_OFFSET

@pytest.mark.parametrize("slope, gain, expected", [(-3e-3, 0.5, 6e-3), (1.5e-3, 0.5, -3e-3), (-3e-3, 0.25, 12e-3)])
def test_integrator_offset(slope, gain, expected):
    cycles = np.arange(64)
    samples = 0.9 + slope * cycles + 1e-4 * np.sin(1.7 * cycles)
    assert measure.integrator_offset(samples, gain) == pytest.approx(expected, rel=1e-2)


@pytest.mark.parametrize("samples, gain", [([0.9, 0.91], 0.5), ([0.9, 0.91, 0.92], 0.0), ([0.9, np.nan, 0.92], 0.5)])
def test_integrator_offset_bad(samples, gain):
    with pytest.raises(ValueError):
        measure.integrator_offset(samples, gain)


def second_order_loop(u, cycles, input_gain=0.2, offset=0.0):
    x1 = x2 = 0.0
    y = -1.0
    bits, states = [], []
    for _ in range(cycles):
        x1 += input_gain * u + offset - 0.2 * y
        x2 += 0.4 * x1 - 0.08 * y
        y = 1.0 if x2 > 0 else -1.0
        bits.append(y)
        states.append(x1)
    return np.array(bits), np.array(states)


# Bit n is decided on state n, and state n holds the reference charge of bit n - 1, so the bits
# of cycles 32 to 287 pair with states 32 and 288.
def test_count_free_error_ideal_loop():
    bits, states = second_order_loop(0.3, 289)
    counted = bits[32:288]
    assert measure.mean_error_pct(counted, 0.3) > 0.1
    error = measure.count_free_error_pct(counted, 0.3, states[32], states[288])
    assert error == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("gain, offset, expected", [(0.202, 0.0, 0.5), (0.2, -0.0004, -0.2)])
def test_count_free_error_gain_and_offset(gain, offset, expected):
    bits, states = second_order_loop(0.5, 289, input_gain=gain, offset=offset)
    error = measure.count_free_error_pct(bits[32:288], 0.5, states[32], states[288])
    assert error == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("bits, u, start, end", [
    ([], 0.5, 0.0, 0.1), ([1, 0, 1], 0.5, 0.0, 0.1), ([1, -1], 1.5, 0.0, 0.1),
    ([1, -1], 0.5, float("nan"), 0.1)])
def test_count_free_error_bad(bits, u, start, end):
    with pytest.raises(ValueError):
        measure.count_free_error_pct(bits, u, start, end)
