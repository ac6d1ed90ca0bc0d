# ----------------------------------------------------------------------------
# test_crossings.py  rows read from a run folder's table
# ----------------------------------------------------------------------------
import pytest

from hutchloop.crossings import CrossingError, read_table

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA1 DC gain | at least 60 | 71.82 | dB | ff_hot | 71.82 | 71.82 | met on the schematic |
| OTA1 phase margin | at least 55 | 52.1 | deg | ff_hot | 52.1 | 52.1 | missed on the schematic |
"""

VALUES = """row,where,value,unit,netlist
ota1_gain,ff_hot,71.82,dB,schematic
ota1_pm,ff_hot,52.1,deg,schematic
"""


def write(folder, table=TABLE, values=VALUES):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "table.md").write_text(table)
    (folder / "values.csv").write_text(values)
    return folder


def test_rows_in_order_with_status(tmp_path):
    rows = read_table(write(tmp_path / "spec"))
    assert [row["row"] for row in rows] == ["ota1_gain", "ota1_pm"]
    assert rows[0]["value"] == "71.82" and rows[0]["limit"] == "at least 60"
    assert rows[0]["where"] == "ff_hot" and rows[0]["unit"] == "dB"
    assert rows[0]["status"].startswith("met")
    assert rows[1]["status"].startswith("missed")


def test_missing_table_fails(tmp_path):
    folder = tmp_path / "spec"
    folder.mkdir()
    (folder / "values.csv").write_text(VALUES)
    with pytest.raises(CrossingError):
        read_table(folder)


def test_row_with_several_values_reads_once(tmp_path):
    values = VALUES + "ota1_pm,ff_hot vdd=1.62,50.3,deg,schematic\n"
    rows = read_table(write(tmp_path / "spec", values=values))
    assert [row["row"] for row in rows] == ["ota1_gain", "ota1_pm"]


def test_rows_and_values_that_disagree_fail(tmp_path):
    values = "row,where,value,unit,netlist\nota1_gain,ff_hot,71.82,dB,schematic\n"
    with pytest.raises(CrossingError):
        read_table(write(tmp_path / "spec", values=values))


def test_garbled_table_fails(tmp_path):
    table = "| Row | Worst |\n|---|---|\n| OTA1 DC gain | 71.82 |\n| x | y |\n"
    with pytest.raises(CrossingError):
        read_table(write(tmp_path / "spec", table=table))
