import sys
from pathlib import Path

import klayout.db as db

from faltrim_core import UNIT_LENGTH, UNIT_PITCH, UNIT_WIDTH, WELL_GAP
from primitives import (
    LI, LICON, LVTN, MET1, MET2, MET3, MET4, NSDM, NWELL, PSDM, RES_HEAD, SD, TAP, WELL, antenna_diode, boundary, cuts,
    gate_metal, label, layout, mos, nm, rect, resistor, resistor_implants, ring, tap, via,
)

# NMOS ROWS
# Each unit is one finger of 7.5/10 in each row, in columns point-symmetric about the centre
# column, so every unit's centroid is the reference's. Row B is row A turned half a turn: row A's
# fingers have their source on the left and row B's on the right, so every unit carries current
# both ways. Each finger is a diffusion of its own, so no two units share a drain.
FINGER_WIDTH, FINGER_LENGTH, DUMMY_LENGTH = 7.5, 10.0, 2.0
FINGER_PITCH = 2 * SD + FINGER_LENGTH + 0.27
ROW_A = ["1a", "2a", "3", "1b", "ref", "1c", "4", "2b", "1d"]
ROW_B = ROW_A[::-1]
DRAIN = {"1a": "itap1", "1b": "itap1", "1c": "itap1", "1d": "itap1", "2a": "itap2", "2b": "itap2",
         "3": "itap3", "4": "itap4", "ref": "nref"}
TIE_GAP = 0.5         # row B to the ring under it, and row A to the p-tap strip over it
CHANNEL = 2.4         # gate contacts of both rows and nref in li, under the sources' vss bus in met1
TRACK_WIDTH, TRACK_PITCH = 0.37, 0.55
CASCODE_WIDTH, CASCODE_LENGTH = 10.0, 1.0
BUS_WIDTH, BUS_PITCH = 0.6, 1.0
BUSES = ["itap1", "itap2", "itap4", "itap3"]  # upward over the cascodes; nref shares itap3's track

# EDGES
RING = 0.5            # boundary to the tap ring's outer edge
LEFT = {"itap1": 3.0, "itap2": 7.0, "itap3": 11.0, "itap4": 15.0}  # met3 columns, centres
ROW_X = 16.0
RIGHT = {"nref": 1.5, "ncas": 3.5, "vss": 5.5}        # met3 columns, left edges after the rows
ROW_B_Y = RING + 0.41 + TIE_GAP
ROW_A_Y = ROW_B_Y + FINGER_WIDTH + CHANNEL
RCAS_LENGTH = 63.0

# COPY ROW
COPY_X = 13.0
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


def fingers():
    """Each main finger as its unit, its row, and the lower left corner of its diffusion."""
    first = ROW_X + 2 * SD + DUMMY_LENGTH + 0.27
    return [(unit, row, first + column * FINGER_PITCH, y)
            for units, row, y in ((ROW_A, "A", ROW_A_Y), (ROW_B, "B", ROW_B_Y))
            for column, unit in enumerate(units)]


