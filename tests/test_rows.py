# ----------------------------------------------------------------------------
# test_rows.py     datasheet table from known values
# ----------------------------------------------------------------------------

import pytest

from quoin.data import MeasureError
from quoin.rows import (MAIN_ROWS, README_BEGIN, README_END, read_values, readme_table,
                        replace_block, summary, table, worst)

ROW_MIN = {"name": "ugb", "figure": "openloop.ugb_mhz", "min": 25, "unit": "MHz"}
ROW_MAX = {"name": "settling", "figure": "settling.settle_ns", "max": 400, "unit": "ns"}
ROW_BAND = {"name": "gain8_emf", "figure": "function.gain_g8_pos", "min": 7.92, "max": 8.08}


def write(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_lower_bound(tmp_path, order):
    lines = ["ugb,tt,39.8,MHz,schematic", "ugb,ss_cold,27.4,MHz,schematic"][::order]
    values = read_values(write(tmp_path, lines))
    assert worst(ROW_MIN, values["ugb"])[2] == pytest.approx(27.4)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_an_upper_bound(tmp_path, order):
    lines = ["settling,tt,232,ns,schematic", "settling,ss_hot,309,ns,schematic"][::order]
    values = read_values(write(tmp_path, lines))
    assert worst(ROW_MAX, values["settling"])[1] == "ss_hot"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_band(tmp_path, order):
    lines = ["gain8_emf,tt,8.07,,schematic", "gain8_emf,ff_cold,7.936,,schematic"][::order]
    values = read_values(write(tmp_path, lines))
    assert worst(ROW_BAND, values["gain8_emf"])[2] == pytest.approx(8.07)


def test_unmet_and_unmeasured_rows(tmp_path):
    values = read_values(write(tmp_path, ["ugb,tt,20,MHz,schematic"]))
    text = "\n".join(table([ROW_MIN, ROW_MAX], values))
    assert "     - unmet" in text
    assert "     - not measured" in text


def test_garbled_value_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_values(write(tmp_path, ["ugb,tt,fast,MHz,schematic"]))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_values(tmp_path / "values.csv")


# ----------------------------------------------------------------------------
# README table
# ----------------------------------------------------------------------------

def main_rows():
    return [{"name": name, "figure": "openloop.x", "min": 1} for name in MAIN_ROWS]


def main_values(worst_value):
    return {name: [("tt", "tt", 5.0), ("ss_hot", "ss_hot", worst_value)] for name in MAIN_ROWS}


def test_readme_table_gives_each_main_row_its_worst():
    lines = summary(main_rows(), main_values(0.5), pending={"thd_g8"})
    assert len(lines) == len(MAIN_ROWS)
    assert lines[0] == ("dc_gain", ">= 1", "0.5", "ss_hot", "extracted", "unmet")
    status = {line[0]: line[5] for line in lines}
    assert status["thd_g8"] == "unmet, pending"
    assert status["gainchange"] == "unmet"


def test_readme_block_is_replaced_between_its_markers():
    text = f"intro\n{README_BEGIN}\nold table\n{README_END}\nafter\n"
    block = readme_table(main_rows(), main_values(2.0), "a run")
    new = replace_block(text, block)
    assert new.startswith("intro\n") and new.endswith("\nafter\n")
    assert "old table" not in new and "From a run:" in new
    assert "| ugb | >= 1 | 2 | ss_hot | extracted | met |" in new


def test_readme_without_markers_fails():
    with pytest.raises(MeasureError, match="markers"):
        replace_block("no markers here\n", ["x"])


def test_readme_table_with_a_main_row_missing_fails():
    rows = main_rows()[1:]
    with pytest.raises(MeasureError, match="dc_gain"):
        summary(rows, main_values(2.0))


def test_readme_table_with_no_values_for_a_row_fails():
    values = main_values(2.0)
    del values["iq"]
    with pytest.raises(MeasureError, match="iq"):
        summary(main_rows(), values)
