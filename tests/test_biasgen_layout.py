import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import faltrim_biasgen as drawing  # noqa: E402

from conftest import draw, pin_labels  # noqa: E402

PORTS = {"vdd", "vss", "en", "pgate", "pcas", "vbn", "vcn", "vcp", "vcmi"}
MET3, MET4 = (70, 20), (71, 20)


def centroid(order, name):
    places = [index for index, unit in enumerate(order) if unit == name]
    return sum(places) / len(places)


# UNIT ORDER
def test_copy_row_holds_the_schematic_units():
    assert {name: drawing.COPY_ORDER.count(name) for name in "abrq"} == {"a": 3, "b": 3, "r": 6, "q": 2}


def test_copy_groups_sit_at_the_row_centre():
    centre = (len(drawing.COPY_ORDER) - 1) / 2
    assert centroid(drawing.COPY_ORDER, "r") == pytest.approx(centre)
    assert centroid(drawing.COPY_ORDER, "q") == pytest.approx(centre)
    # three units can come no nearer than a sixth of a unit
    for name in "ab":
        assert abs(centroid(drawing.COPY_ORDER, name) - centre) == pytest.approx(1 / 6)


def test_resistors_share_the_row_centre():
    order = drawing.resistor_order()
    assert order.count("t") == 21 and order.count("b") == 19
    centre = (len(order) - 1) / 2
    assert abs(centroid(order, "t") - centre) < 0.03
    assert abs(centroid(order, "b") - centre) < 0.03


# DRAWN CELL
@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return draw(tmp_path_factory, "faltrim_biasgen")


def labels(layout):
    return pin_labels(layout, "faltrim_biasgen")


def test_cell_fits_under_the_mirror(drawn):
    box = drawn.cell("faltrim_biasgen").dbbox()
    assert box.height() <= 53.0 and box.width() * box.height() <= 6000.0


def test_interface_is_unchanged(drawn):
    found = labels(drawn)
    height = drawn.cell("faltrim_biasgen").dbbox().height()
    assert set(found) == PORTS and all(len(places) == 1 for places in found.values())
    assert found["vdd"][0][0] == MET4 and found["vdd"][0][2] == pytest.approx(height - 3.5)
    assert found["vss"][0][0] == MET4 and found["vss"][0][2] == pytest.approx(height - 1.0)
    for net in ("en", "pgate", "pcas"):
        assert found[net][0][0] == MET3 and found[net][0][2] == pytest.approx(height - 0.5)
    bottom = sorted(found[net][0][1] for net in ("vbn", "vcn", "vcp", "vcmi"))
    assert all(found[net][0][0] == MET3 and found[net][0][2] == pytest.approx(0.5) for net in ("vbn", "vcn", "vcp", "vcmi"))
    assert all(b - a >= 4.0 - 1e-6 for a, b in zip(bottom, bottom[1:]))
