import numpy as np
import pytest

from dogwatch import post


def write(folder, name, columns):
    names = list(columns)
    rows = np.column_stack([columns[key] for key in names])
    with open(folder / name, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def figures(capsys):
    values = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


@pytest.fixture
def run_dir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return tmp_path


def state_record(slopes, cycles=40, drifts=None):
    """States that step by a slope each cycle, and common modes at 0.9 V that drift by a
    fixed amount each cycle."""
    time = np.linspace(0, cycles * post.PERIOD, 100 * cycles + 1)
    cycle = np.floor(time / post.PERIOD)
    record = {"time": time, **{name: slope * cycle for name, slope in slopes.items()}}
    for name, drift in (drifts or {}).items():
        record[name] = 0.9 + drift * cycle
    return record


def until(record, end):
    """The record cut where the deck's run ends."""
    keep = record["time"] <= end
    return {name: values[keep] for name, values in record.items()}


OFFSET_MODES = {"cm1": 0.0, "cm2": 0.0}
GAIN_MODES = {f"{stage}_{load}_{sign}": 0.0 for stage in ("cm1", "cm2") for load in ("bare", "load")
              for sign in ("pos", "neg")}


def with_errors(record, p1=(0.0, 0.0), p2=(0.0, 0.0)):
    """Virtual-ground errors (bare, load) that hold p1 late in P1 and p2 late in P2."""
    phase = record["time"] % post.PERIOD
    for index, load in enumerate(("bare", "load")):
        record[f"e_{load}"] = np.where(phase < 0.495e-6, p1[index], p2[index])
    return record


# BITSTREAM

def bit_record(pattern, cycles=300):
    time = np.arange(0, cycles * post.PERIOD, 10e-9)
    bits = np.array([pattern(int(t // post.PERIOD)) for t in time])
    return {"time": time, "v(bit)": 1.8 * bits}


def decision_record(pattern, flipped=(), cycles=300):
    """OUT2 agrees with the bit of each cycle except in the flipped cycles; the comparator
    clock rises 55 ns into every cycle."""
    record = bit_record(pattern, cycles)
    time = record["time"]
    cycle = (time // post.PERIOD).astype(int)
    sign = np.where(record["v(bit)"] > 0.9, 1.0, -1.0)
    sign[np.isin(cycle, flipped)] *= -1
    phase = time - cycle * post.PERIOD
    clock = np.where((phase > 55e-9) & (phase < 505e-9), 1.8, 0.0)
    return {"time": time, "out2": 0.02 * sign, "ckc": clock, "v(bit)": record["v(bit)"]}


def test_bitstream_three_quarters_ones(run_dir, capsys):
    write(run_dir, "bit.txt", bit_record(lambda n: n % 4 != 0))
    write(run_dir, "level.txt", {"input_level": np.array([0.5, 0.5])})
    write(run_dir, "decisions.txt", decision_record(lambda n: n % 4 != 0))
    post.bitstream("mean_error_pct")
    values = figures(capsys)
    assert values["bit_mean"] == pytest.approx(0.5)
    assert values["mean_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert values["wrong_decisions"] == 0
    assert values["decisions_judged"] == 296


def test_bitstream_counts_wrong_decisions(run_dir, capsys):
    write(run_dir, "bit.txt", bit_record(lambda n: n % 4 != 0))
    write(run_dir, "level.txt", {"input_level": np.array([0.5, 0.5])})
    write(run_dir, "decisions.txt", decision_record(lambda n: n % 4 != 0, flipped=(3, 40, 41, 42)))
    post.bitstream("mean_error_pct")
    # cycle 3 fires before the reset ends and is not judged
    assert figures(capsys)["wrong_decisions"] == 3


def test_bitstream_error_against_negative_input(run_dir, capsys):
    write(run_dir, "bit.txt", bit_record(lambda n: n % 4 == 0))
    write(run_dir, "level.txt", {"input_level": np.array([0.5, 0.5])})
    write(run_dir, "decisions.txt", decision_record(lambda n: n % 4 == 0))
    post.bitstream("error_pct")
    assert figures(capsys)["error_pct"] == pytest.approx(100.0)


def test_bitstream_with_a_repeated_time_point(run_dir, capsys):
    record = bit_record(lambda n: n % 4 != 0)
    decisions = decision_record(lambda n: n % 4 != 0)
    for table in (record, decisions):
        for name in table:
            table[name] = np.insert(table[name], 5000, table[name][5000])
    write(run_dir, "bit.txt", record)
    write(run_dir, "level.txt", {"input_level": np.array([0.5, 0.5])})
    write(run_dir, "decisions.txt", decisions)
    post.bitstream("mean_error_pct")
    values = figures(capsys)
    assert values["mean_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert values["wrong_decisions"] == 0


def test_bitstream_missing_decisions_fails(run_dir):
    write(run_dir, "bit.txt", bit_record(lambda n: 1))
    write(run_dir, "level.txt", {"input_level": np.array([0.5, 0.5])})
    with pytest.raises(ValueError, match="no such file"):
        post.bitstream("error_pct")


def test_bitstream_missing_level_fails(run_dir):
    write(run_dir, "bit.txt", bit_record(lambda n: 1))
    with pytest.raises(ValueError):
        post.bitstream("error_pct")


# FIRST INTEGRATOR COMMON MODE

def common_mode_record(reset_mv, steady_mv, end=293.5e-6, release_mv=None):
    """cm1 at reset_mv from 3.7 us, at release_mv (reset_mv if not given) from 3.75 to 8 us and
    at steady_mv after, with 50 mV before 3.7 us, in P1 under RST, and mid-phase, where the
    figures must not look."""
    release_mv = reset_mv if release_mv is None else release_mv
    time = np.arange(0, end, 10e-9)
    cm = np.where(time < 8e-6, release_mv, steady_mv) * 1e-3
    cm[time < 3.75e-6] = reset_mv * 1e-3
    phase = time % post.PERIOD
    cm[(phase > 0.2e-6) & (phase < 0.3e-6)] = 0.05
    cm[time < 3.7e-6] = 0.05
    return {"time": time, "cm1": cm}


def test_first_common_mode(run_dir, capsys):
    write(run_dir, "common_mode.txt", common_mode_record(-12.0, 3.0))
    post.first_common_mode()
    values = figures(capsys)
    assert values["cm1_reset_mv"] == pytest.approx(12.0)
    assert values["cm1_release_mv"] == pytest.approx(12.0)
    assert values["cm1_steady_mv"] == pytest.approx(3.0)
    assert values["cm1_error_mv"] == pytest.approx(12.0)


def test_first_common_mode_after_release_is_printed_apart(run_dir, capsys):
    write(run_dir, "common_mode.txt", common_mode_record(2.0, 3.0, release_mv=-15.0))
    post.first_common_mode()
    values = figures(capsys)
    assert values["cm1_reset_mv"] == pytest.approx(2.0)
    assert values["cm1_release_mv"] == pytest.approx(15.0)
    assert values["cm1_error_mv"] == pytest.approx(3.0)


def test_first_common_mode_short_record_fails(run_dir):
    write(run_dir, "common_mode.txt", common_mode_record(1.0, 1.0, end=200e-6))
    with pytest.raises(ValueError, match="not inside the record"):
        post.first_common_mode()


def test_first_common_mode_missing_record_fails(run_dir):
    with pytest.raises(ValueError, match="no such file"):
        post.first_common_mode()


# INTEGRATOR STATES

def test_offset_from_slope_over_two_cycles(run_dir, capsys):
    # 1 mV of offset moves the state by -0.2 mV a cycle
    write(run_dir, "states.txt", state_record({"s1": -0.2e-3}, drifts=OFFSET_MODES))
    post.offset()
    values = figures(capsys)
    assert values["offset_uv"] == pytest.approx(1000.0, rel=1e-6)
    assert values["cm_error_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("drifts", [{"cm1": 1e-3, "cm2": -0.5e-3}, {"cm1": 0.5e-3, "cm2": -1e-3}])
def test_offset_common_mode_error_takes_the_larger(run_dir, capsys, drifts):
    # the window runs from cycle 14 to cycle 28, so 1 mV a cycle leaves 14 mV at its start
    write(run_dir, "states.txt", state_record({"s1": 0.0}, drifts=drifts))
    post.offset()
    assert figures(capsys)["cm_error_mv"] == pytest.approx(14.0, rel=1e-6)


def test_offset_missing_common_mode_fails(run_dir):
    write(run_dir, "states.txt", state_record({"s1": 0.0}, drifts={"cm1": 0.0}))
    with pytest.raises(KeyError):
        post.offset()


def test_offset_sign_follows_slope(run_dir, capsys):
    write(run_dir, "states.txt", state_record({"s1": 0.1e-3}, drifts=OFFSET_MODES))
    post.offset()
    assert figures(capsys)["offset_uv"] == pytest.approx(-500.0, rel=1e-6)


def test_offset_short_record_fails(run_dir):
    write(run_dir, "states.txt", state_record({"s1": 0.1e-3}, cycles=28, drifts=OFFSET_MODES))
    with pytest.raises(ValueError):
        post.offset()


def test_offset_record_ending_with_the_last_p1(run_dir, capsys):
    # the deck ends its run at 28.5 us, 50 ns after the last state
    write(run_dir, "states.txt", until(state_record({"s1": -0.2e-3}, drifts=OFFSET_MODES), 28.5e-6))
    post.offset()
    assert figures(capsys)["offset_uv"] == pytest.approx(1000.0, rel=1e-6)


def test_offset_record_ending_before_the_last_state_fails(run_dir):
    write(run_dir, "states.txt", until(state_record({"s1": -0.2e-3}, drifts=OFFSET_MODES), 28.44e-6))
    with pytest.raises(ValueError, match="not inside the record"):
        post.offset()


def test_charge_gain_change(run_dir, capsys):
    slopes = {"s_bare_pos": -0.02, "s_bare_neg": 0.02,
              "s_load_pos": -0.0199, "s_load_neg": 0.0199}
    write(run_dir, "states.txt", with_errors(state_record(slopes, drifts=GAIN_MODES)))
    post.charge_gain()
    values = figures(capsys)
    assert values["gain_bare"] == pytest.approx(0.2)
    assert values["gain_load"] == pytest.approx(0.199)
    assert values["change_pct"] == pytest.approx(0.5)


def test_charge_gain_change_either_way(run_dir, capsys):
    slopes = {"s_bare_pos": -0.0199, "s_bare_neg": 0.0199,
              "s_load_pos": -0.02, "s_load_neg": 0.02}
    write(run_dir, "states.txt", with_errors(state_record(slopes, drifts=GAIN_MODES)))
    post.charge_gain()
    assert figures(capsys)["change_pct"] == pytest.approx(100 * 0.0001 / 0.0199)


def test_charge_gain_common_mode_error(run_dir, capsys):
    # the window runs from cycle 14 to cycle 29; a second integrator drifting 2 mV a cycle
    # leaves 30 mV at its start
    slopes = {"s_bare_pos": -0.02, "s_bare_neg": 0.02, "s_load_pos": -0.02, "s_load_neg": 0.02}
    write(run_dir, "states.txt",
          with_errors(state_record(slopes, drifts={**GAIN_MODES, "cm2_load_neg": 2e-3})))
    post.charge_gain()
    assert figures(capsys)["cm_error_mv"] == pytest.approx(30.0, rel=1e-6)


def test_charge_gain_settling_errors_by_phase(run_dir, capsys):
    slopes = {"s_bare_pos": -0.02, "s_bare_neg": 0.02, "s_load_pos": -0.02, "s_load_neg": 0.02}
    record = with_errors(state_record(slopes, drifts=GAIN_MODES), p1=(3e-6, -40e-6), p2=(-1e-6, 7e-6))
    write(run_dir, "states.txt", record)
    post.charge_gain()
    values = figures(capsys)
    assert values["error_p1_bare_uv"] == pytest.approx(3.0)
    assert values["error_p1_load_uv"] == pytest.approx(40.0)
    assert values["error_p2_bare_uv"] == pytest.approx(1.0)
    assert values["error_p2_load_uv"] == pytest.approx(7.0)
    assert values["motion_p1_load_uv"] == pytest.approx(0.0, abs=1e-9)


def test_charge_gain_settling_motion(run_dir, capsys):
    # an error decaying by 1 uV a nanosecond through the end of each phase moves 40 uV
    slopes = {"s_bare_pos": -0.02, "s_bare_neg": 0.02, "s_load_pos": -0.02, "s_load_neg": 0.02}
    record = with_errors(state_record(slopes, drifts=GAIN_MODES))
    phase = record["time"] % post.PERIOD
    record["e_load"] = 1e3 * (0.5e-6 - phase % 0.5e-6)
    write(run_dir, "states.txt", record)
    post.charge_gain()
    values = figures(capsys)
    assert values["motion_p1_load_uv"] == pytest.approx(40.0, rel=1e-3)
    assert values["motion_p2_load_uv"] == pytest.approx(40.0, rel=1e-3)
    assert values["error_p2_load_uv"] == pytest.approx(20.0, rel=1e-3)
    assert values["motion_p1_bare_uv"] == pytest.approx(0.0, abs=1e-9)


def test_charge_gain_missing_vector_fails(run_dir):
    write(run_dir, "states.txt", state_record({"s_bare_pos": -0.02, "s_bare_neg": 0.02}))
    with pytest.raises(KeyError):
        post.charge_gain()


def segment_record(slopes, cycles=60):
    # one state record holding each slope for ten cycles from cycle 12
    time = np.linspace(0, cycles * post.PERIOD, 20 * cycles + 1)
    cycle = np.floor(time / post.PERIOD)
    slope = np.zeros_like(time)
    for segment, value in enumerate(slopes):
        slope[(cycle >= 12 + 10 * segment) & (cycle < 22 + 10 * segment)] = value
    common = np.full_like(time, 0.9)
    return {"time": time, "s1": np.cumsum(slope * np.gradient(cycle)), "cm1": common, "cm2": common}


def test_calshift_takes_the_larger_shift(run_dir, capsys):
    # the reference run drifts by 1 uV a segment, which the difference removes
    write(run_dir, "reference.txt", segment_record([-0.2e-3, -0.2e-3 - 0.2e-6, -0.2e-3 - 0.4e-6]))
    write(run_dir, "states.txt", segment_record([-0.2e-3, -0.2e-3 - 2.2e-6, -0.2e-3 + 0.6e-6]))
    post.calshift()
    values = figures(capsys)
    assert values["offset_mid_uv"] == pytest.approx(1000.0, rel=1e-3)
    assert values["shift_uv"] == pytest.approx(10.0, rel=1e-2)


def test_calshift_larger_shift_on_the_other_side(run_dir, capsys):
    write(run_dir, "reference.txt", segment_record([-0.2e-3, -0.2e-3, -0.2e-3]))
    write(run_dir, "states.txt", segment_record([-0.2e-3, -0.2e-3 + 1e-6, -0.2e-3 - 2e-6]))
    post.calshift()
    assert figures(capsys)["shift_uv"] == pytest.approx(10.0, rel=1e-2)


def test_calshift_missing_reference_fails(run_dir):
    write(run_dir, "states.txt", segment_record([-0.2e-3, 0, 0]))
    with pytest.raises(ValueError):
        post.calshift()


def test_calshift_short_record_fails(run_dir):
    write(run_dir, "reference.txt", segment_record([-0.2e-3, 0, 0], cycles=30))
    write(run_dir, "states.txt", segment_record([-0.2e-3, 0, 0], cycles=30))
    with pytest.raises(ValueError):
        post.calshift()


def test_trim_step_and_charge(run_dir, capsys):
    # 100 uV a code moves the state by -20 uV a cycle
    slopes = [-0.2 * (code - 32) * 100e-6 for code in post.TRIM_CODES]
    write(run_dir, "states.txt", segment_record(slopes))
    post.trim()
    values = figures(capsys)
    assert values["step_uv"] == pytest.approx(100.0, rel=1e-3)
    assert values["offset_code0_uv"] == pytest.approx(-3200.0, rel=1e-3)
    assert values["offset_code32_uv"] == pytest.approx(0.0, abs=1e-3)
    assert values["charge_code63_fc"] == pytest.approx(0.2e-12 * 3100e-6 * 1e15, rel=1e-3)
    assert values["cm_error_mv"] == pytest.approx(0.0, abs=1e-9)


def test_trim_record_ending_with_the_last_p1(run_dir, capsys):
    # the deck ends its run at 51.5 us, 50 ns after the last state
    slopes = [-0.2 * (code - 32) * 100e-6 for code in post.TRIM_CODES]
    write(run_dir, "states.txt", until(segment_record(slopes), 51.5e-6))
    post.trim()
    assert figures(capsys)["step_uv"] == pytest.approx(100.0, rel=1e-3)


def test_trim_record_ending_before_the_last_state_fails(run_dir):
    write(run_dir, "states.txt", until(segment_record([0.0] * len(post.TRIM_CODES)), 51.44e-6))
    with pytest.raises(ValueError, match="not inside the record"):
        post.trim()


def test_trim_common_mode_error(run_dir, capsys):
    # the first window starts at cycle 14 and the last state is cycle 51
    record = segment_record([0.0] * len(post.TRIM_CODES))
    record["cm2"] = 0.9 + 0.02 * np.exp(-record["time"] / 2e-6)
    write(run_dir, "states.txt", record)
    post.trim()
    expected = 20 * (np.exp(-14.45 / 2) - np.exp(-51.45 / 2))
    assert figures(capsys)["cm_error_mv"] == pytest.approx(expected, rel=1e-3)


# START-UP

def startup_record(settle, toggle_from):
    time = np.arange(0, 70e-6, 10e-9)
    common = 0.9 + 0.3 * np.exp(-(time - post.RAMP_END) / 1e-6)
    common[time < post.RAMP_END] = 1.2
    common[time > settle] = 0.9
    cycle = np.floor(time / post.PERIOD)
    bit = np.where(time < toggle_from, 1.8, 1.8 * (cycle % 2))
    return {"time": time, "cm1": common, "cm2": np.full_like(time, 0.9), "v(bit)": bit}


def test_startup_waits_for_the_toggle(run_dir, capsys):
    write(run_dir, "startup.txt", startup_record(settle=15e-6, toggle_from=30e-6))
    post.startup()
    values = figures(capsys)
    assert values["settle_us"] == pytest.approx(20.25, abs=1.01)
    assert values["cm_settle_us"] < values["settle_us"]


def test_startup_common_mode_outside_at_the_end(run_dir, capsys):
    record = startup_record(settle=15e-6, toggle_from=30e-6)
    record["cm2"] = np.full_like(record["time"], 0.96)
    write(run_dir, "startup.txt", record)
    post.startup()
    values = figures(capsys)
    assert "settle_us" not in values
    assert values["cm_end_error_mv"] == pytest.approx(60.0)


def test_startup_settled_too_late_gives_no_figure(run_dir, capsys):
    record = startup_record(settle=15e-6, toggle_from=30e-6)
    record["cm2"] = np.where(record["time"] < 69.5e-6, 1.0, 0.9)
    write(run_dir, "startup.txt", record)
    post.startup()
    values = figures(capsys)
    assert "settle_us" not in values
    assert values["cm_settle_us"] == pytest.approx(59.5, abs=0.02)


def test_startup_never_toggles_fails(run_dir):
    write(run_dir, "startup.txt", startup_record(settle=15e-6, toggle_from=80e-6))
    with pytest.raises(ValueError):
        post.startup()


def test_unknown_command_fails():
    with pytest.raises(SystemExit):
        post.main(["noise"])


# LOOP GAIN

def write_ac(folder, name, freq, vectors):
    with open(folder / name, "w") as handle:
        handle.write("frequency " + " ".join(f"{key} {key}" for key in vectors) + "\n")
        for row, f in enumerate(freq):
            parts = [f"{f:.12e}"]
            for values in vectors.values():
                parts += [f"{values[row].real:.12e}", f"{values[row].imag:.12e}"]
            handle.write(" ".join(parts) + "\n")


def probe_runs(freq, amplifier, source, load):
    """Probe readings of a driver e = -A vy behind source impedance into a load impedance."""
    vy = 1 / (1 + amplifier + source / load)
    vx = vy - 1
    node = 1 / (1 / load + (1 + amplifier) / source)
    return vx, vy, -node / load, node


def write_loop(folder, bench, networks, amplifiers, source=2e3, load=5e3):
    freq = np.logspace(0, 9, 181)
    for mode, sign in (("dm", -1), ("cm", 1)):
        runs = {"v": {}, "i": {}}
        for network in networks:
            vx, vy, through, node = probe_runs(freq, amplifiers[network, mode](freq), source, load)
            for kind, values in (("v", (vx, vy, np.zeros_like(vx))), ("i", (node, node, through))):
                x, y, current = values
                runs[kind][f"v(o{network}_p)"] = x
                runs[kind][f"v(o{network}_n)"] = sign * x
                runs[kind][f"v(f{network}_p)"] = y
                runs[kind][f"v(f{network}_n)"] = sign * y
                runs[kind][f"i(vp{network}_p)"] = current
                runs[kind][f"i(vp{network}_n)"] = sign * current
                runs[kind][f"v(x{network}_p)"] = -x / 1000
                runs[kind][f"v(x{network}_n)"] = -sign * x / 1000
        for kind in ("v", "i"):
            write_ac(folder, f"{bench}_{mode}_{kind}.txt", freq, runs[kind])


def two_pole(gain, first, second):
    return lambda f: gain / ((1 + 1j * f / first) * (1 + 1j * f / second))


def margin(gain, first, second, source=2e3, load=5e3):
    freq = np.logspace(0, 9, 20001)
    loop = two_pole(gain, first, second)(freq) * load / (load + source)
    return post.measure.phase_margin(freq, loop)[1]


def write_boosters(folder, worst=None):
    """Booster probe runs with 60 degrees or more everywhere except the worst (network, mode)."""
    for probe_set, networks in (("boostn", ("tn", "hn")), ("boostp", ("tp", "hp"))):
        amplifiers = {(n, m): two_pole(1e3, 1e5, 1e9) for n in networks for m in ("dm", "cm")}
        if worst and worst[0] in networks:
            amplifiers[worst] = two_pole(1e3, 1e5, 1e8)
        write_loop(folder, probe_set, networks, amplifiers)


def test_loop_margins_pick_the_worst_network(run_dir, capsys):
    amplifiers = {("t", "dm"): two_pole(1e4, 1e3, 3e7), ("h", "dm"): two_pole(1e4, 1e3, 1e7),
                  ("c", "dm"): two_pole(1e3, 1e3, 3e7),
                  ("t", "cm"): two_pole(300, 1e4, 2e7), ("h", "cm"): two_pole(300, 1e4, 5e7),
                  ("c", "cm"): two_pole(300, 1e4, 5e7)}
    write_loop(run_dir, "loop", ("t", "h", "c"), amplifiers)
    write_boosters(run_dir)
    post.loop("loop")
    values = figures(capsys)
    assert values["pm_bare_deg"] == pytest.approx(margin(1e4, 1e3, 1e7), abs=0.5)
    assert values["pm_bare_deg"] < values["pm_dm_t_deg"]
    assert values["pm_cp20_deg"] == pytest.approx(margin(1e3, 1e3, 3e7), abs=0.5)
    assert values["cm_pm_deg"] == pytest.approx(margin(300, 1e4, 2e7), abs=0.5)
    assert values["dc_gain_db"] == pytest.approx(60.0, abs=0.1)


def test_loop_worst_network_in_the_other_order(run_dir, capsys):
    amplifiers = {("t", "dm"): two_pole(1e4, 1e3, 1e7), ("h", "dm"): two_pole(1e4, 1e3, 3e7),
                  ("c", "dm"): two_pole(1e3, 1e3, 3e7),
                  ("t", "cm"): two_pole(300, 1e4, 5e7), ("h", "cm"): two_pole(300, 1e4, 2e7),
                  ("c", "cm"): two_pole(300, 1e4, 5e7)}
    write_loop(run_dir, "loop", ("t", "h", "c"), amplifiers)
    write_boosters(run_dir)
    post.loop("loop")
    values = figures(capsys)
    assert values["pm_bare_deg"] == pytest.approx(margin(1e4, 1e3, 1e7), abs=0.5)
    assert values["cm_pm_deg"] == pytest.approx(margin(300, 1e4, 2e7), abs=0.5)


MAIN_LOOPS = {(n, m): two_pole(1e4, 1e3, 3e7) for n in ("t", "h", "c") for m in ("dm", "cm")}


@pytest.mark.parametrize("worst", [("hn", "cm"), ("tp", "dm")])
def test_loop_booster_margin_picks_the_worst(run_dir, capsys, worst):
    write_loop(run_dir, "loop", ("t", "h", "c"), MAIN_LOOPS)
    write_boosters(run_dir, worst)
    post.loop("loop")
    values = figures(capsys)
    assert values["booster_pm_deg"] == pytest.approx(margin(1e3, 1e5, 1e8), abs=0.5)
    assert values["booster_pm_deg"] == pytest.approx(values[f"pm_{worst[1]}_{worst[0]}_deg"])
    assert values["pm_dm_tn_deg"] > values["booster_pm_deg"] + 20 or worst == ("tn", "dm")


def test_loop_missing_booster_run_fails(run_dir):
    write_loop(run_dir, "loop", ("t", "h", "c"), MAIN_LOOPS)
    write_boosters(run_dir)
    (run_dir / "boostp_dm_v.txt").unlink()
    with pytest.raises(ValueError):
        post.loop("loop")


def test_loop_missing_run_fails(run_dir):
    amplifiers = {(n, m): two_pole(1e4, 1e3, 3e7) for n in ("t",) for m in ("dm", "cm")}
    write_loop(run_dir, "loop2", ("t",), amplifiers)
    (run_dir / "loop2_cm_i.txt").unlink()
    with pytest.raises(ValueError):
        post.loop("loop2")
