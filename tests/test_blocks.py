import os

import numpy as np
import pytest

from dogwatch import blocks


def integrate(bits, inputs, gain, reference, settling, offset, last, leak=0.0, drift=0.0):
    """States of the model's integrator, x[n] = (1 - leak) x[n-1] + (1 - settling) d[n] +
    settling d[n-1] with d[n] = gain u[n] - reference y[n] + offset, plus a drift of the step
    that grows by drift a cycle."""
    states = np.zeros(last + 1)
    previous = 0.0
    for n in range(1, last + 1):
        step = gain * inputs[n] - reference * bits[n] + offset
        states[n] = ((1 - leak) * states[n - 1] + (1 - settling) * step + settling * previous
                     + drift * (n - last))
        previous = step
    return states


def record(states, scale):
    """A record holding each cycle's state from the start of the cycle to its end."""
    time = np.arange(0, states.size * 1e-6, 10e-9)
    cycle = np.minimum((time / 1e-6).astype(int), states.size - 1)
    return {"time": time, "value": states[cycle] / scale}


FIRST = dict(gain=0.1992, reference=0.1988, settling=-5e-4, offset=4.7e-5)
SECOND = dict(gain=0.3989, reference=0.0798, settling=-1.4e-4, offset=-1.5e-5)


# STEP FITS

def test_fit_first_schedule_known_answer():
    inputs = blocks.INPUT_LEVEL * blocks.FIRST_INPUTS
    states = integrate(blocks.FIRST_BITS, inputs, last=blocks.FIRST_LAST, drift=2e-6, **FIRST)
    fit = blocks.fit_steps(states, inputs, blocks.FIRST_BITS, *blocks.FIRST_FIT, drift=True)
    assert fit["input_gain"] == pytest.approx(FIRST["gain"], rel=1e-9)
    assert fit["reference_gain"] == pytest.approx(FIRST["reference"], rel=1e-9)
    assert fit["settling"] == pytest.approx(FIRST["settling"], rel=1e-6)
    assert fit["input_settling"] == pytest.approx(FIRST["settling"], rel=1e-6)
    assert fit["drift"] == pytest.approx(2e-6, rel=1e-6)
    assert fit["residual"] < 1e-12


def test_fit_second_schedule_finds_the_leak():
    inputs = blocks.STATE_LEVEL * blocks.SECOND_INPUTS
    states = integrate(blocks.SECOND_BITS, inputs, last=blocks.SECOND_LAST, leak=7e-4, **SECOND)
    fit = blocks.fit_steps(states, inputs, blocks.SECOND_BITS, *blocks.SECOND_FIT, drift=True,
                           leak=True)
    assert fit["leak"] == pytest.approx(7e-4, rel=1e-6)
    assert fit["input_gain"] == pytest.approx(SECOND["gain"], rel=1e-6)
    assert fit["reference_gain"] == pytest.approx(SECOND["reference"], rel=1e-6)
    assert fit["offset"] == pytest.approx(SECOND["offset"], rel=1e-4)
    assert fit["settling"] == pytest.approx(SECOND["settling"], rel=1e-3)


def test_fit_keeps_a_swapped_reference_sign_and_a_doubled_gain():
    inputs = blocks.INPUT_LEVEL * blocks.FIRST_INPUTS
    values = dict(FIRST, gain=2 * FIRST["gain"], reference=-FIRST["reference"])
    states = integrate(blocks.FIRST_BITS, inputs, last=blocks.FIRST_LAST, **values)
    fit = blocks.fit_steps(states, inputs, blocks.FIRST_BITS, *blocks.FIRST_FIT, drift=True)
    assert fit["input_gain"] == pytest.approx(2 * FIRST["gain"], rel=1e-9)
    assert fit["reference_gain"] == pytest.approx(-FIRST["reference"], rel=1e-9)


def test_fit_rejects_bad_input():
    inputs = blocks.INPUT_LEVEL * blocks.FIRST_INPUTS
    states = integrate(blocks.FIRST_BITS, inputs, last=blocks.FIRST_LAST, **FIRST)
    broken = states.copy()
    broken[7] = np.nan
    with pytest.raises(ValueError, match="nan"):
        blocks.fit_steps(broken, inputs, blocks.FIRST_BITS, 5, 14)
    with pytest.raises(ValueError, match="not inside"):
        blocks.fit_steps(states, inputs, blocks.FIRST_BITS, 5, 40)
    # toggling bits alone cannot tell the reference from its late share
    with pytest.raises(ValueError, match="separate"):
        blocks.fit_steps(states, inputs, blocks.FIRST_BITS, 15, 26)


# SLOPES AND TRIM

