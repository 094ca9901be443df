import sys
from pathlib import Path

from primitives import (
    IMPLANT, LI, LVTN, MET1, MET2, MET3, MET4, NSDM, NWELL, PSDM, RES_HEAD, RES_PITCH, RES_WIDTH, SD, WELL,
    antenna_diode, boundary, gate_metal, label, layout, mim, mos, rect, resistor, resistor_implants, ring, tap, via,
)

# COPY ROW
# The core's M1 unit and pitch, one diffusion a unit with its source on the left, and a
# shorted dummy at each end. The groups are mirrored about the row's centre, pa and pb
# swapping sides.
UNIT_WIDTH, UNIT_LENGTH = 7.6, 4.0
COPY_ORDER = "rabrqar" + "rbqrabr"
COPY_DRAINS = {"a": "pa", "b": "pb", "r": "pr", "q": "qn"}
DIFF_GAP = 0.27     # diffusion to diffusion inside a group
WELL_GAP = 1.8      # diffusion to diffusion across wells at different potentials
BUS_WIDTH, BUS_PITCH = 0.48, 0.8    # keeps every p-diffusion within 15 um of its well tap
TRUNK_WIDTH, TRUNK_PITCH = 1.0, 1.6
RING = 0.41
EDGE = 0.3          # boundary to the ring's outer edge

# CHANNEL
# met3 trunks, left to right. The ports on the bottom edge (vbn, vcn, vcp, vcmi) sit three
# trunks apart, 4.8 um centre to centre.
TRUNKS = ["vbn", "wbot", "qn", "vcn", "enb", "wtop", "vcp", "srep", "vdd", "vcmi", "en", "pgate", "pcas", "vss"]
TOP_PORTS = ["en", "pgate", "pcas"]
BOTTOM_PORTS = ["vbn", "vcn", "vcp", "vcmi"]

# RESISTORS
# Rtop and Rbot as 21 and 19 units in one row, two dummies at each end, joined alternately
# at the top and the bottom.
RES_LENGTH = 18.92
RES_UNITS = 21 + 19
RES_DUMMIES = 2


def device(kind, w, lengths, nets, gate, sd=SD):
    return {"kind": kind, "w": w, "lengths": lengths, "nets": nets, "gate": gate, "sd": sd}


def dummy(kind, w, length, net):
    return device(kind, w, [length], [net, net], None)


def fingers(kind, w, length, count, source, drain, gate):
    nets = [source if index % 2 == 0 else drain for index in range(count + 1)]
    return device(kind, w, [length] * count, nets, gate)


