import sys
from pathlib import Path

from primitives import (
    IMPLANT, LI, MET1, MET2, MET3, MET4, NSDM, NWELL, PSDM, antenna_diode, boundary, gate_metal, label, layout, mos,
    rect, ring, tap, via,
)

WIDTH, HEIGHT = 23.8, 26.7
RING = 0.3              # boundary to the ring's outer edge
RING_INNER = RING + 0.41
TRACK = 0.4             # met2 track height and via box side


def riser(cell, x, y1, y2):
    """A met3 line 0.4 um wide centred on x."""
    rect(cell, MET3, x - 0.2, y1, x + 0.2, y2)


def stack(cell, lower, upper, x, y):
    """A via box of the track's side from y upwards, centred on x."""
    via(cell, lower, upper, x - TRACK / 2, y, x + TRACK / 2, y + TRACK)


def track(cell, y, x1, x2):
    rect(cell, MET2, min(x1, x2) - TRACK / 2, y, max(x1, x2) + TRACK / 2, y + TRACK)


def strap(cell, x, y1, y2, half=0.115):
    rect(cell, MET1, x - half, min(y1, y2), x + half, max(y1, y2))


def centres(device):
    return [(a + b) / 2 for a, b in device["strips"]], [(a + b) / 2 for a, b in device["gates"]]


# SENSE ROW
SENSE_Y = 2.0
SENSE_W, SENSE_L, DUMMY_L = 8.0, 8.0, 1.0


def sense_row(cell, x):
    """Dummy, sense 1, sense 2, dummy, each a diffusion of its own with its source on the left, so
    the pair carries current the same way. Gates on the bottom, sources and drains up."""
    units, drains, sources = [], [], []
    for length in (DUMMY_L, SENSE_L, SENSE_L, DUMMY_L):
        device = mos(cell, x, SENSE_Y, SENSE_W, [length], "nfet")
        units.append(device)
        x = device["right"] + 0.27
    left, right = units[0]["strips"][0][0], units[-1]["right"]
    rect(cell, NSDM, left - IMPLANT, SENSE_Y - IMPLANT, right + IMPLANT, SENSE_Y + SENSE_W + IMPLANT)
    for index, device in enumerate(units):
        (source, drain), _ = centres(device)
        if index in (0, 3):
            # gate to its source strip
            low, high = device["contact"]
            rect(cell, LI, source - 0.085, low, source + 0.085, SENSE_Y)
            rect(cell, LI, source - 0.085, low, device["gates"][0][1], high)
            sources += [source, drain]
        else:
            sources.append(source)
            drains.append(drain)
    # ngate bar under both sense units
    first, second = units[1], units[2]
    gate_metal(cell, first, first["gates"][0][0], second["gates"][0][1])
    gate_metal(cell, second, second["gates"][0][0], second["gates"][0][1])
    return units, sources, drains


# LOGIC COLUMNS
# Each column holds an NMOS in the lower row and, where it has one, its PMOS partner straight
# above. NMOS gates face up and PMOS gates down, into a channel of met2 tracks between the rows;
# strips leave on the far side of each row.
NMOS_Y = 13.7
PMOS_Y = 18.2
LOWER_VIAS = 13.0
UPPER_VIAS = 19.5
SHORT = 0.8             # strip of a 0.15 um device, clear of its gate head
COLUMNS_X, COLUMN_GAP = 2.6, 0.6
CHANNEL = {"enb": 14.9, "kick": 15.6, "trig": 16.3, "kickon": 17.0}
LOWER = {"tn": 11.6, "vdd": 12.3}
UPPER = {"tp": 20.2, "vss": 20.9}
VSS_BAR = (10.8, 11.3)
VDD_TAP = (21.6, 21.95)
KICK_TRACK = 10.1
DIODE_Y = 15.2

