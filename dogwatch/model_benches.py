import os
import subprocess
import sys

import numpy as np

from dogwatch import measure, model, post, spice, spectrum as spectra

REFERENCE = 0.9             # differential reference, V
HALF_SCALE = 0.5
RESET_CYCLES = 4
RUN_CYCLES = 293            # as the transistor run: 32 settling and 256 counted after the reset
FIRST_COUNTED = 32
COUNTED = 256
STATE_CYCLE = 36            # x1 of cycle 32 is read in P1 of the cycle starting at 36 us
SINE_AMPLITUDE = 0.5        # -6 dBFS
SINE_HZ = 600.0
SINE_CYCLES = 500_000       # 300 whole periods
OVERLOAD_AMPLITUDE = 0.9
OVERLOAD_CYCLES = 50_000    # 30 whole periods
MODEL_SEED = 1
SOURCE_NOTE = "figures named model_*, agreement_pct and dc_error_difference_pct come from the model"


def environment():
    folder = os.environ["SIGNOFF_DIR"]
    lowrange = float(os.environ.get("SIGNOFF_LOWRANGE", "0"))
    if lowrange not in (0, 1):
        raise ValueError(f"SIGNOFF_LOWRANGE = {lowrange}: must be 0 or 1")
    return folder, int(lowrange)


def report(name, value):
    print(f"{name} = {value:.6g}")


# PARAMETERS FROM BLOCK RUNS

def block_parameters(folder, noise, offsets=False):
    """Run the block benches of this corner and range and write the model's parameter file.
    Noise comes from the noise estimate, or is left at zero for a comparison with the
    transistors, whose transient is noiseless. With offsets, the first integrator's offsets in
    and out of CAL come from their own run."""
    path = os.path.join(folder, "model_parameters.txt")
    command = [sys.executable, "-m", "dogwatch.blocks", "--out", path]
    # the noise estimate runs beside the block runs
    noise_log = os.path.join(folder, "noise.log")
    if noise:
        with open(noise_log, "w") as log:
            estimate = subprocess.Popen([sys.executable, "-m", "dogwatch.noise"], stdout=log,
                                        stderr=subprocess.STDOUT, text=True)
    run = subprocess.run(command + (["--offsets"] if offsets else []), capture_output=True,
                         text=True)
    with open(os.path.join(folder, "blocks.log"), "w") as log:
        log.write(run.stdout + run.stderr)
    noise_code = estimate.wait() if noise else 0
    if run.returncode != 0:
        raise model.SimulationError("the block runs failed; see blocks.log")
    if not noise:
        return path, {}
    if noise_code != 0:
        raise model.SimulationError("the noise estimate failed; see noise.log")
    with open(noise_log) as log:
        text = log.read()
    figures = post_figures(text)
    with open(path, "a") as parameters:
        for name in ("noise1", "noise2"):
            if name in figures:
                parameters.write(f"{name} {figures[name]:.9g}\n")
    if "noise1" not in figures:
        raise ValueError("the noise estimate printed no noise1")
    return path, figures


def post_figures(text):
    """Figures printed as "name = number" lines."""
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = float(value)
    return figures


def model_record(folder, binary, parameters, name, **settings):
    path = os.path.join(folder, f"{name}.txt")
    model.simulate(binary, folder, f"{name}.log", parameters=parameters, record=path, **settings)
    return model.read_record(path, settings["cycles"])


# MODULATOR

def modulator():
    folder, lowrange = environment()

    # TRANSISTORS
    deck = spice.compose("benches/modulator.sp", os.environ["SIGNOFF_HEADER"],
                         os.environ["SIGNOFF_NETLIST"], {"lowrange": lowrange, "level": HALF_SCALE})
    spice.run(folder, deck, "modulator")
    bits, level = post.bitstream("mean_error_pct")
    post.first_common_mode()
    states = post.states(post.run_file("states.txt"), "s1", first=STATE_CYCLE, count=2,
                         step=COUNTED)
    # the first integrator inverts, so x1 is minus its differential output
    transistor_error = measure.count_free_error_pct(bits, level, -states[0] / REFERENCE,
                                                    -states[1] / REFERENCE)
    report("dc_error_pct", transistor_error)

    # MODEL
    # The first integrator's offset comes from the offset run. The first run's two pairs of
    # cycles at the default reltol read up to 90 uV off at ff_hot, and the model's 256-cycle
    # count moved by one for some 15 uV of offset.
    parameters, _ = block_parameters(folder, noise=False, offsets=True)
    binary = model.build(folder, "model_run", [model.MODEL, "benches/model_run.sv"])
    model_bits, x1, _ = model_record(folder, binary, parameters, "model_dc", cycles=RUN_CYCLES,
                                     reset_cycles=RESET_CYCLES, lowrange=lowrange,
                                     level=HALF_SCALE, noise=0)
    counted = model_bits[FIRST_COUNTED:FIRST_COUNTED + COUNTED]
    model_error = measure.count_free_error_pct(counted, HALF_SCALE, x1[FIRST_COUNTED],
                                               x1[FIRST_COUNTED + COUNTED])
    print(SOURCE_NOTE)
    report("model_bit_mean", np.mean(counted))
    report("model_mean_error_pct", measure.mean_error_pct(counted, HALF_SCALE))
    report("model_dc_error_pct", model_error)
    report("agreement_pct", 100 * abs(np.mean(counted) - np.mean(bits)))
    report("dc_error_difference_pct", abs(model_error - transistor_error))


