import math
from pathlib import Path

import numpy as np
import pytest

from faltrim.measure import MeasureError, code_dnl, dnl_figures
from faltrim.run import main, parse_figures
from faltrim.trim import INIT_LINES, build_netlist, kit_header, read_array

from conftest import needs_kit, needs_ngspice

CASES = Path(__file__).parent / "cases"

# The tables' array, R_main = 13625 ohm and an LSB of G_main / 128.
R_MAIN = 13625.0
LSB_SIEMENS = 1 / (128 * R_MAIN)


def array(steps, r_main=R_MAIN):
    """Return R at codes 0 to 63 for 63 conductance steps given in nominal LSB."""
    assert len(steps) == 63
    conductance = 1 / r_main + LSB_SIEMENS * np.concatenate([[0.0], np.cumsum(steps)])
    return list(1 / conductance)


def one_error(code, dnl):
    """Return steps with a DNL at code and the other steps sharing its opposite, so the average stays 1."""
    steps = np.full(63, 1 - dnl / 62)
    steps[code] = 1 + dnl
    return steps


def load_table(name):
    table = {}
    for line in (CASES / name).read_text().splitlines():
        if line and line[0].isdigit():
            code, resistance = line.split(",")
            table[int(code)] = float(resistance)
    return [table[code] for code in range(64)]


# PURE FUNCTION

def test_perfect_array():
    dnl = code_dnl(array(np.ones(63)))
    assert dnl.shape == (63,)
    assert np.max(np.abs(dnl)) < 1e-9
    worst, smallest, _ = dnl_figures(array(np.ones(63)))
    assert worst < 1e-9
    assert smallest == pytest.approx(1.0, abs=1e-9)


def test_case_tables_are_perfect():
    worst, smallest, _ = dnl_figures(load_table("carry_31_32.csv"))
    assert worst < 1e-4
    assert smallest == pytest.approx(1.0, abs=1e-4)


def test_carry_step_of_one_and_a_half():
    dnl = code_dnl(array(one_error(31, 0.5)))
    assert dnl[31] == pytest.approx(0.5, abs=1e-9)
    assert dnl[30] == pytest.approx(-0.5 / 62, abs=1e-9)
    assert dnl[32] == pytest.approx(-0.5 / 62, abs=1e-9)
    assert dnl_figures(array(one_error(31, 0.5))) == (
        pytest.approx(0.5, abs=1e-9),
        pytest.approx(1 - 0.5 / 62, abs=1e-9),
        31,
    )


@pytest.mark.parametrize("code", [0, 1, 15, 31, 32, 47, 61, 62])
def test_worst_code_follows_the_error(code):
    worst, _, worst_code = dnl_figures(array(one_error(code, -0.3)))
    assert worst_code == code
    assert worst == pytest.approx(0.3, abs=1e-9)


def test_scale_of_error():
    worst, smallest, _ = dnl_figures(array(one_error(20, 0.2)))
    assert worst == pytest.approx(0.2, abs=1e-9)
    worst, smallest, _ = dnl_figures(array(one_error(20, -0.2)))
    assert worst == pytest.approx(0.2, abs=1e-9)
    assert smallest == pytest.approx(0.8, abs=1e-9)


def test_lsb_is_the_die_own_average_step():
    # A step of 1.5 nominal LSB with the rest at 1 raises the die's average step to 63.5 / 63.
    steps = np.ones(63)
    steps[31] = 1.5
    worst, smallest, code = dnl_figures(array(steps))
    assert worst == pytest.approx(1.5 * 63 / 63.5 - 1, abs=1e-9)
    assert smallest == pytest.approx(63 / 63.5, abs=1e-9)
    assert code == 31


@pytest.mark.parametrize("r_main", [R_MAIN * 0.8, R_MAIN * 1.3])
def test_independent_of_absolute_resistance(r_main):
    worst, smallest, code = dnl_figures(array(one_error(40, 0.25), r_main))
    assert worst == pytest.approx(0.25, abs=1e-9)
    assert code == 40


def test_non_monotonic_step():
    worst, smallest, code = dnl_figures(array(one_error(31, -1.5)))
    assert smallest == pytest.approx(-0.5, abs=1e-9)
    assert worst == pytest.approx(1.5, abs=1e-9)
    assert code == 31


