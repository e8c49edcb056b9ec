import os

import numpy as np


# INPUT CHECKS

def _vector(name, values, minimum=1):
    array = np.asarray(values)
    if array.dtype.kind not in "biufc":
        raise ValueError(f"{name}: not numeric")
    if array.ndim != 1 or array.size < minimum:
        raise ValueError(f"{name}: need a 1-D array of at least {minimum} values")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: holds nan or inf")
    return array


def _scale(name, values, minimum=2):
    array = _vector(name, values, minimum).astype(float)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name}: must increase strictly")
    return array


def _pair(scale_name, scale, data_name, data, minimum=2):
    scale = _scale(scale_name, scale, minimum)
    data = _vector(data_name, data, minimum)
    if data.size != scale.size:
        raise ValueError(f"{data_name}: {data.size} values against {scale.size} in {scale_name}")
    return scale, data


# WRDATA FILES

def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    ngspice 45 writes the scale once and a complex (AC) vector as two columns, real
    and imaginary, under the same name twice; such a pair comes back complex.
    """
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no header or no data rows")
    names, rows = lines[0], lines[1:]
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise ValueError(f"{path} line {number}: {len(row)} columns under {len(names)} names")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: non-numeric value ({error})") from None
    data, column = {}, 0
    while column < len(names):
        name = names[column]
        if name in data:
            raise ValueError(f"{path}: vector {name} appears twice")
        if column + 1 < len(names) and names[column + 1] == name:
            data[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            data[name] = table[:, column]
            column += 1
    return data


def merge_repeated_times(data):
    """Keep the last of any points that wrdata printed with the same time.

    ngspice prints time to ten digits, so two steps a few fs apart at a breakpoint can come out
    equal. A time that goes backwards is an error.
    """
    time = _vector("time", data["time"], minimum=2)
    if np.any(np.diff(time) < 0):
        raise ValueError("time: goes backwards")
    keep = np.append(time[1:] > time[:-1], True)
    return {name: np.asarray(values)[keep] for name, values in data.items()}


# MODULATOR OUTPUT

def bitstream(time, bit_voltage, period, first_cycle, cycles, phase, threshold, guard=3e-9):
    """Sample the bit once a cycle at (first_cycle + k) * period + phase, as +1 or -1."""
    time, bit_voltage = _pair("time", time, "bit_voltage", bit_voltage)
    if period <= 0 or cycles < 1 or guard < 0:
        raise ValueError("period and cycles must be positive")
    samples = (first_cycle + np.arange(cycles)) * period + phase
    if samples[0] < time[0] or samples[-1] > time[-1]:
        raise ValueError(f"record {time[0]:g} to {time[-1]:g} s does not cover samples "
                         f"{samples[0]:g} to {samples[-1]:g} s")
    above = bit_voltage > threshold
    edges = np.nonzero(above[1:] != above[:-1])[0]
    if edges.size:
        v0, v1 = bit_voltage[edges], bit_voltage[edges + 1]
        t0, t1 = time[edges], time[edges + 1]
        crossings = t0 + (threshold - v0) / (v1 - v0) * (t1 - t0)
        nearest = np.min(np.abs(samples[:, None] - crossings[None, :]), axis=1)
        if np.any(nearest < guard):
            bad = samples[np.argmin(nearest)]
            raise ValueError(f"sample at {bad:g} s lies within {guard:g} s of a bit transition")
    level = np.interp(samples, time, bit_voltage)
    return np.where(level > threshold, 1, -1)


def rising_edges(time, signal, threshold):
    """Times at which the signal rises through the threshold, by linear interpolation."""
    time, signal = _pair("time", time, "signal", signal)
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    v0, v1 = signal[index], signal[index + 1]
    return time[index] + (threshold - v0) / (v1 - v0) * (time[index + 1] - time[index])


def wrong_decisions(time, difference, clock, bit, threshold, margin, read_delay, t_start):
    """Decisions whose bit disagrees with the sign of the comparator input.

    The input difference is read at each rising clock edge after t_start and the bit
    read_delay later; a one must follow a positive difference. Edges where the
    difference is within margin of zero are not judged. Returns (wrong, judged).
    """
    time, difference = _pair("time", time, "difference", difference)
    clock = _vector("clock", clock)
    bit = _vector("bit", bit)
    if clock.size != time.size or bit.size != time.size:
        raise ValueError("clock and bit must have one value for each time point")
    if margin < 0 or read_delay <= 0:
        raise ValueError("margin must be non-negative and read_delay positive")
    edges = rising_edges(time, clock, threshold)
    edges = edges[(edges > t_start) & (edges + read_delay <= time[-1])]
    if edges.size == 0:
        raise ValueError(f"no rising clock edge after {t_start:g} s")
    level = np.interp(edges, time, difference)
    judged = np.abs(level) > margin
    ones = np.interp(edges + read_delay, time, bit) > threshold
    wrong = judged & (ones != (level > 0))
    return int(np.count_nonzero(wrong)), int(np.count_nonzero(judged))


def mean_error_pct(bits, u):
    """Distance of the bitstream mean from the normalised input u, in percent."""
    bits = _vector("bits", bits)
    if not np.all(np.abs(bits) == 1):
        raise ValueError("bits: every value must be +1 or -1")
    if not np.isfinite(u) or abs(u) > 1:
        raise ValueError(f"u = {u}: must lie in -1 to 1")
    return abs(float(np.mean(bits)) - u) * 100


# LOOP STABILITY

def loop_gain_tian(tv, ti):
    """Loop gain T = (Tv Ti - 1)/(Tv + Ti + 2) from the voltage and current return ratios.

    Sign convention: Tv = -v(returned)/v(injected) and Ti = -i(returned)/i(injected),
    so T is positive at DC in a negative-feedback loop and the closed loop goes as 1/(1 + T).
    """
    tv = _vector("tv", tv).astype(complex)
    ti = _vector("ti", ti).astype(complex)
    if tv.size != ti.size:
        raise ValueError(f"tv has {tv.size} values, ti {ti.size}")
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise ValueError("tv + ti + 2 is zero")
    return (tv * ti - 1) / denominator


def phase_margin(freq, gain):
    """Unity-gain frequency and phase margin (degrees) of a loop gain T, positive at DC.

    Every crossing of |T| = 1 is found by interpolation in log frequency; the one with
    the smallest margin is returned.
    """
    freq, gain = _pair("freq", freq, "gain", gain)
    if freq[0] <= 0:
        raise ValueError("freq: must be positive")
    if np.any(gain == 0):
        raise ValueError("gain: holds zero")
    log_f = np.log10(freq)
    log_mag = np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    crossings = np.nonzero(np.sign(log_mag[1:]) != np.sign(log_mag[:-1]))[0]
    if crossings.size == 0:
        raise ValueError("gain: |T| never crosses unity")
    best = None
    for i in crossings:
        fraction = log_mag[i] / (log_mag[i] - log_mag[i + 1])
        unity = 10 ** (log_f[i] + fraction * (log_f[i + 1] - log_f[i]))
        margin = 180 + phase[i] + fraction * (phase[i + 1] - phase[i])
        if best is None or margin < best[1]:
            best = (float(unity), float(margin))
    return best


def dc_gain_db(gain, freq=None):
    """20 log10 |gain| at the lowest frequency (the first point unless freq is given)."""
    gain = _vector("gain", gain)
    index = 0
    if freq is not None:
        freq = _vector("freq", freq)
        if freq.size != gain.size:
            raise ValueError(f"freq has {freq.size} values, gain {gain.size}")
        index = int(np.argmin(freq))
    if gain[index] == 0:
        raise ValueError("gain: zero at the lowest frequency")
    return float(20 * np.log10(np.abs(gain[index])))


# TRANSIENT FIGURES

def average_power(time, current, vdd, t_start, t_stop):
    """Mean of vdd x current over t_start..t_stop (current drawn from the supply, positive)."""
    time, current = _pair("time", time, "current", current)
    if not time[0] <= t_start < t_stop <= time[-1]:
        raise ValueError(f"window {t_start:g} to {t_stop:g} s not inside the record "
                         f"{time[0]:g} to {time[-1]:g} s")
    inside = (time > t_start) & (time < t_stop)
    grid = np.concatenate(([t_start], time[inside], [t_stop]))
    values = np.interp(grid, time, current)
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return float(vdd * charge / (t_stop - t_start))


def settle_time(time, signal, target, tolerance, t_start):
    """First time after t_start from which the signal stays within tolerance of target."""
    time, signal = _pair("time", time, "signal", signal)
    if tolerance <= 0:
        raise ValueError("tolerance must be positive")
    if not time[0] <= t_start < time[-1]:
        raise ValueError(f"t_start {t_start:g} s not inside the record")
    grid = np.concatenate(([t_start], time[time > t_start]))
    error = np.abs(np.interp(grid, time, signal) - target) - tolerance
    if error[-1] > 0:
        raise ValueError(f"signal ends {error[-1] + tolerance:g} from target, outside {tolerance:g}")
    outside = np.nonzero(error > 0)[0]
    if outside.size == 0:
        return float(t_start)
    i = outside[-1]
    return float(grid[i] + error[i] / (error[i] - error[i + 1]) * (grid[i + 1] - grid[i]))


def drift(time, signal, t_start, t_end):
    """How far the signal at t_start lies from its value at t_end."""
    time, signal = _pair("time", time, "signal", signal)
    if not time[0] <= t_start < t_end <= time[-1]:
        raise ValueError(f"{t_start:g} to {t_end:g} s not inside the record "
                         f"{time[0]:g} to {time[-1]:g} s")
    start, end = np.interp([t_start, t_end], time, signal)
    return float(abs(start - end))


def largest_deviation(time, signal, times):
    """Largest magnitude of the signal at the given times."""
    time, signal = _pair("time", time, "signal", signal)
    times = _vector("times", times)
    if times.min() < time[0] or times.max() > time[-1]:
        raise ValueError(f"{times.min():g} to {times.max():g} s not inside the record "
                         f"{time[0]:g} to {time[-1]:g} s")
    return float(np.max(np.abs(np.interp(times, time, signal))))


# INTEGRATOR OFFSET

def integrator_offset(samples, gain):
    """Input-referred offset from integrator output samples taken once a cycle.

    A straight line fitted to the samples gives the slope per cycle; the offset is minus
    that slope divided by the charge gain (output step per volt of input).
    """
    samples = _vector("samples", samples, minimum=3)
    if not np.isfinite(gain) or gain == 0:
        raise ValueError(f"gain = {gain}: must be finite and non-zero")
    slope = np.polyfit(np.arange(samples.size), samples, 1)[0]
    return float(-slope / gain)


def count_free_error_pct(bits, u, state_start, state_end, gain=0.2):
    """DC error of a bitstream mean with its count step taken out, in percent of full scale.

    Over N cycles the first integrator gains gain * (N u - sum(y)), so mean(y) + (x1[end] -
    x1[start]) / (gain N) is the loop's own estimate of u. What differs from u is the circuit's
    DC error. Signed.
    """
    bits = _vector("bits", bits)
    if not np.all(np.abs(bits) == 1):
        raise ValueError("bits: every value must be +1 or -1")
    if not np.isfinite(u) or abs(u) > 1:
        raise ValueError(f"u = {u}: must lie in -1 to 1")
    if not (np.isfinite(state_start) and np.isfinite(state_end)):
        raise ValueError("states must be finite")
    if not np.isfinite(gain) or gain <= 0:
        raise ValueError(f"gain = {gain}: must be finite and positive")
    estimate = float(np.mean(bits)) + (state_end - state_start) / (gain * bits.size)
    return 100 * (estimate - u)
