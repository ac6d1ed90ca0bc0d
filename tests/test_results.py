# ----------------------------------------------------------------------------
# test_results.py  the datasheet's results table
# ----------------------------------------------------------------------------
import pytest

from hutchloop import results
from hutchloop.waves import MeasureError

SPECS = {
    "tau1": {"name": "tau1", "figure": "tau.err1_pct", "min": -4, "max": 4, "unit": "%"},
    "sndr": {"name": "sndr", "figure": "model.sndr_db", "min": 76, "unit": "dB"},
    "offset": {"name": "offset", "figure": "dc.err_pct", "unit": "%FS", "samples": 8, "statistic": "3sigma"},
    "ota1_offset": {"name": "ota1_offset", "figure": "ota1_offset.vos_mv", "max": 0.7, "unit": "mV"},
}


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("values", [[3.5, -1.0], [-1.0, 3.5]])
def test_nearest_limit_takes_the_least_margin_in_either_order(values):
    assert results.nearest_limit(values, -4, 4) == 3.5
    assert results.nearest_limit(values, low=-4) == -1.0
    assert results.nearest_limit(values, high=4) == 3.5
    assert results.nearest_limit(values) is None


def test_table_cells_per_corner(tmp_path):
    values = results.read_values(write_values(tmp_path / "values.csv", [
        "tau1,tt,-0.96,%,extracted", "tau1,ss_hot,2.65,%,extracted", "tau1,ss_hot,-3.9,%,extracted",
        "sndr,ss_cold,80.1,dB,schematic", "sndr,tt,82.2,dB,schematic",
        'offset,"tt vin_fs=0, 3sigma of 8 samples",-0.39,%FS,schematic',
        'offset,"tt vin_fs=0, 3sigma of 8 samples",0.27,%FS,schematic',
        'ota1_offset,"tt, sigma of 16 samples",0.37,mV,schematic']))
    lines = results.table(SPECS, values)
    assert lines[2] == "| tau1 | % | -4 to 4 | -0.96 | - | -3.9 | - | extracted leaves |"
    assert lines[3] == "| sndr | dB | at least 76 | 82.2 | 80.1 | - | - | model, blocks on the extracted leaves |"
    assert lines[4] == "| offset | %FS | reported | -0.39 to 0.27 (3sigma of 8 samples) | - | - | - | extracted leaves |"
    assert lines[5] == "| ota1_offset | mV | at most 0.7 | 0.37 | - | - | - | extracted leaves |"


def test_a_bench_of_unknown_source_fails(tmp_path):
    values = results.read_values(write_values(tmp_path / "values.csv", ["tau1,tt,1,%,schematic"]))
    rows = {"tau1": dict(SPECS["tau1"], figure="mystery.err1_pct")}
    with pytest.raises(MeasureError, match="no source"):
        results.table(rows, values)


def test_values_of_an_unknown_row_fail(tmp_path):
    values = results.read_values(write_values(tmp_path / "values.csv", ["tau9,tt,1,%,schematic"]))
    with pytest.raises(MeasureError, match="tau9"):
        results.table(SPECS, values)


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(MeasureError, match="unreadable"):
        results.read_values(write_values(tmp_path / "values.csv", ["tau1,tt,abc,%,schematic"]))
    with pytest.raises(MeasureError, match="no values"):
        results.read_values(write_values(tmp_path / "empty.csv", []))
    with pytest.raises(MeasureError, match="no such file"):
        results.read_values(tmp_path / "none.csv")


def test_the_table_goes_between_the_markers():
    text = f"# Datasheet\n{results.BEGIN}\nold\n{results.END}\nafter\n"
    assert results.replace_between(text, ["new"]) == f"# Datasheet\n{results.BEGIN}\nnew\n{results.END}\nafter\n"
    with pytest.raises(MeasureError, match="markers"):
        results.replace_between("# Datasheet\n", ["new"])


def test_every_row_of_the_configuration_has_a_source():
    rows = results.read_rows([results.ROOT / "signoff/hutchloop.limits.toml",
                              results.ROOT / "signoff/hutchloop.toml"])
    assert results.source(rows["model_match"]) == results.SOURCES["model"]
    for spec in rows.values():
        assert results.source(spec)