def test_non_monotonic_table():
    # MSB shunt at 0.85 of 32 units, so the full scale is 58.2 units and step 31 is -3.8 units.
    worst, smallest, code = dnl_figures(load_table("non_monotonic.csv"))
    assert smallest == pytest.approx(-3.8 * 63 / 58.2, rel=1e-4)
    assert worst == pytest.approx(1 + 3.8 * 63 / 58.2, rel=1e-4)
    assert code == 31


def test_dead_bit_table():
    # With the t3 shunt open, the full scale is 55 units. The steps at 7, 23, 39 and 55 fall
    # by 7 units, and those at 15, 31 and 47 rise by 9, which gives the worst DNL.
    worst, smallest, code = dnl_figures(load_table("dead_bit_3.csv"))
    assert smallest == pytest.approx(-7 * 63 / 55, rel=1e-4)
    assert worst == pytest.approx(9 * 63 / 55 - 1, rel=1e-4)
    assert code in (15, 31, 47)


@pytest.mark.parametrize(
    "first, second, code",
    [((10, 0.3), (40, -0.6), 40), ((10, -0.6), (40, 0.3), 10), ((10, 0.6), (40, -0.3), 10), ((10, -0.3), (40, 0.6), 40)],
)
def test_larger_error_wins_in_either_order(first, second, code):
    steps = np.ones(63)
    for place, dnl in (first, second):
        steps[place] += dnl
    # Share out the sum so that the average step stays one nominal LSB.
    others = [index for index in range(63) if index not in (first[0], second[0])]
    steps[others] -= (first[1] + second[1]) / len(others)
    worst, _, worst_code = dnl_figures(array(steps))
    assert worst_code == code
    assert worst == pytest.approx(0.6, abs=1e-9)


def garbled(case):
    resistances = array(np.ones(63))
    if case == "short":
        return resistances[:63]
    if case == "long":
        return resistances + [resistances[-1]]
    if case == "empty":
        return []
    if case == "nan":
        resistances[12] = math.nan
    elif case == "infinite":
        resistances[12] = math.inf
    elif case == "zero":
        resistances[12] = 0.0
    elif case == "negative":
        resistances[12] = -resistances[12]
    elif case == "missing":
        resistances[12] = None
    elif case == "text":
        resistances[12] = "open"
    elif case == "flat":
        resistances = [R_MAIN] * 64
    elif case == "rising":
        resistances = resistances[::-1]
    elif case == "two_dimensional":
        resistances = [resistances, resistances]
    return resistances


@pytest.mark.parametrize(
    "case",
    ["short", "long", "empty", "nan", "infinite", "zero", "negative", "missing", "text", "flat", "rising", "two_dimensional"],
)
def test_garbled_input_raises(case):
    with pytest.raises(MeasureError):
        dnl_figures(garbled(case))


# ON THE KIT

def kit_setup(folder, patch=None):
    netlist = build_netlist()
    if patch:
        netlist = patch(netlist)
    (folder / "cells.spice").write_text(netlist)
    (folder / "header.spice").write_text(kit_header("tt"))
    (folder / ".spiceinit").write_text("\n".join(INIT_LINES) + "\n")
    return folder / "header.spice", folder / "cells.spice", folder


@needs_kit
@needs_ngspice
def test_runner_prints_dnl(tmp_path, monkeypatch, capsys):
    header, netlist, folder = kit_setup(tmp_path)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))
    assert main(["dnl"]) == 0
    figures = parse_figures(capsys.readouterr().out.splitlines())
    assert list(figures) == ["worst_lsb", "min_step_lsb", "worst_code"]
    assert 0 <= figures["worst_lsb"] < 0.5
    assert 0.5 < figures["min_step_lsb"] <= 1
    assert figures["worst_code"] in range(63)
    assert (folder / "array.log").read_text().count("reading code") == 64


@needs_kit
@needs_ngspice
def test_open_shunt_on_the_kit(tmp_path):
    # Open the shunt of t3 by floating the end of its first unit.
    def open_shunt(netlist):
        assert "XR3_0 s3_0 s3_1 vss" in netlist
        return netlist.replace("XR3_0 s3_0 s3_1 vss", "XR3_0 s3_0 s3_open vss")

    header, netlist, folder = kit_setup(tmp_path, open_shunt)
    readings = read_array(header, netlist, folder, folder)
    worst, smallest, code = dnl_figures(readings)
    assert len(readings) == 64
    assert smallest < -5
    assert worst > 5
    assert code in (15, 31, 47)
