import argparse
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from dogwatch import calcode, measure, post, spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches", "model")

REFERENCE = 0.9             # differential reference; states are in units of it
FULL_SCALES = {0: 0.9, 1: 0.45}
INPUT_LEVEL = 0.25          # u of the first integrator's input steps
STATE_LEVEL = 0.25          # x1 of the second integrator's input steps
TRIM_CODES = 64
SECOND_PHASE = 0.95e-6      # late in P2, where the second integrator ends its transfer
COMPARATOR_TRIALS = 5
DC_INPUTS = (-0.5, -0.25, 0.0, 0.25, 0.5)
DC_CYCLES = 20000
DC_GAIN_TOLERANCE_PCT = 0.5
RUNAWAY = 10.0              # a model state this large means the loop is unstable
# Fitted steps missed the runs by 1.1e-4 at most and late shares stayed under 1e-3. A deck
# whose sources run a cycle ahead of the schedule below misses by a whole reference step, and
# one a cycle behind puts the whole step a cycle late.
FIT_RESIDUAL_LIMIT = 1e-3
LATE_SHARE_LIMIT = 0.1
# The block runs are independent ngspice runs, each in its own folder and on one thread. Run
# side by side, they end with the longest, which also shortens a planted fault's reruns.
WORKERS = 4


# SCHEDULES
# The bit (y = +1 for D high) and the input of each cycle, as the decks in benches/model apply
# them. Cycles 0 to 3 are in reset and cycle 4 carries the reset's own charge.

def _alternating(first, count):
    return [first * (-1) ** i for i in range(count)]


REFERENCE_PATTERN = [-1, 1, -1, 1, -1, 1, 1, -1, -1, 1, 1]       # cycles 0 to 10
FIRST_BITS = np.array(REFERENCE_PATTERN + _alternating(-1, 16))   # cycles 0 to 26
FIRST_INPUTS = np.zeros(27)
FIRST_INPUTS[11:13] = 1
FIRST_INPUTS[13:15] = -1
FIRST_FIT = (5, 14)                     # steps fitted for the gains
FIRST_TRIM_PAIRS = {63: [(14, 16), (20, 22)], 0: [(16, 18), (18, 20)]}
FIRST_OFFSET_STATES = (22, 24, 26)
FIRST_LAST = 26

SECOND_BITS = np.array(REFERENCE_PATTERN + _alternating(-1, 12))  # cycles 0 to 22
SECOND_INPUTS = np.zeros(23)
SECOND_INPUTS[11:15] = 1
SECOND_INPUTS[17:21] = -1
SECOND_FIT = (5, 22)
SECOND_LAST = 22


class BlockRunError(Exception):
    pass


# BLOCK RUNS

def run_deck(folder, bench, header, netlist, parameters):
    """Run one bench of benches/model in its own folder; returns the run's folder, its log and
    its CPU seconds."""
    run_folder = os.path.join(folder, bench)
    shutil.rmtree(run_folder, ignore_errors=True)
    try:
        deck = spice.compose(os.path.join(BENCHES, bench + ".sp"), header, netlist, parameters)
        log_text, cpu = spice.run(run_folder, deck)
    except (spice.SimulationError, ValueError) as error:
        raise BlockRunError(f"{bench}: {error}") from None
    return run_folder, log_text, cpu


def read_record(run_folder, name):
    data = measure.read_wrdata(os.path.join(run_folder, name))
    if "time" in data:
        data = measure.merge_repeated_times(data)
    return data


def require(data, names):
    missing = [name for name in names if name not in data]
    if missing:
        raise ValueError(f"record holds no {', '.join(missing)}")


def cycle_states(data, name, last, phase, scale):
    """Model states x[0..last], read once a cycle at the given phase and scaled."""
    require(data, ["time", name])
    return scale * post.states(data, name, first=0, count=last + 1, phase=phase)


def common_mode_drift_mv(data, name, first, last, phase):
    """How far a common mode moves between two cycles' reads, in mV."""
    require(data, ["time", name])
    return 1e3 * measure.drift(data["time"], data[name], first * post.PERIOD + phase,
                               last * post.PERIOD + phase)


# DERIVATION

