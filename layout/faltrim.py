import sys
from pathlib import Path

import klayout.db as db

import faltrim_biasgen
import faltrim_core
import faltrim_mirror
import faltrim_startup
from primitives import MET2, MET3, MET4, boundary, label, layout, rect, via

# FLOORPLAN
RING_WIDTH = 3.0         # each supply ring on met4, vdd outside and vss inside
RING_GAP = 1.0
MARGIN = 2.0             # inner ring to the blocks
LEAF_GAP = 2.0
TRACK_PITCH, TRACK_WIDTH = 1.2, 0.6
COLUMN_PITCH, COLUMN_WIDTH = 1.6, 1.0
SHARED = ["pgate", "pcas", "ncas", "ngate", "en"]   # from the core to the leaves, inside out


def place(top, cell, ports, x, y, turned=False):
    """An instance of a leaf with its lower left corner at (x, y), turned half a turn if asked, and
    its ports moved with it."""
    turn = db.DTrans(db.DTrans.R180 if turned else db.DTrans.R0)
    box = cell.dbbox().transformed(turn)
    shift = db.DTrans(x - box.left, y - box.bottom) * turn
    top.insert(db.DCellInstArray(cell.cell_index(), shift))
    moved = {}
    for net, (layer, area) in ports.items():
        area = db.DBox(*area).transformed(shift)
        moved[net] = (layer, (area.left, area.bottom, area.right, area.top))
    return moved, (x, y, x + box.width(), y + box.height())


def middle(port):
    return (port[1][0] + port[1][2]) / 2