# CALIBRATION

TOTAL_OFFSET = 1.5e-3       # pre-trim offset the search starts from, each sign
HALF_COUNT = 32768


def read_parameters(path):
    parameters = {}
    with open(path) as source:
        for line in source:
            if line.strip() and not line.startswith("#"):
                name, value = line.split()
                parameters[name] = float(value)
    return parameters


def input_referred(charge, parameters, lowrange):
    """Input-referred volts of a first-integrator charge given as a state step."""
    return charge * (0.45 if lowrange else 0.9) / parameters["input_gain"]


def calibration():
    folder, lowrange = environment()
    path, _ = block_parameters(folder, noise=True, offsets=True)
    parameters = read_parameters(path)
    # The pins see offset1, the search offset_cal1. The added offset brings the pins' total to
    # the specification's 1.5 mV, and the residual is judged at the pins.
    own = input_referred(parameters["offset1"], parameters, lowrange)
    cal_own = input_referred(parameters["offset_cal1"], parameters, lowrange)
    binary = model.build(folder, "calibration_run",
                         [model.MODEL, "rtl/dogwatch_cal.sv", "benches/calibration_run.sv"])
    print("figures of this bench come from the model, with parameters from block runs")
    report("pin_offset_uv", 1e6 * own)
    report("cal_offset_uv", 1e6 * cal_own)
    residuals, distances = [], []
    for sign, name in ((1, "positive"), (-1, "negative")):
        output = model.simulate(binary, folder, f"calibration_{name}.log", parameters=path,
                                lowrange=lowrange, offset_v=f"{sign * TOTAL_OFFSET - own:.9g}",
                                seed=MODEL_SEED)
        figures = post_figures(output)
        code = int(figures["search_code"])
        counts = np.array([figures[f"count_code_{k}"] for k in range(64)])
        nearest = int(np.argmin(np.abs(counts - HALF_COUNT)))
        residual = sign * TOTAL_OFFSET + input_referred(parameters[f"trim_code_{code}"],
                                                        parameters, lowrange)
        report(f"code_{name}", code)
        report(f"exhaustive_code_{name}", nearest)
        report(f"residual_{name}_uv", 1e6 * residual)
        residuals.append(abs(residual))
        distances.append(abs(code - nearest))
    report("residual_uv", 1e6 * max(residuals))
    report("code_distance", max(distances))


# SPECTRUM

def spectrum():
    folder, lowrange = environment()
    path, noise = block_parameters(folder, noise=True)
    binary = model.build(folder, "model_run", [model.MODEL, "benches/model_run.sv"])
    seed = int(os.environ.get("MODEL_SEED", MODEL_SEED))
    print("figures of this bench come from the model; its noise is an estimate from .noise and kT/C")
    for name, value in noise.items():
        if name.startswith("noise_"):
            report(name, value)

    bits, _, _ = model_record(folder, binary, path, "model_sine", cycles=SINE_CYCLES,
                              reset_cycles=RESET_CYCLES, lowrange=lowrange,
                              amplitude=SINE_AMPLITUDE, frequency_hz=SINE_HZ, seed=seed)
    periods = spectra.periods_in_record(SINE_CYCLES, SINE_HZ)
    report("sndr_db", spectra.sndr_db(bits, periods))

    # OVERLOAD
    # At 0.9 of full scale both states must stay inside the OTAs' output ranges, printed here
    # as the largest swing of one output about VCM.
    _, x1, x2 = model_record(folder, binary, path, "model_overload", cycles=OVERLOAD_CYCLES,
                             reset_cycles=RESET_CYCLES, lowrange=lowrange,
                             amplitude=OVERLOAD_AMPLITUDE, frequency_hz=SINE_HZ, seed=seed)
    report("x1_swing_v", np.max(np.abs(x1)) * REFERENCE / 2)
    report("x2_swing_v", np.max(np.abs(x2)) * REFERENCE / 2)


COMMANDS = {"modulator": modulator, "calibration": calibration, "spectrum": spectrum}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in COMMANDS:
        raise SystemExit(f"usage: python3 -m dogwatch.model_benches {{{','.join(COMMANDS)}}}")
    COMMANDS[arguments[0]]()


if __name__ == "__main__":
    main(sys.argv[1:])
