import os
import subprocess
import sys

import numpy as np

from dogwatch import measure, model, spice

PERIOD = 1e-6
BIT_PHASE = 0.45e-6         # BIT of cycle n is read just before CLK falls, as the logic reads it
COUNT_LENGTH = 256
SEARCH_WINDOWS = 6
SOURCES = ["rtl/dogwatch_cal.sv", "cosim/dogwatch_cal_cosim.v"]
TRIM_BITS = [f"v(trim{bit})" for bit in range(6)]
COUNT_BITS = [f"v(count{bit})" for bit in range(9)]


def build(folder):
    """The calibration logic as a d_cosim library, built by ngspice's vlnggen."""
    # ngspice would take Verilator's options (-sv) for its own without POSIXLY_CORRECT
    environment = dict(os.environ, POSIXLY_CORRECT="1")
    sources = [os.path.abspath(source) for source in SOURCES]
    run = subprocess.run(["ngspice", "vlnggen", "-sv", "--top-module", "dogwatch_cal_cosim",
                          *sources], cwd=folder, env=environment, capture_output=True, text=True)
    with open(os.path.join(folder, "vlnggen.log"), "w") as log:
        log.write(run.stdout + run.stderr)
    if not os.path.isfile(os.path.join(folder, "dogwatch_cal_cosim.so")):
        raise spice.SimulationError("vlnggen built no dogwatch_cal_cosim.so; see vlnggen.log")


def word(data, names, index, threshold):
    """Binary word from bit waveforms sampled at index, most significant name last."""
    return sum(int(data[name][index] > threshold) << bit for bit, name in enumerate(names))


def windows(data, vdd):
    """Each finished window: its end, the logic's count, the BIT count in the waveform over the
    same falling edges, and the trim code it was counted at."""
    time = data["time"]
    threshold = vdd / 2
    toggle = data["v(toggle)"] > threshold
    flips = np.nonzero(toggle[1:] != toggle[:-1])[0] + 1
    if flips.size == 0:
        raise ValueError("the logic finished no window")
    edges = np.arange(int(time[-1] / PERIOD)) * PERIOD + BIT_PHASE
    bits = np.interp(edges, time, data["v(bit)"]) > threshold
    results = []
    for flip in flips:
        # the window ends on the falling edge just before the flip
        last = int(np.floor((time[flip] - BIT_PHASE) / PERIOD))
        first = last - COUNT_LENGTH + 1
        if first < 0:
            raise ValueError(f"a window ends at {time[flip]:g} s, before {COUNT_LENGTH} cycles")
        after = min(np.searchsorted(time, time[flip] + 0.1e-6), time.size - 1)
        during = np.searchsorted(time, edges[last])
        results.append([time[flip], word(data, COUNT_BITS, after, threshold),
                        int(np.sum(bits[first:last + 1])), word(data, TRIM_BITS, during, threshold)])
    # The logic adds its final two counts, at c and at c + 1, in one counter, so the last of
    # eight windows holds both.
    if len(results) == SEARCH_WINDOWS + 2:
        results[-1][1] -= results[-2][1]
    return results


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    build(folder)
    parameters = {}
    if "COSIM_STOP" in os.environ:
        parameters["stop"] = os.environ["COSIM_STOP"]
    deck = spice.compose("benches/cosim.sp", os.environ["SIGNOFF_HEADER"],
                         os.environ["SIGNOFF_NETLIST"], parameters)
    spice.run(folder, deck, "cosim")
    data = measure.read_wrdata(os.path.join(folder, "cosim.txt"))
    results = windows(data, vdd)
    with open(os.path.join(folder, "windows.txt"), "w") as table:
        table.write("end_us logic_count waveform_count trim_code\n")
        for end, logic, waveform, code in results:
            table.write(f"{1e6 * end:.3f} {logic} {waveform} {code}\n")
    print("codes = " + " ".join(str(code) for *_, code in results))
    print(f"windows = {len(results)}")
    print(f"count_mismatches = {sum(logic != waveform for _, logic, waveform, _ in results)}")
    done = data["v(done)"][-1] > vdd / 2
    print(f"done = {int(done)}")
    print(f"final_code = {word(data, TRIM_BITS, -1, vdd / 2)}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        sys.exit(f"cosim: {error}")