def draw():
    top = layout.create_cell("faltrim")
    core, core_ports = faltrim_core.draw()
    leaves = [faltrim_mirror.draw(), faltrim_biasgen.draw()]
    startup, startup_ports = faltrim_startup.draw()

    inner = RING_WIDTH + RING_GAP                 # inner ring's outer edge from the macro's edge
    start = inner + RING_WIDTH + MARGIN           # first free coordinate inside the rings
    band_height = max(cell.dbbox().height() for cell, _ in leaves)
    band_top = start + band_height
    channel = band_top + 1.0
    tracks = {net: channel + index * TRACK_PITCH for index, net in enumerate(SHARED)}
    core_bottom = channel + len(SHARED) * TRACK_PITCH + 1.0

    # BLOCKS
    placed = []
    x = start
    for cell, ports in leaves:
        height = cell.dbbox().height()
        moved, area = place(top, cell, ports, x, band_top - height)
        placed.append((moved, area))
        x = area[2] + LEAF_GAP
    band_right = x - LEAF_GAP
    core_pins, core_area = place(top, core, core_ports, start, core_bottom)
    core_top = core_area[3]
    # The columns pass right of the core, each stepped clear of the leaves' pins below it, since a
    # pin rising to a higher track would meet a column of another net on met3.
    pins = [ports[net][1] for ports, _ in placed for net in SHARED if net in ports]
    columns, x = {}, core_area[2] + 2.0
    for net in SHARED:
        while any(pin[0] - 0.5 < x + COLUMN_WIDTH / 2 and x - COLUMN_WIDTH / 2 < pin[2] + 0.5 for pin in pins):
            x += 0.2
        columns[net] = x
        x += COLUMN_PITCH
    # The start-up sits right of the columns, turned so that its pins face the channel below it.
    startup_pins, startup_area = place(top, startup, startup_ports, x + 1.5, core_bottom, turned=True)
    band = list(placed)
    placed.append((startup_pins, startup_area))
    inside_right = max(band_right, startup_area[2])
    turns = {"pgate": core_top + 1.0, "pcas": core_top + 2.2, "ngate": core_top + 3.4, "ncas": core_top + 4.6,
             "en": core_top + 5.8}
    inside_top = core_top + 7.0
    width = inside_right + MARGIN + inner + RING_WIDTH
    height = inside_top + MARGIN + inner + RING_WIDTH

    # SUPPLY RINGS
    rings = {"vdd": 0.0, "vss": inner}
    for net, edge in rings.items():
        x1, y1, x2, y2 = edge, edge, width - edge, height - edge
        for side in ((x1, y1, x2, y1 + RING_WIDTH), (x1, y2 - RING_WIDTH, x2, y2),
                     (x1, y1, x1 + RING_WIDTH, y2), (x2 - RING_WIDTH, y1, x2, y2)):
            rect(top, MET4, *side)
        middle_x, middle_y = width / 2, height / 2
        label(top, MET4, net, middle_x - 2, y1, middle_x + 2, y1 + RING_WIDTH)
        label(top, MET4, net, middle_x - 2, y2 - RING_WIDTH, middle_x + 2, y2)
        label(top, MET4, net, x1, middle_y - 2, x1 + RING_WIDTH, middle_y + 2)
        label(top, MET4, net, x2 - RING_WIDTH, middle_y - 2, x2, middle_y + 2)

    def to_rings(vss, vdd, left, right):
        """Join a pair of met4 rails, given as y ranges from x = left to x = right, to the rings. vss
        meets the inner ring on met4, and vdd passes under it on met3."""
        rect(top, MET4, inner, vss[0], left, vss[1])
        rect(top, MET4, right, vss[0], width - inner, vss[1])
        near = inner + RING_WIDTH + 0.6
        for jumper, outer, rail in (((near, near + 1.3), (0.5, 1.8), (near, left)),
                                    ((width - near - 1.3, width - near), (width - 1.8, width - 0.5), (right, width - near))):
            rect(top, MET4, rail[0], vdd[0], rail[1], vdd[1])
            via(top, MET3, MET4, jumper[0], vdd[0], jumper[1], vdd[1])
            via(top, MET3, MET4, outer[0], vdd[0], outer[1], vdd[1])
            rect(top, MET3, min(outer[0], jumper[0]), vdd[0], max(outer[1], jumper[1]), vdd[1])

    # core rails
    vss, vdd = core_pins["vss"][1], core_pins["vdd"][1]
    to_rings((vss[1], vss[3]), (vdd[1], vdd[3]), core_area[0], core_area[2])
    # leaf rails, bridged across the gaps
    first, last = band[0][1], band[-1][1]
    for low, high, net in ((band_top - 2.0, band_top, "vss"), (band_top - 4.5, band_top - 2.5, "vdd")):
        rect(top, MET4, first[0], low, last[2], high)
    to_rings((band_top - 2.0, band_top), (band_top - 4.5, band_top - 2.5), first[0], last[2])

    # start-up rails, out to the rings on the right only
    vss, vdd = startup_pins["vss"][1], startup_pins["vdd"][1]
    near = width - inner - RING_WIDTH - 0.6
    rect(top, MET4, startup_area[2], vss[1], width - inner, vss[3])
    rect(top, MET4, startup_area[2], vdd[1], near, vdd[3])
    via(top, MET3, MET4, near - 1.3, vdd[1], near, vdd[3])
    via(top, MET3, MET4, width - 1.8, vdd[1], width - 0.5, vdd[3])
    rect(top, MET3, near - 1.3, vdd[1], width - 0.5, vdd[3])

    # SHARED NETS
    # Each leaves the core's top edge, turns right at its own height, runs down its own column and
    # along its own track over the leaves, so that met2 runs only across and met3 only up and down.
    rect(top, MET3, core_pins["pdrv"][1][0], core_top, core_pins["pdrv"][1][2], turns["pgate"] + TRACK_WIDTH)
    via(top, MET2, MET3, core_pins["pdrv"][1][0], turns["pgate"], core_pins["pdrv"][1][2], turns["pgate"] + TRACK_WIDTH)
    for net in SHARED:
        pin, column = core_pins[net][1], columns[net]
        turn = turns[net]
        rect(top, MET3, pin[0], core_top, pin[2], turn + TRACK_WIDTH)
        via(top, MET2, MET3, pin[0], turn, pin[2], turn + TRACK_WIDTH)
        start_x = core_pins["pdrv"][1][0] if net == "pgate" else pin[0]
        rect(top, MET2, start_x, turn, column + COLUMN_WIDTH / 2, turn + TRACK_WIDTH)
        via(top, MET2, MET3, column - COLUMN_WIDTH / 2, turn, column + COLUMN_WIDTH / 2, turn + TRACK_WIDTH)
        track = tracks[net]
        rect(top, MET3, column - COLUMN_WIDTH / 2, track, column + COLUMN_WIDTH / 2, turn + TRACK_WIDTH)
        via(top, MET2, MET3, column - COLUMN_WIDTH / 2, track, column + COLUMN_WIDTH / 2, track + TRACK_WIDTH)
        users = [ports[net][1] for ports, _ in placed if net in ports]
        left = min([pin[0] for pin in users] + [column - COLUMN_WIDTH / 2])
        right = max([pin[2] for pin in users] + [column + COLUMN_WIDTH / 2])
        rect(top, MET2, left, track, right, track + TRACK_WIDTH)
        for pin in users:
            rect(top, MET3, pin[0], min(pin[1], track), pin[2], max(pin[3], track + TRACK_WIDTH))
            via(top, MET2, MET3, pin[0], track, pin[2], track + TRACK_WIDTH)

    # PINS
    # control and test pins up through the rings to the top edge
    for net in ("t5", "t4", "t3", "t2", "t1", "t0", "en", "tmode", "tforce", "tsense_p", "tsense_n"):
        layer, pin = core_pins[net]
        rect(top, layer, pin[0], pin[3], pin[2], height)
        label(top, layer, net, pin[0], height - 1.0, pin[2], height)
    # pins to the OTAs down to the bottom edge, vss between neighbours
    outputs = sorted((middle(ports[net]), net, ports[net][1]) for ports, _ in placed
                     for net in ("itap1", "itap2", "itap3", "itap4", "vbn", "vcn", "vcp", "vcmi") if net in ports)
    for _, net, pin in outputs:
        rect(top, MET3, pin[0], 0, pin[2], pin[1])
        label(top, MET3, net, pin[0], 0, pin[2], 1.0)
    for (left_x, _, _), (right_x, _, _) in zip(outputs, outputs[1:]):
        shield = (left_x + right_x) / 2
        rect(top, MET3, shield - 0.5, 0, shield + 0.5, inner + RING_WIDTH)
        via(top, MET3, MET4, shield - 0.5, inner + 0.3, shield + 0.5, inner + RING_WIDTH - 0.3)
        label(top, MET3, "vss", shield - 0.5, 0, shield + 0.5, 1.0)

    boundary(top, 0, 0, width, height)
    return top


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/faltrim.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    draw()
    layout.write(str(out))
