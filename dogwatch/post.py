import os
import sys

import numpy as np

from dogwatch import measure

PERIOD = 1e-6
FIRST_COUNTED = 37          # cycle 32 after the reset ends at 4 us, read in the next cycle
COUNTED = 256
BIT_PHASE = 0.25e-6
STATE_PHASE = 0.45e-6       # late in P1, where the first integrator holds its new state
PHASE_ENDS = {"p1": 0.48e-6, "p2": 0.98e-6}
SETTLE_SPAN = 40e-9
FIRST_STATE = 14            # ten cycles after the reset ends, past the common-mode settling
STATES = 16
OFFSET_STATES = 8
CHARGE_GAIN = 0.2           # C1/C2 in the high range
C1 = 0.2e-12
GAIN_INPUT = 0.1            # differential input of the charge-gain bench, each sign
TRIM_CODES = (0, 31, 32, 63)
SEGMENT_CYCLES = 10
VCM = 0.9
CM_TOLERANCE = 0.05
LOOP_NETWORKS = {"loop": ("t", "h", "c"), "boostn": ("tn", "hn"), "boostp": ("tp", "hp"),
                 "loop2": ("t",)}
PROBE_SETS = {"loop": ("loop", "boostn", "boostp"), "loop2": ("loop2",)}
BOOSTER_KEYS = [(network, mode) for network in ("tn", "hn", "tp", "hp") for mode in ("dm", "cm")]
LOOP_FIGURES = {
    "loop": {"pm_cp20_deg": [("c", "dm")],
             "pm_bare_deg": [("t", "dm"), ("h", "dm")],
             "cm_pm_deg": [("t", "cm"), ("h", "cm"), ("c", "cm")],
             "booster_pm_deg": BOOSTER_KEYS},
    "loop2": {"pm_deg": [("t", "dm")], "cm_pm_deg": [("t", "cm")]},
}
RAMP_END = 10e-6
RESET_END = 4e-6
RELEASE_SAMPLE = 3.74e-6    # late in the P2 in which RST falls, with C3 closing the loop
RESET_CYCLES = 4            # cycles after RST's release, printed apart
FIRST_STEADY = 32           # the counted cycles of the modulator deck
DECISION_MARGIN = 5e-3      # OUT2 closer to zero than this is not judged


def run_file(name):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = measure.read_wrdata(os.path.join(folder, name))
    if "time" in data:
        data = measure.merge_repeated_times(data)
    return data


def report(name, value):
    print(f"{name} = {value:.6g}")


def common_mode_error_mv(data, names, first, last):
    """Largest distance of any common mode at the window's first state from its value at the
    record's last state, in mV."""
    start = first * PERIOD + STATE_PHASE
    end = last * PERIOD + STATE_PHASE
    return 1e3 * max(measure.drift(data["time"], data[name], start, end) for name in names)


def states(data, name, first=FIRST_STATE, count=STATES, step=1, phase=STATE_PHASE):
    times = (first + step * np.arange(count)) * PERIOD + phase
    time = data["time"]
    if times[-1] > time[-1]:
        raise ValueError(f"record ends at {time[-1]:g} s, before the last state sample")
    return np.interp(times, time, data[name])


# BENCHES

def bitstream(figure):
    data = run_file("bit.txt")
    level = float(run_file("level.txt")["input_level"][0])
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    bits = measure.bitstream(data["time"], data["v(bit)"], PERIOD, FIRST_COUNTED, COUNTED,
                             BIT_PHASE, vdd / 2)
    report("bit_mean", np.mean(bits))
    report(figure, measure.mean_error_pct(bits, level))
    decisions = run_file("decisions.txt")
    wrong, judged = measure.wrong_decisions(decisions["time"], decisions["out2"], decisions["ckc"],
                                            decisions["v(bit)"], vdd / 2, DECISION_MARGIN,
                                            BIT_PHASE, RESET_END)
    report("decisions_judged", judged)
    report("wrong_decisions", wrong)
    return bits, level


