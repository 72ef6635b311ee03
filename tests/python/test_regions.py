import collections

import klayout.db as db
import pytest

from conftest import check_runner, lines

# Metal1 to Metal5, whose labels Magic writes as texts of datatype 25
METAL_TEXT = [(number, 25) for number in (8, 10, 30, 50, 67)]
BITS = 32


def built(root, cell):
    path = root / "build/gds" / f"{cell}.gds"
    if not path.exists():
        pytest.fail(f"{path} is not built; run make layouts first")
    layout = db.Layout()
    layout.read(str(path))
    return path, layout, layout.cell(cell)


def top_texts(layout, cell):
    names = set()
    for number, datatype in METAL_TEXT:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                names.add(shape.text.string)
    return names


def test_guard32_has_four_rows_of_eight_dff_and_five_taps(root):
    path, layout, cell = built(root, "guard32")
    counts = collections.Counter(
        (layout.cell(instance.cell_index).name, round(instance.dcplx_trans.disp.y, 3))
        for instance in cell.each_inst())
    rows = sorted({y for _, y in counts})
    assert len(rows) == 4
    assert [(counts[("dff", y)], counts[("gtap", y)]) for y in rows] == [(8, 5)] * 4


@pytest.mark.parametrize("cell_name, sensor", [("guard32", False), ("bbics_guard32", True)])
def test_every_port_is_labelled_on_metal_in_the_top_cell(root, cell_name, sensor):
    path, layout, cell = built(root, cell_name)
    wanted = {"VDD", "VSS", "PW", "NW", "CLK"}
    wanted |= {f"{name}{bit}" for name in "DQ" for bit in range(BITS)}
    if sensor:
        wanted |= {"RST", "OUT", "OUTB"}
    assert wanted - top_texts(layout, cell) == set()


@pytest.mark.parametrize("cell_name, summary", [
    ("guard32", "tap check: 1 boxes, 42 taps, 0 faults"),
    ("bbics_guard32", "tap check: 2 boxes, 48 taps, 0 faults"),
])
def test_built_region_has_no_rail_tap_in_its_boxes(root, cell_name, summary):
    path, layout, cell = built(root, cell_name)
    result = check_runner("checks/taps.py")(path, "--cell", cell_name)
    assert result.returncode == 0, result.stdout + result.stderr
    assert lines(result)[-1] == summary


@pytest.mark.parametrize("cell_name, boxes", [("guard32", 1), ("bbics_guard32", 2)])
def test_built_region_boxes_are_closed(root, cell_name, boxes):
    path, layout, cell = built(root, cell_name)
    result = check_runner("checks/ring.py")(path, cell_name)
    assert result.returncode == 0, result.stdout + result.stderr
    assert lines(result)[-1] == f"ring check: {boxes} boxes, 0 faults"
