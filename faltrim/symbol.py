import argparse
import re
from pathlib import Path

from faltrim.trim import ROOT

NETLIST = ROOT / "cells" / "faltrim.spice"
SYMBOL = ROOT / "cells" / "faltrim.sym"

# SIDES
LEFT = ["en", "tmode", "t5", "t4", "t3", "t2", "t1", "t0", "tforce", "tsense_p", "tsense_n", "vcmi"]
RIGHT = ["itap1", "itap2", "itap3", "itap4", "vbn", "vcn", "vcp"]
DIRECTIONS = {"tforce": "inout", "tsense_p": "inout", "tsense_n": "inout", "vdd": "inout", "vss": "inout",
              **{name: "out" for name in RIGHT}}
HALF_WIDTH, HALF_HEIGHT, PIN, PITCH = 120, 140, 20, 20


def ports(netlist=NETLIST):
    """Return the port order of the subcircuit faltrim."""
    match = re.search(r"^\.subckt\s+faltrim\s+(.*)$", Path(netlist).read_text(), re.IGNORECASE | re.MULTILINE)
    if not match:
        raise ValueError(f"{netlist}: no subcircuit faltrim")
    return match.group(1).split()


def places(names):
    """Return each pin's end point and side."""
    if sorted(names) != sorted(LEFT + RIGHT + ["vdd", "vss"]):
        raise ValueError("the symbol's sides do not hold the subcircuit's ports: " + " ".join(names))
    out = {"vdd": (0, -HALF_HEIGHT - PIN, "top"), "vss": (0, HALF_HEIGHT + PIN, "bottom")}
    for side, group, x in (("left", LEFT, -HALF_WIDTH - PIN), ("right", RIGHT, HALF_WIDTH + PIN)):
        first = -(len(group) - 1) * PITCH // 2
        for index, name in enumerate(group):
            out[name] = (x, first + index * PITCH, side)
    return out


def symbol(names):
    """Return the xschem symbol, its pins listed in the subcircuit's order so that xschem netlists them so."""
    lines = [
        "v {xschem version=3.4.6 file_version=1.2",
        "* Written by python3 -m faltrim.symbol from the port order of cells/faltrim.spice.",
        "}",
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        "}",
        "V {}",
        "S {}",
        "E {}",
    ]
    for x1, y1, x2, y2 in ((-HALF_WIDTH, -HALF_HEIGHT, HALF_WIDTH, -HALF_HEIGHT), (-HALF_WIDTH, HALF_HEIGHT, HALF_WIDTH, HALF_HEIGHT),
                           (-HALF_WIDTH, -HALF_HEIGHT, -HALF_WIDTH, HALF_HEIGHT), (HALF_WIDTH, -HALF_HEIGHT, HALF_WIDTH, HALF_HEIGHT)):
        lines.append(f"L 4 {x1} {y1} {x2} {y2} {{}}")
    pins = places(names)
    for name in names:
        x, y, side = pins[name]
        inner = {"left": (x + PIN, y), "right": (x - PIN, y), "top": (x, y + PIN), "bottom": (x, y - PIN)}[side]
        lines.append(f"L 4 {x} {y} {inner[0]} {inner[1]} {{}}")
    for number, name in enumerate(names, 1):
        x, y, _ = pins[name]
        direction = DIRECTIONS.get(name, "in")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction} sim_pinnumber={number}}}")
    for name in names:
        x, y, side = pins[name]
        text = {"left": (x + PIN + 5, y - 6, 0), "right": (x - PIN - 5, y - 6, 1),
                "top": (x + 5, y + PIN + 3, 0), "bottom": (x + 5, y - PIN - 15, 0)}[side]
        lines.append(f"T {{{name}}} {text[0]} {text[1]} 0 {text[2]} 0.2 0.2 {{}}")
    lines.append("T {@symname} -40 -90 0 0 0.3 0.3 {}")
    lines.append(f"T {{@name}} {HALF_WIDTH + 5} {-HALF_HEIGHT - PIN} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write the xschem symbol of faltrim.")
    parser.add_argument("--output", type=Path, default=SYMBOL)
    args = parser.parse_args()
    args.output.write_text(symbol(ports()))


if __name__ == "__main__":
    main()