def first_common_mode():
    """The first integrator's output common mode less VCM just before RST falls, which is the
    level RST leaves, and at the end of each phase of the counted cycles, both judged; and at
    the end of each phase of the four cycles after RST's release, printed apart. P1 under RST is
    left out: the OTA is open then and only the reset switches hold its outputs."""
    data = run_file("common_mode.txt")
    ends = np.array(sorted(PHASE_ENDS.values()))
    released = (RESET_END + np.arange(-1, RESET_CYCLES)[:, None] * PERIOD + ends).ravel()
    released = released[released > RELEASE_SAMPLE]
    steady = (RESET_END + (FIRST_STEADY + np.arange(COUNTED))[:, None] * PERIOD + ends).ravel()
    reset = 1e3 * measure.largest_deviation(data["time"], data["cm1"], [RELEASE_SAMPLE])
    release = 1e3 * measure.largest_deviation(data["time"], data["cm1"], released)
    settled = 1e3 * measure.largest_deviation(data["time"], data["cm1"], steady)
    report("cm1_reset_mv", reset)
    report("cm1_release_mv", release)
    report("cm1_steady_mv", settled)
    report("cm1_error_mv", max(reset, settled))


def offset():
    # D toggles every cycle, so states two cycles apart share the same reference charge
    data = run_file("states.txt")
    last = FIRST_STATE + 2 * (OFFSET_STATES - 1)
    report("cm_error_mv", common_mode_error_mv(data, ("cm1", "cm2"), FIRST_STATE, last))
    samples = states(data, "s1", first=FIRST_STATE, count=OFFSET_STATES, step=2)
    report("offset_uv", 1e6 * measure.integrator_offset(samples, 2 * CHARGE_GAIN))


def charge_gain():
    data = run_file("states.txt")
    modes = [f"{stage}_{load}_{sign}" for stage in ("cm1", "cm2") for load in ("bare", "load")
             for sign in ("pos", "neg")]
    last = FIRST_STATE + STATES - 1
    report("cm_error_mv", common_mode_error_mv(data, modes, FIRST_STATE, last))
    gains = {}
    for load in ("bare", "load"):
        rising = np.polyfit(np.arange(STATES), states(data, f"s_{load}_pos", FIRST_STATE), 1)[0]
        falling = np.polyfit(np.arange(STATES), states(data, f"s_{load}_neg", FIRST_STATE), 1)[0]
        gains[load] = -(rising - falling) / (2 * GAIN_INPUT)
        report(f"gain_{load}", gains[load])
    report("change_pct", 100 * abs(gains["load"] - gains["bare"]) / abs(gains["bare"]))
    # virtual-ground error at each phase end (static out/A plus what is left of the settling),
    # and how far it still moves over the last 40 ns, which is zero once settled
    for phase, delay in PHASE_ENDS.items():
        for load in ("bare", "load"):
            error = states(data, f"e_{load}", phase=delay)
            earlier = states(data, f"e_{load}", phase=delay - SETTLE_SPAN)
            report(f"error_{phase}_{load}_uv", 1e6 * np.median(np.abs(error)))
            report(f"motion_{phase}_{load}_uv", 1e6 * np.median(np.abs(error - earlier)))


def segment_offsets(data, count):
    """Offsets of one integrator held SEGMENT_CYCLES at each condition, two cycles skipped after a change."""
    offsets = []
    for segment in range(count):
        first = FIRST_STATE + segment * SEGMENT_CYCLES
        samples = states(data, "s1", first=first, count=SEGMENT_CYCLES - 2)
        offsets.append(1e6 * measure.integrator_offset(samples, CHARGE_GAIN))
    return offsets


def calshift():
    data = run_file("states.txt")
    last = FIRST_STATE + 3 * SEGMENT_CYCLES - 3
    report("cm_error_mv", common_mode_error_mv(data, ("cm1", "cm2"), FIRST_STATE, last))
    stepped = segment_offsets(data, 3)
    still = segment_offsets(run_file("reference.txt"), 3)
    shifts = [after - before for after, before in zip(stepped, still)]
    report("offset_mid_uv", stepped[0])
    report("shift_uv", max(abs(shift) for shift in shifts))


