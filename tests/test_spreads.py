import re

import numpy as np
import pytest

from faltrim.spreads import (
    BIAS_RESISTOR,
    CASCODE,
    M3_UNIT,
    MIRROR_CELL,
    QUANTITIES,
    TAIL_UNIT,
    TRIM_UNIT,
    UNIT,
    SpreadError,
    against_nominal,
    check_values,
    read_table,
    run_spreads,
    sample_lines,
    summary,
    write_table,
)
from faltrim.trim import ROOT

from conftest import needs_kit, needs_ngspice


def synthetic(samples=4):
    base = np.arange(1.0, samples + 1.0)
    return {quantity: base * (index + 1) for index, quantity in enumerate(QUANTITIES)}


def write_text(path, rows):
    path.write_text("\n".join(",".join(str(word) for word in row) for row in rows) + "\n")
    return path


# TABLE

def test_table_round_trip(tmp_path):
    values = synthetic()
    write_table(tmp_path / "spreads_tt.csv", values)
    read = read_table(tmp_path / "spreads_tt.csv", samples=4)
    for quantity in QUANTITIES:
        assert read[quantity] == pytest.approx(values[quantity], rel=1e-9)


@pytest.mark.parametrize(
    "change",
    ["swap two columns", "drop a column", "text in a field", "nan in a field", "short row", "long row"],
)
def test_garbled_table_fails(tmp_path, change):
    header = list(QUANTITIES)
    rows = [[f"{0.1 * (row + column):.3f}" for column in range(len(QUANTITIES))] for row in range(3)]
    if change == "swap two columns":
        header[0], header[1] = header[1], header[0]
    elif change == "drop a column":
        header = header[:-1]
        rows = [row[:-1] for row in rows]
    elif change == "text in a field":
        rows[1][2] = "0.1x"
    elif change == "nan in a field":
        rows[2][0] = "nan"
    elif change == "short row":
        rows[1] = rows[1][:-1]
    elif change == "long row":
        rows[1].append("0.5")
    path = write_text(tmp_path / "spreads_tt.csv", [header] + rows)
    with pytest.raises(SpreadError):
        read_table(path)


def test_short_table_fails(tmp_path):
    path = tmp_path / "spreads_tt.csv"
    write_table(path, synthetic(4))
    assert len(read_table(path)[QUANTITIES[0]]) == 4
    with pytest.raises(SpreadError):
        read_table(path, samples=100)
    write_text(path, [QUANTITIES, ["0.1"] * len(QUANTITIES)])
    with pytest.raises(SpreadError):
        read_table(path)
    path.write_text("")
    with pytest.raises(SpreadError):
        read_table(path)


def test_check_values_fails_on_uneven_columns():
    values = synthetic()
    values["tap2_pct"] = values["tap2_pct"][:-1]
    with pytest.raises(SpreadError):
        check_values(values)
    values = synthetic()
    del values["unit_r_pct"]
    with pytest.raises(SpreadError):
        check_values(values)


def test_summary_of_a_known_table(tmp_path):
    path = write_text(
        tmp_path / "spreads_tt.csv",
        [QUANTITIES] + [[value * (column + 1) for column in range(len(QUANTITIES))] for value in (1, 2, 3, 4)],
    )
    figures = summary(read_table(path, samples=4))
    assert list(figures) == list(QUANTITIES)
    for column, quantity in enumerate(QUANTITIES):
        mean, sigma = figures[quantity]
        assert mean == pytest.approx(2.5 * (column + 1), rel=1e-12)
        assert sigma == pytest.approx(np.sqrt(5.0 / 3.0) * (column + 1), rel=1e-12)


# NOMINAL

def test_against_nominal():
    nominal = {quantity: np.full(3, 2.0) for quantity in QUANTITIES}
    mismatch = {quantity: np.array([2.0, 2.02, 1.99]) for quantity in QUANTITIES}
    values = against_nominal(mismatch, nominal)
    assert values["core_offset_mv"] == pytest.approx([0.0, 0.02, -0.01])
    assert values["tap1_pct"] == pytest.approx([0.0, 1.0, -0.5])


def test_nominal_copies_must_agree():
    nominal = {quantity: np.full(3, 2.0) for quantity in QUANTITIES}
    nominal["tail_pct"] = np.array([2.0, 2.0, 2.001])
    with pytest.raises(SpreadError):
        against_nominal(nominal, nominal)


# DECK

def test_units_are_those_of_the_cells():
    cells = ROOT / "cells"
    core = (cells / "faltrim_core.spice").read_text()
    for unit in (UNIT, CASCODE, M3_UNIT, BIAS_RESISTOR):
        assert unit in core
    assert TRIM_UNIT in (cells / "faltrim_trim.spice").read_text()
    assert TAIL_UNIT in (ROOT / "benches" / "ota_telescopic.spice").read_text()
    mirror = MIRROR_CELL.read_text()
    assert len(re.findall(r"^XMcopycas_[1-8] \S+ \S+ \S+ \S+ sky130_fd_pr__pfet_01v8_lvt ", mirror, re.MULTILINE)) == 8
    assert len(re.findall(r"^XMref_[12] \S+ \S+ \S+ \S+ sky130_fd_pr__nfet_01v8 ", mirror, re.MULTILINE)) == 2


def test_sample_has_every_unit_apart():
    lines = sample_lines(7, "tt")
    devices = [line for line in lines if line.startswith("XM")]
    assert all(" m=" not in line and " mult=" not in line for line in devices)
    assert all(all(f" {name}=" in line for name in ("ad", "as", "pd", "ps")) for line in devices)
    assert sum(UNIT in line for line in devices) == 8 + 32 + 8
    assert sum(M3_UNIT in line for line in devices) == 8
    assert sum(TAIL_UNIT in line for line in devices) == 8
    names = [line.split()[0].lower() for line in lines if line[0].isalpha()]
    assert len(names) == len(set(names))
    assert all(name.endswith("_7") or "_7_" in name for name in names)


# KIT

@needs_kit
@needs_ngspice
def test_three_samples_at_tt(tmp_path):
    values = run_spreads("tt", 3, 1, tmp_path)
    assert read_table(tmp_path / "spreads_tt.csv", samples=3).keys() == values.keys()
    for quantity in QUANTITIES:
        assert len(values[quantity]) == 3
        assert np.ptp(values[quantity]) > 0
        assert np.all(np.abs(values[quantity]) < 5)