def test_pair_and_line_slopes():
    states = 3e-5 * np.arange(10) + 0.2 * (np.arange(10) % 2)
    assert blocks.pair_slope(states, [(2, 4), (4, 8)]) == pytest.approx(3e-5)
    assert blocks.line_slope(states, (2, 4, 6, 8)) == pytest.approx(3e-5)
    with pytest.raises(ValueError, match="whole pairs"):
        blocks.pair_slope(states, [(2, 5)])
    with pytest.raises(ValueError, match="not inside"):
        blocks.line_slope(states, (6, 8, 10))


def test_trim_codes_follow_the_dc_shape_and_the_transient_ends():
    transfer = np.linspace(-64e-3, 62e-3, 64) + 1e-4 * np.sin(np.arange(64))
    codes = blocks.trim_codes(transfer, -6.6e-4, 7.6e-4, 5e-5)
    assert codes[0] == pytest.approx(-7.1e-4)
    assert codes[63] == pytest.approx(7.1e-4)
    share = (transfer[20] - transfer[0]) / (transfer[63] - transfer[0])
    assert codes[20] == pytest.approx(-7.1e-4 + 1.42e-3 * share)


def test_trim_codes_exchanged_ends_run_downwards():
    transfer = np.linspace(62e-3, -64e-3, 64)
    codes = blocks.trim_codes(transfer, 7.6e-4, -6.6e-4, 5e-5)
    assert codes[0] == pytest.approx(7.1e-4)
    assert codes[63] == pytest.approx(-7.1e-4)
    assert np.all(np.diff(codes) < 0)


@pytest.mark.parametrize("transfer", [np.zeros(64), np.linspace(0, 1, 63),
                                      np.append(np.linspace(0, 1, 63), np.nan)],
                         ids=["flat", "63 codes", "nan"])
def test_trim_codes_reject_bad_transfer(transfer):
    with pytest.raises(ValueError):
        blocks.trim_codes(transfer, -6.6e-4, 7.6e-4, 0.0)


@pytest.mark.parametrize("full_scale, expected", [(0.9, 100.0), (0.45, 50.0)])
def test_input_referred_step(full_scale, expected):
    assert blocks.input_referred_uv(0.2 * 100e-6 / 0.9, 0.2, full_scale) == pytest.approx(expected)


# COMPARATOR

def comparator_log(low="0.25", high="-0.75", trials=5):
    lines = ["Circuit: dogwatch_adc comparator threshold for the model"]
    lines += [f"trial = {value} 1" for value in np.linspace(-1, 1, trials)]
    lines += [f"after_low_mv = {low}", f"after_high_mv = {high}"]
    return "\n".join(lines) + "\n"


def test_comparator_threshold_is_the_mean_of_both():
    assert blocks.comparator_threshold(comparator_log()) == pytest.approx(-0.25)
    assert blocks.comparator_threshold(comparator_log("-0.75", "0.25")) == pytest.approx(-0.25)


@pytest.mark.parametrize("text", [comparator_log(trials=4), comparator_log(high="nan"),
                                  comparator_log(low="abc"),
                                  comparator_log().replace("after_high_mv", "after_hi")],
                         ids=["four trials", "nan", "garbled", "missing"])
def test_comparator_threshold_rejects_bad_logs(text):
    with pytest.raises(ValueError):
        blocks.comparator_threshold(text)


# MODEL LOOP

def test_ideal_loop_tracks_its_input():
    mean, largest = blocks.model_loop(blocks.ideal_parameters(), 0.5, 4000)
    assert mean == pytest.approx(0.5, abs=2e-3)
    assert largest < 1


@pytest.mark.parametrize("name, factor, sign", [("input_gain", 1.003, 1),
                                                ("reference_gain", 1.003, -1)])
def test_dc_gain_error_has_the_right_sign(name, factor, sign):
    parameters = blocks.ideal_parameters()
    parameters[name] *= factor
    error = blocks.dc_gain_error_pct(parameters)
    assert sign * error == pytest.approx(0.3, abs=0.03)


def test_dc_gain_error_out_of_tolerance_fails():
    parameters = blocks.ideal_parameters()
    parameters["input_gain"] *= 1.01
    with pytest.raises(ValueError, match="DC gain"):
        blocks.dc_gain_error_pct(parameters)


def test_swapped_reference_runs_away():
    parameters = blocks.ideal_parameters()
    parameters["reference_gain2"] *= -1
    with pytest.raises(ValueError, match="runs away"):
        blocks.dc_gain_error_pct(parameters)


# FIRST INTEGRATOR RECORD