def trim():
    data = run_file("states.txt")
    last = FIRST_STATE + len(TRIM_CODES) * SEGMENT_CYCLES - 3
    report("cm_error_mv", common_mode_error_mv(data, ("cm1", "cm2"), FIRST_STATE, last))
    offsets = dict(zip(TRIM_CODES, segment_offsets(data, len(TRIM_CODES))))
    for code in TRIM_CODES:
        report(f"offset_code{code}_uv", offsets[code])
        report(f"charge_code{code}_fc", 1e15 * C1 * 1e-6 * offsets[code])
    report("step_uv", (offsets[63] - offsets[0]) / 63)


def half(data, kind, node, sign):
    """Differential (sign -1) or common-mode (sign 1) half of a probed pair."""
    return (data[f"{kind}({node}_p)"] + sign * data[f"{kind}({node}_n)"]) / 2


def probe_margins(probe_set):
    """Phase margins of every network of one probe set, differential and common mode."""
    margins = {}
    for mode, sign in (("dm", -1), ("cm", 1)):
        voltage = run_file(f"{probe_set}_{mode}_v.txt")
        current = run_file(f"{probe_set}_{mode}_i.txt")
        freq = voltage["frequency"]
        for network in LOOP_NETWORKS[probe_set]:
            tv = -half(voltage, "v", f"o{network}", sign) / half(voltage, "v", f"f{network}", sign)
            through = -half(current, "i", f"vp{network}", sign)
            gain = measure.loop_gain_tian(tv, (1 - through) / through)
            margins[network, mode] = measure.phase_margin(freq, gain)[1]
            report(f"pm_{mode}_{network}_deg", margins[network, mode])
    return margins


def loop(name):
    margins = {}
    for probe_set in PROBE_SETS[name]:
        margins.update(probe_margins(probe_set))
    voltage = run_file(f"{name}_dm_v.txt")
    network = LOOP_NETWORKS[name][0]
    amplifier = -half(voltage, "v", f"o{network}", -1) / half(voltage, "v", f"x{network}", -1)
    report("dc_gain_db", measure.dc_gain_db(amplifier, voltage["frequency"]))
    for figure, keys in LOOP_FIGURES[name].items():
        report(figure, min(margins[key] for key in keys))


def startup():
    data = run_file("startup.txt")
    time = data["time"]
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    # A common mode still outside the tolerance at the end, or settled too late to leave two
    # cycles, gives no settle_us, so the row fails as unmeasured.
    ends = [abs(data[name][-1] - VCM) for name in ("cm1", "cm2")]
    if max(ends) > CM_TOLERANCE:
        report("cm_end_error_mv", 1e3 * max(ends))
        return
    settled = max(measure.settle_time(time, data[name], VCM, CM_TOLERANCE, RAMP_END)
                  for name in ("cm1", "cm2"))
    report("cm_settle_us", 1e6 * (settled - RAMP_END))
    first = int(np.ceil((settled - BIT_PHASE) / PERIOD))
    cycles = int((time[-1] - BIT_PHASE) / PERIOD) - first
    if cycles < 2:
        return
    bits = measure.bitstream(time, data["v(bit)"], PERIOD, first, cycles, BIT_PHASE, vdd / 2)
    toggles = np.nonzero(bits[1:] != bits[:-1])[0]
    if toggles.size == 0:
        raise ValueError("the bitstream never toggles after the common modes settle")
    toggled = (first + toggles[0] + 1) * PERIOD + BIT_PHASE
    report("settle_us", 1e6 * (toggled - RAMP_END))


COMMANDS = {
    "bitstream": bitstream,
    "first_common_mode": first_common_mode,
    "offset": offset,
    "charge_gain": charge_gain,
    "calshift": calshift,
    "trim": trim,
    "startup": startup,
    "loop": loop,
}


def main(arguments):
    if not arguments or arguments[0] not in COMMANDS:
        raise SystemExit(f"usage: python3 -m dogwatch.post {{{','.join(COMMANDS)}}} [figure]")
    COMMANDS[arguments[0]](*arguments[1:])


if __name__ == "__main__":
    main(sys.argv[1:])
