import sys
from pathlib import Path

from primitives import (
    GATE_CONTACT, IMPLANT, LI, LICON, LVTN, MCON, MET1, MET2, MET3, MET4, NPC, NWELL, PSDM, TAP, RES_HEAD, RES_PITCH,
    RES_WIDTH, SD, WELL, antenna_diode, boundary, cuts, gate_metal, label, layout, mim, mos, rect, resistor,
    resistor_implants, ring, tap, via,
)

# PAIR ARRAY
# Each unit of M1 and M2 is one finger of 7.6/4 like the schematic's copies of it, since the
# kit bins pfet_01v8_lvt by width and a 3.8 um finger is another model.
UNIT_WIDTH, UNIT_LENGTH = 7.6, 4.0
UNIT_PITCH = 2 * SD + UNIT_LENGTH + 0.27
GROUPS = [("M2", 4), ("M1", 2), ("M2", 8), ("M1", 2), ("M2", 4)]
WELL_GAP = 1.8                       # diffusion to diffusion across wells at different potentials
BUSES = ["rbot", "vdd", "n2", "n1"]  # met2, upward from each row
BUS_WIDTH, BUS_PITCH = 0.6, 1.0
ROW_PITCH = UNIT_WIDTH + 5.95


def pair_spans(x):
    """Each group's name, units and diffusion extent along a row, dummies included."""
    spans, left = [], x + 3.0
    for name, units in GROUPS:
        width = (units + 2) * UNIT_PITCH - 0.27
        spans.append((name, units, left, left + width))
        left += width + WELL_GAP
    return spans


def pair_array(cell, x, y):
    """M1 and M2 in two equal rows of M2, M1, M2, M1, M2 (4, 2, 8, 2 and 4 units), each group in a
    well of its own between shorted dummies. Every unit is a diffusion of its own with its source
    on the left, so all carry current the same way."""
    nets = {"M1": ("vdd", "n1"), "M2": ("rbot", "n2")}
    spans = pair_spans(x)
    right = spans[-1][3]
    rows = [y + 0.6, y + 0.6 + ROW_PITCH]
    bus = {}
    for row in rows:
        base = row + UNIT_WIDTH + 0.6
        for index, net in enumerate(BUSES):
            low = base + index * BUS_PITCH
            bus[row, net] = (low, low + BUS_WIDTH)
            rect(cell, MET2, x, low, right + (3.0 if net == "n2" else 1.5), low + BUS_WIDTH)
        tap_low = base + len(BUSES) * BUS_PITCH + 0.2
        for name, units, start, end in spans:
            source, drain = nets[name]
            rect(cell, PSDM, start - IMPLANT, row - IMPLANT, end + IMPLANT, row + UNIT_WIDTH + IMPLANT)
            rect(cell, LVTN, start + SD - 0.18, row - 0.18, end - SD + 0.18, row + UNIT_WIDTH + 0.18)
            for slot in range(units + 2):
                dummy = slot in (0, units + 1)
                device = mos(cell, start + slot * UNIT_PITCH, row, UNIT_WIDTH, [UNIT_LENGTH], "pfet_lvt", bar=False)
                # straps to the buses
                for (a, b), net in zip(device["strips"], (source, source if dummy else drain)):
                    middle = (a + b) / 2
                    low, high = bus[row, net]
                    rect(cell, MET1, middle - 0.16, row + UNIT_WIDTH - 0.03, middle + 0.16, high)
                    via(cell, MET1, MET2, middle - 0.16, low, middle + 0.16, high)
                low, high = device["contact"]
                (a, b), (g, h) = device["strips"][0], device["gates"][0]
                if dummy:
                    # gate to its source strip
                    middle = (a + b) / 2
                    rect(cell, LI, middle - 0.085, low, middle + 0.085, row)
                    rect(cell, LI, middle - 0.085, low, h, high)
                else:
                    gate_metal(cell, device, g, h)
            # well tap above the row's buses
            tap(cell, start, tap_low, end, tap_low + 0.35, "n")
            for slot in range(1, units + 1, 2):
                middle = start + slot * UNIT_PITCH + SD + UNIT_LENGTH / 2
                low, high = bus[row, source]
                rect(cell, MET1, middle - 0.16, low, middle + 0.16, tap_low + 0.2)
                via(cell, MET1, MET2, middle - 0.16, low, middle + 0.16, high)
    # pgate bars
    for row in rows:
        low, high = row - GATE_CONTACT - 0.17 - 0.06, row - GATE_CONTACT + 0.06
        rect(cell, MET1, spans[0][2] + SD + UNIT_LENGTH, low, right + 4.3, high)
        via(cell, MET1, MET3, right + 3.3, (low + high) / 2 - 0.5, right + 4.3, (low + high) / 2 + 0.5)
    # wells
    top = rows[-1] + UNIT_WIDTH + 0.6 + len(BUSES) * BUS_PITCH + 0.55
    for name, units, start, end in spans:
        rect(cell, NWELL, start - WELL, rows[0] - 0.3, end + WELL, top + WELL)
    # substrate ring, tied to vss at its left side
    ring(cell, x - 1.0, y - 1.0, right + 5.41, top + 1.41)
    # joins of the two rows, left and right
    columns = {"vdd": x + 0.3, "rbot": x + 1.8, "n1": right + 0.3, "n2": right + 1.8, "pgate": right + 3.3}
    ports = {"vss": (MET1, (x - 1.0, y + 8.0, x - 0.59, y + 10.0))}
    for net, left in columns.items():
        low = rows[0] - 0.8 if net == "pgate" else bus[rows[0], net][0]
        ports[net] = (MET3, (left, low, left + 1.0, top + 1.0))
        rect(cell, MET3, *ports[net][1])
        for row in rows:
            if net != "pgate":
                low, high = bus[row, net]
                via(cell, MET2, MET3, left, low, left + 1.0, high)
    return ports