def test_first_parameters_from_a_synthetic_record():
    inputs = blocks.INPUT_LEVEL * blocks.FIRST_INPUTS
    trim = np.zeros(blocks.FIRST_LAST + 1)
    trim[15:17] = trim[21:23] = 7.1e-4
    trim[17:21] = -7.1e-4
    states = integrate(blocks.FIRST_BITS, inputs, last=blocks.FIRST_LAST, **dict(FIRST, settling=0))
    states += np.cumsum(trim)
    data = record(states, -1 / blocks.REFERENCE)
    data = {"time": data["time"], "s1": data["value"], "cm1": np.full(data["time"].size, 0.86)}
    transfer = np.linspace(-64e-3, 62e-3, 64)
    parameters, figures = blocks.first_parameters(data, 0.9, transfer)
    assert parameters["input_gain"] == pytest.approx(FIRST["gain"], rel=1e-6)
    assert parameters["reference_gain"] == pytest.approx(FIRST["reference"], rel=1e-6)
    assert parameters["offset1"] == pytest.approx(FIRST["offset"], rel=1e-6)
    assert parameters["trim_code_0"] == pytest.approx(-7.1e-4, rel=1e-6)
    assert parameters["trim_code_63"] == pytest.approx(7.1e-4, rel=1e-6)
    step = 1.42e-3 / 63 * 0.9 / FIRST["gain"]
    assert parameters["trim_step_uv"] == pytest.approx(1e6 * step, rel=1e-6)
    assert figures["offset1_uv"] == pytest.approx(1e6 * FIRST["offset"] * 0.9 / FIRST["gain"],
                                                  rel=1e-6)



def test_second_parameters_from_a_synthetic_record():
    inputs = blocks.STATE_LEVEL * blocks.SECOND_INPUTS
    states = integrate(blocks.SECOND_BITS, inputs, last=blocks.SECOND_LAST, leak=7e-4, **SECOND)
    data = record(states, 1 / blocks.REFERENCE)
    data = {"time": data["time"], "s2": data["value"], "cm2": np.full(data["time"].size, 0.91)}
    parameters, figures = blocks.second_parameters(data)
    assert parameters["gain2"] == pytest.approx(SECOND["gain"], rel=1e-6)
    assert parameters["reference_gain2"] == pytest.approx(SECOND["reference"], rel=1e-6)
    assert parameters["leak2"] == pytest.approx(7e-4, rel=1e-6)
    assert figures["cm2_drift_mv"] == pytest.approx(0)


@pytest.mark.parametrize("shift", [1, -1], ids=["late", "early"])
def test_a_schedule_one_cycle_off_fails(shift):
    inputs = blocks.STATE_LEVEL * blocks.SECOND_INPUTS
    bits = np.roll(blocks.SECOND_BITS, shift)
    states = integrate(bits, inputs, last=blocks.SECOND_LAST, leak=7e-4, **SECOND)
    data = record(states, 1 / blocks.REFERENCE)
    data = {"time": data["time"], "s2": data["value"], "cm2": np.full(data["time"].size, 0.91)}
    with pytest.raises(ValueError, match="miss the schedule"):
        blocks.second_parameters(data)

def test_first_parameters_need_the_state_column():
    with pytest.raises(ValueError, match="no s1, cm1"):
        blocks.first_parameters({"time": np.arange(0, 30e-6, 1e-8)}, 0.9, np.zeros(64))


# BLOCK RUNS

def test_failed_ngspice_run_raises(tmp_path, monkeypatch):
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "broken.sp").write_text("broken deck\nR1 a 0 1k\nXmissing a 0 nosuchcell\n.op\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    monkeypatch.setattr(blocks, "BENCHES", str(benches))
    with pytest.raises(blocks.BlockRunError, match="broken"):
        blocks.run_deck(str(tmp_path / "runs"), "broken", str(header), str(header), {})


def test_missing_corner_files_fail(tmp_path):
    with pytest.raises(blocks.BlockRunError, match="no such file"):
        blocks.block_parameters(str(tmp_path), str(tmp_path / "absent.spice"),
                                str(tmp_path / "absent.spice"), 0)


def test_command_needs_its_environment(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_LOWRANGE"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_HEADER"):
        blocks.main(["--out", str(tmp_path / "parameters.txt")])


def test_command_rejects_a_garbled_range(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_LOWRANGE", "high")
    with pytest.raises(SystemExit, match="not 0 or 1"):
        blocks.main(["--out", str(tmp_path / "parameters.txt")])


def test_parameter_file_lines(tmp_path):
    path = tmp_path / "parameters.txt"
    blocks.write_parameters(str(path), {"input_gain": 0.1992, "trim_code_0": -7.1e-4})
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# Generated by python3 -m dogwatch.blocks")
    assert lines[1:] == ["input_gain 0.1992", "trim_code_0 -0.00071"]

