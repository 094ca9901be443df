import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import faltrim_core as drawing  # noqa: E402

from conftest import draw  # noqa: E402

PORTS = {"vdd", "vss", "en", "tmode", "t5", "t4", "t3", "t2", "t1", "t0", "tforce", "tsense_p", "tsense_n",
         "pdrv", "pgate", "pcas", "ncas", "ngate"}


def centroid(positions):
    return sum(positions) / len(positions)


# TRIM ARRAY ORDER
def test_trim_groups_hold_the_schematic_counts():
    slots = drawing.trim_slots()
    counts = {group: len(units) for group, units in slots.items()}
    assert counts == {5: 1, 4: 2, "main": 4, 3: 4, 2: 8, 1: 16, 0: 32}
    used = [slot for units in slots.values() for slot in units]
    assert len(used) == len(set(used)) == 67


def test_trim_groups_share_the_row_centre():
    centre = drawing.TRIM_SLOTS // 2
    for group, units in drawing.trim_slots().items():
        assert centroid(units) == pytest.approx(centre), group


def test_trim_row_keeps_two_dummies_at_each_end():
    used = {slot for units in drawing.trim_slots().values() for slot in units}
    assert set(range(drawing.TRIM_SLOTS)) - used == {0, 1, drawing.TRIM_SLOTS - 2, drawing.TRIM_SLOTS - 1}


# PAIR ARRAY ORDER
def active_units(name):
    return [start + slot * drawing.UNIT_PITCH + drawing.SD + drawing.UNIT_LENGTH / 2
            for group, units, start, _ in drawing.pair_spans(0.0) if group == name
            for slot in range(1, units + 1)]


def test_pair_rows_hold_m2_four_times_m1():
    assert len(active_units("M1")) == 4 and len(active_units("M2")) == 16


def test_m1_and_m2_share_a_centroid():
    assert centroid(active_units("M1")) == pytest.approx(centroid(active_units("M2")), abs=1e-6)


# DRAWN CELL
@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return draw(tmp_path_factory, "faltrim_core")


def test_every_port_is_labelled_once_on_metal(drawn):
    cell = drawn.cell("faltrim_core")
    found = []
    for index in drawn.layer_indexes():
        info = drawn.get_info(index)
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            assert info.datatype == 5 and 67 <= info.layer <= 71, shape.text.string
            found.append(shape.text.string)
    assert sorted(found) == sorted(PORTS)


def test_core_is_one_flat_cell(drawn):
    assert [cell.name for cell in drawn.each_cell()] == ["faltrim_core"]
