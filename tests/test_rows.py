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


def test_limit():
    assert rows.limit({"min": 85, "max": 115, "unit": "uV"}) == "85 to 115 uV"
    assert rows.limit({"max": 0}) == "at most 0"


@pytest.mark.parametrize("figure, expected", [
    ("spectrum.sndr_db", "model"),
    ("modulator.agreement_pct", "model"),
    ("modulator.mean_error_pct", "extracted first integrator"),
    ("comparator.offset_mv", "schematic"),
    ("logic.failures", "RTL"),
    ("flow.violations", "flow"),
])
def test_source(figure, expected):
    assert rows.source({"figure": figure}, {"modulator", "offset"}) == expected


@pytest.mark.parametrize("words, where, expected", [
    ("met on the schematic", "extracted first integrator", "met, extracted first integrator"),
    ("missed on the schematic", "model", "missed, model"),
    ("missed on the schematic (stretch)", "model", "missed, model (stretch)"),
    ("met", "RTL", "met, RTL"),
    ("not measured", "schematic", "not measured"),
])
def test_status_names_the_source(words, where, expected):
    assert rows.status(words, where) == expected


def test_drawn_benches_follow_decks_includes_and_cells(tmp_path, monkeypatch):
    monkeypatch.setattr(rows, "ROOT", str(tmp_path))
    (tmp_path / "top.inc").write_text("Xint1 a b cds_integrator\n")
    (tmp_path / "deep.sp").write_text("title\n.include top.inc\n")
    (tmp_path / "alone.sp").write_text("title\nXc a b comparator\n")
    config = tmp_path / "rows.toml"
    config.write_text(
        '[[cell]]\nname = "cds_integrator"\nlayout = "x.gds"\n'
        '[[bench]]\nname = "deep"\ndeck = "deep.sp"\n'
        '[[bench]]\nname = "alone"\ndeck = "alone.sp"\n'
        '[[bench]]\nname = "command"\ncommand = "run"\ncell = ["bias", "cds_integrator"]\n'
        '[[bench]]\nname = "logic"\ncommand = "run"\n')
    assert rows.drawn_benches(str(config)) == {"deep", "command"}
    (tmp_path / "alone.sp").write_text("title\n.include missing.inc\n")
    with pytest.raises(ValueError):
        rows.drawn_benches(str(config))


def test_row_missing_from_the_table_fails(tmp_path):
    config = tmp_path / "rows.toml"
    config.write_text('[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = 50\n')
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ngain,tt,55,dB,schematic\n")
    table = tmp_path / "table.md"
    table.write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n")
    with pytest.raises(ValueError):
        rows.table(str(config), str(values), str(table))
    table.write_text("| gain | at least 50 | 55 | dB | tt | 55 | 55 | met on the schematic |\n")
    assert "     - met, schematic" in rows.table(str(config), str(values), str(table))
