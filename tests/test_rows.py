import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("rows", ROOT / "doc" / "rows.py")
rows = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rows)


@pytest.mark.parametrize("figures", [[(0.2, "tt"), (0.9, "ff_hot")], [(0.9, "ff_hot"), (0.2, "tt")]])
def test_worst_of_a_max_row(figures):
    assert rows.worst({"max": 1.0}, figures) == (0.9, "ff_hot")


@pytest.mark.parametrize("figures", [[(60.0, "tt"), (47.0, "ss_cold")], [(47.0, "ss_cold"), (60.0, "tt")]])
def test_worst_of_a_min_row(figures):
    assert rows.worst({"min": 45.0}, figures) == (47.0, "ss_cold")


def test_worst_of_a_two_sided_row():
    figures = [(-1400.0, "tt"), (1200.0, "ff_hot")]
    assert rows.worst({"min": -1500.0, "max": 1500.0}, figures) == (-1400.0, "tt")


def test_limit_and_source():
    assert rows.limit({"min": 85, "max": 115, "unit": "uV"}) == "85 to 115 uV"
    assert rows.limit({"max": 0}) == "at most 0"
    assert rows.source({"figure": "spectrum.sndr_db"}) == "model"
    assert rows.source({"figure": "modulator.agreement_pct"}) == "model"
    assert rows.source({"figure": "modulator.mean_error_pct"}) == "transistors"


def test_row_missing_from_the_table_fails(tmp_path):
    config = tmp_path / "rows.toml"
    config.write_text('[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = 50\n')
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ngain,tt,55,dB,schematic\n")
    table = tmp_path / "table.md"
    table.write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n")
    with pytest.raises(ValueError):
        rows.table(str(config), str(values), str(table))
    table.write_text("| gain | at least 50 | 55 | dB | tt | 55 | 55 | met |\n")
    assert "     - met" in rows.table(str(config), str(values), str(table))
