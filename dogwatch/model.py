import os
import subprocess

import numpy as np

from dogwatch.spice import SimulationError

MODEL = "model/dogwatch_modulator.sv"
# Verilator's default is -Os. The model's own code at -O2 took a quarter off the calibration
# bench's model runs for a quarter of a second more build, with the same output. The run-time
# library stays at -Os, since at -O2 it added more to the build than it took off the runs.
VERILATOR_FLAGS = ["--binary", "--timing", "-j", "1", "-Wall", "-Wno-DECLFILENAME",
                   "-Wno-UNUSEDSIGNAL", "-Wno-BLKSEQ", "-Wno-ZERODLY", "-MAKEFLAGS", "OPT_FAST=-O2"]


# VERILATOR

def build(folder, top, sources):
    """Compile the testbench top and its sources into folder/top and return the binary's path."""
    objects = os.path.join(folder, f"obj_{top}")
    command = ["verilator", *VERILATOR_FLAGS, "--top-module", top, "-Mdir", objects, "-o", top,
               *[os.path.abspath(source) for source in sources]]
    run = subprocess.run(command, capture_output=True, text=True)
    with open(os.path.join(folder, f"{top}.build.log"), "w") as log:
        log.write(run.stdout + run.stderr)
    binary = os.path.join(objects, top)
    if run.returncode != 0 or not os.path.isfile(binary):
        raise SimulationError(f"verilator could not build {top}; see {top}.build.log")
    return binary


def simulate(binary, folder, log_name, **plusargs):
    """Run a built testbench in folder with +name=value arguments and return its output."""
    arguments = [f"+{name}={value}" for name, value in plusargs.items()]
    run = subprocess.run([binary, *arguments], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, log_name), "w") as log:
        log.write(run.stdout + run.stderr)
    if run.returncode != 0 or "$finish" not in run.stdout + run.stderr:
        raise SimulationError(f"{os.path.basename(binary)} failed; see {log_name}")
    return run.stdout


def read_record(path, cycles):
    """Bits (+1 or -1) and both states of a model_run record of exactly `cycles` lines."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (cycles, 3):
        raise ValueError(f"{path}: {data.shape[0]} lines of {data.shape[1]} fields, "
                         f"expected {cycles} of 3")
    if not np.all(np.isin(data[:, 0], (0, 1))):
        raise ValueError(f"{path}: a bit is neither 0 nor 1")
    if not np.all(np.isfinite(data[:, 1:])):
        raise ValueError(f"{path}: a state is not finite")
    return 2 * data[:, 0] - 1, data[:, 1], data[:, 2]