def fit_steps(states, inputs, bits, first, last, drift=False, leak=False):
    """Least-squares fit of the state steps of cycles first..last to

        x[n] - x[n-1] = a_u u[n] + b_u u[n-1] - a_r y[n] - b_r y[n-1] + c (+ c1 (n - last))
                        (- leak x[n-1])

    which is the model's integrator written out, with a = gain (1 - settling) and
    b = gain settling. Returns the input and reference gains (a + b), their settling shares
    b / (a + b), the offset c at the last cycle and, when fitted, the drift and the leak."""
    states = np.asarray(states, dtype=float)
    inputs = np.asarray(inputs, dtype=float)
    bits = np.asarray(bits, dtype=float)
    if first < 1 or last >= min(states.size, inputs.size, bits.size):
        raise ValueError(f"cycles {first} to {last} not inside the record")
    if not np.all(np.isfinite(states[first - 1:last + 1])):
        raise ValueError("states hold nan or inf")
    cycles = np.arange(first, last + 1)
    columns = [inputs[cycles], inputs[cycles - 1], -bits[cycles], -bits[cycles - 1],
               np.ones(cycles.size)]
    if drift:
        columns.append(cycles - float(last))
    if leak:
        columns.append(-states[cycles - 1])
    matrix = np.column_stack(columns)
    if cycles.size <= matrix.shape[1] or np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise ValueError("the schedule does not separate the fitted terms")
    steps = states[cycles] - states[cycles - 1]
    solution = np.linalg.lstsq(matrix, steps, rcond=None)[0]
    a_u, b_u, a_r, b_r, offset = solution[:5]
    if a_u + b_u == 0 or a_r + b_r == 0:
        raise ValueError("an input or reference gain came out zero")
    result = {"input_gain": a_u + b_u, "input_settling": b_u / (a_u + b_u),
              "reference_gain": a_r + b_r, "settling": b_r / (a_r + b_r), "offset": offset,
              "residual": float(np.max(np.abs(matrix @ solution - steps)))}
    index = 5
    if drift:
        result["drift"] = solution[index]
        index += 1
    if leak:
        result["leak"] = solution[index]
    return result


def checked_fit(stage, *arguments, **options):
    fit = fit_steps(*arguments, **options)
    if fit["residual"] > FIT_RESIDUAL_LIMIT:
        raise ValueError(f"the {stage} integrator's steps miss the schedule by "
                         f"{fit['residual']:.3g}")
    if abs(fit["settling"]) > LATE_SHARE_LIMIT:
        raise ValueError(f"the {stage} integrator's steps miss the schedule: "
                         f"{fit['settling']:.3g} of each reference step lands a cycle late")
    return fit


def pair_slope(states, pairs):
    """Mean state step per cycle over spans (start, end) of whole toggling pairs."""
    slopes = []
    for start, end in pairs:
        if not 0 <= start < end < len(states) or (end - start) % 2:
            raise ValueError(f"span {start} to {end} is not whole pairs inside the record")
        slopes.append((states[end] - states[start]) / (end - start))
    return float(np.mean(slopes))


def line_slope(states, indices):
    """State step per cycle of a straight line through the states at the given cycles."""
    indices = np.asarray(indices)
    states = np.asarray(states, dtype=float)
    if indices.size < 2 or indices.min() < 0 or indices.max() >= states.size:
        raise ValueError(f"cycles {indices.tolist()} not inside the record")
    values = states[indices]
    if not np.all(np.isfinite(values)):
        raise ValueError("states hold nan or inf")
    return float(np.polyfit(indices, values, 1)[0])


def trim_codes(dc_transfer, step_code0, step_code63, offset):
    """State step per cycle of every trim code against VTRIM at VCM.

    The transient gives the whole step at codes 0 and 63, offset included; the DC transfer of
    the DAC (VTRIM less VCM at each code) gives the shape between them."""
    transfer = np.asarray(dc_transfer, dtype=float)
    if transfer.shape != (TRIM_CODES,):
        raise ValueError(f"dc_transfer: {transfer.size} codes, not {TRIM_CODES}")
    if not np.all(np.isfinite(transfer)) or not np.all(np.isfinite([step_code0, step_code63, offset])):
        raise ValueError("trim figures hold nan or inf")
    span = transfer[-1] - transfer[0]
    if span == 0:
        raise ValueError("dc_transfer: codes 0 and 63 give the same VTRIM")
    low, high = step_code0 - offset, step_code63 - offset
    return low + (high - low) * (transfer - transfer[0]) / span


