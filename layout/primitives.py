import klayout.db as db

# LAYERS
NWELL, DIFF, TAP, POLY, LICON, LI, MCON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
NSDM, PSDM, NPC, LVTN, RPM, POLY_RES, CAPM, BOUNDARY = (93, 44), (94, 20), (95, 20), (125, 44), (86, 20), (66, 13), (89, 44), (235, 4)
DIODE = (81, 23)
METALS = [LI, MET1, MET2, MET3, MET4]

# CUTS
# cut layer, size, space, enclosure by the lower and by the upper layer (the larger of each rule pair)
CUTS = {
    (LI, MET1): (MCON, 0.17, 0.19, 0.0, 0.06),
    (MET1, MET2): (VIA1, 0.15, 0.17, 0.085, 0.085),
    (MET2, MET3): (VIA2, 0.2, 0.2, 0.085, 0.065),
    (MET3, MET4): (VIA3, 0.2, 0.2, 0.09, 0.065),
}

# DEVICE RULES
SD = 0.29           # source or drain strip with one licon column
GATE_CONTACT = 0.235  # diffusion edge to the licon row on the gate's poly
HEAD = 0.485        # diffusion edge to the far edge of that poly
IMPLANT = 0.125     # implant enclosure of diffusion
WELL = 0.18         # nwell enclosure of p diffusion
RES_WIDTH, RES_HEAD, RES_PITCH = 0.69, 2.08, 1.17

layout = db.Layout()
layout.dbu = 0.001


def nm(value):
    return int(round(value * 200)) * 5


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def cuts(cell, layer, x1, y1, x2, y2, size, space):
    """Centre as many cuts as fit in the box."""
    pitch = size + space
    columns, rows = int((x2 - x1 - size) / pitch + 1e-6) + 1, int((y2 - y1 - size) / pitch + 1e-6) + 1
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for a cut on {layer} in {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}")
    left = x1 + (x2 - x1 - (columns - 1) * pitch - size) / 2
    bottom = y1 + (y2 - y1 - (rows - 1) * pitch - size) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            rect(cell, layer, x, y, x + size, y + size)


def via(cell, lower, upper, x1, y1, x2, y2):
    """Both layers over the box, joined by cuts at every level between them."""
    levels = METALS[METALS.index(lower):METALS.index(upper) + 1]
    for bottom, top in zip(levels, levels[1:]):
        layer, size, space, below, above = CUTS[bottom, top]
        margin = max(below, above)
        cuts(cell, layer, x1 + margin, y1 + margin, x2 - margin, y2 - margin, size, space)
    for level in levels:
        rect(cell, level, x1, y1, x2, y2)


def label(cell, layer, name, x1, y1, x2, y2):
    """A port: metal with its name in the top cell."""
    rect(cell, layer, x1, y1, x2, y2)
    cell.shapes(layout.layer(layer[0], 5)).insert(db.Text(name, nm((x1 + x2) / 2), nm((y1 + y2) / 2)))