# name, nmos (width, lengths, sd, strip nets, gate net), pmos (the same or None)
COLUMNS = [
    ("enable", (0.42, [0.15], SHORT, ["vss", "enb"], "en"), (1.0, [0.15], SHORT, ["vdd", "enb"], "en")),
    ("off", (0.42, [0.15], SHORT, ["vss", "kick"], "enb"), None),
    ("trigger", (0.42, [0.5, 0.5], 0.29, ["trig", "tn", "vss"], "kick"),
     (0.84, [0.5, 0.5], 0.29, ["trig", "tp", "vdd"], "kick")),
    ("feedback", (0.42, [0.5], 0.29, ["tn", "vdd"], "trig"), (0.42, [0.5], 0.29, ["tp", "vss"], "trig")),
    ("driver", (0.42, [0.15], SHORT, ["kickon", "vss"], "trig"), (1.0, [0.15], SHORT, ["kickon", "vdd"], "trig")),
    ("kick", (0.42, [2.0], 0.29, ["pgate", "vss"], "kickon"), (0.42, [2.0], 0.29, ["vdd", "ncas"], "trig")),
]


def logic(cell, x=COLUMNS_X):
    """Both rows of the logic. Returns the x of each strip and gate pin by net, per row."""
    pins = {"lower": {}, "upper": {}, "gate": {}}
    columns = {}
    for name, nmos, pmos in COLUMNS:
        width = 0
        for row, spec in (("lower", nmos), ("upper", pmos)):
            if spec is None:
                continue
            w, lengths, sd, nets, gate_net = spec
            if row == "lower":
                device = mos(cell, x, NMOS_Y, w, lengths, "nfet", sd=sd, gate_side="top", bar=len(lengths) > 1)
            else:
                device = mos(cell, x, PMOS_Y, w, lengths, "pfet", sd=sd, gate_side="bottom", bar=len(lengths) > 1)
            strips, gates = centres(device)
            for net, at in zip(nets, strips):
                pins[row].setdefault(net, []).append((at, device))
            gate = (gates[0] + gates[-1]) / 2
            if name == "kick":
                # Each gate gets a vertical of its own, 1 um apart, since the two are on different nets.
                gate = device["gates"][0][0] + (0.5 if row == "lower" else 1.5)
            if lengths[0] < 0.3:
                gate_metal(cell, device, gate - 0.115, gate + 0.115)
            else:
                gate_metal(cell, device, device["heads"][0][0] - 0.05, device["heads"][-1][1] + 0.05)
            pins["gate"].setdefault(gate_net, []).append((gate, row, device))
            width = max(width, device["right"] - x)
        columns[name] = x
        x += width + COLUMN_GAP
    # One implant covers each row, since neighbours sit closer than the implants' spacing.
    right = x - COLUMN_GAP + IMPLANT
    rect(cell, NSDM, COLUMNS_X - IMPLANT, NMOS_Y - IMPLANT, right, NMOS_Y + 0.42 + IMPLANT)
    rect(cell, PSDM, COLUMNS_X - IMPLANT, PMOS_Y - IMPLANT, right, PMOS_Y + 1.0 + IMPLANT)
    return pins, columns


# CHAIN
CHAIN_X = 1.5
CHAIN_Y = (22.6, 24.4)
CHAIN_W, CHAIN_L = 0.42, 8.0


def chain(cell):
    """The pull-up's four long PMOS in two rows of two, vdd at the lower left and kick at the upper
    left, joined at the right end. Both rows face their gates up."""
    rows = [mos(cell, CHAIN_X, y, CHAIN_W, [CHAIN_L, CHAIN_L], "pfet", gate_side="top") for y in CHAIN_Y]
    # The bar stops inside the last gate, clear of the join, at a length that leaves its mcons
    # their enclosure.
    for device in rows:
        gate_metal(cell, device, device["gates"][0][0] - 0.05, device["gates"][-1][1] - 0.18)
    lower, upper = rows
    join = (lower["strips"][-1][0] + lower["strips"][-1][1]) / 2
    strap(cell, join, lower["top"] - 0.03, CHAIN_Y[1] + 0.03, 0.16)
    return rows