def input_referred_uv(state_step, input_gain, full_scale):
    """A state step per cycle as the input voltage that would cause it, in uV."""
    if input_gain == 0:
        raise ValueError("input_gain is zero")
    return 1e6 * state_step * full_scale / input_gain


def comparator_threshold(log_text):
    """Comparator threshold in mV, the mean of those after a low and after a high decision."""
    trials = re.findall(r"^trial = (\S+) (\S+)\s*$", log_text, re.MULTILINE)
    if len(trials) != COMPARATOR_TRIALS:
        raise ValueError(f"comparator: {len(trials)} trials printed, not {COMPARATOR_TRIALS}")
    values = {}
    for name in ("after_low_mv", "after_high_mv"):
        found = re.findall(rf"^{name} = (\S+)\s*$", log_text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"comparator: {name} printed {len(found)} times")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise ValueError(f"comparator: {name} = {found[0]} is not a number") from None
        if not np.isfinite(values[name]):
            raise ValueError(f"comparator: {name} is not finite")
    return (values["after_low_mv"] + values["after_high_mv"]) / 2


# MODEL LOOP

def model_loop(parameters, u, cycles, trim_code=32):
    """The model's loop from a zero state at a DC input; returns the mean of y and the largest
    state magnitude."""
    p = parameters
    trim = p[f"trim_code_{trim_code}"]
    x1 = x2 = d1_last = d2_last = 0.0
    y = -1.0
    total = 0.0
    largest = 0.0
    for _ in range(cycles):
        d1 = p["input_gain"] * u - p["reference_gain"] * y + p["offset1"] + trim
        x1 = (1 - p["leak1"]) * x1 + (1 - p["settling1"]) * d1 + p["settling1"] * d1_last
        d2 = p["gain2"] * x1 - p["reference_gain2"] * y + p["offset2"]
        x2 = (1 - p["leak2"]) * x2 + (1 - p["settling2"]) * d2 + p["settling2"] * d2_last
        y = 1.0 if x2 - p["comparator_offset"] > 0 else -1.0
        d1_last, d2_last = d1, d2
        total += y
        largest = max(largest, abs(x1), abs(x2))
        if largest > RUNAWAY:
            break
    return total / cycles, largest


def ideal_parameters():
    parameters = {"input_gain": 0.2, "reference_gain": 0.2, "offset1": 0.0, "leak1": 0.0,
                  "settling1": 0.0, "gain2": 0.4, "reference_gain2": 0.08, "offset2": 0.0,
                  "leak2": 0.0, "settling2": 0.0, "comparator_offset": 0.0}
    parameters.update({f"trim_code_{code}": 0.0 for code in range(TRIM_CODES)})
    return parameters


def dc_gain(parameters, inputs=DC_INPUTS, cycles=DC_CYCLES):
    """Slope of the loop's mean bit against u over DC inputs, and its largest state."""
    means, largest = [], 0.0
    for u in inputs:
        mean, peak = model_loop(parameters, u, cycles)
        largest = max(largest, peak)
        if largest > RUNAWAY:
            return float("nan"), largest
        means.append(mean)
    return float(np.polyfit(inputs, means, 1)[0]), largest


def dc_gain_error_pct(parameters):
    """Distance of the model's DC gain from the ideal loop's, in percent; an unstable or
    out-of-tolerance loop fails."""
    gain, largest = dc_gain(parameters)
    if largest > RUNAWAY:
        raise ValueError(f"the model loop runs away (a state reached {largest:.3g})")
    ideal, _ = dc_gain(ideal_parameters())
    error = 100 * (gain / ideal - 1)
    if abs(error) > DC_GAIN_TOLERANCE_PCT:
        raise ValueError(f"the model's DC gain is {error:+.3f} % from the ideal loop's")
    return error


# PARAMETERS