# DEVICES
def mos(cell, x, y, w, lengths, kind="pfet", sd=SD, gate_side="bottom", bar=True):
    """Gates side by side from (x, y), the lower left corner of the diffusion; sd sets each source or
    drain strip. Returns the strips' and gates' x ranges. With bar, the gates share one poly bar and
    one contact row on gate_side; otherwise each gate gets its own head (for lengths of 0.27 and more)."""
    strips, gates, at = [(x, x + sd)], [], x + sd
    for length in lengths:
        gates.append((at, at + length))
        at += length
        strips.append((at, at + sd))
        at += sd
    top = y + w
    rect(cell, DIFF, x, y, at, top)
    rect(cell, PSDM if kind.startswith("pfet") else NSDM, x - IMPLANT, y - IMPLANT, at + IMPLANT, top + IMPLANT)
    if kind == "pfet_lvt":
        rect(cell, LVTN, gates[0][0] - 0.18, y - 0.18, gates[-1][1] + 0.18, top + 0.18)
    # source and drain contacts
    strap = 0.16 if min(lengths) >= 0.3 else 0.115
    for left, right in strips:
        middle = (left + right) / 2
        cuts(cell, LICON, middle - 0.085, y + 0.06, middle + 0.085, top - 0.06, 0.17, 0.17)
        rect(cell, LI, middle - 0.085, y - 0.02, middle + 0.085, top + 0.02)
        cuts(cell, MCON, middle - 0.085, y + 0.09, middle + 0.085, top - 0.09, 0.17, 0.19)
        rect(cell, MET1, middle - strap, y + 0.03, middle + strap, top - 0.03)
    # gates and their contacts
    sign = -1 if gate_side == "bottom" else 1
    edge = y if gate_side == "bottom" else top
    near, contact, far = edge + sign * 0.155, edge + sign * GATE_CONTACT, edge + sign * HEAD
    for left, right in gates:
        rect(cell, POLY, left, y - 0.13 if gate_side == "top" else far, right, top + 0.13 if gate_side == "bottom" else far)
    if bar:
        heads = [(gates[0][0], gates[-1][1])]
        rect(cell, POLY, heads[0][0], near, heads[0][1], far)
    else:
        heads = [(min(left, (left + right) / 2 - 0.165), max(right, (left + right) / 2 + 0.165)) for left, right in gates]
        for left, right in heads:
            rect(cell, POLY, left, near, right, far)
    rect(cell, NPC, heads[0][0] - 0.02, edge + sign * 0.135, heads[-1][1] + 0.02, far + sign * 0.02)
    low, high = sorted((contact, contact + sign * 0.17))
    for left, right in heads:
        cuts(cell, LICON, left + 0.08, low, right - 0.08, high, 0.17, 0.17)
        rect(cell, LI, left, low, right, high)
    return {"strips": strips, "gates": gates, "heads": heads, "right": at, "top": top, "contact": (low, high)}


def gate_metal(cell, device, x1, x2):
    """A met1 bar over the li of the gate contacts, with mcons where it crosses them."""
    low, high = device["contact"]
    rect(cell, MET1, x1, low - 0.06, x2, high + 0.06)
    for left, right in device["heads"]:
        if min(right, x2) - max(left, x1) >= 0.17:
            cuts(cell, MCON, max(left, x1), low, min(right, x2), high, 0.17, 0.19)


