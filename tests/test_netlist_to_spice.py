# ----------------------------------------------------------------------------
# test_netlist_to_spice.py     typing out the decoder's routed netlist
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/decoder_netlist"
SCRIPT = ROOT / "flow/netlist_to_spice.py"


def run(results, output):
    return subprocess.run([sys.executable, str(SCRIPT), "--results", str(results), "--output", str(output)],
                          capture_output=True, text=True)


def copy_case(tmp_path, change=None):
    results = tmp_path / "results"
    shutil.copytree(CASE, results)
    if change:
        netlist = results / "6_final.v"
        netlist.write_text(change(netlist.read_text()))
    return results


# The drawn decoder's wiring comes from its extraction, and LVS refuses
# ideal capacitors in a schematic.
def test_cells_without_wire_loads(tmp_path):
    output = tmp_path / "pga_decoder.spice"
    result = run(copy_case(tmp_path), output)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert "X_0_  gain0 vss vss vdd vdd en1 sky130_fd_sc_hd__inv_1" in text
    assert "tapvpwrvgnd" not in text
    assert not [line for line in text.splitlines() if line[:1].upper() == "C"]


def test_a_module_that_is_not_a_kit_cell_fails(tmp_path):
    results = copy_case(tmp_path, lambda text: text.replace(
        "sky130_fd_sc_hd__inv_1 _1_", "pga_decoder_gate _1_"))
    result = run(results, tmp_path / "out.spice")
    assert result.returncode != 0
    assert "not kit cells" in result.stderr


def test_an_undriven_enable_fails(tmp_path):
    results = copy_case(tmp_path, lambda text: text.replace(".X(en8)", ".X(en8_unused)"))
    result = run(results, tmp_path / "out.spice")
    assert result.returncode != 0
    assert "en8 is driven by 0 cells" in result.stderr


def test_a_missing_netlist_fails(tmp_path):
    results = copy_case(tmp_path)
    (results / "6_final.v").unlink()
    assert run(results, tmp_path / "out.spice").returncode != 0