def first_parameters(data, full_scale, dc_transfer):
    """Input, reference, settling, offset and trim of the first integrator."""
    require(data, ["time", "s1", "cm1"])
    # the CDS stage inverts, so the model's x1 is minus the differential output
    states = cycle_states(data, "s1", FIRST_LAST, post.STATE_PHASE, -1 / REFERENCE)
    inputs = INPUT_LEVEL * FIRST_INPUTS
    fit = checked_fit("first", states, inputs, FIRST_BITS, *FIRST_FIT, drift=True)
    offset = line_slope(states, FIRST_OFFSET_STATES)
    steps = {code: pair_slope(states, pairs) for code, pairs in FIRST_TRIM_PAIRS.items()}
    codes = trim_codes(dc_transfer, steps[0], steps[63], offset)
    parameters = {
        "input_gain": fit["input_gain"],
        "reference_gain": fit["reference_gain"],
        "offset1": offset,
        # The first integrator leaks nothing. C2 is never reset, and the OTA error enters each
        # cycle only as C_X (e_dump - e_transfer), a difference of two output levels, so finite
        # gain moves the charge gain and brings a share of each step a cycle late, both
        # measured here. A tt run with 20 pF on X leaked under 2e-5 a cycle, where
        # C_X / (C2 A) at 90 dB would be 7e-4.
        "leak1": 0.0,
        # late share of the reference steps, from steps after a held and after a changed D;
        # it holds finite gain and what the dump leaves on X, and sits near the default
        # tolerances' floor of about 5e-4
        "settling1": fit["settling"],
    }
    parameters.update({f"trim_code_{code}": float(value) for code, value in enumerate(codes)})
    step = (codes[-1] - codes[0]) / (TRIM_CODES - 1)
    parameters["trim_step_uv"] = input_referred_uv(step, fit["input_gain"], full_scale)
    samples = post.states(data, "s1", first=FIRST_OFFSET_STATES[0], count=len(FIRST_OFFSET_STATES),
                          step=2)
    figures = {
        "offset1_uv": 1e6 * measure.integrator_offset(samples, 2 * fit["input_gain"] * REFERENCE
                                                      / full_scale),
        "input_settling1": fit["input_settling"],
        "fit1_residual": fit["residual"],
        "cm1_drift_mv": common_mode_drift_mv(data, "cm1", FIRST_OFFSET_STATES[0], FIRST_LAST,
                                             post.STATE_PHASE),
    }
    return parameters, figures


def offset_parameters(data):
    """offset_cal1 and offset1 as model state steps, from the calcode deck's CAL-high and
    CAL-low segments; the first integrator inverts."""
    cal, pins = (-np.polyfit(np.arange(samples.size), samples, 1)[0] / (2 * REFERENCE)
                 for samples in calcode.segment_states(data))
    return {"offset_cal1": cal, "offset1": pins}


def second_parameters(data):
    """Gain, reference, leak, settling and offset of the second integrator."""
    require(data, ["time", "s2", "cm2"])
    states = cycle_states(data, "s2", SECOND_LAST, SECOND_PHASE, 1 / REFERENCE)
    inputs = STATE_LEVEL * SECOND_INPUTS
    fit = checked_fit("second", states, inputs, SECOND_BITS, *SECOND_FIT, drift=True, leak=True)
    # The sampling and reference plates are reset to VCMX each P1, so the charge that the OTA
    # error (x2 over the DC gain) leaves on them is lost every cycle. That is a true leak,
    # fitted here from the states held near 0.4 and near 0.
    parameters = {
        "gain2": fit["input_gain"],
        "reference_gain2": fit["reference_gain"],
        "offset2": fit["offset"],
        "leak2": fit["leak"],
        "settling2": fit["settling"],
    }
    figures = {"input_settling2": fit["input_settling"], "fit2_residual": fit["residual"],
               "cm2_drift_mv": common_mode_drift_mv(data, "cm2", SECOND_FIT[0], SECOND_LAST,
                                                    SECOND_PHASE)}
    return parameters, figures