def row(cell, x, y, groups, buses, gate_lines):
    """Groups of devices left to right from x, gates down to met2 lines below the row, strips up
    to met2 buses above it. A group with a well gets an n-tap above its buses, on its body net.
    Returns the met2 boxes to join to the trunks, the row's right edge and its top."""
    lines = {net: (y + index * BUS_PITCH, y + index * BUS_PITCH + BUS_WIDTH) for index, net in enumerate(gate_lines)}
    base = y + len(gate_lines) * BUS_PITCH + 0.9
    height = max(d["w"] for _, members in groups for d in members)
    bus_low = base + height + 0.6
    bus = {net: (bus_low + index * BUS_PITCH, bus_low + index * BUS_PITCH + BUS_WIDTH) for index, net in enumerate(buses)}
    tap_low = bus_low + len(buses) * BUS_PITCH
    reach = {net: [] for net in list(buses) + list(gate_lines)}
    heads, at = [], x
    for well, members in groups:
        start = at
        kind = members[0]["kind"]
        centres = []
        for d in members:
            drawn = mos(cell, at, base, d["w"], d["lengths"], d["kind"], sd=d["sd"], bar=len(d["lengths"]) > 1)
            for (a, b), net in zip(drawn["strips"], d["nets"]):
                middle = (a + b) / 2
                low, high = bus[net]
                rect(cell, MET1, middle - 0.16, base + d["w"] - 0.03, middle + 0.16, high)
                via(cell, MET1, MET2, middle - 0.16, low, middle + 0.16, high)
                reach[net].append(middle)
            low, high = drawn["contact"]
            if d["gate"] is None:
                # gate to its source strip
                (a, b), (g, h) = drawn["strips"][0], drawn["heads"][0]
                middle = (a + b) / 2
                rect(cell, LI, middle - 0.085, low, middle + 0.085, base)
                rect(cell, LI, middle - 0.085, low, h, high)
            else:
                left, right = drawn["heads"][0][0], drawn["heads"][-1][1]
                gate_metal(cell, drawn, left - 0.06, right + 0.06)
                heads.append((d["gate"], left, right, low, high))
                centres += [(g + h) / 2 for g, h in drawn["gates"]]
            at = drawn["right"] + DIFF_GAP
        end = at - DIFF_GAP
        top = base + max(d["w"] for d in members)
        implant = PSDM if kind.startswith("pfet") else NSDM
        rect(cell, implant, start - IMPLANT, base - IMPLANT, end + IMPLANT, top + IMPLANT)
        if kind == "pfet_lvt":
            rect(cell, LVTN, start + SD - 0.18, base - 0.18, end - SD + 0.18, top + 0.18)
        if well:
            # well tap above the buses
            tap(cell, start, tap_low, end, tap_low + 0.35, "n")
            for middle in centres[::2]:
                low, high = bus[well]
                rect(cell, MET1, middle - 0.16, low, middle + 0.16, tap_low + 0.2)
                via(cell, MET1, MET2, middle - 0.16, low, middle + 0.16, high)
            rect(cell, NWELL, start - WELL, base - 0.3, end + WELL, tap_low + 0.35 + WELL)
        at = end + WELL_GAP
    right = at - WELL_GAP
    # gate bars, each down to its line
    for net in gate_lines:
        mine = [h for h in heads if h[0] == net]
        left, right_edge = min(h[1] for h in mine), max(h[2] for h in mine)
        low, high = mine[0][3], mine[0][4]
        rect(cell, MET1, left, low - 0.06, right_edge, high + 0.06)
        middle = (mine[0][1] + mine[0][2]) / 2
        line_low, line_high = lines[net]
        rect(cell, MET1, middle - 0.16, line_low, middle + 0.16, high)
        via(cell, MET1, MET2, middle - 0.16, line_low, middle + 0.16, line_high)
        reach[net].append(middle)
    boxes = {}
    for net, (low, high) in list(bus.items()) + list(lines.items()):
        boxes.setdefault(net, []).append((min(reach[net]) - 0.3, max(reach[net]) + 0.3, low, high))
    wells = any(well for well, _ in groups)
    return boxes, right, tap_low + 0.35 if wells else bus_low + len(buses) * BUS_PITCH


def resistors(cell, x, y):
    """The resistor row from (x, y), with its end and middle nodes on met2 lines to the right.
    Returns those lines' left ends and heights, and the row's right edge and top."""
    slots = RES_UNITS + 2 * RES_DUMMIES
    pads = [resistor(cell, x + slot * RES_PITCH, y, RES_LENGTH) for slot in range(slots)]
    right = x + (slots - 1) * RES_PITCH + RES_WIDTH
    top = y + 2 * RES_HEAD + RES_LENGTH
    resistor_implants(cell, x, y, right, top)
    chain = list(range(RES_DUMMIES, RES_DUMMIES + RES_UNITS))
    for step, (a, b) in enumerate(zip(chain, chain[1:])):
        end = 1 if step % 2 == 0 else 0
        one, two = pads[a][end], pads[b][end]
        rect(cell, MET1, one[0], one[1], two[2], two[3])
    # dummies, both ends and body on vss
    for first in (0, slots - RES_DUMMIES):
        last = first + RES_DUMMIES - 1
        rect(cell, MET1, pads[first][0][0], pads[first][0][1], pads[last][1][2], pads[last][1][3])
    lines = {}
    for net, slot, end, level in (("wtop", chain[0], 0, y + 0.2), ("wbot", chain[-1], 0, y + 1.3),
                                  ("vbn", chain[20], 1, top - 1.9)):
        pad = pads[slot][end]
        via(cell, MET1, MET2, pad[0], level, pad[2], level + BUS_WIDTH)
        lines[net] = (pad[0], pad[2], level, level + BUS_WIDTH)
    return lines, pads, right, top


