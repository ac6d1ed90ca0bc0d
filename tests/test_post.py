# ----------------------------------------------------------------------------
# test_post.py  figures from whole bench tables
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from hutchloop import post
from test_bits import VDD, clocked


def write_dc(folder, pattern, vin_fs, code=11, name="dc_wave.txt"):
    time, clk, q, done = clocked(pattern, step=2e-9)
    columns = {"clk": clk, "q": q, "done": done, "vin": np.full_like(time, vin_fs)}
    for index in range(5):
        columns[f"code{index}"] = np.full_like(time, VDD * ((code >> index) & 1))
    names = list(columns)
    rows = np.column_stack([time] + [columns[name] for name in names])
    np.savetxt(folder / name, rows, header=" ".join(["time"] + names), comments="")


def test_dc_figures(tmp_path, monkeypatch, capsys):
    pattern = [0] * 32 + [1, 1, 1, 0] * 32
    write_dc(tmp_path, pattern, 0.5, code=11)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post.main(["dc"]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.strip().splitlines())
    assert abs(float(figures["err_pct"])) < 1e-9
    assert int(figures["code"]) == 11
    assert int(figures["ones"]) == 96
    assert float(figures["average_fs"]) == pytest.approx(0.5)


def test_dc_wrong_sign_shows(tmp_path, monkeypatch, capsys):
    write_dc(tmp_path, [0] * 32 + [1, 1, 1, 0] * 32, -0.5)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post.main(["dc"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(figures["err_pct"]) == pytest.approx(100.0)


def test_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post.main(["dc"]) == 1
    assert post.main(["noise"]) == 1
    assert post.main(["bogus"]) == 2
    monkeypatch.delenv("SIGNOFF_DIR")
    assert post.main(["tau"]) == 1


def test_startup_reads_its_own_table(tmp_path, monkeypatch, capsys):
    """startup takes dc's figures from startup_wave.txt, never from a dc table."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write_dc(tmp_path, [0] * 32 + [1, 1, 1, 0] * 32, 0.5, code=1)
    assert post.main(["startup"]) == 1
    write_dc(tmp_path, [0] * 32 + [1, 0, 0, 0] * 32, 0.5, code=24, name="startup_wave.txt")
    assert post.main(["startup"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert int(figures["code"]) == 24
    assert int(figures["ones"]) == 32
    assert float(figures["err_pct"]) == pytest.approx(-100.0)