def tap(cell, x1, y1, x2, y2, kind="n"):
    """A well or substrate tap, contacted along its length, with li and met1 over it."""
    rect(cell, TAP, x1, y1, x2, y2)
    rect(cell, NSDM if kind == "n" else PSDM, x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    horizontal = x2 - x1 >= y2 - y1
    if horizontal:
        middle = (y1 + y2) / 2
        cuts(cell, LICON, x1 + 0.12, middle - 0.085, x2 - 0.12, middle + 0.085, 0.17, 0.17)
        rect(cell, LI, x1 + 0.04, middle - 0.085, x2 - 0.04, middle + 0.085)
        cuts(cell, MCON, x1 + 0.09, middle - 0.085, x2 - 0.09, middle + 0.085, 0.17, 0.19)
        rect(cell, MET1, x1 + 0.03, middle - 0.145, x2 - 0.03, middle + 0.145)
    else:
        middle = (x1 + x2) / 2
        cuts(cell, LICON, middle - 0.085, y1 + 0.12, middle + 0.085, y2 - 0.12, 0.17, 0.17)
        rect(cell, LI, middle - 0.085, y1 + 0.04, middle + 0.085, y2 - 0.04)
        cuts(cell, MCON, middle - 0.085, y1 + 0.09, middle + 0.085, y2 - 0.09, 0.17, 0.19)
        rect(cell, MET1, middle - 0.145, y1 + 0.03, middle + 0.145, y2 - 0.03)


def resistor(cell, x, y, length):
    """One res_high_po unit 0.69 um wide, from (x, y) at the lower left of its poly, with its contact
    heads. Returns the met1 pads of its two ends as boxes."""
    top = y + 2 * RES_HEAD + length
    rect(cell, POLY, x, y, x + RES_WIDTH, top)
    rect(cell, POLY_RES, x, y + RES_HEAD, x + RES_WIDTH, top - RES_HEAD)
    rect(cell, NPC, x - 0.095, y - 0.095, x + RES_WIDTH + 0.095, top + 0.095)
    pads = []
    for low, high in ((y + 0.08, y + RES_HEAD), (top - RES_HEAD, top - 0.08)):
        rect(cell, LICON, x + 0.25, low, x + 0.44, high)
        rect(cell, LI, x, low - 0.08, x + RES_WIDTH, high + 0.08)
        cuts(cell, MCON, x + 0.08, low + 0.01, x + 0.61, high - 0.01, 0.17, 0.19)
        pads.append((x + 0.05, low - 0.055, x + 0.64, high + 0.05))
        rect(cell, MET1, *pads[-1])
    return pads


def resistor_implants(cell, x1, y1, x2, y2):
    """rpm and psdm over a row of resistors whose poly spans the box."""
    rect(cell, RPM, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    rect(cell, PSDM, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)


def mim(cell, x, y, side):
    """A cap_mim_m3_1 square from (x, y) at the lower left of its capm. The bottom plate is met3,
    reaching 0.2 um past the capm, and the top plate met4 with via3 over the capm."""
    rect(cell, MET3, x - 0.2, y - 0.2, x + side + 0.2, y + side + 0.2)
    rect(cell, CAPM, x, y, x + side, y + side)
    cuts(cell, VIA3, x + 0.2, y + 0.2, x + side - 0.2, y + side - 0.2, 0.2, 0.2)
    rect(cell, MET4, x + 0.195, y + 0.195, x + side - 0.195, y + side - 0.195)


def ring(cell, x1, y1, x2, y2, kind="p", width=0.41, metal=True):
    """A tap ring whose outer edge is the box, contacted along every side. Without metal it stops at li,
    so that met1 may cross it, and the caller ties it where it is free."""
    implant = NSDM if kind == "n" else PSDM
    sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2), (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)]
    for side in sides:
        rect(cell, TAP, *side)
        rect(cell, LI, *side)
        if metal:
            rect(cell, MET1, *side)
    rect(cell, implant, x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y1 + width + IMPLANT)
    rect(cell, implant, x1 - IMPLANT, y2 - width - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    rect(cell, implant, x1 - IMPLANT, y1 - IMPLANT, x1 + width + IMPLANT, y2 + IMPLANT)
    rect(cell, implant, x2 - width - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    # The side columns stop short of the rows, so that cuts never meet at a corner.
    for a, b, c, d in sides[:2]:
        middle = (b + d) / 2
        cuts(cell, LICON, a + 0.12, middle - 0.085, c - 0.12, middle + 0.085, 0.17, 0.17)
        if metal:
            cuts(cell, MCON, a + 0.09, middle - 0.085, c - 0.09, middle + 0.085, 0.17, 0.19)
    for a, b, c, d in sides[2:]:
        middle = (a + c) / 2
        cuts(cell, LICON, middle - 0.085, b + width + 0.3, middle + 0.085, d - width - 0.3, 0.17, 0.17)
        if metal:
            cuts(cell, MCON, middle - 0.085, b + width + 0.3, middle + 0.085, d - width - 0.3, 0.17, 0.19)


def antenna_diode(cell, x, y):
    """A sky130_fd_pr__diode_pw2nd_05v5 of 0.6 by 0.6 um (area 0.36, perimeter 2.4) from (x, y), its
    cathode on a met1 pad, which it returns. The anode is the substrate, so it sits inside a p-tap ring."""
    rect(cell, DIFF, x, y, x + 0.6, y + 0.6)
    rect(cell, DIODE, x, y, x + 0.6, y + 0.6)
    rect(cell, NSDM, x - IMPLANT, y - IMPLANT, x + 0.6 + IMPLANT, y + 0.6 + IMPLANT)
    rect(cell, LICON, x + 0.215, y + 0.215, x + 0.385, y + 0.385)
    rect(cell, LI, x + 0.215, y + 0.135, x + 0.385, y + 0.465)
    rect(cell, MCON, x + 0.215, y + 0.215, x + 0.385, y + 0.385)
    pad = (x + 0.155, y + 0.155, x + 0.445, y + 0.445)
    rect(cell, MET1, *pad)
    return pad


def boundary(cell, x1, y1, x2, y2):
    rect(cell, BOUNDARY, x1, y1, x2, y2)
