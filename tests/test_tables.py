import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("tables", ROOT / "crossings" / "tables.py")
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)


def test_limits_read_both_bounds_and_either_one(tmp_path):
    config = tmp_path / "rows.toml"
    config.write_text('[[spec]]\nname = "a"\nfigure = "bias.vcmx_v"\nmin = 0.35\nmax = 0.45\n'
                      '[[spec]]\nname = "b"\nfigure = "loop.pm_deg"\nmin = 45\n'
                      '[[spec]]\nname = "c"\nfigure = "trim.cm_error_mv"\nmax = 10\n')
    assert tables.limits(config) == {"bias.vcmx_v": "0.35 to 0.45", "loop.pm_deg": "45 min",
                                     "trim.cm_error_mv": "10 max"}


def test_figures_leave_out_raw_measures(tmp_path):
    log = tmp_path / "comparator.slow_cold.log"
    log.write_text("signoff sim ...\ncomparator slow_cold: t_clk1=1e-06, d_prior=0, offset_mv=0.5\n")
    assert tables.figures(log, "comparator", "slow_cold") == {"offset_mv": "0.5"}


def test_figures_fail_without_their_line(tmp_path):
    log = tmp_path / "bias.slow_hot.log"
    log.write_text("exit status 1\n")
    with pytest.raises(SystemExit):
        tables.figures(log, "bias", "slow_hot")


def test_table_aligns_columns():
    text = tables.table([["figure", "SC"], ["offset_uv", "-0.08"]]).splitlines()
    assert text[0] == "=========  ====="
    assert text[3] == "offset_uv  -0.08"
