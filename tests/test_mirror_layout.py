import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import faltrim_mirror as drawing  # noqa: E402

PORTS = {"vdd", "vss", "en", "pgate", "pcas", "itap1", "itap2", "itap3", "itap4"}
MET3, MET4 = (70, 20), (71, 20)


# UNIT ORDER
def centre(name):
    """Column and row of a tap's units, each unit at its drain, rows 0 (lower) and 1 (upper)."""
    places = [(column, row) for row, units in enumerate((drawing.ROW_B, drawing.ROW_A))
              for column, unit in enumerate(units) if unit is not None and drawing.DRAIN[unit] == name]
    return sum(c for c, _ in places) / len(places), sum(r for _, r in places) / len(places)


def test_rows_hold_the_schematic_units():
    units = [unit for unit in drawing.ROW_A + drawing.ROW_B if unit is not None]
    assert sorted(units) == sorted(drawing.DRAIN)
    counts = {net: sum(drawing.DRAIN[unit] == net for unit in units) for net in ("itap1", "itap2", "itap3", "itap4", "nref")}
    assert counts == {"itap1": 4, "itap2": 2, "itap3": 1, "itap4": 1, "nref": 1}


def test_taps_1_and_2_share_the_array_centre():
    assert centre("itap1") == pytest.approx((2.0, 0.5))
    assert centre("itap2") == pytest.approx((2.0, 0.5))


def test_taps_3_and_4_are_symmetric_about_the_centre():
    (x3, y3), (x4, y4) = centre("itap3"), centre("itap4")
    assert (x3 + x4) / 2 == pytest.approx(2.0) and (y3 + y4) / 2 == pytest.approx(0.5)


# DRAWN CELL
@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    gds = tmp_path_factory.mktemp("layout") / "faltrim_mirror.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / "faltrim_mirror.py"), str(gds)], check=True, cwd=ROOT)
    layout = db.Layout()
    layout.read(str(gds))
    return layout


@pytest.fixture(scope="module")
def labels(drawn):
    cell = drawn.cell("faltrim_mirror")
    found = {}
    for index in drawn.layer_indexes():
        info = drawn.get_info(index)
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            assert info.datatype == 5, shape.text.string
            found.setdefault(shape.text.string, []).append(((info.layer, 20), shape.text.x / 1000, shape.text.y / 1000))
    return found


def box(drawn):
    cell = drawn.cell("faltrim_mirror")
    (bounds,) = [shape.box for shape in cell.shapes(drawn.find_layer(235, 4)).each()]
    return bounds.left / 1000, bounds.bottom / 1000, bounds.right / 1000, bounds.top / 1000


def test_mirror_is_one_flat_cell(drawn):
    assert [cell.name for cell in drawn.each_cell()] == ["faltrim_mirror"]


def test_every_port_is_labelled_once(labels):
    assert set(labels) == PORTS
    assert all(len(places) == 1 for places in labels.values())


def test_boundary_starts_at_the_origin_and_holds_every_shape(drawn):
    left, bottom, right, top = box(drawn)
    assert (left, bottom) == (0, 0)
    bounds = drawn.cell("faltrim_mirror").dbbox()
    assert (bounds.left, bounds.bottom, bounds.right, bounds.top) == pytest.approx((0, 0, right, top))


def test_ports_sit_where_the_top_cell_expects_them(drawn, labels):
    _, _, width, height = box(drawn)
    _, ports = drawing.draw()
    for name, low, high in (("vss", height - 2.0, height), ("vdd", height - 4.5, height - 2.5)):
        layer, rail = ports[name]
        assert layer == MET4 and rail == pytest.approx((0, low, 4.0, high))
    for name in ("en", "pgate", "pcas"):
        layer, (x1, y1, x2, y2) = ports[name]
        assert layer == MET3 and x2 - x1 == pytest.approx(1.0) and (y1, y2) == pytest.approx((height - 1.0, height))
    stubs = sorted(ports[f"itap{tap}"][1][0] for tap in range(1, 5))
    for tap in range(1, 5):
        layer, (x1, y1, x2, y2) = ports[f"itap{tap}"]
        assert layer == MET3 and x2 - x1 == pytest.approx(1.0) and (y1, y2) == (0, 1.0)
    assert min(b - a for a, b in zip(stubs, stubs[1:])) >= 4.0
    for name, [(layer, x, y)] in labels.items():
        _, (x1, y1, x2, y2) = ports[name]
        assert layer == ports[name][0] and x1 <= x <= x2 and y1 <= y <= y2


def test_rails_cross_the_whole_width(drawn):
    _, _, width, height = box(drawn)
    cell = drawn.cell("faltrim_mirror")
    rails = [(shape.box.left / 1000, shape.box.bottom / 1000, shape.box.right / 1000, shape.box.top / 1000)
             for shape in cell.shapes(drawn.find_layer(*MET4)).each() if shape.box.width() / 1000 == pytest.approx(width)]
    expected = [(0, height - 4.5, width, height - 2.5), (0, height - 2.0, width, height)]
    assert len(rails) == 2
    for rail, wanted in zip(sorted(rails), expected):
        assert rail == pytest.approx(wanted)
