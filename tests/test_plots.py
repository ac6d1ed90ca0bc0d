# ----------------------------------------------------------------------------
# test_plots.py  the corners that the datasheet's curves are drawn at
# ----------------------------------------------------------------------------
import pytest

from hutchloop import plots
from hutchloop.waves import MeasureError


@pytest.mark.parametrize("entries", [
    [("tt", 82.3, "schematic"), ("ss_hot", 79.1, "schematic")],
    [("ss_hot", 79.1, "schematic"), ("tt", 82.3, "schematic")],
])
def test_worst_corner_in_either_order(entries):
    rows = {"sndr": entries, "ota1_pm": entries}
    assert plots.worst_corner(rows, "sndr") == "ss_hot"
    assert plots.worst_corner(rows, "ota1_pm", lowest=False) == "tt"


def test_worst_corner_of_a_row_without_values():
    with pytest.raises(MeasureError, match="no values"):
        plots.worst_corner({}, "sndr")


def test_at_corner_keeps_that_corner_alone():
    entries = [("tt", 1.0, "x"), ("ss_hot", 2.0, "x"), ("tt", 3.0, "x")]
    assert plots.at_corner(entries, "tt") == [1.0, 3.0]


def test_plots_fail_without_a_run(tmp_path):
    assert plots.main(["--run", str(tmp_path), "--out", str(tmp_path)]) == 1
