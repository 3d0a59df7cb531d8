# ----------------------------------------------------------------------------
# tests/test_plots.py     datasheet plots from recorded sweep tables
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from quoin.data import MeasureError
from quoin.plots import at_corner, make_all, plot_nmc, plot_noise, plot_thd, plot_wake, read_csv

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("plot, table", [(plot_noise, "plots_noise.csv"), (plot_thd, "plots_thd.csv"),
                                         (plot_nmc, "plots_nmc.csv")])
def test_plot_is_drawn_from_a_small_table(tmp_path, plot, table):
    out = tmp_path / "plot.png"
    caption = plot(CASES / table, out)
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert 0 < out.stat().st_size < 100_000
    assert "made-up" in caption


def test_comment_lines_are_skipped_and_columns_kept():
    rows = read_csv(CASES / "plots_thd.csv", ("corner", "gain", "thd_db", "status"))
    assert len(rows) == 7
    assert rows[-2]["status"] == "failed"


def test_only_the_typical_corner_is_plotted():
    rows = at_corner(read_csv(CASES / "plots_thd.csv", ("corner", "thd_db")), "plots_thd.csv")
    assert len(rows) == 6
    assert all(row["corner"] == "tt" for row in rows)


def test_table_without_a_typical_row_fails(tmp_path):
    table = tmp_path / "thd.csv"
    table.write_text("corner,gain,frequency_hz,amplitude_vpd,thd_db,status\nss_hot,1,1e4,0.2,-90,ok\n")
    with pytest.raises(MeasureError, match="no row at tt"):
        plot_thd(table, tmp_path / "plot.png")


@pytest.mark.parametrize("plot", [plot_noise, plot_thd, plot_nmc])
def test_missing_table_fails(tmp_path, plot):
    with pytest.raises(MeasureError, match="missing"):
        plot(tmp_path / "none.csv", tmp_path / "plot.png")


def test_table_without_its_columns_fails(tmp_path):
    table = tmp_path / "noise.csv"
    table.write_text("corner,gain,frequency_hz,output\ntt,1,1000,60\n")
    with pytest.raises(MeasureError, match="no column"):
        plot_noise(table, tmp_path / "plot.png")


def test_garbled_value_fails(tmp_path):
    table = tmp_path / "thd.csv"
    table.write_text("corner,gain,frequency_hz,amplitude_vpd,thd_db,status\ntt,1,1e4,0.2,-9O,ok\n")
    with pytest.raises(MeasureError, match="thd_db"):
        plot_thd(table, tmp_path / "plot.png")


def test_missing_inputs_are_reported_not_skipped(tmp_path):
    missing = make_all(tmp_path / "runs", tmp_path / "results", tmp_path / "plots")
    assert set(missing) == {"openloop.png", "closedloop.png", "settling.png", "noise.png", "thd.png",
                            "nmc.png", "recovery.png", "wake.png"}
    assert "pga_core_layout.png" in (tmp_path / "plots" / "README.md").read_text()


def write_wake(folder, settle):
    folder.mkdir(parents=True)
    rows = []
    for k in range(400):
        time = k * 25e-9
        pd = 1.8 if time < 2e-6 else 0.0
        vd = 0.0 if time < 2e-6 + settle else 0.8
        rows.append(f"{time:.6e} {vd:.6e} {time:.6e} 0.9 {time:.6e} {pd:.6e} {time:.6e} 0.0")
    (folder / "wake_g1.dat").write_text("\n".join(rows) + "\n")


def test_wake_is_drawn_at_both_corners(tmp_path):
    runs = tmp_path / "runs"
    write_wake(runs / "quoin_pga.sim.powerdown" / "spec" / "powerdown" / "tt", 1e-6)
    write_wake(runs / "quoin_pga.sim.powerdown_ss_hot" / "spec" / "powerdown" / "ss_hot", 1.5e-6)
    out = tmp_path / "wake.png"
    caption = plot_wake(runs, out)
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert "tt and ss_hot" in caption


def test_wake_without_its_slow_corner_fails(tmp_path):
    runs = tmp_path / "runs"
    write_wake(runs / "quoin_pga.sim.powerdown" / "spec" / "powerdown" / "tt", 1e-6)
    with pytest.raises(MeasureError):
        plot_wake(runs, tmp_path / "wake.png")
