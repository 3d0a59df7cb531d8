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
    assert "Xgate1_driver     gate1_blocked vss vss vdd vdd en1 sky130_fd_sc_hd__inv_12" in text
    assert "Xgate1_interlock  en8 en4 en2 gate1_decoded vss vss vdd vdd gate1_blocked" in text
    assert "tapvpwrvgnd" not in text
    assert not [line for line in text.splitlines() if line[:1].upper() == "C"]


# the top and the overlap bench connect by position
def test_port_order(tmp_path):
    output = tmp_path / "pga_decoder.spice"
    assert run(copy_case(tmp_path), output).returncode == 0
    assert ".subckt pga_decoder vdd vss gain0 gain1 pd en1 en2 en4 en8 pwdn pwdnb\n" in output.read_text()


def test_a_module_that_is_not_a_kit_cell_fails(tmp_path):
    results = copy_case(tmp_path, lambda text: text.replace(
        "sky130_fd_sc_hd__inv_2 pd_inverter", "pga_decoder_gate pd_inverter"))
    result = run(results, tmp_path / "out.spice")
    assert result.returncode != 0
    assert "not kit cells" in result.stderr


def test_an_undriven_enable_fails(tmp_path):
    results = copy_case(tmp_path, lambda text: text.replace(".Y(en8)", ".Y(en8_unused)"))
    result = run(results, tmp_path / "out.spice")
    assert result.returncode != 0
    assert "en8 is driven by 0 cells" in result.stderr


def test_an_undriven_power_down_line_fails(tmp_path):
    results = copy_case(tmp_path, lambda text: text.replace(".Y(pwdnb)", ".Y(pwdnb_unused)"))
    result = run(results, tmp_path / "out.spice")
    assert result.returncode != 0
    assert "pwdnb is driven by 0 cells" in result.stderr


# a buffer after the interlock gate, sensed ahead of the enable's driver
def test_an_enable_sensed_ahead_of_its_driver_fails(tmp_path):
    results = copy_case(tmp_path, lambda text: text.replace(
        ".Y(en2));", ".Y(en2));\n sky130_fd_sc_hd__inv_1 early (.A(\\gate2.blocked ), .Y(en2_early));").replace(
        ".C(en2), .D_N(\\gate1.decoded )", ".C(en2_early), .D_N(\\gate1.decoded )"))
    assert "en2_early" in (results / "6_final.v").read_text().split("gate1.interlock")[1].split(";")[0]
    result = run(results, tmp_path / "out.spice")
    assert result.returncode != 0
    assert "en1: interlock gate gate1_interlock reads" in result.stderr


def test_an_enable_driven_straight_from_its_gate_fails(tmp_path):
    results = copy_case(tmp_path, lambda text: text.replace(
        "sky130_fd_sc_hd__inv_12 \\gate4.driver  (.A(\\gate4.blocked ), .Y(en4));", "").replace(
        ".X(\\gate4.blocked )", ".X(en4)"))
    result = run(results, tmp_path / "out.spice")
    assert result.returncode != 0
    assert "en4: final driver gate4_interlock has 4 inputs" in result.stderr


def test_a_missing_netlist_fails(tmp_path):
    results = copy_case(tmp_path)
    (results / "6_final.v").unlink()
    assert run(results, tmp_path / "out.spice").returncode != 0
