import subprocess
import sys
from pathlib import Path

import klayout.db as db

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "mark_resistors.py"


def write_layout(path, cells):
    """Stream with one cell a name, each a dict of (layer, datatype) to boxes in nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, shapes in cells.items():
        cell = layout.create_cell(name)
        for (layer, datatype), boxes in shapes.items():
            index = layout.layer(layer, datatype)
            for box in boxes:
                cell.shapes(index).insert(db.Box(*box))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    layout.write(str(path))


def block_area(path, cell_name):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    index = layout.find_layer(111, 0)
    if index is None:
        return 0
    return db.Region(cell.shapes(index)).area()


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def test_block_covers_exactly_the_implant(tmp_path):
    path = tmp_path / "one.gds"
    write_layout(path, {
        "rppd_a": {(128, 0): [(-500, -20000, 500, 20000)], (14, 0): [(-680, -20610, 680, 20610)]},
        "mos_b": {(14, 0): [(0, 0, 2000, 3000)]},
    })
    result = run(path)
    assert result.returncode == 0, result.stderr
    assert "rppd_a" in result.stdout
    assert block_area(path, "rppd_a") == 1360 * 41220
    assert block_area(path, "mos_b") == 0


def test_each_resistor_cell_gets_its_own_block(tmp_path):
    path = tmp_path / "two.gds"
    write_layout(path, {
        "rppd_short": {(128, 0): [(0, 0, 1000, 4000)], (14, 0): [(-200, -500, 1200, 4500)]},
        "rppd_long": {(128, 0): [(0, 0, 1000, 40000)], (14, 0): [(-200, -500, 1200, 40500)]},
    })
    assert run(path).returncode == 0
    assert block_area(path, "rppd_short") == 1400 * 5000
    assert block_area(path, "rppd_long") == 1400 * 41000


def test_layout_without_a_resistor_fails(tmp_path):
    path = tmp_path / "none.gds"
    write_layout(path, {"mos_b": {(14, 0): [(0, 0, 2000, 3000)], (1, 0): [(0, 0, 10, 10)]}})
    result = run(path)
    assert result.returncode != 0
    assert "no rppd body" in result.stderr


def test_resistor_without_implant_fails(tmp_path):
    path = tmp_path / "bare.gds"
    write_layout(path, {
        "rppd_a": {(128, 0): [(0, 0, 1000, 4000)]},
        "mos_b": {(14, 0): [(0, 0, 2000, 3000)]},
    })
    result = run(path)
    assert result.returncode != 0
    assert "rppd_a has no implant" in result.stderr


def test_missing_or_garbled_stream_fails(tmp_path):
    assert run(tmp_path / "absent.gds").returncode != 0
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream at all")
    assert run(garbled).returncode != 0
