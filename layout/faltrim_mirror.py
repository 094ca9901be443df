import sys
from pathlib import Path

import klayout.db as db

from faltrim_core import UNIT_LENGTH, UNIT_PITCH, UNIT_WIDTH, WELL_GAP
from primitives import (
    LI, LICON, LVTN, MET1, MET2, MET3, MET4, NWELL, PSDM, RES_HEAD, SD, TAP, WELL, antenna_diode, boundary, cuts,
    gate_metal, label, layout, mos, nm, rect, resistor, resistor_implants, ring, tap, via,
)

# NMOS ROWS
# Each unit is two fingers of 7.5/10 that share their drain between two source strips, so its
# fingers carry current both ways. Taps 1 and 2 are centred on the array. The reference takes the
# centre of the upper row, half a row pitch off that centre, over a shorted dummy unit. Taps 3
# and 4 sit one unit either side of the centre, point-symmetric to each other.
FINGER_WIDTH, FINGER_LENGTH, DUMMY_LENGTH = 7.5, 10.0, 2.0
ROW_B = ["1c", "4", None, "2b", "1d"]
ROW_A = ["1a", "2a", "ref", "3", "1b"]
DRAIN = {"1a": "itap1", "1b": "itap1", "1c": "itap1", "1d": "itap1", "2a": "itap2", "2b": "itap2",
         "3": "itap3", "4": "itap4", "ref": "nref"}
CHANNEL = 2.0         # row B's diffusion to row A's, gate contacts of both between them
CASCODE_GAP = 1.0     # a main row to its cascodes
CASCODE_WIDTH, CASCODE_LENGTH = 10.0, 1.0
BUS_WIDTH, BUS_PITCH = 0.6, 1.0
BUSES_A = ["itap1", "itap2", "itap3", "nref", "vss"]  # upward from row A's cascodes
BUSES_B = ["itap2", "itap4", "itap1", "vss"]          # downward from row B's cascodes

# EDGES
RING = 0.5            # boundary to the tap ring's outer edge
LEFT = {"itap1": 3.0, "itap2": 7.0, "itap3": 11.0}    # met3 columns, centres
ITAP4 = 15.0
ROW_X = 13.0
RIGHT = {"nref": 1.5, "ncas": 3.5, "vss": 5.5}        # met3 columns, left edges after the rows
RCAS_LENGTH = 63.0

# COPY ROW
COPY_SLOTS = 10       # eight units between two shorted dummies


def turned(cell, draw, x, y, rotation):
    """Draw into a scratch cell and place it at (x, y), turned by quarter turns. draw() flattens
    the mirror at the end."""
    scratch = layout.create_cell(f"{cell.name}_part")
    draw(scratch)
    cell.insert(db.CellInstArray(scratch.cell_index(), db.Trans(rotation, False, nm(x), nm(y))))


def cascode(scratch):
    device = mos(scratch, 0, 0, CASCODE_WIDTH, [CASCODE_LENGTH], "nfet", bar=False)
    gate_metal(scratch, device, SD, SD + CASCODE_LENGTH)


def rcas(scratch):
    length = RCAS_LENGTH + 2 * RES_HEAD
    resistor(scratch, 0, 0, RCAS_LENGTH)
    # rpm at least 1.27 um wide (rpm.1a) for a lone unit
    resistor_implants(scratch, -0.1, 0, 0.79, length)


def stack(cell, lower, upper, cx, cy, half=0.2):
    via(cell, lower, upper, cx - half, cy - half, cx + half, cy + half)


