# ----------------------------------------------------------------------------
# test_label_pins.py     port labels of the routed decoder GDS
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow/label_pins.py"
PORTS = ["VDD", "VSS", "gain0", "gain1", "pd", "en1", "en2", "en4", "en8", "pwdn", "pwdnb"]


def write_case(path, drawn_from=460, ports=PORTS):
    """Write a routed-style GDS: met3 pins at the die edge, labels at their centres."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pga_decoder")
    for index, name in enumerate(ports):
        pin = db.Box(0, 2000 * index, 800, 2000 * index + 300)
        top.shapes(layout.layer(70, 16)).insert(pin)
        top.shapes(layout.layer(70, 20)).insert(db.Box(drawn_from, pin.bottom, 3000, pin.top))
        top.shapes(layout.layer(70, 5)).insert(db.Text(name, db.Trans(pin.center())))
    layout.write(str(path))


def run(gds, output):
    return subprocess.run([sys.executable, str(SCRIPT), "--gds", str(gds), "--output", str(output)],
                          capture_output=True, text=True)


def test_labels_move_onto_drawn_metal(tmp_path):
    write_case(tmp_path / "routed.gds")
    result = run(tmp_path / "routed.gds", tmp_path / "out.gds")
    assert result.returncode == 0, result.stderr
    assert "pd on met3 (0.630, 8.150)" in result.stderr

    layout = db.Layout()
    layout.read(str(tmp_path / "out.gds"))
    top = layout.cell("pga_decoder")
    drawn = db.Region(top.shapes(layout.find_layer(70, 20)))
    texts = [shape.text for shape in top.shapes(layout.find_layer(70, 5)).each()]
    assert sorted(text.string for text in texts) == sorted(port.lower() for port in PORTS)
    for text in texts:
        point = text.trans.disp
        assert drawn.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() == 1


def test_a_pin_with_no_drawn_metal_fails(tmp_path):
    write_case(tmp_path / "routed.gds", drawn_from=900)
    result = run(tmp_path / "routed.gds", tmp_path / "out.gds")
    assert result.returncode != 0
    assert "no drawn met3" in result.stderr


def test_a_missing_port_fails(tmp_path):
    write_case(tmp_path / "routed.gds", ports=PORTS[:-1])
    result = run(tmp_path / "routed.gds", tmp_path / "out.gds")
    assert result.returncode != 0
    assert "missing ['pwdnb']" in result.stderr
