# ----------------------------------------------------------------------------
# tests/test_data.py     wrdata reader and figure selection
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from quoin.data import MeasureError, figure, read_table
from quoin.post import main, worst

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_complex_table_is_read(tmp_path):
    path = tmp_path / "probe.dat"
    path.write_text(" 1 0.5 -0.25 1 2 3\n 10 0.4 -0.2 10 4 5\n")
    x, vectors = read_table(path, ["a", "b"])
    assert list(x) == [1, 10]
    assert vectors["a"][1] == pytest.approx(0.4 - 0.2j)
    assert vectors["b"][0] == pytest.approx(2 + 3j)


def test_missing_garbled_and_ragged_tables_fail(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_table(tmp_path / "none.dat", ["a"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("1 2\n3 nan-ish\n")
    with pytest.raises(MeasureError, match="unparsed"):
        read_table(garbled, ["a"])
    ragged = tmp_path / "ragged.dat"
    ragged.write_text("1 2\n3 4 5\n")
    with pytest.raises(MeasureError, match="ragged"):
        read_table(ragged, ["a"])
    wrong = tmp_path / "wrong.dat"
    wrong.write_text("1 2 3 4 5\n")
    with pytest.raises(MeasureError, match="columns"):
        read_table(wrong, ["a"])


def test_worst_picks_the_lowest_in_either_order():
    assert worst({"g2": 61.0, "g8": 48.0}) == ("g8", 48.0)
    assert worst({"g8": 48.0, "g2": 61.0}) == ("g8", 48.0)
    with pytest.raises(MeasureError):
        worst({})


def test_figure_refuses_a_missing_value():
    assert figure("pm_diff_deg", 61.25) == "pm_diff_deg = 61.25"
    with pytest.raises(MeasureError):
        figure("pm_diff_deg", float("nan"))


def test_stability_post_on_a_written_case(capsys):
    assert main(["post", "stability", str(CASES / "stability_two_pole")]) == 0
    printed = capsys.readouterr().out
    margin = float(printed.split("pm_diff_deg = ")[1].split()[0])
    assert margin == pytest.approx(65.6, abs=0.5)


def test_stability_post_without_its_table_fails(tmp_path, capsys):
    assert main(["post", "stability", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_loops_post_leaves_pm_cm_out_when_a_loop_has_no_margin(tmp_path, capsys):
    import shutil
    source = CASES / "stability_two_pole"
    for probe in ["dm_g2", "dm_g4", "dm_g8"] + [f"{loop}_g{code}" for loop in ("cmfb2", "cmfb1") for code in (1, 2, 4, 8)]:
        for run in ("v", "i"):
            shutil.copy(source / f"dm_g1_{run}.dat", tmp_path / f"{probe}_{run}.dat")
    assert main(["post", "loops", str(tmp_path)]) == 0
    assert "pm_cm_deg" in capsys.readouterr().out
    (tmp_path / "cmfb1_g2_i.dat").write_text("garbled\n")
    assert main(["post", "loops", str(tmp_path)]) == 0
    captured = capsys.readouterr()
    assert "pm_cm_deg" not in captured.out
    assert "pm_gains_deg" in captured.out
    assert "cmfb1_g2" in captured.err
