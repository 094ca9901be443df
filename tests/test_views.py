import json
import re
import subprocess

import pytest

from faltrim import symbol
from faltrim.trim import ROOT

PORTS = ("vdd vss en tmode t5 t4 t3 t2 t1 t0 tforce tsense_p tsense_n vcmi itap1 itap2 itap3 itap4 "
         "vbn vcn vcp").split()


# SYMBOL
def test_subcircuit_ports_are_read_in_order():
    assert symbol.ports() == PORTS


def test_committed_symbol_is_the_generators():
    assert (ROOT / "cells" / "faltrim.sym").read_text() == symbol.symbol(symbol.ports())


def test_symbol_lists_pins_in_port_order():
    pins = re.findall(r"^B 5 .*\{name=(\w+) dir=\w+ sim_pinnumber=(\d+)\}", symbol.symbol(PORTS), re.MULTILINE)
    assert [name for name, _ in pins] == PORTS
    assert [int(number) for _, number in pins] == list(range(1, len(PORTS) + 1))


def test_symbol_refuses_a_port_it_has_no_side_for():
    with pytest.raises(ValueError):
        symbol.symbol(PORTS + ["vextra"])


def test_xschem_netlists_the_symbol_in_port_order(tmp_path):
    (tmp_path / "faltrim.sym").write_text(symbol.symbol(PORTS))
    lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "C {faltrim.sym} 0 0 0 0 {name=x1}"]
    for index, (name, (x, y, _)) in enumerate(symbol.places(PORTS).items()):
        lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=p{index} lab={name}}}")
    (tmp_path / "top.sch").write_text("\n".join(lines) + "\n")
    # xschem exits with 10 after a batch netlist, so the netlist itself is the check.
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--no_x", "-o", str(tmp_path), "top.sch"],
                   cwd=tmp_path, capture_output=True, timeout=120)
    instance = [line for line in (tmp_path / "top.spice").read_text().splitlines() if line.lower().startswith("x1 ")]
    assert instance == ["x1 " + " ".join(PORTS) + " faltrim"]


# BLACKBOX
def blackbox_ports(tmp_path, defines):
    out = tmp_path / "faltrim.json"
    subprocess.run(["yosys", "-q", "-p", f"read_verilog {defines} {ROOT / 'cells' / 'faltrim.v'}; hierarchy -top faltrim; "
                    f"write_json {out}"], check=True, capture_output=True, timeout=120)
    module = json.loads(out.read_text())["modules"]["faltrim"]
    assert int(module["attributes"]["blackbox"], 2) == 1
    return list(module["ports"])


def test_blackbox_has_power_pins_under_use_power_pins(tmp_path):
    assert blackbox_ports(tmp_path, "-DUSE_POWER_PINS") == PORTS


def test_blackbox_has_no_power_pins_without_it(tmp_path):
    assert blackbox_ports(tmp_path, "") == PORTS[2:]
