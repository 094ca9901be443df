import os

import numpy as np
import pytest

from faltrim.measure import MeasureError
from faltrim.run import (
    BenchError,
    compose_deck,
    header_parameters,
    parse_figures,
    post_loop,
    post_settling,
    post_supply,
    post_whole,
    read_columns,
    run_deck,
    without_top_cell,
)
from faltrim.session import SpiceError
from faltrim.trim import holds_macro, inner_net

from conftest import needs_ngspice

DECK = """whole power-up
Vdd vdd 0 {vdd}
.param code=32
.control
echo "gm1 = 2e-4"
.endc
.end
"""


def test_compose_deck_replaces_code():
    text = compose_deck(DECK, "/run/header.spice", [".include /run/cells.spice"], 41)
    lines = text.splitlines()
    assert lines[:3] == ["whole power-up", ".include /run/header.spice", ".include /run/cells.spice"]
    assert ".param code=41" in lines and ".param code=32" not in lines
    assert lines[-1] == ".end" and lines.count(".end") == 1


def test_compose_deck_needs_one_code_line():
    with pytest.raises(BenchError):
        compose_deck(DECK.replace(".param code=32\n", ""), "h", [], 3)
    with pytest.raises(BenchError):
        compose_deck(DECK.replace(".param code=32\n", ".param code=32\n.param code=33\n"), "h", [], 3)


def test_compose_deck_keeps_the_header_parameters():
    deck = DECK.replace(".param code=32\n", ".param code=32\n.param tramp=1e-6\n.param twake=5u\n")
    names = header_parameters("* tt\n.temp 0\n.param vdd=1.8\n.PARAM tramp = 0.001\n")
    assert names == {"vdd", "tramp"}
    lines = compose_deck(deck, "h", [], 7, names).splitlines()
    assert ".param tramp=1e-6" not in lines
    assert ".param twake=5u" in lines and ".param code=7" in lines
    lines = compose_deck(deck, "h", [], 7).splitlines()
    assert ".param tramp=1e-6" in lines


def test_parse_figures():
    figures = parse_figures(["gm1 = 2.0E-04", "v(pg) = 1.5e+00", "t0 = 1e-6 ", "No. of Data Rows : 1", "x = abc"])
    assert figures == {"gm1": 2e-4, "t0": 1e-6}


def test_read_columns(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" time  i(v)\n 0 1e-6\n 1e-6 2e-6\n")
    assert read_columns(path, 2).shape == (2, 2)
    path.write_text(" 0 1e-6\n 1e-6 2e-6 3\n")
    with pytest.raises(BenchError):
        read_columns(path, 2)
    path.write_text("only words\n")
    with pytest.raises(BenchError):
        read_columns(path, 2)
    with pytest.raises(BenchError):
        read_columns(tmp_path / "missing.txt", 2)


def test_post_settling(tmp_path):
    time = np.linspace(0, 20e-6, 2001)
    current = np.where(time < 1e-6, 0, 10e-6 * (1 - np.exp(-(time - 1e-6) / 1e-6)))
    np.savetxt(tmp_path / "current.txt", np.column_stack([time, current]))
    figures = post_settling(tmp_path, {"t0": 1e-6})
    assert figures["t99_us"] == pytest.approx(np.log(100), rel=0.01)
    assert figures["final_ua"] == pytest.approx(10, rel=1e-4)
    with pytest.raises(BenchError):
        post_settling(tmp_path, {})


def test_post_settling_core_at_zero(tmp_path, capsys):
    time = np.linspace(0, 45e-6, 451)
    np.savetxt(tmp_path / "current.txt", np.column_stack([time, np.full_like(time, 2e-12)]))
    figures = post_settling(tmp_path, {"t0": 5e-6})
    assert figures["t99_us"] == pytest.approx(40)
    assert figures["final_ua"] == pytest.approx(2e-6)
    assert "rests at zero" in capsys.readouterr().err


def test_post_supply(tmp_path):
    # Power-up to 1.62 V, then up to 1.98 V and back, 1% per volt about 1.8 V.
    time = np.linspace(0, 380e-6, 381)
    supply = np.interp(time, [0, 1e-6, 20e-6, 200e-6, 380e-6], [0, 1.62, 1.62, 1.98, 1.62])
    current = np.where(time < 5e-6, 1e-9, 10e-6 * (1 + 0.01 * (supply - 1.8)))
    np.savetxt(tmp_path / "supply.txt", np.column_stack([time, supply, current]))
    assert post_supply(tmp_path, {"t0": 20e-6})["drift_pct"] == pytest.approx(0.36, rel=1e-6)
    # The power-up counts only when the deck's start is wrong.
    assert post_supply(tmp_path, {"t0": 0.0})["drift_pct"] > 50
    with pytest.raises(BenchError):
        post_supply(tmp_path, {})
    np.savetxt(tmp_path / "supply.txt", np.column_stack([supply, current]))
    with pytest.raises(BenchError):
        post_supply(tmp_path, {"t0": 20e-6})


