import os
import sys

import numpy as np

from dogwatch import measure, post, spice

DECK = os.path.join(spice.ROOT, "benches", "calcode.sp")
CODES = 64
FIRST_CODE = 32
SLOPE_CODE = 40
NOMINAL_STEP_UV = {0: 100.0, 1: 50.0}
STEP_RANGE = (0.5, 2.0)     # a trim step outside this share of the nominal one fails the run
CHARGE_GAIN = {0: 0.2, 1: 0.4}
# Each segment is read over its last WINDOW_PAIRS pairs of cycles, from four cycles after the
# RST release at cycle 4 and two after the change, whose own pair holds the step that CAL's
# edge leaves once.
CHANGE = 12
CYCLES = 18
WINDOW_PAIRS = 2
# The code must leave the CAL offset within this share of a step, or it is not the code that
# the search settles on.
NULL_SHARE = 0.75


class CalcodeError(Exception):
    pass


def bits(code):
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} outside 0 to {CODES - 1}")
    return [(code >> k) & 1 for k in range(6)]


def segment_parameters(lowrange, first, second, span=1):
    """Deck parameters for two segments, each given as (cal, code); span 0 holds both ends of
    the trim string at VCM."""
    parameters = {"lowrange": lowrange, "span": span, "change": CHANGE, "cycles": CYCLES}
    for suffix, (cal, code) in (("a", first), ("b", second)):
        parameters[f"cal_{suffix}"] = cal
        for k, level in enumerate(bits(code)):
            parameters[f"bit{k}_{suffix}"] = level
    return parameters


def segment_states(data):
    """The first integrator's differential output at the states of each segment's last
    WINDOW_PAIRS pairs of cycles. D toggles every cycle, so states two cycles apart carry the
    same reference charge."""
    return [post.states(data, "s1", first=end - 2 * WINDOW_PAIRS, count=WINDOW_PAIRS + 1, step=2)
            for end in (CHANGE, CYCLES)]


def segment_offsets(data, lowrange):
    """Input-referred offset of each segment in uV."""
    return [1e6 * measure.integrator_offset(samples, 2 * CHARGE_GAIN[lowrange])
            for samples in segment_states(data)]


def window_drift(data, lowrange):
    """Largest change in uV between the first and last pair of cycles of either segment's
    window, which is small once the offset has settled."""
    steps = [-np.diff(samples) / (2 * CHARGE_GAIN[lowrange]) for samples in segment_states(data)]
    return 1e6 * max(abs(pairs[-1] - pairs[0]) for pairs in steps)


def null_code(offset_first, offset_slope, lowrange):
    """Trim code that brings the CAL offset nearest zero, from its offsets at FIRST_CODE and
    SLOPE_CODE; returns the code and the step a code in uV."""
    step = (offset_slope - offset_first) / (SLOPE_CODE - FIRST_CODE)
    nominal = NOMINAL_STEP_UV[lowrange]
    if not (np.isfinite(step) and STEP_RANGE[0] * nominal <= abs(step) <= STEP_RANGE[1] * nominal):
        raise CalcodeError(f"trim step {step:.3g} uV a code, against {nominal:g} uV by design")
    code = int(np.clip(np.round(FIRST_CODE - offset_first / step), 0, CODES - 1))
    return code, step


def simulate(folder, name, header, netlist, parameters):
    """Run the deck once in folder as name; returns its record and CPU seconds."""
    deck = spice.compose(DECK, header, netlist, parameters)
    _, cpu = spice.run(folder, deck, name)
    record = os.path.join(folder, f"{name}.txt")
    os.replace(os.path.join(folder, "calcode.txt"), record)
    return measure.merge_repeated_times(measure.read_wrdata(record)), cpu


def main():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_LOWRANGE")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"calcode: {', '.join(missing)} not set")
    folder, header, netlist, range_text = (os.environ[name] for name in names)
    try:
        lowrange = float(range_text)
    except ValueError:
        lowrange = None
    if lowrange not in (0, 1):
        raise SystemExit(f"calcode: SIGNOFF_LOWRANGE = {range_text}, not 0 or 1")
    lowrange = int(lowrange)
    try:
        # TRIM STEP IN CAL
        data, _ = simulate(folder, "slope", header, netlist,
                           segment_parameters(lowrange, (1, FIRST_CODE), (1, SLOPE_CODE)))
        offset_first, offset_slope = segment_offsets(data, lowrange)
        code, step = null_code(offset_first, offset_slope, lowrange)

        # CAL, THEN THE PINS, AT THE NULL CODE
        data, _ = simulate(folder, "pins", header, netlist,
                           segment_parameters(lowrange, (1, code), (0, code)))
        cal_offset, pin_offset = segment_offsets(data, lowrange)
        drift = window_drift(data, lowrange)
    except (spice.SimulationError, ValueError, OSError, CalcodeError) as error:
        raise SystemExit(f"calcode: {error}") from None

    post.report(f"cal_offset_code{FIRST_CODE}_uv", offset_first)
    post.report(f"cal_offset_code{SLOPE_CODE}_uv", offset_slope)
    post.report("step_uv", step)
    post.report("cal_code", code)
    post.report("cal_offset_uv", cal_offset)
    post.report("pin_offset_uv", pin_offset)
    post.report("cal_to_pins_uv", pin_offset - cal_offset)
    post.report("window_drift_uv", drift)
    if abs(cal_offset) > NULL_SHARE * abs(step):
        raise SystemExit(f"calcode: code {code} leaves {cal_offset:.1f} uV in CAL, more than "
                         f"{NULL_SHARE} of a {abs(step):.1f} uV step")


if __name__ == "__main__":
    main()