def draw():
    mirror = layout.create_cell("faltrim_mirror")
    ports = {}
    lengths = [DUMMY_LENGTH] + [FINGER_LENGTH] * 10 + [DUMMY_LENGTH]

    # VERTICAL PLAN
    bus_b = {net: 2.0 + (len(BUSES_B) - 1 - index) * BUS_PITCH for index, net in enumerate(BUSES_B)}
    tie_b = bus_b["itap2"] + BUS_WIDTH + 0.5              # p-tap strip under row B's cascodes
    cascode_b = tie_b + 0.35 + 0.5                        # bottom of row B's cascodes
    row_b = cascode_b + SD * 2 + CASCODE_LENGTH + CASCODE_GAP
    row_a = row_b + FINGER_WIDTH + CHANNEL
    cascode_a = row_a + FINGER_WIDTH + CASCODE_GAP
    tie_a = cascode_a + 2 * SD + CASCODE_LENGTH + 0.5
    bus_a = {net: tie_a + 0.35 + 0.5 + index * BUS_PITCH for index, net in enumerate(BUSES_A)}
    rcas_y = bus_a["vss"] + BUS_WIDTH + 0.8
    track = rcas_y + 0.69 + 0.9                          # ncas from Rcas to its column
    strip = track + 0.4 + 0.6                            # p-tap strip
    copy_y = strip + 0.35 + 1.6
    copy_bus = {"vdd": copy_y + UNIT_WIDTH + 0.6, "copy": copy_y + UNIT_WIDTH + 1.6}
    copy_tap = copy_y + UNIT_WIDTH + 2.8
    height = copy_tap + 0.35 + 0.18 + 1.3

    # MAIN ROWS
    rows = {}
    for name, y, side in (("B", row_b, "top"), ("A", row_a, "bottom")):
        rows[name] = mos(mirror, ROW_X, y, FINGER_WIDTH, lengths, "nfet", bar=False, gate_side=side)
    right = rows["A"]["right"]
    width = right + RIGHT["vss"] + 1.0 + 2.0
    column = {net: right + offset for net, offset in RIGHT.items()}

    def middle(span):
        return (span[0] + span[1]) / 2

    drains = {}
    for name, units, y, side in (("B", ROW_B, row_b, "top"), ("A", ROW_A, row_a, "bottom")):
        device = rows[name]
        strips, gates = device["strips"], device["gates"]
        low, high = device["contact"]
        top = y + FINGER_WIDTH
        up = name == "A"
        # dummy gates to a strip on vss, the dummy unit's to its middle strip, clear of real heads
        ties = [([0], 0), ([11], 12)]
        if None in units:
            k = units.index(None)
            ties.append(([2 * k + 1, 2 * k + 2], 2 * k + 2))
        for tied, source in ties:
            c = middle(strips[source])
            if side == "bottom":
                rect(mirror, LI, c - 0.085, low, c + 0.085, y)
            else:
                rect(mirror, LI, c - 0.085, top, c + 0.085, high)
            rect(mirror, LI, min(c - 0.085, gates[tied[0]][0]), low, max(c + 0.085, gates[tied[-1]][1]), high)
        # gate bars of the real units
        runs, start = [], None
        for k, unit in enumerate(units + [None]):
            if unit is not None and start is None:
                start = k
            if unit is None and start is not None:
                runs.append((start, k - 1))
                start = None
        for first, last in runs:
            gate_metal(mirror, device, gates[2 * first + 1][0], gates[2 * last + 2][1])
        # sources and dummy drains to the vss bus beyond the cascodes
        vss = bus_a["vss"] if up else bus_b["vss"]
        sources = [0, 12] + [2 * k + 1 for k in range(6)]
        if None in units:
            sources.append(2 * units.index(None) + 2)
        for index in sources:
            c = middle(strips[index])
            if up:
                rect(mirror, MET1, c - 0.16, top - 0.03, c + 0.16, vss + BUS_WIDTH)
            else:
                rect(mirror, MET1, c - 0.16, vss, c + 0.16, y + 0.03)
            via(mirror, MET1, MET2, c - 0.16, vss, c + 0.16, vss + BUS_WIDTH)
        for k, unit in enumerate(units):
            if unit is not None:
                drains[name, unit] = middle(strips[2 * k + 2])

    # nref joins the two rows' gate bars in the channel and leaves on met2 beside row A's dummy
    gates_a, gates_b = rows["A"]["gates"], rows["B"]["gates"]
    bar_b = rows["B"]["contact"][0] - 0.06
    bar_a = rows["A"]["contact"][1] + 0.06
    for gate in (2, 9):
        c = middle(gates_b[gate])
        rect(mirror, MET1, c - 0.2, bar_b, c + 0.2, bar_a)
    nref_y = middle(rows["A"]["contact"])
    c = middle(gates_a[10])
    via(mirror, MET1, MET2, c - 0.16, nref_y - 0.16, c + 0.16, nref_y + 0.16)
    rect(mirror, MET2, c - 0.16, nref_y - 0.2, column["nref"] + 1.0, nref_y + 0.2)
    via(mirror, MET2, MET3, column["nref"], nref_y - 0.2, column["nref"] + 1.0, nref_y + 0.2)

    # CASCODES
    # Each sits over or under its own unit's drain, turned so that its width runs along the row.
    gate_lines = {}
    for (name, unit), x in drains.items():
        if name == "A":
            turned(mirror, cascode, x + CASCODE_WIDTH / 2, cascode_a, 1)
            source, drain_strip = cascode_a + 0.145, cascode_a + 1.435
            gate = (x + CASCODE_WIDTH / 2 + 0.32, cascode_a + SD + CASCODE_LENGTH / 2)
            rect(mirror, MET1, x - 0.16, row_a + FINGER_WIDTH - 0.03, x + 0.16, source)
            bus = bus_a[DRAIN[unit]]
            rect(mirror, MET1, x - 0.16, drain_strip, x + 0.16, bus + BUS_WIDTH)
        else:
            top = cascode_b + 2 * SD + CASCODE_LENGTH
            turned(mirror, cascode, x - CASCODE_WIDTH / 2, top, 3)
            source, drain_strip = top - 0.145, top - 1.435
            gate = (x - CASCODE_WIDTH / 2 - 0.32, top - SD - CASCODE_LENGTH / 2)
            rect(mirror, MET1, x - 0.16, source, x + 0.16, row_b + 0.03)
            bus = bus_b[DRAIN[unit]]
            rect(mirror, MET1, x - 0.16, bus, x + 0.16, drain_strip)
        via(mirror, MET1, MET2, x - 0.16, bus, x + 0.16, bus + BUS_WIDTH)
        stack(mirror, MET1, MET2, *gate, half=0.16)
        gate_lines.setdefault(name, []).append(gate)
    for name, gates in gate_lines.items():
        y = gates[0][1]
        rect(mirror, MET2, min(g[0] for g in gates) - 0.2, y - 0.2, column["ncas"] + 1.0, y + 0.2)
        via(mirror, MET2, MET3, column["ncas"], y - 0.2, column["ncas"] + 1.0, y + 0.2)

    # BUSES AND COLUMNS
    for row, buses in (("A", bus_a), ("B", bus_b)):
        for net, low in buses.items():
            ends = [x for (name, unit), x in drains.items() if name == row and DRAIN[unit] == net]
            if net == "vss":
                x1, x2, at = ROW_X, column["vss"] + 1.0, column["vss"]
            elif net == "nref":
                x1, x2, at = min(ends) - 0.16, column["nref"] + 1.0, column["nref"]
            else:
                at = LEFT[net] - 0.5 if net in LEFT else ITAP4 - 0.5
                x1, x2 = at, max(ends) + 0.16
            rect(mirror, MET2, x1, low, x2, low + BUS_WIDTH)
            via(mirror, MET2, MET3, at, low, at + 1.0, low + BUS_WIDTH)
    for net, c in LEFT.items():
        rect(mirror, MET3, c - 0.5, 0, c + 0.5, bus_a[net] + BUS_WIDTH)
        ports[net] = (MET3, (c - 0.5, 0, c + 0.5, 1.0))
    rect(mirror, MET3, ITAP4 - 0.5, 0, ITAP4 + 0.5, bus_b["itap4"] + BUS_WIDTH)
    ports["itap4"] = (MET3, (ITAP4 - 0.5, 0, ITAP4 + 0.5, 1.0))

    # RCAS
    # One unit, turned along the rows: nref at its right end, ncas at its left end.
    length = RCAS_LENGTH + 2 * RES_HEAD
    rcas_x = right - 1.0 - length
    turned(mirror, rcas, rcas_x + length, rcas_y, 1)
    pad_low, pad_high = rcas_y + 0.05, rcas_y + 0.64
    via(mirror, MET1, MET2, right - 1.0 - 2.13, pad_low, right - 1.0 - 0.025, pad_high)
    rect(mirror, MET2, right - 3.0, pad_low, column["nref"] + 1.0, pad_high)
    via(mirror, MET2, MET3, column["nref"], pad_low, column["nref"] + 1.0, pad_high)
    via(mirror, MET1, MET2, rcas_x + 0.03, pad_low, rcas_x + 2.135, pad_high)
    rect(mirror, MET2, rcas_x + 0.03, pad_low, rcas_x + 1.03, track + 0.4)
    rect(mirror, MET2, rcas_x + 0.03, track, column["ncas"] + 1.0, track + 0.4)
    via(mirror, MET2, MET3, column["ncas"], track, column["ncas"] + 1.0, track + 0.4)

    # SUBSTRATE TIES
    ring(mirror, RING, RING, width - RING, height - RING)
    inner = RING + 0.41
    tap(mirror, inner, strip, width - inner, strip + 0.35, "p")
    for x1, x2 in ((RING, inner + 0.1), (width - inner - 0.1, width - RING)):
        rect(mirror, LI, x1, strip + 0.09, x2, strip + 0.26)
        rect(mirror, MET1, x1, strip + 0.03, x2, strip + 0.32)
    # Strips beside both cascode rows keep every NMOS finger within 15 um of a tie. They carry li
    # only, joined to the ring's, so the risers cross them on met1.
    for y in (tie_a, tie_b):
        rect(mirror, TAP, inner, y, width - inner, y + 0.35)
        rect(mirror, PSDM, inner - 0.125, y - 0.125, width - inner + 0.125, y + 0.475)
        cuts(mirror, LICON, inner + 0.12, y + 0.09, width - inner - 0.12, y + 0.26, 0.17, 0.17)
        rect(mirror, LI, RING, y + 0.09, width - RING, y + 0.26)

    # COPY ROW
    # M1's unit, pitch, dummies and well margins, every unit a diffusion of its own with its
    # source on the left.
    start = ROW_X
    end = start + COPY_SLOTS * UNIT_PITCH - 0.27
    rect(mirror, PSDM, start - 0.125, copy_y - 0.125, end + 0.125, copy_y + UNIT_WIDTH + 0.125)
    rect(mirror, LVTN, start + SD - 0.18, copy_y - 0.18, end - SD + 0.18, copy_y + UNIT_WIDTH + 0.18)
    copy_cascode = end + WELL_GAP + 0.4
    rect(mirror, MET2, 7.0, copy_bus["vdd"], end, copy_bus["vdd"] + BUS_WIDTH)
    rect(mirror, MET2, start, copy_bus["copy"], copy_cascode + 0.305, copy_bus["copy"] + BUS_WIDTH)
    for slot in range(COPY_SLOTS):
        dummy = slot in (0, COPY_SLOTS - 1)
        device = mos(mirror, start + slot * UNIT_PITCH, copy_y, UNIT_WIDTH, [UNIT_LENGTH], "pfet_lvt", bar=False)
        for span, net in zip(device["strips"], ("vdd", "vdd" if dummy else "copy")):
            c = middle(span)
            low = copy_bus[net]
            rect(mirror, MET1, c - 0.16, copy_y + UNIT_WIDTH - 0.03, c + 0.16, low + BUS_WIDTH)
            via(mirror, MET1, MET2, c - 0.16, low, c + 0.16, low + BUS_WIDTH)
        low, high = device["contact"]
        (a, b), (g, h) = device["strips"][0], device["gates"][0]
        if dummy:
            c = (a + b) / 2
            rect(mirror, LI, c - 0.085, low, c + 0.085, copy_y)
            rect(mirror, LI, c - 0.085, low, h, high)
        else:
            gate_metal(mirror, device, g, h)
    tap(mirror, start, copy_tap, end, copy_tap + 0.35, "n")
    for slot in range(1, COPY_SLOTS - 1, 2):
        c = start + slot * UNIT_PITCH + SD + UNIT_LENGTH / 2
        rect(mirror, MET1, c - 0.16, copy_bus["vdd"], c + 0.16, copy_tap + 0.2)
        via(mirror, MET1, MET2, c - 0.16, copy_bus["vdd"], c + 0.16, copy_bus["vdd"] + BUS_WIDTH)
    rect(mirror, NWELL, start - WELL, copy_y - 0.3, end + WELL, copy_tap + 0.35 + WELL)
    # pgate bar under the row, out to the left edge
    low = copy_y - 0.235 - 0.17 - 0.06
    rect(mirror, MET1, 4.0, low, start + (COPY_SLOTS - 1) * UNIT_PITCH, low + 0.29)
    via(mirror, MET1, MET3, 4.0, low + 0.145 - 0.5, 5.0, low + 0.145 + 0.5)
    rect(mirror, MET3, 4.0, low + 0.145 - 0.5, 5.0, height)
    ports["pgate"] = (MET3, (4.0, height - 1.0, 5.0, height))
    # vdd bus to the rail
    rect(mirror, MET2, 7.0, copy_bus["vdd"], 8.0, height - 2.6)
    via(mirror, MET2, MET4, 7.0, height - 3.6, 8.0, height - 2.6)

    # COPY CASCODE
    # Eight fingers of 5/1 as M1's cascode is drawn, in a well on the copy node.
    cascode_y = copy_y + 1.4
    device = mos(mirror, copy_cascode, cascode_y, 5, [1] * 8, "pfet_lvt", gate_side="top")
    strips = [middle(span) for span in device["strips"]]
    gates = [middle(span) for span in device["gates"]]
    rect(mirror, NWELL, copy_cascode - 0.6, cascode_y - 1.15, device["right"] + 0.6, cascode_y + 5.85)
    tap(mirror, copy_cascode, cascode_y - 0.75, device["right"], cascode_y - 0.4, "n")
    for c in strips[::2]:
        rect(mirror, MET1, c - 0.16, cascode_y - 0.65, c + 0.16, cascode_y + 0.05)
    line = cascode_y + 1.5
    for c in strips[1::2]:
        stack(mirror, MET1, MET2, c, line, half=0.16)
    rect(mirror, MET2, strips[1] - 0.2, line - 0.2, strips[7] + 0.2, line + 0.2)
    rect(mirror, MET2, strips[7] - 0.2, track, strips[7] + 0.2, line + 0.2)
    # copy bus down to the first source strip
    rect(mirror, MET2, strips[0] - 0.16, cascode_y + 2.5, strips[0] + 0.16, copy_bus["copy"] + BUS_WIDTH)
    stack(mirror, MET1, MET2, strips[0], cascode_y + 2.6, half=0.16)
    gate_metal(mirror, device, device["gates"][0][0], device["gates"][-1][1])
    contact = middle(device["contact"])
    via(mirror, MET1, MET3, gates[4] - 0.5, contact - 0.185, gates[4] + 0.5, contact + 0.185)
    rect(mirror, MET3, gates[4] - 0.5, contact - 0.185, gates[4] + 0.5, height)
    ports["pcas"] = (MET3, (gates[4] - 0.5, height - 1.0, gates[4] + 0.5, height))

    # ENABLE AND POWER-DOWN
    logic = right - 26.0
    n_y, p_y = strip + 1.6, strip + 4.3
    inverter_n = mos(mirror, logic, n_y, 0.42, [0.15], "nfet", sd=0.8, gate_side="top", bar=False)
    inverter_p = mos(mirror, logic, p_y, 1.0, [0.15], "pfet", sd=0.8, bar=False)
    switches = mos(mirror, logic + 5.0, n_y, 0.42, [0.15, 0.15], "nfet", sd=0.8, gate_side="top")
    (vss_n, enb_n), (en_gate,) = [[middle(s) for s in inverter_n[k]] for k in ("strips", "gates")]
    vdd_p = middle(inverter_p["strips"][0])
    ncas_s, vss_s, nref_s = [middle(s) for s in switches["strips"]]
    gate_metal(mirror, inverter_n, en_gate - 0.115, en_gate + 0.115)
    gate_metal(mirror, inverter_p, en_gate - 0.115, en_gate + 0.115)
    rect(mirror, MET1, en_gate - 0.115, n_y + 0.42 + 0.175, en_gate + 0.115, p_y - 0.175)
    gate_metal(mirror, switches, switches["heads"][0][0], switches["heads"][0][1])
    # enb from both drains to the switch gates
    enb_y = n_y + 1.2
    rect(mirror, MET1, enb_n - 0.115, n_y + 0.39, enb_n + 0.115, p_y + 0.03)
    rect(mirror, MET1, enb_n - 0.115, enb_y - 0.15, middle(switches["heads"][0]) + 0.115, enb_y + 0.15)
    rect(mirror, MET1, middle(switches["heads"][0]) - 0.115, switches["contact"][0], middle(switches["heads"][0]) + 0.115, enb_y + 0.15)
    # sources to the p-tap strip
    for c in (vss_n, vss_s):
        rect(mirror, MET1, c - 0.115, strip + 0.1, c + 0.115, n_y + 0.39)
    # switch drains to their columns
    stack(mirror, MET1, MET2, ncas_s, n_y + 0.21, half=0.16)
    rect(mirror, MET2, ncas_s - 0.2, track, ncas_s + 0.2, n_y + 0.37)
    stack(mirror, MET1, MET2, nref_s, n_y + 0.21, half=0.16)
    rect(mirror, MET2, nref_s - 0.16, n_y + 0.01, column["nref"] + 1.0, n_y + 0.41)
    via(mirror, MET2, MET3, column["nref"], n_y + 0.01, column["nref"] + 1.0, n_y + 0.41)
    # PMOS well and its tie, vdd up to the rail
    rect(mirror, NWELL, logic - 0.6, p_y - 0.6, inverter_p["right"] + 0.6, p_y + 2.4)
    tap(mirror, logic, p_y + 1.5, inverter_p["right"], p_y + 1.85, "n")
    rect(mirror, MET1, vdd_p - 0.115, p_y + 0.97, vdd_p + 0.115, p_y + 1.6)
    rect(mirror, MET1, vdd_p - 0.115, p_y + 1.6, vdd_p + 0.115, height - 2.6)
    via(mirror, MET1, MET4, vdd_p - 0.5, height - 3.6, vdd_p + 0.5, height - 2.6)
    # en from the top edge to the gates and the antenna diode
    en_y = (n_y + p_y + 0.42) / 2
    stack(mirror, MET1, MET3, en_gate, en_y, half=0.185)
    diode = antenna_diode(mirror, logic - 3.0, en_y - 0.3)
    stack(mirror, MET1, MET3, middle(diode[0::2]), en_y, half=0.185)
    rect(mirror, MET3, middle(diode[0::2]) - 0.185, en_y - 0.185, logic + 3.5, en_y + 0.185)
    rect(mirror, MET3, logic + 2.5, en_y - 0.185, logic + 3.5, height)
    ports["en"] = (MET3, (logic + 2.5, height - 1.0, logic + 3.5, height))

    # COLUMNS ON THE RIGHT
    rect(mirror, MET3, column["nref"], nref_y - 0.2, column["nref"] + 1.0, n_y + 0.41)
    lines = [gate[1] for gates in gate_lines.values() for gate in gates]
    rect(mirror, MET3, column["ncas"], min(lines) - 0.2, column["ncas"] + 1.0, track + 0.4)
    rect(mirror, MET3, column["vss"], bus_b["vss"], column["vss"] + 1.0, height)

    # RAILS
    rect(mirror, MET4, 0, height - 4.5, width, height - 2.5)
    rect(mirror, MET4, 0, height - 2.0, width, height)
    via(mirror, MET3, MET4, column["vss"], height - 2.0, column["vss"] + 1.0, height)
    for x in (20.0, 50.0):
        via(mirror, MET1, MET4, x, height - RING - 0.41, x + 1.5, height - RING)
    label(mirror, MET4, "vdd", 0, height - 4.5, 4.0, height - 2.5)
    label(mirror, MET4, "vss", 0, height - 2.0, 4.0, height)
    ports["vdd"] = (MET4, (0, height - 4.5, 4.0, height - 2.5))
    ports["vss"] = (MET4, (0, height - 2.0, 4.0, height))
    for name in ("en", "pgate", "pcas", "itap1", "itap2", "itap3", "itap4"):
        layer, box = ports[name]
        label(mirror, layer, name, *box)
    boundary(mirror, 0, 0, width, height)
    mirror.flatten(-1, True)
    return mirror, ports


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/faltrim_mirror.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    draw()
    layout.write(str(out))
