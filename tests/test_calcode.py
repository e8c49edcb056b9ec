import numpy as np
import pytest

from dogwatch import blocks, calcode, spice


def record(offsets_uv, lowrange, toggle=0.05):
    """The first integrator's differential output for two segments of the deck, each with its
    own input-referred offset, and the reference step of a toggling D on top."""
    cycles = np.arange(calcode.CYCLES + 1)
    steps = np.where(cycles <= calcode.CHANGE, offsets_uv[0], offsets_uv[1]) * 1e-6
    # the stage inverts: a positive offset lowers the output
    states = -calcode.CHARGE_GAIN[lowrange] * np.cumsum(steps) + toggle * (cycles % 2)
    time = np.arange(0, (calcode.CYCLES + 1) * 1e-6, 10e-9)
    index = np.minimum((time / 1e-6).astype(int), calcode.CYCLES)
    return {"time": time, "s1": states[index]}


# CODES AND PARAMETERS

def test_bits_least_significant_first():
    assert calcode.bits(37) == [1, 0, 1, 0, 0, 1]
    assert calcode.bits(0) == [0] * 6
    assert calcode.bits(63) == [1] * 6


@pytest.mark.parametrize("code", [-1, 64])
def test_bits_outside_the_codes_fail(code):
    with pytest.raises(ValueError):
        calcode.bits(code)


def test_segment_parameters_hold_both_segments():
    parameters = calcode.segment_parameters(1, (1, 32), (0, 5))
    assert parameters["lowrange"] == 1 and parameters["span"] == 1
    assert parameters["cal_a"] == 1 and parameters["cal_b"] == 0
    assert [parameters[f"bit{k}_a"] for k in range(6)] == [0, 0, 0, 0, 0, 1]
    assert [parameters[f"bit{k}_b"] for k in range(6)] == [1, 0, 1, 0, 0, 0]
    assert calcode.segment_parameters(0, (1, 32), (0, 32), span=0)["span"] == 0


# OFFSETS

@pytest.mark.parametrize("lowrange", [0, 1])
@pytest.mark.parametrize("offsets", [(240.0, -35.0), (-35.0, 240.0)])
def test_segment_offsets_known_answer(lowrange, offsets):
    found = calcode.segment_offsets(record(offsets, lowrange), lowrange)
    assert found == pytest.approx(offsets, abs=1e-6)


def test_segment_offsets_in_the_wrong_range_are_off_by_two():
    found = calcode.segment_offsets(record((100.0, 100.0), 1), 0)
    assert found == pytest.approx([200.0, 200.0])


def test_segment_offsets_short_record_fails():
    data = record((10.0, 10.0), 0)
    keep = data["time"] < (calcode.CYCLES - 1) * 1e-6
    with pytest.raises(ValueError):
        calcode.segment_offsets({name: values[keep] for name, values in data.items()}, 0)


def test_model_offsets_are_state_steps_of_either_segment():
    lowrange = 0
    offsets = blocks.offset_parameters(record((300.0, -120.0), lowrange))
    full_scale = blocks.FULL_SCALES[lowrange]
    gain = calcode.CHARGE_GAIN[lowrange]
    assert blocks.input_referred_uv(offsets["offset_cal1"], gain, full_scale) == pytest.approx(300.0)
    assert blocks.input_referred_uv(offsets["offset1"], gain, full_scale) == pytest.approx(-120.0)


# NULL CODE

@pytest.mark.parametrize("first, slope, expected", [
    (300.0, 1100.0, 29),        # 100 uV a code, rising with the code
    (300.0, -500.0, 35),        # falling with the code
    (-260.0, 540.0, 35),
    (5000.0, 5800.0, 0),        # past the end of the span
])
def test_null_code(first, slope, expected):
    code, step = calcode.null_code(first, slope, 0)
    assert code == expected
    assert abs(step) == pytest.approx(100.0)


@pytest.mark.parametrize("first, slope", [(300.0, 320.0), (300.0, 4000.0), (np.nan, 300.0)])
def test_null_code_rejects_an_implausible_step(first, slope):
    with pytest.raises(calcode.CalcodeError):
        calcode.null_code(first, slope, 0)


# COMMAND

@pytest.fixture
def bench(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header.spice"),
                        ("SIGNOFF_NETLIST", "cells.spice"), ("SIGNOFF_LOWRANGE", "0")):
        monkeypatch.setenv(name, value)
    runs = []

    def play(records):
        def simulate(folder, name, header, netlist, parameters):
            runs.append((name, parameters))
            return records[len(runs) - 1], 1.0
        monkeypatch.setattr(calcode, "simulate", simulate)
    return play, runs


def test_command_reads_the_pins_at_the_null_code(bench, capsys):
    play, runs = bench
    play([record((300.0, 1100.0), 0), record((12.0, 47.0), 0)])
    calcode.main()
    printed = capsys.readouterr().out
    assert "cal_code = 29" in printed
    assert "pin_offset_uv = 47" in printed
    assert "cal_to_pins_uv = 35" in printed
    assert [name for name, _ in runs] == ["slope", "pins"]
    pins = runs[1][1]
    assert (pins["cal_a"], pins["cal_b"]) == (1, 0)
    assert [pins[f"bit{k}_a"] for k in range(6)] == calcode.bits(29)
    assert [pins[f"bit{k}_b"] for k in range(6)] == calcode.bits(29)


def test_command_fails_where_the_code_leaves_the_cal_offset(bench):
    play, _ = bench
    play([record((300.0, 1100.0), 0), record((90.0, 47.0), 0)])
    with pytest.raises(SystemExit):
        calcode.main()


def test_command_fails_on_a_failed_run(bench, monkeypatch):
    def simulate(*arguments):
        raise spice.SimulationError("ngspice failed")
    monkeypatch.setattr(calcode, "simulate", simulate)
    with pytest.raises(SystemExit):
        calcode.main()


@pytest.mark.parametrize("name, value", [("SIGNOFF_NETLIST", ""), ("SIGNOFF_LOWRANGE", "2"),
                                         ("SIGNOFF_LOWRANGE", "high")])
def test_command_needs_its_environment(bench, monkeypatch, name, value):
    monkeypatch.setenv(name, value)
    with pytest.raises(SystemExit):
        calcode.main()


def test_window_drift_of_a_settling_segment():
    data = record((40.0, 40.0), 0)
    assert calcode.window_drift(data, 0) == pytest.approx(0.0, abs=1e-6)
    cycles = np.arange(calcode.CYCLES + 1)
    # a step that grows by 1 uV a cycle in the second segment's window
    extra = np.where(cycles > calcode.CHANGE, (cycles - calcode.CHANGE) * 1e-6, 0.0)
    states = -0.2 * np.cumsum(40e-6 + extra)
    index = np.minimum((data["time"] / 1e-6).astype(int), calcode.CYCLES)
    drifting = {"time": data["time"], "s1": states[index]}
    # pairs two cycles apart differ by 2 uV
    assert calcode.window_drift(drifting, 0) == pytest.approx(2.0 * (calcode.WINDOW_PAIRS - 1))
