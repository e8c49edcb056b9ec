import argparse
import glob
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from scipy.signal import windows

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from dogwatch import measure, model, model_benches, post, spectrum  # noqa: E402

FIGURE_SIZE = (6.4, 3.6)
SWEEP_LEVELS = np.linspace(-0.9, 0.9, 37)
SWEEP_CYCLES = 4096


def run_folder(build, bench, corner, lowrange):
    """The run folder of one corner and range; signoff writes the range as 0.0 or 1.0."""
    folders = glob.glob(os.path.join(build, "spec", bench, f"{corner}_lowrange_{lowrange}*"))
    if len(folders) != 1:
        raise FileNotFoundError(f"{len(folders)} run folders of {bench} at {corner}, "
                                f"lowrange {lowrange}, in {build}")
    return folders[0]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"wrote {path}")


# SPECTRUM

def spectrum_plot(build, out):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for lowrange, label in ((0, "high range, ff_hot"), (1, "low range, ff_hot")):
        folder = run_folder(build, "spectrum", "ff_hot", lowrange)
        bits, _, _ = model.read_record(os.path.join(folder, "model_sine.txt"),
                                       model_benches.SINE_CYCLES)
        window = windows.blackmanharris(bits.size, sym=False)
        power = np.abs(np.fft.rfft(bits * window)) ** 2
        power /= np.max(power)
        frequency = np.arange(power.size) * 1e6 / bits.size
        axes.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-30), linewidth=0.6, label=label)
    axes.axvline(spectrum.BAND_HZ, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dB, tone at 0)")
    axes.set_ylim(-180, 5)
    axes.set_title("Model, -6 dBFS 600 Hz, 500,000 cycles, Blackman-Harris")
    axes.legend(fontsize=8)
    save(figure, os.path.join(out, "spectrum.png"))


# DC TRANSFER

def dc_transfer_plot(build, out, scratch):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    binary = model.build(scratch, "model_run", [model.MODEL, "benches/model_run.sv"])
    for lowrange, marker in ((0, "o"), (1, "s")):
        parameters = os.path.join(run_folder(build, "modulator", "tt", lowrange),
                                  "model_parameters.txt")
        errors = []
        for level in SWEEP_LEVELS:
            record = os.path.join(scratch, "sweep.txt")
            model.simulate(binary, scratch, "sweep.log", parameters=parameters, record=record,
                           cycles=SWEEP_CYCLES + 1, lowrange=lowrange, level=f"{level:.6f}",
                           noise=0)
            bits, x1, _ = model.read_record(record, SWEEP_CYCLES + 1)
            errors.append(measure.count_free_error_pct(bits[:SWEEP_CYCLES], level, x1[0],
                                                       x1[SWEEP_CYCLES]))
        label = "low range" if lowrange else "high range"
        axes.plot(SWEEP_LEVELS, errors, label=f"model, {label}")
        points = []
        for folder in sorted(glob.glob(os.path.join(build, "spec", "tracking",
                                                    f"tt_level_*_lowrange_{lowrange}*"))):
            os.environ["SIGNOFF_DIR"] = folder
            data = post.run_file("bit.txt")
            level = float(post.run_file("level.txt")["input_level"][0])
            bits = measure.bitstream(data["time"], data["v(bit)"], post.PERIOD,
                                     post.FIRST_COUNTED, post.COUNTED, post.BIT_PHASE, 0.9)
            states = post.states(post.run_file("states.txt"), "s1",
                                 first=model_benches.STATE_CYCLE, count=2,
                                 step=model_benches.COUNTED)
            points.append((level, measure.count_free_error_pct(
                bits, level, -states[0] / model_benches.REFERENCE,
                -states[1] / model_benches.REFERENCE)))
        if points:
            axes.plot(*zip(*points), marker, label=f"transistors, {label}")
    axes.set_xlabel("DC input (fraction of full scale)")
    axes.set_ylabel("DC error free of count steps (% FS)")
    axes.set_title("DC transfer at tt")
    axes.legend(fontsize=8)
    save(figure, os.path.join(out, "dc_transfer.png"))


# TRIM TRANSFER

def trim_transfer_plot(build, out):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    codes = np.arange(64)
    for corner in ("tt", "ss_cold", "ff_hot"):
        folder = run_folder(build, "calibration", corner, 0)
        parameters = model_benches.read_parameters(os.path.join(folder, "model_parameters.txt"))
        charge = np.array([parameters[f"trim_code_{code}"] for code in codes])
        axes.plot(codes, 1e6 * model_benches.input_referred(charge, parameters, 0), label=corner)
    axes.set_xlabel("trim code")
    axes.set_ylabel("input-referred offset, high range (uV)")
    axes.set_title("Trim transfer from the charge per cycle")
    axes.legend(fontsize=8)
    save(figure, os.path.join(out, "trim_transfer.png"))


# CALIBRATION SEQUENCE

def calibration_plot(cosim, out):
    table = np.loadtxt(os.path.join(cosim, "windows.txt"), skiprows=1, ndmin=2)
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    window_us = 256
    axes.hlines(table[:, 3], table[:, 0] - window_us, table[:, 0], linewidth=3)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("trim code counted")
    counts = axes.twinx()
    counts.plot(table[:, 0], table[:, 2], "o", color="tab:orange")
    counts.axhline(128, color="grey", linestyle="--", linewidth=0.8)
    counts.set_ylabel("ones in the window (BIT in ngspice)")
    counts.set_ylim(96, 160)
    axes.set_title("d_cosim run at tt, 256-cycle counts")
    save(figure, os.path.join(out, "calibration_sequence.png"))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default="build/signoff/dogwatch")
    parser.add_argument("--cosim", default="build/cosim/spec/cosim/tt")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    scratch = os.path.abspath("build/plots")
    os.makedirs(scratch, exist_ok=True)
    spectrum_plot(arguments.build, arguments.out)
    dc_transfer_plot(arguments.build, arguments.out, scratch)
    trim_transfer_plot(arguments.build, arguments.out)
    calibration_plot(arguments.cosim, arguments.out)


if __name__ == "__main__":
    main()
