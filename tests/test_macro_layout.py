import klayout.db as db
import pytest

from faltrim.symbol import ports

from conftest import draw

BOTTOM = {"itap1", "itap2", "itap3", "itap4", "vbn", "vcn", "vcp", "vcmi"}
TOP = {"en", "tmode", "t5", "t4", "t3", "t2", "t1", "t0", "tforce", "tsense_p", "tsense_n"}


@pytest.fixture(scope="module")
def macro(tmp_path_factory):
    return draw(tmp_path_factory, "faltrim")


def labels(layout):
    """Each label of the top cell as (name, x, y), in um."""
    cell = layout.cell("faltrim")
    found = []
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            found.append((shape.text.string, shape.text.x * layout.dbu, shape.text.y * layout.dbu))
    return found


# PLACEMENT
def test_top_cell_places_the_four_blocks(macro):
    children = sorted(macro.cell(index).name for index in macro.cell("faltrim").each_child_cell())
    assert children == ["faltrim_biasgen", "faltrim_core", "faltrim_mirror", "faltrim_startup"]


def test_every_port_is_labelled_in_the_top_cell(macro):
    assert {name for name, _, _ in labels(macro)} == set(ports())


# EDGES
def test_signal_pins_leave_by_their_edges(macro):
    box = macro.cell("faltrim").dbbox()
    for name, x, y in labels(macro):
        if name in BOTTOM:
            assert y - box.bottom < 1.0, name
        elif name in TOP:
            assert box.top - y < 1.0, name


def test_supplies_are_labelled_on_every_side(macro):
    box = macro.cell("faltrim").dbbox()
    for net in ("vdd", "vss"):
        places = [(x, y) for name, x, y in labels(macro) if name == net]
        assert any(y - box.bottom < 8 for _, y in places), net
        assert any(box.top - y < 8 for _, y in places), net
        assert any(x - box.left < 8 for x, _ in places), net
        assert any(box.right - x < 8 for x, _ in places), net


def test_vss_stands_between_neighbouring_bottom_pins(macro):
    box = macro.cell("faltrim").dbbox()
    row = sorted((x, name) for name, x, y in labels(macro) if y - box.bottom < 1.0)
    names = [name for _, name in row]
    assert set(names) - {"vss"} == BOTTOM
    for left, right in zip(names, names[1:]):
        assert "vss" in (left, right), (left, right)