# TRIM ARRAY
TRIM_LENGTH = 118.21
TRIM_SLOTS = 71
# row groups from the centre outwards, units a side
TRIM_GROUPS = [(4, 1), ("main", 2), (3, 2), (2, 4), (1, 8), (0, 16)]
SWITCH_FINGERS = [1, 2, 4, 8, 16, 32]
SWITCH_WIDTH = 3.0
TRIM_ROW = 0.7      # met2 row pitch


def trim_slots():
    """Each group's slots in the row, outer to inner on the left and mirrored on the right."""
    centre = TRIM_SLOTS // 2
    chains, inner = {5: [centre]}, centre
    for group, count in TRIM_GROUPS:
        half = list(range(inner - count, inner))
        chains[group] = half + [TRIM_SLOTS - 1 - slot for slot in reversed(half)]
        inner -= count
    return chains


def trim_array(cell, x, y):
    left, bottom = x + 0.5, y + 2.2
    top = bottom + 2 * RES_HEAD + TRIM_LENGTH
    centre = TRIM_SLOTS // 2
    right = left + (TRIM_SLOTS - 1) * RES_PITCH + RES_WIDTH
    strap, edge = right + 0.8, right + 3.8

    def mid(slot):
        return left + slot * RES_PITCH + RES_WIDTH / 2

    def row(level, x1, x2):
        rect(cell, MET2, min(x1, x2) - 0.2, level, max(x1, x2) + 0.2, level + 0.4)

    def pad_via(slot, level):
        via(cell, MET1, MET2, mid(slot) - 0.2, level, mid(slot) + 0.2, level + 0.4)

    def rise(slot, level):
        rect(cell, MET1, mid(slot) - 0.2, top - 0.5, mid(slot) + 0.2, level + 0.4)
        pad_via(slot, level)

    # resistor row
    pads = [resistor(cell, left + slot * RES_PITCH, bottom, TRIM_LENGTH) for slot in range(TRIM_SLOTS)]
    resistor_implants(cell, left, bottom, right, top)
    # Kept 0.5 um or more from the poly, and in li only, so that the pads' met1 crosses it.
    ring(cell, x - 0.6, y + 0.6, right + 1.0, top + 1.01, metal=False)
    rect(cell, PSDM, x - 0.6, y + 0.6, right + 1.0, top + 1.01)

    chains = trim_slots()
    main = chains.pop("main")

    # rows over the pads and above the row
    top_sense_row, top_row, bot_row = top - 1.95, top - 1.25, top - 0.55
    bot_sense_row, bottom_cross_row = bottom + 0.3, bottom + 1.0
    levels = iter(top + 0.2 + TRIM_ROW * n for n in range(10))

    # switch columns, an inverter over each switch
    widths = [SD + fingers * (0.15 + SD) for fingers in SWITCH_FINGERS]
    spans = [0.7 + max(width, 0.73) + 0.6 for width in widths]
    column = mid(centre) - 0.7 - widths[5] / 2 - sum(spans[:5])
    switch_bottom = top + 0.2 + TRIM_ROW * 10 + 0.7
    inverter_bottom = switch_bottom + SWITCH_WIDTH + 0.9
    nmos_bottom = inverter_bottom + 1.64
    tap_bottom = nmos_bottom + 0.87
    vss_middle = tap_bottom + 0.205
    block_top = nmos_bottom + 1.57
    first = column
    ports, drops, taps = {}, {}, []
    for bit, fingers in enumerate(SWITCH_FINGERS):
        switch = mos(cell, column + 0.7, switch_bottom, SWITCH_WIDTH, [0.15] * fingers, gate_side="top", bar=fingers > 1)
        gate_metal(cell, switch, column + 0.7, max(switch["right"], column + 1.43))
        # sources up to the top bus, drains down to a bar
        for a, b in switch["strips"][0::2]:
            via(cell, MET1, MET2, (a + b) / 2 - 0.16, switch_bottom + 0.3, (a + b) / 2 + 0.16, switch_bottom + 2.7)
        drains = switch["strips"][1::2]
        middle = sum(drains[len(drains) // 2]) / 2
        for a, b in drains:
            rect(cell, MET1, (a + b) / 2 - 0.115, switch_bottom - 0.65, (a + b) / 2 + 0.115, switch_bottom + 0.03)
        rect(cell, MET1, min(drains[0][0], middle - 0.2), switch_bottom - 0.65, max(drains[-1][1], middle + 0.2), switch_bottom - 0.25)
        via(cell, MET1, MET3, middle - 0.2, switch_bottom - 0.65, middle + 0.2, switch_bottom - 0.25)
        drops[bit] = middle
        # bit inverter
        taps.append(column)
        tap(cell, column, inverter_bottom, column + 0.41, inverter_bottom + 1.0)
        # The NMOS sits 0.64 um above the PMOS, so that both draw the same gate head.
        pmos = mos(cell, column + 0.7, inverter_bottom, 1.0, [0.15], gate_side="top", bar=False)
        mos(cell, column + 0.7, nmos_bottom, 0.42, [0.15], kind="nfet", gate_side="bottom", bar=False)
        source, drain = (sum(pmos["strips"][0]) / 2, sum(pmos["strips"][1]) / 2)
        via(cell, MET1, MET2, source - 0.16, inverter_bottom + 0.3, source + 0.16, inverter_bottom + 0.7)
        rect(cell, MET1, drain - 0.115, switch_bottom + SWITCH_WIDTH + 0.175, drain + 0.115, nmos_bottom + 0.39)
        rect(cell, MET1, source - 0.115, nmos_bottom + 0.03, source + 0.115, vss_middle)
        # input from the shared gate head, out on met2 to the top edge
        rect(cell, LI, column, inverter_bottom + 1.235, pmos["heads"][0][1], inverter_bottom + 1.405)
        via(cell, LI, MET2, column, inverter_bottom + 1.15, column + 0.4, inverter_bottom + 1.55)
        rect(cell, MET2, column - 0.05, inverter_bottom + 1.15, column + 0.45, block_top)
        ports[f"t{bit}"] = (MET2, (column - 0.05, block_top - 1.0, column + 0.45, block_top))
        last = switch["right"]
        column += spans[bit]
    taps.append(last - 0.41)
    tap(cell, last - 0.41, inverter_bottom, last, inverter_bottom + 1.0)
    rect(cell, NWELL, first - 0.3, switch_bottom - 0.3, last + 0.3, inverter_bottom + 1.24)
    tap(cell, first, tap_bottom, last, tap_bottom + 0.41, kind="p")

    # supplies
    for at in taps:
        via(cell, MET1, MET2, at + 0.005, inverter_bottom + 0.3, at + 0.405, inverter_bottom + 0.7)
    rect(cell, MET2, first - 0.05, inverter_bottom + 0.1, edge, inverter_bottom + 0.9)
    rect(cell, MET1, left, vss_middle - 0.25, edge, vss_middle + 0.25)
    via(cell, MET1, MET2, edge - 1.0, vss_middle - 0.25, edge, vss_middle + 0.25)
    ports["vdd"] = (MET2, (edge - 1.0, inverter_bottom + 0.1, edge, inverter_bottom + 0.9))
    ports["vss"] = (MET2, (edge - 1.0, vss_middle - 0.25, edge, vss_middle + 0.25))

    # dummies, both ends and body on vss, and the ring tied where their straps cross it
    for outer, inner_slot in ((0, 1), (TRIM_SLOTS - 1, TRIM_SLOTS - 2)):
        x1, x2 = sorted((left + outer * RES_PITCH, left + inner_slot * RES_PITCH))
        rect(cell, MET1, x1 + 0.05, y + 0.6, x2 + RES_WIDTH - 0.05, vss_middle)
        for level in (y + 0.805, top + 0.805):
            cuts(cell, MCON, x1 + 0.1, level - 0.085, x2 + RES_WIDTH - 0.1, level + 0.085, 0.17, 0.19)

    # main resistor, Kelvin rows apart from the rows that carry the current
    for slot in main:
        for level in (top_sense_row, top_row, bot_sense_row):
            pad_via(slot, level)
    row(top_row, mid(main[0]), mid(main[-1]))
    row(top_sense_row, mid(main[0]), edge - 0.2)
    rect(cell, MET2, edge - 1.0, top_sense_row - 0.05, edge, top_sense_row + 0.45)
    ports["top_sense"] = (MET2, (edge - 1.0, top_sense_row - 0.05, edge, top_sense_row + 0.45))
    row(bot_sense_row, mid(centre - 4), mid(main[-1]))
    rect(cell, MET2, mid(centre - 4) - 0.25, y, mid(centre - 4) + 0.25, bot_sense_row + 0.4)
    ports["bot_sense"] = (MET2, (mid(centre - 4) - 0.25, y, mid(centre - 4) + 0.25, bot_sense_row + 0.4))

    # top bus down to the main resistor
    source_drop = mid(main[-2])
    rect(cell, MET2, first + 0.6, switch_bottom + 0.3, edge, switch_bottom + 2.7)
    via(cell, MET2, MET3, source_drop - 0.2, switch_bottom + 0.3, source_drop + 0.2, switch_bottom + 0.7)
    rect(cell, MET3, source_drop - 0.2, top_row, source_drop + 0.2, switch_bottom + 0.7)
    via(cell, MET2, MET3, source_drop - 0.2, top_row, source_drop + 0.2, top_row + 0.4)
    ports["top"] = (MET2, (edge - 1.0, switch_bottom + 0.3, edge, switch_bottom + 2.7))

    # bot along the bottom edge, and its strap to the chain ends at the top
    bot_left = mid(main[0]) - 0.35
    rect(cell, MET2, bot_left, y, strap + 2.0, y + 1.5)
    for slot in main + [centre]:
        rect(cell, MET1, mid(slot) - 0.2, y + 0.2, mid(slot) + 0.2, bottom + 0.5)
        via(cell, MET1, MET2, mid(slot) - 0.2, y + 0.2, mid(slot) + 0.2, y + 1.3)
    via(cell, MET2, MET3, strap, y, strap + 2.0, y + 1.5)
    rect(cell, MET3, strap, y, strap + 2.0, bot_row + 0.4)
    via(cell, MET2, MET3, strap, bot_row, strap + 2.0, bot_row + 0.4)
    ports["bot"] = (MET2, (bot_left, y, strap + 2.0, y + 1.5))

    # shunt chains, joints alternately at the bottom and the top
    for bit, chain in chains.items():
        for step, (a, b) in enumerate(zip(chain, chain[1:])):
            end = step % 2
            if abs(a - b) == 1:
                one, two = pads[min(a, b)][end], pads[max(a, b)][end]
                rect(cell, MET1, one[0], one[1], two[2], two[3])
            elif end:
                level = next(levels)
                rise(a, level)
                rise(b, level)
                row(level, mid(a), mid(b))
            else:
                pad_via(a, bottom_cross_row)
                pad_via(b, bottom_cross_row)
                row(bottom_cross_row, mid(a), mid(b))
        # switch drain to the first unit
        level = next(levels)
        rise(chain[0], level)
        rect(cell, MET3, drops[bit] - 0.2, level, drops[bit] + 0.2, switch_bottom - 0.25)
        via(cell, MET2, MET3, drops[bit] - 0.2, level, drops[bit] + 0.2, level + 0.4)
        row(level, mid(chain[0]), drops[bit])
        # an even chain ends at the top
        if len(chain) % 2 == 0:
            pad_via(chain[-1], bot_row)
    row(bot_row, mid(chains[4][-1]), strap + 1.8)
    return ports


# MIRROR AND BIAS
def mirror_bias(cell, x, y):
    top = y + 68.6
    ports = {}

    def stack(lower, upper, cx, cy):
        half = {MET2: 0.16, MET3: 0.185, MET4: 0.19}[upper]
        via(cell, lower, upper, cx - half, cy - half, cx + half, cy + half)

    def wire(layer, x1, y1, x2, y2, width):
        """A straight wire between two centre points."""
        rect(cell, layer, min(x1, x2) - width / 2, min(y1, y2) - width / 2, max(x1, x2) + width / 2, max(y1, y2) + width / 2)

    def centres(device):
        return [(left + right) / 2 for left, right in device["strips"]], \
            [(left + right) / 2 for left, right in device["gates"]]

    # trunks
    trunk = {"pgate": x + 85.5, "pcas": x + 87.0, "ngate": x + 88.5, "ncas": x + 90.0}
    for name, bottom in (("pgate", y), ("pcas", y + 5.7), ("ngate", y + 3.7), ("ncas", y + 2.7)):
        rect(cell, MET3, trunk[name] - 0.5, bottom, trunk[name] + 0.5, top)
        ports[name] = (MET3, (trunk[name] - 0.5, top - 1, trunk[name] + 0.5, top))
    ports["pgate_top"] = ports["pgate"]
    ports["pgate"] = (MET3, (trunk["pgate"] - 0.5, y, trunk["pgate"] + 0.5, y + 1))
    rect(cell, MET3, x + 91.0, y + 13.3, x + 93.0, top)
    ports["vss"] = (MET3, (x + 91.0, top - 1, x + 93.0, top))

    def to_trunk(name, x1, cy):
        wire(MET2, x1, cy, trunk[name], cy, 0.32)
        stack(MET2, MET3, trunk[name], cy)

    # PMOS cascodes
    line = {"pcas": y + 5.9, "pgate": y + 4.9, "ngate": y + 3.9, "ncas": y + 2.9}
    first = {}
    for left, drain, source in ((x + 50.0, "pgate", "n1"), (x + 63.3, "ncas", "n2")):
        d = mos(cell, left, y + 1.65, 5, [1] * 8, "pfet_lvt", gate_side="top")
        strips, gates = centres(d)
        rect(cell, NWELL, left - 0.6, y + 0.5, d["right"] + 0.6, y + 7.5)
        tap(cell, left, y + 0.9, d["right"], y + 1.25)
        for c in strips[1::2]:
            stack(MET1, MET2, c, line[drain])
        for c in strips[::2]:
            rect(cell, MET1, c - 0.16, y + 1.0, c + 0.16, y + 1.7)
        gate_metal(cell, d, d["gates"][0][0], d["gates"][-1][1])
        stack(MET1, MET2, gates[4], y + 6.97)
        wire(MET2, gates[4], y + 6.97, gates[4], line["pcas"], 0.32)
        via(cell, MET1, MET2, left + 4.3, y + 0.915, left + 6.3, y + 1.235)
        ports[source] = (MET2, (left + 4.3, y, left + 6.3, y + 1.235))
        rect(cell, MET2, *ports[source][1])
        first[source] = strips[1], gates[4]
    wire(MET2, first["n1"][0], line["pgate"], trunk["pgate"], line["pgate"], 0.4)
    wire(MET2, first["n1"][1], line["pcas"], trunk["pcas"], line["pcas"], 0.4)
    wire(MET2, first["n2"][0], line["ncas"], x + 94.345, line["ncas"], 0.4)
    for name in ("pgate", "pcas", "ncas"):
        stack(MET2, MET3, trunk[name], line[name])

    # NMOS cascodes
    sources = {}
    for left, drain, source in ((x + 75.5, "ngate", "n3"), (x + 79.2, "pcas", "n4")):
        d = mos(cell, left, y + 1.65, 5, [1, 1], "nfet")
        (s0, s1, s2), _ = centres(d)
        stack(MET1, MET2, s1, line[drain])
        for c in (s0, s2):
            rect(cell, MET1, c - 0.16, y + 6.6, c + 0.16, y + 7.65)
        rect(cell, MET1, s0 - 0.16, y + 7.25, s2 + 0.16, y + 7.65)
        stack(MET1, MET3, s1, y + 7.45)
        sources[source] = s1
        gate_metal(cell, d, d["gates"][0][0], d["gates"][-1][1])
        stack(MET1, MET2, s1, y + 1.33)
        wire(MET2, s1, y + 1.33, s1, line["ncas"], 0.32)
    wire(MET2, sources["n3"], line["ngate"], trunk["ngate"], line["ngate"], 0.4)
    stack(MET2, MET3, trunk["ngate"], line["ngate"])

    # NMOS mirror, ABBA in each row, dummy gates on vss at the ends
    # The rows keep 3 um from the cascode wells below. Each row's tap is li only, so that the drains
    # rise across it on met1 and n3 and n4 run over the taps rather than over the gates.
    level = {"n3": 4.25, "n4": 4.75}
    unit = {2: "n3", 4: "n4", 6: "n4", 8: "n3"}
    rows = (y + 10.5, y + 16.4)
    ring(cell, x - 0.5, y + 8.5, x + 84.5, rows[1] + 4.75, metal=False)
    rails = {}
    for row in rows:
        d = mos(cell, x + 0.5, row, 4, [8] * 10, "nfet", bar=False)
        strips, gates = centres(d)
        rect(cell, NPC, d["gates"][0][0] - 0.02, row - 0.505, d["gates"][-1][1] + 0.02, row - 0.135)
        rail = rails[row] = row + 4.545
        if row == rows[0]:
            rect(cell, TAP, x - 0.5, row + 4.34, x + 84.5, row + 4.75)
            rect(cell, PSDM, x - 0.5 - IMPLANT, row + 4.34 - IMPLANT, x + 84.5 + IMPLANT, row + 4.75 + IMPLANT)
            rect(cell, LI, x - 0.5, row + 4.34, x + 84.5, row + 4.75)
            cuts(cell, LICON, x + 0.1, rail - 0.085, x + 83.9, rail + 0.085, 0.17, 0.17)
        for i, c in enumerate(strips):
            if i in unit:
                rect(cell, MET1, c - 0.16, row + 3.9, c + 0.16, row + level[unit[i]])
                stack(MET1, MET2, c, row + level[unit[i]])
            else:
                rect(cell, LI, c - 0.085, row + 3.9, c + 0.085, rail)
        gate_metal(cell, d, d["strips"][0][0], d["gates"][0][1])
        gate_metal(cell, d, d["gates"][9][0], d["strips"][10][1])
        for c in (strips[0], strips[10]):
            rect(cell, MET1, c - 0.16, row - 0.465, c + 0.16, row + 0.1)
        gate_metal(cell, d, d["gates"][1][0], d["gates"][8][1])
        stack(MET1, MET2, gates[8], row - 0.32)
        to_trunk("ngate", gates[8], row - 0.32)
        for name, start in (("n3", strips[2]), ("n4", strips[4])):
            wire(MET2, start, row + level[name], sources[name], row + level[name], 0.28)
            stack(MET2, MET3, sources[name], row + level[name])
        cuts(cell, MCON, x + 83.85, rail - 0.085, x + 84.45, rail + 0.085, 0.17, 0.19)
        rect(cell, MET1, x + 83.8, rail - 0.145, x + 93.0, rail + 0.145)
        via(cell, MET1, MET3, x + 91.1, rail - 0.185, x + 92.9, rail + 0.185)
    for name in ("n3", "n4"):
        wire(MET3, sources[name], y + 7.45, sources[name], rows[1] + level[name], 0.4)

    # mode logic and power-down
    # They sit 1.5 um higher than the mirror rows first drawn, with the rows.
    up = y + 1.5
    low, high = up + 20.05, up + 24.45
    rail = high + 1.575
    track = {"enp": up + 23.6, "enb": up + 23.05, "testb": up + 22.5, "tmode": up + 21.95}
    pairs = {}
    for name, left, width in (("a", x + 9.0, 0.42), ("b", x + 13.0, 0.84), ("m", x + 79.5, 1.0)):
        n = mos(cell, left, low, width, [0.15, 0.15], "nfet", sd=0.8, gate_side="top", bar=name == "m")
        p = mos(cell, left, high, 1, [0.15, 0.15], "pfet", sd=0.8, bar=name == "m")
        pairs[name] = centres(n)
        if name == "m":
            gate_metal(cell, n, n["heads"][0][0], n["heads"][0][1])
            gate_metal(cell, p, p["heads"][0][0], p["heads"][0][1])
            continue
        for gate in centres(n)[1]:
            gate_metal(cell, n, gate - 0.115, gate + 0.115)
            gate_metal(cell, p, gate - 0.115, gate + 0.115)
            rect(cell, MET1, gate - 0.115, low + width + 0.175, gate + 0.115, high - 0.175)
    (a0, a1, a2), (en, a_enb) = pairs["a"]
    (b0, b1, b2), (b_tmode, b_enb) = pairs["b"]
    (m0, m1, m2), _ = pairs["m"]
    for left, right in ((x + 8.4, x + 16.3), (x + 78.9, x + 82.8)):
        rect(cell, NWELL, left, high - 0.6, right, rail + 0.575)
        tap(cell, left + 0.6, rail - 0.175, right - 0.6, rail + 0.175)
    rect(cell, MET1, x + 9.0, rail - 0.145, x + 82.2, rail + 0.145)
    for c in (a1, b0, b2, m1):
        rect(cell, MET1, c - 0.115, high + 0.9, c + 0.115, rail)
    for c in (a1, b2, m1):
        rect(cell, MET1, c - 0.115, rails[rows[1]] - 0.145, c + 0.115, low + 0.1)
        cuts(cell, MCON, c - 0.085, rails[rows[1]] - 0.085, c + 0.085, rails[rows[1]] + 0.085, 0.17, 0.19)
    # enb and enp
    for c in (a0, a2):
        rect(cell, MET1, c - 0.115, low + 0.39, c + 0.115, high + 0.03)
    for c in (a0, a_enb, b_enb, m1):
        stack(MET1, MET2, c, track["enb"])
    for c in (a2, m1):
        stack(MET1, MET2, c, track["enp"])
    rect(cell, MET1, m1 - 0.115, low + 1.175, m1 + 0.115, track["enb"])
    rect(cell, MET1, m1 - 0.115, track["enp"], m1 + 0.115, high - 0.175)
    wire(MET2, a0, track["enb"], m1, track["enb"], 0.32)
    wire(MET2, a2, track["enp"], m1, track["enp"], 0.32)
    for c, height, name in ((m0, high + 0.25, "pgate"), (m2, high + 0.75, "pcas"),
                            (m0, low + 0.25, "ngate"), (m2, low + 0.75, "ncas")):
        stack(MET1, MET2, c, height)
        to_trunk(name, c, height)
    # testb
    rect(cell, MET1, b0 - 0.115, low + 0.81, b0 + 0.115, track["testb"])
    rect(cell, MET1, b1 - 0.115, track["testb"], b1 + 0.115, high + 0.03)
    stack(MET1, MET3, b0, track["testb"])
    stack(MET1, MET2, b1, track["testb"])
    wire(MET2, b0, track["testb"], b1, track["testb"], 0.32)
    # tmode and its pull-down
    d = mos(cell, x + 17.0, low, 0.42, [10], "nfet", sd=0.8, gate_side="top", bar=False)
    (tmode, t1), (t_gate,) = centres(d)
    rect(cell, MET1, tmode - 0.115, low + 0.39, tmode + 0.115, track["tmode"])
    rect(cell, MET1, t1 - 0.115, rails[rows[1]] - 0.145, t1 + 0.115, low + 0.1)
    cuts(cell, MCON, t1 - 0.085, rails[rows[1]] - 0.085, t1 + 0.085, rails[rows[1]] + 0.085, 0.17, 0.19)
    stack(MET1, MET3, tmode, track["tmode"])
    stack(MET1, MET2, b_tmode, track["tmode"])
    wire(MET2, b_tmode, track["tmode"], tmode, track["tmode"], 0.32)
    gate_metal(cell, d, t_gate - 0.5, t_gate + 0.5)
    rect(cell, MET1, t_gate - 0.115, low + 0.595, t_gate + 0.115, rail)
    # en, tmode and vdd to the top edge
    stack(MET1, MET3, en, track["testb"])
    for name, c, bottom in (("en", en, track["testb"]), ("tmode", tmode, track["tmode"])):
        rect(cell, MET3, c - 0.5, bottom - 0.185, c + 0.5, top)
        ports[name] = (MET3, (c - 0.5, top - 1, c + 0.5, top))
    via(cell, MET1, MET3, x + 19.6, rail - 0.185, x + 21.4, rail + 0.185)
    rect(cell, MET3, x + 19.5, rail - 0.185, x + 21.5, top)
    ports["vdd"] = (MET3, (x + 19.5, top - 1, x + 21.5, top))

    # force and Kelvin switches
    switch = x + 1.5
    gate = switch + 0.875
    for source, drain, bottom, w, column in (("rbot_force", "tforce", up + 30.0, 2, x + 7.4),
                                             ("rbot_sense", "tsense_n", up + 33.5, 1, x + 6.0),
                                             ("top_sense", "tsense_p", up + 36.0, 1, x + 4.6)):
        d = mos(cell, switch, bottom, w, [0.15], "pfet", sd=0.8, bar=False)
        middle = bottom + w / 2
        gate_metal(cell, d, gate - 0.115, gate + 0.115)
        stack(MET1, MET2, switch + 0.4, middle)
        rect(cell, MET2, x, middle - 0.3, switch + 0.56, middle + 0.3)
        ports[source] = (MET2, (x, middle - 0.3, switch + 0.56, middle + 0.3))
        stack(MET1, MET2, switch + 1.35, middle)
        wire(MET2, switch + 1.35, middle, column, middle, 0.32)
        stack(MET2, MET3, column, middle)
        rect(cell, MET3, column - 0.5, middle - 0.185, column + 0.5, top)
        ports[drain] = (MET3, (column - 0.5, top - 1, column + 0.5, top))
    rect(cell, NWELL, x + 0.9, up + 29.2, x + 3.85, up + 38.3)
    tap(cell, switch, up + 37.5, switch + 1.75, up + 37.85)
    rect(cell, MET1, switch + 1.6, up + 37.53, x + 21.5, up + 37.82)
    via(cell, MET1, MET3, x + 19.6, up + 37.49, x + 21.4, up + 37.86)
    rect(cell, MET1, gate - 0.115, up + 28.34, gate + 0.115, up + 35.825)
    stack(MET1, MET2, gate, up + 28.5)
    wire(MET2, gate, up + 28.5, b0, up + 28.5, 0.32)
    stack(MET2, MET3, b0, up + 28.5)
    wire(MET3, b0, track["testb"], b0, up + 28.5, 0.4)

    # cascode bias resistors
    resistor(cell, x + 94.0, y + 1.2, 62.58)
    resistor(cell, x + 95.2, y + 10.08, 51.96)
    resistor_implants(cell, x + 94.0, y + 1.2, x + 95.2 + RES_WIDTH, y + 1.2 + 62.58 + 2 * RES_HEAD)
    # a substrate tie beside them, in li, tied where the mirror rails reach it
    rect(cell, TAP, x + 93.0, y + 1.2, x + 93.41, y + 67.6)
    rect(cell, PSDM, x + 93.0 - IMPLANT, y + 1.2 - IMPLANT, x + 93.8, y + 67.6 + IMPLANT)
    rect(cell, LI, x + 93.0, y + 1.2, x + 93.41, y + 67.6)
    cuts(cell, LICON, x + 93.12, y + 1.4, x + 93.29, y + 67.4, 0.17, 0.17)
    for rail in rails.values():
        rect(cell, MET1, x + 92.9, rail - 0.145, x + 93.41, rail + 0.145)
        cuts(cell, MCON, x + 93.12, rail - 0.085, x + 93.29, rail + 0.085, 0.17, 0.19)
    stack(MET1, MET2, x + 94.345, line["ncas"])
    stack(MET1, MET2, x + 94.345, y + 67.2)
    to_trunk("ngate", x + 94.345, y + 67.2)
    stack(MET1, MET2, x + 95.545, y + 11.2)
    to_trunk("pcas", x + 95.545, y + 11.2)

    # pcas bypass
    mim(cell, x + 52.4, y + 34.6, 30)
    rect(cell, MET3, x + 79.6, y + 64.6, x + 82.6, top)
    ports["pdrv"] = (MET3, (x + 79.6, top - 1, x + 82.6, top))
    stack(MET1, MET2, x + 95.545, y + 65.4)
    wire(MET2, x + 81.5, y + 65.4, x + 95.545, y + 65.4, 0.32)
    stack(MET2, MET3, x + 81.5, y + 65.4)
    rect(cell, MET4, x + 82.0, y + 48.0, trunk["pcas"] + 0.5, y + 50.0)
    via(cell, MET3, MET4, trunk["pcas"] - 0.5, y + 48.0, trunk["pcas"] + 0.5, y + 50.0)
    return ports


# CORE
BIAS_X = 94.0


def box(port):
    return port[1]


def draw():
    core = layout.create_cell("faltrim_core")
    pair = pair_array(core, 0, 0)
    channel = box(pair["vdd"])[3]
    block_y = channel + 4.5
    trim = trim_array(core, 0, block_y)
    bias = mirror_bias(core, BIAS_X, block_y)
    width = max(box(bias["vss"])[2], box(pair["pgate"])[2]) + 2.0
    vdd_rail = (box(trim["vss"])[3] + 1.0, box(trim["vss"])[3] + 3.0)
    vss_rail = (vdd_rail[1] + 0.5, vdd_rail[1] + 2.5)
    top = vss_rail[1] + 1.0

    # rbot from the array's bot to M2's sources
    column, feed = box(pair["rbot"]), box(trim["bot"])
    rect(core, MET3, column[0], column[3], column[2], channel + 2.2)
    rect(core, MET3, column[0], channel + 0.7, feed[0] + 2.0, channel + 2.2)
    rect(core, MET3, feed[0], channel + 0.7, feed[0] + 2.0, feed[3])
    via(core, MET2, MET3, feed[0], feed[1], feed[0] + 2.0, feed[3])

    # n1, pgate and n2 from the pair array up to the mirror block
    for net, level in (("n1", channel + 0.7), ("pgate", channel + 1.7), ("n2", channel + 2.7)):
        column, target = box(pair[net]), box(bias[net])
        rect(core, MET3, column[0], column[3], column[2], level + 0.6)
        via(core, MET2, MET3, column[0], level, column[2], level + 0.6)
        rect(core, MET2, min(target[0], column[0]), level, max(target[2], column[2]), level + 0.6)
        if net == "pgate":
            via(core, MET2, MET3, target[0], level, target[2], level + 0.6)
            rect(core, MET3, target[0], level, target[2], target[1])
        else:
            rect(core, MET2, target[0], level, target[2], target[1])

    # Kelvin and force wires, apart from the feed
    sense, target = box(trim["bot_sense"]), box(bias["rbot_sense"])
    rect(core, MET2, sense[0], channel + 0.7, sense[2], sense[1])
    rect(core, MET2, sense[0], channel + 0.7, 91.0, channel + 1.2)
    via(core, MET2, MET3, 90.0, channel + 0.7, 91.0, channel + 1.2)
    rect(core, MET3, 90.0, channel + 0.7, 91.0, target[3])
    via(core, MET2, MET3, 90.0, target[1], 91.0, target[3])
    rect(core, MET2, 90.0, target[1], target[0], target[3])
    sense, target = box(trim["top_sense"]), box(bias["top_sense"])
    rect(core, MET2, sense[2], sense[1], 89.0, sense[3])
    via(core, MET2, MET3, 88.0, sense[1], 89.0, sense[3])
    rect(core, MET3, 88.0, target[1], 89.0, sense[3])
    via(core, MET2, MET3, 88.0, target[1], 89.0, target[3])
    rect(core, MET2, 88.0, target[1], target[0], target[3])
    force = box(bias["rbot_force"])
    rect(core, MET2, 84.0, force[1], force[0], force[3])
    via(core, MET2, MET3, 84.0, force[1], 85.8, force[3])

    # supply rails, and vss down the left edge to the pair array's ring
    left = -3.0
    rect(core, MET4, left, vdd_rail[0], width, vdd_rail[1])
    rect(core, MET4, left, vss_rail[0], width, vss_rail[1])
    tie = box(pair["vss"])
    rect(core, MET1, left + 0.5, tie[1], tie[2], tie[3])
    via(core, MET1, MET3, left + 0.5, tie[1], left + 1.5, tie[3])
    rect(core, MET3, left + 0.5, tie[1], left + 1.5, vss_rail[1])
    via(core, MET3, MET4, left + 0.5, vss_rail[0], left + 1.5, vss_rail[1])
    column = box(pair["vdd"])
    rect(core, MET3, column[0], column[3], column[2], vdd_rail[1])
    via(core, MET3, MET4, column[0], vdd_rail[0], column[2], vdd_rail[1])
    for net, stub in (("top", 88.0), ("vdd", 88.0), ("vss", 90.0)):
        port = box(trim[net])
        rect(core, MET2, port[2], port[1], stub + 1.0, port[3])
        via(core, MET2, MET3, stub, port[1], stub + 1.0, port[3])
    for stub, start, (low, high) in ((88.0, box(trim["top"])[1], vdd_rail), (90.0, box(trim["vss"])[1], vss_rail)):
        rect(core, MET3, stub, start, stub + 1.0, high)
        via(core, MET3, MET4, stub, low, stub + 1.0, high)
    for net, (low, high) in (("vdd", vdd_rail), ("vss", vss_rail)):
        port = box(bias[net])
        rect(core, MET3, port[0], port[3], port[2], high)
        via(core, MET3, MET4, port[0], low, port[2], high)

    # antenna diodes under the vss rail, where the gate-only inputs enter
    inputs = {f"t{bit}": (MET2, (box(trim[f"t{bit}"])[0] + box(trim[f"t{bit}"])[2]) / 2) for bit in range(6)}
    for net in ("en", "tmode"):
        inputs[net] = (MET3, (box(bias[net])[0] + box(bias[net])[2]) / 2)
    groups = [[f"t{bit}" for bit in range(6)], ["en"], ["tmode"]]
    low, high = vss_rail[0] - 0.2, vss_rail[1] + 0.2
    for group in groups:
        first, last = inputs[group[0]][1] - 1.4, inputs[group[-1]][1] + 1.4
        ring(core, first, low, last, high)
        via(core, MET1, MET4, first, low, first + 0.5, high)
        for net in group:
            layer, middle = inputs[net]
            antenna_diode(core, middle - 0.3, low + 0.9)
            via(core, MET1, layer, middle - 0.2, low + 1.0, middle + 0.2, low + 1.4)

    # ports
    pins = {"vdd": (MET4, (left, vdd_rail[0], left + 4.0, vdd_rail[1])), "vss": (MET4, (left, vss_rail[0], left + 4.0, vss_rail[1]))}
    for bit in range(6):
        port = box(trim[f"t{bit}"])
        rect(core, MET2, port[0], port[3], port[2], top)
        pins[f"t{bit}"] = (MET2, (port[0], top - 1.0, port[2], top))
    for net in ("en", "tmode", "tforce", "tsense_p", "tsense_n", "pdrv", "pgate_top", "pcas", "ncas", "ngate"):
        port = box(bias[net])
        rect(core, MET3, port[0], port[3], port[2], top)
        pins[net.replace("_top", "")] = (MET3, (port[0], top - 1.0, port[2], top))
    for net, (layer, area) in pins.items():
        label(core, layer, net, *area)
    boundary(core, left, -1.0, width, top)
    return core, pins


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/faltrim_core.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    draw()
    layout.write(str(out))
