# ----------------------------------------------------------------------------
# test_routes.py     route capacitance between the leaves
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import routes  # noqa: E402

SCHEMATIC = """* top
.subckt pga vdd vss a b
xone vdd vss a n leaf_one
xtwo vss a b b leaf_two
.ends pga
"""

# leaf_one: port a 3 fF (2 to vss, 1 to its own n); leaf_two: its two
# ports p and q, which the top joins as b, hold 1.5 fF between them
LEAF_ONE = """* leaf_one, extracted by Magic
.subckt leaf_one vdd vss a n
X0 n a vss vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=4 ps=4 w=1 l=1
C0 a vss 2e-15
C1 a n 1f
C2 n vss 4e-15
.ends leaf_one
"""
LEAF_TWO = """* leaf_two, extracted by Magic
.subckt leaf_two vss r p q
C0 r vss 0.5f
C1 p q 1.5f
C2 p vss 1e-15
C3 q vss 2e-15
.ends leaf_two
"""

# in the top: a 3 + 0.5 (leaves) + 4 fF of its route, counting its
# coupling to b; b 3 fF (leaves, p-q gone) + 2 fF of route, 1 of it to a
TOP = """* pga, extracted by Magic
.subckt pga vdd vss a b
C0 a vss 2e-15
C1 a xone_n 1e-15
C2 a vss 0.5f
C3 a vss 3f
C4 a b 1f
C5 b vss 3f
C6 b vss 1f
C7 xone_n vss 4f
.ends pga
"""


def case(folder, top=TOP, one=LEAF_ONE, two=LEAF_TWO):
    paths = {"schematic": folder / "pga.spice", "top": folder / "top.spice",
             "leaf_one": folder / "leaf_one.spice", "leaf_two": folder / "leaf_two.spice"}
    for key, text in (("schematic", SCHEMATIC), ("top", top), ("leaf_one", one), ("leaf_two", two)):
        if text is not None:
            paths[key].write_text(text)
    return paths


def run(paths, nets=("a", "b")):
    leaves = {cell: str(paths[cell]) for cell in ("leaf_one", "leaf_two")}
    return routes.routes(str(paths["top"]), leaves, str(paths["schematic"]), nets=list(nets))


def test_known_answer(tmp_path):
    values = run(case(tmp_path))
    assert values["a"] == pytest.approx(4e-15)
    assert values["b"] == pytest.approx(2e-15)


def test_values(tmp_path):
    assert routes.value("2.5f") == pytest.approx(2.5e-15)
    assert routes.value("1.2e-13") == pytest.approx(1.2e-13)
    assert routes.value("3meg") == pytest.approx(3e6)
    with pytest.raises(routes.NetlistError):
        routes.value("1.2.3f")


def test_missing_net(tmp_path):
    with pytest.raises(routes.NetlistError, match="net c"):
        run(case(tmp_path), nets=("a", "c"))


def test_missing_leaf_extraction(tmp_path):
    with pytest.raises(routes.NetlistError, match="missing netlist"):
        run(case(tmp_path, two=None))


def test_garbled_line(tmp_path):
    with pytest.raises(routes.NetlistError, match="not understood"):
        run(case(tmp_path, top=TOP.replace("C5 b vss 3f", "K5 b vss 3f")))
    with pytest.raises(routes.NetlistError, match="not a number"):
        run(case(tmp_path, top=TOP.replace("C5 b vss 3f", "C5 b vss 3x.f")))
    with pytest.raises(routes.NetlistError, match="cut short"):
        run(case(tmp_path, top=TOP.replace("C5 b vss 3f", "C5 b vss")))


def test_top_below_leaves(tmp_path):
    with pytest.raises(routes.NetlistError, match="in the leaves"):
        run(case(tmp_path, top=TOP.replace("C3 a vss 3f", "C3 a vss 0f").replace("2e-15", "0")))


def test_block_written_and_replaced(tmp_path):
    netlist = tmp_path / "top.spice"
    netlist.write_text(".subckt pga vdd vss a\nx1 vss a leaf\n.ends pga\n")
    routes.write(str(netlist), routes.block({"a": 1.234e-15}, {}, "vss"), before=".ends")
    routes.write(str(netlist), routes.block({"a": 5e-15}, {"a": "ya"}, "0"), before=".ends")
    text = netlist.read_text().splitlines()
    assert text.count(routes.BEGIN) == 1
    assert "Croute_a       ya     0    5.00f" in text
    assert text.index(routes.END) < text.index(".ends pga")


def test_command_fails_without_extractions(tmp_path, capsys):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells/pga.spice").write_text(SCHEMATIC)
    assert routes.main(["--root", str(tmp_path)]) == 1
    assert "missing netlist" in capsys.readouterr().err