def draw():
    cell = layout.create_cell("faltrim_biasgen")
    inner = EDGE + RING
    left = inner + 1.8
    boxes = {}

    def collect(found):
        for net, items in found.items():
            boxes.setdefault(net, []).extend(items)

    # resistor row and the vbn capacitor
    res_y = inner + 1.0
    lines, pads, res_right, res_top = resistors(cell, left, res_y)
    collect({net: [value] for net, value in lines.items()})
    cap_x, cap_y = res_right + 2.5, res_y + 1.2
    mim(cell, cap_x, cap_y, 20)

    # NMOS ROW
    n_base = res_top + 1.5
    n = "nfet"
    pair2 = [dummy(n, 10, 1, "vss"), device(n, 10, [1], ["nb", "vcn"], "vcn"), device(n, 10, [1], ["ns", "vcp"], "vcn"),
             device(n, 10, [1], ["ns", "vcp"], "vcn"), device(n, 10, [1], ["nb", "vcn"], "vcn"), dummy(n, 10, 1, "vss")]
    pair1 = [dummy(n, 4, 4, "vss"), device(n, 4, [4], ["vss", "nb"], "vcn"), device(n, 4, [4], ["vss", "ns"], "vcn"),
             dummy(n, 4, 4, "vss")]
    bottom = [fingers(n, 7.5, 1, 8, "wbot", "vdd", "vcn")]
    mirror = [dummy(n, 4, 8, "vss"), device(n, 4, [8], ["vss", "qn"], "qn"), device(n, 4, [8], ["vss", "wbot"], "qn"),
              dummy(n, 4, 8, "vss")]
    switches = [device(n, 0.42, [0.15], ["vss", "enb"], "en", sd=0.8)] + \
        [device(n, 1, [0.15], ["vss", net], "enb", sd=0.8) for net in ("vbn", "vcn", "vcp")]
    found, n_right, n_top = row(cell, left, n_base + 1.0,
                                [(None, pair2), (None, pair1), (None, bottom), (None, mirror), (None, switches)],
                                ["vss", "nb", "ns", "vcn", "vcp", "wbot", "vdd", "qn", "enb", "vbn"],
                                ["vcn", "qn", "en", "enb"])
    tap(cell, inner + 0.3, n_base, n_right, n_base + 0.41, "p")
    rect(cell, MET1, inner - 0.1, n_base + 0.06, inner + 0.4, n_base + 0.35)
    rect(cell, PSDM, inner - 0.1, n_base - IMPLANT, inner + 0.4, n_base + 0.41 + IMPLANT)
    collect(found)

    # PMOS ROW OF THE REPLICAS
    p = "pfet_lvt"
    replica = [device(p, 1.9, [1], ["srep", "vss"], "vcmi") for _ in range(3)] + [device(p, 1.2, [1], ["srep", "xsh"], "vcp")]
    found, p2_right, p2_top = row(cell, left, n_top + 1.0,
                                  [("vdd", [device("pfet", 1, [0.15], ["vdd", "enb"], "en", sd=0.8)]),
                                   ("srep", replica),
                                   ("xsh", [fingers(p, 7.5, 2.5, 5, "xsh", "vcp", "vcp")]),
                                   ("wtop", [fingers(p, 7.5, 1, 8, "wtop", "vss", "vcp")])],
                                  ["vdd", "enb", "srep", "vss", "xsh", "vcp", "wtop"], ["en", "vcmi", "vcp"])
    collect(found)

    # COPY ROW WITH ITS CASCODES
    copies = [dummy(p, UNIT_WIDTH, UNIT_LENGTH, "vdd")] + \
        [device(p, UNIT_WIDTH, [UNIT_LENGTH], ["vdd", COPY_DRAINS[group]], "pgate") for group in COPY_ORDER] + \
        [dummy(p, UNIT_WIDTH, UNIT_LENGTH, "vdd")]
    found, p1_right, p1_top = row(cell, left, p2_top + WELL + 1.0,
                                  [("vdd", copies),
                                   ("pa", [fingers(p, 7.5, 1, 2, "pa", "wtop", "pcas")]),
                                   ("pb", [fingers(p, 7.5, 1, 2, "pb", "vcn", "pcas")]),
                                   ("pr", [fingers(p, 7.5, 1, 4, "pr", "srep", "pcas")])],
                                  ["vdd", "pa", "pb", "pr", "qn", "wtop", "vcn", "srep"], ["pgate", "pcas"])
    collect(found)

    # CHANNEL
    channel = max(n_right, p2_right, p1_right, cap_x + 20.2) + 2.0
    trunk = {net: channel + index * TRUNK_PITCH for index, net in enumerate(TRUNKS)}
    width = trunk[TRUNKS[-1]] + TRUNK_WIDTH + 1.2 + inner
    height = p1_top + WELL + 1.6
    spans = {net: [] for net in TRUNKS}
    for net, items in boxes.items():
        for start, end, low, high in items:
            if net not in trunk:
                rect(cell, MET2, start, low, end, high)
                continue
            x = trunk[net]
            rect(cell, MET2, start, low, x + TRUNK_WIDTH, high)
            via(cell, MET2, MET3, x, low, x + TRUNK_WIDTH, high)
            spans[net] += [low, high]

    # vbn's capacitor: top plate to the trunk, bottom plate to the ring
    x = trunk["vbn"]
    rect(cell, MET4, cap_x + 18.0, cap_y + 9.0, x + TRUNK_WIDTH, cap_y + 11.0)
    via(cell, MET3, MET4, x, cap_y + 9.0, x + TRUNK_WIDTH, cap_y + 11.0)
    spans["vbn"] += [cap_y + 9.0, cap_y + 11.0]
    rect(cell, MET3, cap_x, EDGE, cap_x + 1.0, cap_y)
    via(cell, MET1, MET3, cap_x, EDGE, cap_x + 1.0, EDGE + RING)

    # antenna diodes where en and vcmi enter
    for net, y in (("en", p1_top - 0.8), ("vcmi", res_y + 8.0)):
        x = trunk[net] + TRUNK_WIDTH / 2
        antenna_diode(cell, x - 0.3, y - 0.3)
        via(cell, MET1, MET3, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        spans[net] += [y - 0.5, y + 0.5]

    # trunks, ports and supplies
    ports = {}
    for net in TRUNKS:
        x = trunk[net]
        low, high = min(spans[net]), max(spans[net])
        if net in BOTTOM_PORTS:
            low = 0
            ports[net] = (MET3, (x, 0, x + TRUNK_WIDTH, 1.0))
        if net in TOP_PORTS:
            high = height
            ports[net] = (MET3, (x, height - 1.0, x + TRUNK_WIDTH, height))
        if net == "vdd":
            high = height - 2.5
            via(cell, MET3, MET4, x, height - 4.5, x + TRUNK_WIDTH, height - 2.5)
        if net == "vss":
            low, high = EDGE, height
            via(cell, MET3, MET4, x, height - 2.0, x + TRUNK_WIDTH, height)
            via(cell, MET1, MET3, x, EDGE, x + TRUNK_WIDTH, EDGE + RING)
        rect(cell, MET3, x, low, x + TRUNK_WIDTH, high)
    ring(cell, EDGE, EDGE, width - EDGE, height - EDGE)

    # resistor dummies to the ring
    rect(cell, MET1, EDGE, pads[0][0][1], pads[0][0][2], pads[1][1][3])
    last = pads[-1][0]
    rect(cell, MET1, last[0], EDGE, last[2], last[3])

    # rails and labels
    rect(cell, MET4, 0, height - 4.5, width, height - 2.5)
    rect(cell, MET4, 0, height - 2.0, width, height)
    label(cell, MET4, "vdd", 0, height - 4.5, 4.0, height - 2.5)
    label(cell, MET4, "vss", 0, height - 2.0, 4.0, height)
    for net, (layer, box) in ports.items():
        label(cell, layer, net, *box)
    ports["vdd"] = (MET4, (0, height - 4.5, 4.0, height - 2.5))
    ports["vss"] = (MET4, (0, height - 2.0, 4.0, height))
    boundary(cell, 0, 0, width, height)
    return cell, ports


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/faltrim_biasgen.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    draw()
    layout.write(str(out))
