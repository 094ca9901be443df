import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import faltrim_mirror as drawing  # noqa: E402

from conftest import draw, pin_labels  # noqa: E402

PORTS = {"vdd", "vss", "en", "pgate", "pcas", "itap1", "itap2", "itap3", "itap4"}
MET3, MET4 = (70, 20), (71, 20)


# UNIT ORDER
def centroids():
    """Each unit's centroid of its fingers' gate centres, from the script's own placement."""
    places = {}
    for unit, _, x, y in drawing.fingers():
        centre = (x + drawing.SD + drawing.FINGER_LENGTH / 2, y + drawing.FINGER_WIDTH / 2)
        places.setdefault(unit, []).append(centre)
    return {unit: (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
            for unit, points in places.items()}


def test_rows_hold_the_schematic_units():
    units = [unit for unit, _, _, _ in drawing.fingers()]
    assert sorted(set(units)) == sorted(drawing.DRAIN)
    assert all(units.count(unit) == 2 for unit in drawing.DRAIN)
    counts = {net: sum(drawing.DRAIN[unit] == net for unit in drawing.DRAIN) for net in ("itap1", "itap2", "itap3", "itap4", "nref")}
    assert counts == {"itap1": 4, "itap2": 2, "itap3": 1, "itap4": 1, "nref": 1}


def test_every_unit_has_one_finger_in_each_row():
    for unit in drawing.DRAIN:
        assert sorted(row for name, row, _, _ in drawing.fingers() if name == unit) == ["A", "B"], unit


def test_every_unit_shares_the_reference_centroid():
    found = centroids()
    for unit, centre in found.items():
        assert centre == pytest.approx(found["ref"], abs=1e-6), unit


def test_every_tap_shares_the_reference_centroid():
    found = centroids()
    for net in ("itap1", "itap2", "itap3", "itap4"):
        units = [unit for unit in drawing.DRAIN if drawing.DRAIN[unit] == net]
        x = sum(found[unit][0] for unit in units) / len(units)
        y = sum(found[unit][1] for unit in units) / len(units)
        assert (x, y) == pytest.approx(found["ref"], abs=1e-6), net


def test_fingers_stand_apart_in_their_rows():
    for row in ("A", "B"):
        lefts = sorted(x for _, name, x, _ in drawing.fingers() if name == row)
        extent = 2 * drawing.SD + drawing.FINGER_LENGTH
        assert min(b - a for a, b in zip(lefts, lefts[1:])) >= extent + 0.27 - 1e-9


# DRAWN CELL
@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return draw(tmp_path_factory, "faltrim_mirror")


@pytest.fixture(scope="module")
def labels(drawn):
    return pin_labels(drawn, "faltrim_mirror")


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