def block_parameters(folder, header, netlist, lowrange, offsets=False):
    """Run every block deck in folder at one corner and range; returns the model's parameters,
    further figures and each run's CPU seconds. With offsets, offset1 and offset_cal1 come from
    a run of the calcode deck at its tighter tolerance, with the trim string's ends at VCM."""
    if lowrange not in FULL_SCALES:
        raise ValueError(f"lowrange = {lowrange}: must be 0 or 1")
    full_scale = FULL_SCALES[lowrange]
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise BlockRunError(f"{path}: no such file")
    cpu = {}
    runs = {"trim_dc": {}, "first": {"lowrange": lowrange, "vfs": full_scale, "uin": INPUT_LEVEL},
            "second": {"xin": STATE_LEVEL}, "comparator": {}}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        # longest first
        if offsets:
            offset_run = pool.submit(calcode.simulate, os.path.join(folder, "offsets"), "offsets",
                                     header, netlist,
                                     calcode.segment_parameters(lowrange, (1, 32), (0, 32), span=0))
        started = {bench: pool.submit(run_deck, folder, bench, header, netlist, values)
                   for bench, values in runs.items()}
        done = {}
        for bench, future in started.items():
            run_folder, log_text, cpu[bench] = future.result()
            done[bench] = (run_folder, log_text)
        if offsets:
            try:
                offset_data, cpu["offsets"] = offset_run.result()
            except (spice.SimulationError, OSError) as error:
                raise BlockRunError(f"offsets: {error}") from None

    dc = read_record(done["trim_dc"][0], "trim_dc.txt")
    require(dc, ["code", "dac"])
    if not np.array_equal(np.round(dc["code"]), np.arange(TRIM_CODES)):
        raise ValueError("trim_dc.txt does not hold codes 0 to 63 in order")
    first, first_figures = first_parameters(read_record(done["first"][0], "first.txt"), full_scale,
                                            dc["dac"])
    if offsets:
        first.update(offset_parameters(offset_data))
        for name in ("offset_cal1", "offset1"):
            first_figures[f"{name}_uv"] = input_referred_uv(first[name], first["input_gain"],
                                                            full_scale)
    second, second_figures = second_parameters(read_record(done["second"][0], "second.txt"))
    threshold_mv = comparator_threshold(done["comparator"][1])

    parameters = {**first, **second, "comparator_offset": threshold_mv / 1000 / REFERENCE,
                  "fullscale_v": full_scale}
    figures = {**first_figures, **second_figures, "comparator_threshold_mv": threshold_mv}
    figures["model_dc_gain_error_pct"] = dc_gain_error_pct(parameters)
    return parameters, figures, cpu


def write_parameters(path, parameters, corner="unnamed corner"):
    with open(path, "w") as handle:
        handle.write(f"# Generated by python3 -m dogwatch.blocks from block runs at {corner}\n")
        for name, value in parameters.items():
            handle.write(f"{name} {value:.9g}\n")


# COMMAND LINE

def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m dogwatch.blocks")
    parser.add_argument("--out", required=True, help="parameter file to write")
    parser.add_argument("--offsets", action="store_true",
                        help="offset1 and offset_cal1 from the calcode deck")
    options = parser.parse_args(arguments)
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                 "SIGNOFF_LOWRANGE") if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"blocks: {', '.join(missing)} not set")
    try:
        lowrange = float(os.environ["SIGNOFF_LOWRANGE"])
    except ValueError:
        lowrange = None
    if lowrange not in (0, 1):
        raise SystemExit(f"blocks: SIGNOFF_LOWRANGE = {os.environ['SIGNOFF_LOWRANGE']}, not 0 or 1")
    lowrange = int(lowrange)
    corner = f"{os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}, "
    corner += "low range" if lowrange else "high range"
    try:
        folder = os.path.join(os.environ["SIGNOFF_DIR"], "blocks")
        os.makedirs(folder, exist_ok=True)
        parameters, figures, cpu = block_parameters(
            folder, os.path.abspath(os.environ["SIGNOFF_HEADER"]),
            os.path.abspath(os.environ["SIGNOFF_NETLIST"]), lowrange, options.offsets)
        write_parameters(options.out, parameters, corner)
    except (BlockRunError, ValueError, OSError) as error:
        raise SystemExit(f"blocks: {error}") from None
    for name, value in {**parameters, **figures}.items():
        post.report(name, value)
    for run, seconds in cpu.items():
        post.report(f"cpu_{run}_s", seconds)
    post.report("cpu_s", sum(cpu.values()))


if __name__ == "__main__":
    main(sys.argv[1:])
