# ----------------------------------------------------------------------------
# test_sweeps.py  the maximum stable input of an SNDR sweep
# ----------------------------------------------------------------------------
from hutchloop import sweeps


def test_max_stable_stops_before_a_collapse():
    points = [(-20, 60.0), (-6, 74.0), (-3, 76.0), (-2, 70.0), (-1, 50.0), (-0.5, 80.0)]
    assert sweeps.max_stable(points) == -2


def test_max_stable_stops_before_divergence():
    points = [(-20, 60.0), (-6, 74.0), (-3, None), (-1, 76.0)]
    assert sweeps.max_stable(points) == -6


def test_max_stable_takes_the_last_when_nothing_collapses():
    assert sweeps.max_stable([(-20, 60.0), (-6, 74.0), (-1, 70.0)]) == -1


def test_max_stable_of_a_loop_that_never_converts():
    assert sweeps.max_stable([(-20, None), (-6, 74.0)]) is None


def test_missing_tables_fail(tmp_path):
    assert sweeps.main(["--tables", str(tmp_path), "--out", str(tmp_path / "sweeps")]) == 1
    assert "could not be swept" in (tmp_path / "sweeps.md").read_text()
