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