def draw():
    mirror = layout.create_cell("faltrim_mirror")
    ports = {}

    def middle(span):
        return (span[0] + span[1]) / 2

    # HORIZONTAL PLAN
    dummy = 2 * SD + DUMMY_LENGTH
    right = ROW_X + 2 * (dummy + 0.27) + len(ROW_A) * FINGER_PITCH - 0.27
    width = right + RIGHT["vss"] + 1.0 + 2.0
    column = {net: right + offset for net, offset in RIGHT.items()}

    # MAIN ROWS
    # Every finger's source is on its channel side in met1, and its drain on the other side
    # with its unit's cascode. Row B's drains rise in met2 over row A's sources.
    drains, sources = {}, []
    for unit, row, x, y in fingers():
        side = "bottom" if row == "A" else "top"
        device = mos(mirror, x, y, FINGER_WIDTH, [FINGER_LENGTH], "nfet", bar=False, gate_side=side)
        left_strip, right_strip = [middle(span) for span in device["strips"]]
        source, drain = (left_strip, right_strip) if row == "A" else (right_strip, left_strip)
        sources.append((row, source))
        drains[unit, row] = drain
    for row, y, side in (("A", ROW_A_Y, "bottom"), ("B", ROW_B_Y, "top")):
        # one implant over the row, whose gaps are narrower than nsdm's spacing
        rect(mirror, NSDM, ROW_X - 0.125, y - 0.125, right + 0.125, y + FINGER_WIDTH + 0.125)
        for x, outer in ((ROW_X, 0), (right - dummy, 1)):
            device = mos(mirror, x, y, FINGER_WIDTH, [DUMMY_LENGTH], "nfet", bar=False, gate_side=side)
            strips = [middle(span) for span in device["strips"]]
            sources.extend((row, c) for c in strips)
            # gate to the outer strip in li, clear of the nref plate
            c, (g, h) = strips[outer], device["gates"][0]
            low, high = device["contact"]
            if side == "bottom":
                rect(mirror, LI, c - 0.085, low, c + 0.085, y)
            else:
                rect(mirror, LI, c - 0.085, y + FINGER_WIDTH, c + 0.085, high)
            rect(mirror, LI, min(c - 0.085, g), low, max(c + 0.085, h), high)

    # CHANNEL
    low, high = ROW_B_Y + FINGER_WIDTH, ROW_A_Y
    gates = [x + SD for _, _, x, _ in fingers()]
    # nref plate over both rows' gate contacts
    rect(mirror, LI, min(gates), low + 0.235, max(gates) + FINGER_LENGTH, high - 0.235)
    # nref passes between the dummies' gate contacts to its column
    rect(mirror, LI, max(gates), low + 0.6, column["nref"] + 1.0, high - 0.6)
    via(mirror, LI, MET3, column["nref"], low + 0.95, column["nref"] + 1.0, high - 0.6)
    nref_y = middle((low + 0.95, high - 0.6))
    # One vss bus takes every source and leaves at the right end, its one point on vss.
    rect(mirror, MET1, ROW_X - 0.02, low + 0.13, right + 0.5, high - 0.13)
    for row, c in sources:
        if row == "A":
            rect(mirror, MET1, c - 0.16, high - 0.2, c + 0.16, ROW_A_Y + 0.05)
        else:
            rect(mirror, MET1, c - 0.16, low - 0.05, c + 0.16, low + 0.2)
    exit_y = (low + 0.13, low + 0.73)
    via(mirror, MET1, MET2, right - 0.5, exit_y[0], right + 0.5, exit_y[1])
    rect(mirror, MET2, right - 0.5, exit_y[0], column["vss"] + 1.0, exit_y[1])
    via(mirror, MET2, MET3, column["vss"], exit_y[0], column["vss"] + 1.0, exit_y[1])

    # VERTICAL PLAN ABOVE THE ROWS
    tie = ROW_A_Y + FINGER_WIDTH + TIE_GAP
    lift = tie + 0.35 + 0.2                # row B's drain lines from met2 to met3
    order = sorted(ROW_A, key=lambda unit: abs(drains[unit, "A"] - drains[unit, "B"]))
    tracks = {unit: lift + 0.55 + index * TRACK_PITCH for index, unit in enumerate(order)}
    cascode_y = max(tracks.values()) + TRACK_WIDTH + 0.3
    gate_line = cascode_y + 2 * SD + CASCODE_LENGTH + 0.3
    bus = {net: gate_line + 0.8 + index * BUS_PITCH for index, net in enumerate(BUSES)}
    rcas_y = max(bus.values()) + BUS_WIDTH + 0.8
    track = rcas_y + 0.69 + 0.9                          # ncas from Rcas to its column
    strip = track + 0.4 + 0.6                            # p-tap strip
    copy_y = strip + 0.35 + 1.6
    copy_bus = {"vdd": copy_y + UNIT_WIDTH + 0.6, "copy": copy_y + UNIT_WIDTH + 1.6}
    copy_tap = copy_y + UNIT_WIDTH + 2.8
    height = copy_tap + 0.35 + 0.18 + 1.3

    # DRAIN TRACKS
    # Each unit's two drains meet on a met2 track of its own between row A and the cascodes.
    for unit in ROW_A:
        upper, lower, y = drains[unit, "A"], drains[unit, "B"], tracks[unit]
        rect(mirror, MET2, min(upper, lower) - 0.185, y, max(upper, lower) + 0.185, y + TRACK_WIDTH)
        rect(mirror, MET1, upper - 0.16, ROW_A_Y + FINGER_WIDTH - 0.05, upper + 0.16, cascode_y + 0.2)
        via(mirror, MET1, MET2, upper - 0.16, y + 0.025, upper + 0.16, y + TRACK_WIDTH - 0.025)
        via(mirror, MET1, MET2, lower - 0.16, low - 0.35, lower + 0.16, low - 0.03)
        rect(mirror, MET2, lower - 0.1, low - 0.35, lower + 0.1, lift + 0.37)
        via(mirror, MET2, MET3, lower - 0.185, lift, lower + 0.185, lift + 0.37)
        rect(mirror, MET3, lower - 0.185, lift, lower + 0.185, y + TRACK_WIDTH)
        via(mirror, MET2, MET3, lower - 0.185, y, lower + 0.185, y + TRACK_WIDTH)

    # CASCODES
    # One over each column of row A, turned so that its width runs along the row, its source
    # on the riser from that column's drain and its gate contact at its right end.
    outputs = {}
    for unit in ROW_A:
        x = drains[unit, "A"] + 0.3
        turned(mirror, cascode, x, cascode_y, 1)
        rect(mirror, MET1, x + 0.16, cascode_y + SD, x + 0.48, gate_line + 0.4)
        via(mirror, MET1, MET2, x + 0.16, gate_line, x + 0.48, gate_line + 0.4)
        outputs[unit] = x - CASCODE_WIDTH / 2
    rect(mirror, MET2, min(outputs.values()) + CASCODE_WIDTH / 2, gate_line, column["ncas"] + 1.0, gate_line + 0.4)
    via(mirror, MET2, MET3, column["ncas"], gate_line, column["ncas"] + 1.0, gate_line + 0.4)

    # BUSES AND COLUMNS
    for unit, x in outputs.items():
        y = bus["itap3"] if DRAIN[unit] == "nref" else bus[DRAIN[unit]]
        rect(mirror, MET1, x - 0.16, cascode_y + 2 * SD + CASCODE_LENGTH - 0.3, x + 0.16, y + BUS_WIDTH)
        via(mirror, MET1, MET2, x - 0.16, y, x + 0.16, y + BUS_WIDTH)
    for net, y in bus.items():
        ends = [x for unit, x in outputs.items() if DRAIN[unit] == net]
        c = LEFT[net]
        rect(mirror, MET2, c - 0.5, y, max(ends) + 0.16, y + BUS_WIDTH)
        via(mirror, MET2, MET3, c - 0.5, y, c + 0.5, y + BUS_WIDTH)
        rect(mirror, MET3, c - 0.5, 0, c + 0.5, y + BUS_WIDTH)
        ports[net] = (MET3, (c - 0.5, 0, c + 0.5, 1.0))
    rect(mirror, MET2, outputs["ref"] - 0.16, bus["itap3"], column["nref"] + 1.0, bus["itap3"] + BUS_WIDTH)
    via(mirror, MET2, MET3, column["nref"], bus["itap3"], column["nref"] + 1.0, bus["itap3"] + BUS_WIDTH)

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
    # The ring's lower side under row B and a strip over row A keep every NMOS finger within
    # 15 um of a tie, and give both rows the same surroundings. The strip carries li only,
    # joined to the ring's, so the risers cross it on met1.
    rect(mirror, TAP, inner, tie, width - inner, tie + 0.35)
    rect(mirror, PSDM, inner - 0.125, tie - 0.125, width - inner + 0.125, tie + 0.475)
    cuts(mirror, LICON, inner + 0.12, tie + 0.09, width - inner - 0.12, tie + 0.26, 0.17, 0.17)
    rect(mirror, LI, RING, tie + 0.09, width - RING, tie + 0.26)

    # COPY ROW
    # M1's unit, pitch, dummies and well margins, every unit a diffusion of its own with its
    # source on the left.
    start = COPY_X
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
    rect(mirror, MET3, column["nref"], nref_y, column["nref"] + 1.0, n_y + 0.41)
    rect(mirror, MET3, column["ncas"], gate_line, column["ncas"] + 1.0, track + 0.4)
    rect(mirror, MET3, column["vss"], exit_y[0], column["vss"] + 1.0, height)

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
