import pytest

from dogwatch import model


def test_build_holds_one_job_and_no_native_code():
    flags = model.VERILATOR_FLAGS
    assert flags[flags.index("-j") + 1] == "1"
    assert not any("march" in flag or "threads" in flag or "trace" in flag for flag in flags)
    assert flags[flags.index("-MAKEFLAGS") + 1] == "OPT_FAST=-O2"


def test_read_record_bits_and_states(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("1 1.0e-01 -2.0e-01\n0 2.0e-01 3.0e-01\n")
    bits, x1, x2 = model.read_record(str(path), 2)
    assert bits.tolist() == [1, -1]
    assert x1 == pytest.approx([0.1, 0.2])
    assert x2 == pytest.approx([-0.2, 0.3])
    with pytest.raises(ValueError):
        model.read_record(str(path), 3)
    path.write_text("2 1.0e-01 -2.0e-01\n")
    with pytest.raises(ValueError):
        model.read_record(str(path), 1)
    path.write_text("1 nan 0\n")
    with pytest.raises(ValueError):
        model.read_record(str(path), 1)


# CAL OFFSET

@pytest.fixture(scope="module")
def model_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return folder, model.build(str(folder), "model_run", [model.MODEL, "benches/model_run.sv"])


def parameter_file(folder, name, lines):
    path = folder / name
    path.write_text("\n".join(["input_gain 0.2", "reference_gain 0.2", "noise1 0", "noise2 0",
                               *lines]) + "\n")
    return str(path)


def bit_mean(folder, binary, parameters, cal):
    output = folder / f"record_{cal}.txt"
    model.simulate(binary, str(folder), "model.log", parameters=parameters, cycles=2000,
                   reset_cycles=4, cal=cal, level=0.25, record=str(output))
    bits, _, _ = model.read_record(str(output), 2000)
    return bits.mean()


def test_cal_takes_its_own_offset(model_run):
    folder, binary = model_run
    # offset1 stands for a quarter of full scale, offset_cal1 for none
    path = parameter_file(folder, "offsets.txt", ["offset1 0.05", "offset_cal1 0"])
    assert bit_mean(folder, binary, path, cal=0) == pytest.approx(0.5, abs=0.01)
    assert bit_mean(folder, binary, path, cal=1) == pytest.approx(0.0, abs=0.01)


def test_cal_without_its_offset_fails(model_run):
    folder, binary = model_run
    path = parameter_file(folder, "no_cal_offset.txt", ["offset1 0.05"])
    assert bit_mean(folder, binary, path, cal=0) == pytest.approx(0.5, abs=0.01)
    with pytest.raises(model.SimulationError):
        bit_mean(folder, binary, path, cal=1)
