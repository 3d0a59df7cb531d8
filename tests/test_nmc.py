# ----------------------------------------------------------------------------
# tests/test_nmc.py     Cc and Cnm units found and varied in a netlist
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from quoin.data import MeasureError
from quoin.nmc import Compensation, bench_deck

CORE = (Path(__file__).parent / "cases" / "nmc_core.spice").read_text()


def instances(text):
    return {line.split()[0]: line for line in text.splitlines()
            if line.startswith("X") and "cap_mim" in line}


def test_units_are_found_by_their_nodes():
    compensation = Compensation(CORE)
    assert compensation.cc_units == pytest.approx(2)
    assert compensation.cnm_units == pytest.approx(1)
    assert compensation.instance_paths("cc") == ["@c.xcore.x2.c1[capacitance]",
                                                 "@c.xcore.x4.c1[capacitance]"]


def test_variant_scales_cc_and_removes_cnm():
    text = Compensation(CORE).variant(0.75, 0)
    units = instances(text)
    for name in ("X1", "X2", "X4", "X7"):
        assert "w=7.5" in units[name]
    assert "X5" not in units and "X8" not in units
    assert "Cnm removed: X5 midn outp" in text
    for name in ("X3", "X6", "XCL0p"):
        assert instances(CORE)[name] == units[name]
    assert "Cw1 midp outn 3.6e-15" in text


def test_variant_sets_cnm_in_units():
    units = instances(Compensation(CORE).variant(1.0, 2.5))
    assert "w=25" in units["X5"] and "w=25" in units["X8"]
    assert "w=10" in units["X2"]


def test_schematic_units_in_pga_comp():
    schematic = """.subckt pga_core vdd vss ampp ampn outp outn
xcomp vss midp midn outp outn pga_comp
.ends
.subckt pga_comp vss midp midn outp outn
XCCP1 midp zp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCCN1 midn zn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCNP midp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCNN midn outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends pga_comp
"""
    compensation = Compensation(schematic)
    assert compensation.instance_paths("cc") == ["@c.xcore.xcomp.xccp1.c1[capacitance]"]
    assert "w=5" in compensation.variant(0.5, 1).splitlines()[4]


def test_missing_cnm_fails():
    text = "\n".join(line for line in CORE.splitlines() if not line.startswith("X8"))
    with pytest.raises(MeasureError, match="cnm"):
        Compensation(text)


def test_empty_netlist_fails():
    with pytest.raises(MeasureError):
        Compensation("")


def test_garbled_width_fails():
    with pytest.raises(MeasureError, match="w="):
        Compensation(CORE.replace("X4 midp xcomp_zp sky130_fd_pr__cap_mim_m3_1 l=10 w=10",
                                  "X4 midp xcomp_zp sky130_fd_pr__cap_mim_m3_1 l=10 w=1O"))


def test_multiplied_unit_fails():
    with pytest.raises(MeasureError, match="multiplied"):
        Compensation(CORE.replace("X2 midp xcomp_zp sky130_fd_pr__cap_mim_m3_1 l=10 w=10",
                                  "X2 midp xcomp_zp sky130_fd_pr__cap_mim_m3_1 l=10 w=10 m=2"))


def test_bench_deck_replaces_the_cells():
    deck = bench_deck("stability", "/corner/header.spice", "/run/cells.spice", ["echo done"])
    lines = deck.splitlines()
    assert lines[1:3] == [".include /corner/header.spice", ".include /run/cells.spice"]
    assert not any(line.startswith(".include cells/") for line in lines)
    assert any(line.endswith("benches/loop_wrapper.spice") and line.startswith(".include /")
               for line in lines)
    assert lines.index("echo done") == lines.index(".endc") - 1


def test_bench_deck_sets_a_control_variable():
    deck = bench_deck("loops", "/corner/header.spice", "/run/cells.spice", settings={"probe_dm": 0})
    lines = deck.splitlines()
    assert "set probe_dm = 0" in lines
    assert "set probe_dm = 1" not in lines
    assert "set probe_dm = 1" in bench_deck("loops", "/corner/header.spice", "/run/cells.spice").splitlines()


def test_bench_deck_without_the_variable_fails():
    with pytest.raises(MeasureError, match="probe_dm"):
        bench_deck("stability", "/corner/header.spice", "/run/cells.spice", settings={"probe_dm": 0})