# CELL
def draw():
    cell = layout.create_cell("faltrim_startup")
    boundary(cell, 0, 0, WIDTH, HEIGHT)
    ring(cell, RING, RING, WIDTH - RING, HEIGHT - RING)
    ports = {}

    # sense pair
    units, sense_sources, sense_drains = sense_row(cell, RING_INNER + 0.6)
    rect(cell, MET1, RING, VSS_BAR[0], WIDTH - RING, VSS_BAR[1])
    for at in sense_sources:
        strap(cell, at, SENSE_Y + SENSE_W - 0.03, VSS_BAR[0] + 0.1, 0.16)
    for at in sense_drains:
        strap(cell, at, SENSE_Y + SENSE_W - 0.03, KICK_TRACK + TRACK, 0.16)
        stack(cell, MET1, MET2, at, KICK_TRACK)

    pins, columns = logic(cell)
    rows = chain(cell)

    # strips to their nets
    risers = {}
    for net, places in pins["lower"].items():
        for at, device in places:
            start = NMOS_Y + 0.03
            if net == "vss":
                strap(cell, at, start, VSS_BAR[1] - 0.1)
            elif net in LOWER:
                strap(cell, at, start, LOWER[net])
                stack(cell, MET1, MET2, at, LOWER[net])
            else:
                strap(cell, at, start, LOWER_VIAS)
                stack(cell, MET1, MET3, at, LOWER_VIAS)
                risers.setdefault(net, at)
    for net, places in pins["upper"].items():
        for at, device in places:
            start = device["top"] - 0.03
            if net == "vdd":
                strap(cell, at, start, VDD_TAP[0] + 0.1)
            elif net in UPPER:
                strap(cell, at, start, UPPER[net] + TRACK)
                stack(cell, MET1, MET2, at, UPPER[net])
            else:
                strap(cell, at, start, UPPER_VIAS + TRACK)
                stack(cell, MET1, MET3, at, UPPER_VIAS)
                risers.setdefault(net, at)
    for net, level in LOWER.items():
        places = [at for at, _ in pins["lower"].get(net, [])]
        if len(places) > 1:
            track(cell, level, min(places), max(places))
    track(cell, UPPER["tp"], *[at for at, _ in pins["upper"]["tp"]])

    # gates into the channel
    for net, places in pins["gate"].items():
        for at, row, device in places:
            low, high = device["contact"]
            if row == "lower":
                top = CHANNEL[net] + TRACK if net in CHANNEL else PMOS_Y - 0.3
                strap(cell, at, low - 0.06, top)
            else:
                bottom = CHANNEL[net] if net in CHANNEL else NMOS_Y + 0.7
                strap(cell, at, bottom, high + 0.06)
            if net in CHANNEL:
                stack(cell, MET1, MET2, at, CHANNEL[net])
    for net, level in CHANNEL.items():
        places = [at for at, _, _ in pins["gate"][net]] + [risers[net]]
        track(cell, level, min(places), max(places))
        stack(cell, MET2, MET3, risers[net], level)

    # risers
    kick, enb = risers["kick"], risers["enb"]
    lower_chain, upper_chain = rows
    riser(cell, kick, KICK_TRACK, CHAIN_Y[1] - 0.5 + TRACK)
    stack(cell, MET2, MET3, kick, KICK_TRACK)
    track(cell, KICK_TRACK, kick, sense_drains[-1])
    kick_strip = (upper_chain["strips"][0][0] + upper_chain["strips"][0][1]) / 2
    strap(cell, kick_strip, CHAIN_Y[1] + 0.03, CHAIN_Y[1] - 0.5, 0.16)
    stack(cell, MET1, MET2, kick_strip, CHAIN_Y[1] - 0.5)
    track(cell, CHAIN_Y[1] - 0.5, kick_strip, kick)
    stack(cell, MET2, MET3, kick, CHAIN_Y[1] - 0.5)
    heads = []
    for device in rows:
        low, high = device["contact"]
        heads.append((low + high) / 2 - TRACK / 2)
        stack(cell, MET1, MET3, enb, heads[-1])
    riser(cell, enb, LOWER_VIAS, heads[-1] + TRACK)
    for net in ("trig", "kickon"):
        riser(cell, risers[net], LOWER_VIAS, UPPER_VIAS + TRACK)

    # vdd tap, track and rail
    vdd_strip = (lower_chain["strips"][0][0] + lower_chain["strips"][0][1]) / 2
    strap(cell, vdd_strip, CHAIN_Y[0] + 0.03, VDD_TAP[0] + 0.1, 0.16)
    vdd_riser, vss_riser = 18.7, 19.6
    tap(cell, CHAIN_X - 0.1, VDD_TAP[0], vdd_riser + 0.3, VDD_TAP[1])
    rect(cell, NWELL, CHAIN_X - 0.5, PMOS_Y - 0.6, vdd_riser + 0.6, CHAIN_Y[1] + CHAIN_W + 0.6)
    (vdd_place, _), = pins["lower"]["vdd"]
    track(cell, LOWER["vdd"], vdd_place, vdd_riser)
    stack(cell, MET2, MET3, vdd_riser, LOWER["vdd"])
    stack(cell, MET1, MET3, vdd_riser, sum(VDD_TAP) / 2 - TRACK / 2)
    riser(cell, vdd_riser, LOWER["vdd"], HEIGHT - 2.5)
    via(cell, MET3, MET4, vdd_riser - 0.2, HEIGHT - 4.5, vdd_riser + 0.2, HEIGHT - 2.5)

    # vss track, ring and rail
    (vss_place, _), = pins["upper"]["vss"]
    track(cell, UPPER["vss"], vss_place, vss_riser)
    stack(cell, MET2, MET3, vss_riser, UPPER["vss"])
    riser(cell, vss_riser, UPPER["vss"], HEIGHT - RING)
    for left, right in ((vss_riser - 0.2, vss_riser + 0.2), (0.35, 1.0), (WIDTH - 1.5, WIDTH - 0.5)):
        via(cell, MET1, MET4, left, HEIGHT - RING_INNER, right, HEIGHT - RING)

    # supply rails
    rect(cell, MET4, 0, HEIGHT - 4.5, WIDTH, HEIGHT - 2.5)
    rect(cell, MET4, 0, HEIGHT - 2.0, WIDTH, HEIGHT)
    label(cell, MET4, "vdd", 0, HEIGHT - 4.5, 4.0, HEIGHT - 2.5)
    label(cell, MET4, "vss", 0, HEIGHT - 2.0, 4.0, HEIGHT)

    # en and its antenna diode
    en_x = columns["enable"] - 0.8
    (gate, _, _), _ = pins["gate"]["en"]
    antenna_diode(cell, en_x - 0.3, DIODE_Y)
    stack(cell, MET1, MET3, en_x, DIODE_Y + 0.1)
    rect(cell, MET1, en_x, DIODE_Y + 0.15, gate + 0.115, DIODE_Y + 0.45)
    stubs = {"en": (en_x, DIODE_Y + 0.1)}

    # stubs to the top edge
    (pgate_x, _), = pins["lower"]["pgate"]
    (ncas_x, _), = pins["upper"]["ncas"]
    ngate_x = ncas_x + 1.35
    low, high = units[2]["contact"]
    stack(cell, MET1, MET3, ngate_x, (low + high) / 2 - TRACK / 2)
    stubs.update(pgate=(pgate_x, LOWER_VIAS), ncas=(ncas_x, UPPER_VIAS), ngate=(ngate_x, (low + high) / 2 - TRACK / 2))
    # pcas has no device here, only its pin.
    stubs["pcas"] = (20.9, HEIGHT - 1.0)
    for name, (x, bottom) in stubs.items():
        rect(cell, MET3, x - 0.5, bottom, x + 0.5, HEIGHT)
        label(cell, MET3, name, x - 0.5, HEIGHT - 1.0, x + 0.5, HEIGHT)
        ports[name] = (MET3, (x - 0.5, HEIGHT - 1.0, x + 0.5, HEIGHT))
    ports["vdd"] = (MET4, (0, HEIGHT - 4.5, WIDTH, HEIGHT - 2.5))
    ports["vss"] = (MET4, (0, HEIGHT - 2.0, WIDTH, HEIGHT))
    return cell, ports


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/faltrim_startup.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    draw()
    layout.write(str(out))