def test_post_whole():
    figures = {"gm1": 2.1e-4, "gm2": 1e-4, "gm3": 5e-5, "gm4": 4.6e-5, "margin_min": 0.1}
    assert post_whole(None, figures)["gm_err_pct"] == pytest.approx(8.0)
    del figures["gm3"]
    with pytest.raises(BenchError):
        post_whole(None, figures)


def test_post_loop_garbled(tmp_path):
    (tmp_path / "tian.txt").write_text("1e3 1 0 1 0 1 0\n")
    with pytest.raises(BenchError):
        post_loop(tmp_path, {})
    (tmp_path / "tian.txt").write_text("1e3 0 0 -1 0 0.5 0 0.5 0\n")
    with pytest.raises(MeasureError):
        post_loop(tmp_path, {})


TIAN_DECK = """tian check
Rin pgate 0 100k
Cin pgate 0 1p
G1 pdrv 0 pgate 0 1m
Rout pdrv 0 10k
Cout pdrv 0 2p
Vinj x pdrv dc 0 ac 1
Vf x pgate dc 0
Iinj 0 x dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
ac dec 10 1k 1g
let forward_voltage = v(pgate)
let return_voltage = v(pdrv)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 10 1k 1g
wrdata tian.txt ac1.forward_voltage ac1.return_voltage i(vf) i(vinj)
.endc
.end
"""


@needs_ngspice
def test_post_loop_on_ngspice_layout(tmp_path):
    (tmp_path / "tian.sp").write_text(TIAN_DECK)
    assert os.system(f"cd {tmp_path} && ngspice -b tian.sp > tian.log 2>&1") == 0
    assert post_loop(tmp_path, {})["tmax"] == pytest.approx(1e-3 / 1.1e-4, rel=1e-4)


BENCH = """divider bench
Xd vdd middle divider
Vdd vdd 0 {vdd}
Vcode seen 0 {code}
.param code=32
.control
op
let ratio = v(middle) / v(vdd)
let code_seen = v(seen)
echo "ratio = $&ratio"
echo "code_seen = $&code_seen"
.endc
.end
"""


@needs_ngspice
def test_run_deck(tmp_path):
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "divider.sp").write_text(BENCH)
    (benches / "broken.sp").write_text(BENCH.replace("Xd vdd middle divider", "Xd vdd middle nosuchcell"))
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt divider top middle\nR1 top middle 1k\nR2 middle 0 3k\n.ends divider\n")
    run = tmp_path / "run"
    run.mkdir()
    figures = run_deck("divider", 17, header, netlist, run, benches)
    assert figures == {"ratio": pytest.approx(0.75), "code_seen": 17}
    assert (run / "divider.log").exists()
    with pytest.raises(SpiceError):
        run_deck("broken", 17, header, netlist, run, benches)


# MACRO EXTRACTED AS ONE CELL
def test_holds_macro(tmp_path):
    leaves = tmp_path / "leaves.spice"
    leaves.write_text(".subckt faltrim_core vdd vss\n.ends faltrim_core\n")
    macro = tmp_path / "macro.spice"
    macro.write_text("* extracted\n.SUBCKT faltrim vdd vss en\n.ends faltrim\n")
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt faltrim vdd vss en\nXcore vdd vss en faltrim_core\n.ends faltrim\n")
    assert not holds_macro(leaves)
    assert holds_macro(schematic) and holds_macro(macro)
    assert inner_net(schematic, "xcore", "rbot") == "xdut.xcore.rbot"
    assert inner_net(leaves, "xcore", "rbot") == "xdut.xcore.rbot"
    assert inner_net(macro, "xcore", "rbot") == "xdut.xcore_rbot"


def test_without_top_cell_inlines_the_fixture(tmp_path):
    (tmp_path / "fixture.spice").write_text(".include cells/faltrim.spice\nVcm cm 0 0.6\n")
    deck = "title\n.include benches/fixture.spice\nXdut a b faltrim\n.end\n"
    assert without_top_cell(deck, tmp_path) == "title\nVcm cm 0 0.6\nXdut a b faltrim\n.end\n"


def test_without_top_cell_needs_the_fixture(tmp_path):
    (tmp_path / "fixture.spice").write_text("Vcm cm 0 0.6\n")
    with pytest.raises(BenchError):
        without_top_cell("title\n.include benches/fixture.spice\n.end\n", tmp_path)
    with pytest.raises(BenchError):
        without_top_cell("title\nXdut a b faltrim\n.end\n", tmp_path)
