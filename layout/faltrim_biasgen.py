import sys
from pathlib import Path

from primitives import (
    IMPLANT, LI, LVTN, MET1, MET2, MET3, MET4, NSDM, NWELL, PSDM, RES_HEAD, RES_PITCH, RES_WIDTH, SD, WELL,
    antenna_diode, boundary, gate_metal, label, layout, mim, mos, rect, resistor, resistor_implants, ring, tap, via,
)

# COPY ROW
# The core's M1 unit and pitch, one diffusion a unit with its source on the left, and a
# shorted dummy at each end. Every group is mirrored about the row's centre, except that the
# centre pair holds one unit of pa and one of pb, which puts each of their centroids a sixth
# of a unit off the centre, the nearest that three units allow.
UNIT_WIDTH, UNIT_LENGTH = 7.6, 4.0
COPY_ORDER = "rarbrqa" + "bqrbrar"
COPY_DRAINS = {"a": "pa", "b": "pb", "r": "pr", "q": "qn"}
DIFF_GAP = 0.27     # diffusion to diffusion inside a group
WELL_GAP = 1.8      # diffusion to diffusion across wells at different potentials
NMOS_GAP = 0.7
NMOS_CLEAR = 3.3    # NMOS diffusion to the next diffusion in a well, so 3 um to the well
BUS_WIDTH, BUS_PITCH = 0.4, 0.6
TRUNK = 1.0
RING = 0.41
EDGE = 0.3          # boundary to the ring's outer edge
INNER = EDGE + RING

# RESISTORS
# Rtop's 21 units and Rbot's 19 alternate in one row, mirrored about its centre except for the
# centre pair, so their centroids sit 0.05 unit apart. Two dummies stand at each end. Each
# resistor's chain runs through its own units left to right, on its own met2 track in the heads.
RES_LENGTH = 18.92
RES_ACTIVE = 40
RES_DUMMIES = 2
RES_TRACKS = {"rtop": 0.15, "rbot": 0.85, "out": 1.55}   # from the outer end of a head


def resistor_order():
    """Rtop (t) and Rbot (b) by slot, left to right, dummies excluded."""
    half = ["t" if index % 2 == 0 else "b" for index in range(RES_ACTIVE // 2 - 1)]
    return half + ["b", "t"] + half[::-1]


def device(kind, w, lengths, nets, gate, sd=SD):
    return {"kind": kind, "w": w, "lengths": lengths, "nets": nets, "gate": gate, "sd": sd}


def dummy(kind, w, length, net):
    return device(kind, w, [length], [net, net], None)


def fingers(kind, w, length, count, source, drain, gate):
    nets = [source if index % 2 == 0 else drain for index in range(count + 1)]
    return device(kind, w, [length] * count, nets, gate)


def drop(cell, x, y, lower=MET1, upper=MET3, half=0.5):
    """A via stack 0.4 um tall centred on (x, y)."""
    via(cell, lower, upper, x - half, y - 0.2, x + half, y + 0.2)


def trunk(cell, x, y1, y2):
    rect(cell, MET3, x - TRUNK / 2, min(y1, y2) - 0.2, x + TRUNK / 2, max(y1, y2) + 0.2)


def row(cell, x, base, groups, tracks, gap=WELL_GAP, ptap=None):
    """Groups of devices left to right from x on one diffusion base, each with its tap above the
    met2 tracks on the group's tap net: its well's n-tap, or for NMOS one p-tap over ptap's span.
    A strip rises on met1 to its net's track, and on to the tap if it is on the tap net. Returns
    the layout of the row."""
    top = base + max(d["w"] for _, members in groups for d in members)
    bus = {net: top + 0.6 + index * BUS_PITCH for index, nets in enumerate(tracks) for net in nets}
    tap_y = top + 0.6 + len(tracks) * BUS_PITCH + 0.1
    reach = {net: [] for net in bus}
    heads, taps, gates = [], [], {}
    at = x
    for tap_net, members in groups:
        start = at
        kind = members[0]["kind"]
        pmos = kind.startswith("pfet")
        for d in members:
            drawn = mos(cell, at, base, d["w"], d["lengths"], d["kind"], sd=d["sd"], bar=len(d["lengths"]) > 1)
            for (a, b), net in zip(drawn["strips"], d["nets"]):
                middle = (a + b) / 2
                high = None
                if net in bus:
                    low = bus[net]
                    via(cell, MET1, MET2, middle - 0.16, low, middle + 0.16, low + BUS_WIDTH)
                    reach[net].append(middle)
                    high = low + BUS_WIDTH
                if net == tap_net:
                    high = tap_y + 0.2
                if high is None:
                    raise ValueError(f"strip on {net} has nowhere to go")
                rect(cell, MET1, middle - 0.16, base + d["w"] - 0.03, middle + 0.16, high)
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
                gates.setdefault(d["gate"], []).extend((g + h) / 2 for g, h in drawn["gates"])
            at = drawn["right"] + DIFF_GAP
        end = at - DIFF_GAP
        device_top = base + max(d["w"] for d in members)
        implant = PSDM if pmos else NSDM
        rect(cell, implant, start - IMPLANT, base - IMPLANT, end + IMPLANT, device_top + IMPLANT)
        if kind == "pfet_lvt":
            rect(cell, LVTN, start + SD - 0.18, base - 0.18, end - SD + 0.18, device_top + 0.18)
        if pmos:
            tap(cell, start, tap_y, end, tap_y + 0.35, "n")
            rect(cell, NWELL, start - WELL, base - 0.3, end + WELL, tap_y + 0.35 + WELL)
        taps.append((tap_net, start, end))
        at = end + gap
    if ptap:
        tap(cell, ptap[0], tap_y, ptap[1], tap_y + 0.35, "p")
    # gate bars, one a net
    bars = {}
    for net in dict.fromkeys(h[0] for h in heads):
        mine = [h for h in heads if h[0] == net]
        left, right = min(h[1] for h in mine), max(h[2] for h in mine)
        low, high = mine[0][3] - 0.06, mine[0][4] + 0.06
        for other, (a, b, _, _) in bars.items():
            if left < b + 0.3 and a < right + 0.3:
                raise ValueError(f"gate bars of {net} and {other} overlap")
        rect(cell, MET1, left, low, right, high)
        bars[net] = (left, right, low, high)
    return {"bus": bus, "reach": reach, "bars": bars, "gates": gates, "tap_y": tap_y, "taps": taps,
            "right": at - gap, "top": top}


def buses(cell, drawn, reach=None):
    """Each net's met2 track from its first strip to its last, stretched to the x values in reach."""
    for net, low in drawn["bus"].items():
        xs = drawn["reach"][net] + (reach or {}).get(net, [])
        rect(cell, MET2, min(xs) - 0.3, low, max(xs) + 0.3, low + BUS_WIDTH)


def bus_middle(drawn, net):
    return drawn["bus"][net] + BUS_WIDTH / 2


def bar_middle(drawn, net):
    return drawn["bars"][net][3] - 0.2


def tap_middle(drawn):
    return drawn["tap_y"] + 0.175


def resistors(cell, x, y):
    """The resistor row from (x, y). Returns the outer ends of the lines that leave it: wbot at the
    top left, wtop at the top right and vbn along the bottom, each as (x, y1, y2) of the pad end."""
    slots = RES_ACTIVE + 2 * RES_DUMMIES
    pads = [resistor(cell, x + slot * RES_PITCH, y, RES_LENGTH) for slot in range(slots)]
    right = x + (slots - 1) * RES_PITCH + RES_WIDTH
    top = y + 2 * RES_HEAD + RES_LENGTH
    resistor_implants(cell, x, y, right, top)

    def track(end, name):
        offset = RES_TRACKS[name]
        return (y + offset, y + offset + BUS_WIDTH) if end == 0 else (top - offset - BUS_WIDTH, top - offset)

    def join(slot, end, name):
        pad = pads[slot][end]
        low, high = track(end, name)
        via(cell, MET1, MET2, pad[0], low, pad[2], high)
        return pad

    order = resistor_order()
    chains = {name: [RES_DUMMIES + index for index, unit in enumerate(order) if unit == name] for name in "tb"}
    # Rtop's first link at the top and Rbot's at the bottom, so both chains end where their nets leave
    first = {"t": 1, "b": 0}
    for name, chain in chains.items():
        lane = "rtop" if name == "t" else "rbot"
        for step, (a, b) in enumerate(zip(chain, chain[1:])):
            end = first[name] if step % 2 == 0 else 1 - first[name]
            one, two = join(a, end, lane), join(b, end, lane)
            low, high = track(end, lane)
            rect(cell, MET2, one[0], low, two[2], high)
    # outer ends
    lines = {}
    for net, slot, end in (("vbn", chains["t"][0], 0), ("vbn", chains["b"][-1], 0),
                           ("wbot", chains["b"][0], 1), ("wtop", chains["t"][-1], 1)):
        pad = join(slot, end, "out")
        lines.setdefault(net, []).append((pad, track(end, "out")))
    # dummies, both ends and body on vss
    for first_slot in (0, slots - RES_DUMMIES):
        last = first_slot + RES_DUMMIES - 1
        rect(cell, MET1, pads[first_slot][0][0], pads[first_slot][0][1], pads[last][1][2], pads[last][1][3])
    return lines, pads, right, top


def switch(cell, x, y, drain):
    """One power-down switch (1/0.15) with its drain strip centred on x, its source to the ring
    below and its gate head on top. Returns the gate head's middle."""
    drawn = mos(cell, x - 0.4, y, 1.0, [0.15], "nfet", sd=0.8, gate_side="top", bar=False)
    (a, b), (c, d) = drawn["strips"]
    low, high = drawn["contact"]
    gate_metal(cell, drawn, drawn["heads"][0][0], drawn["heads"][0][1])
    rect(cell, MET1, (c + d) / 2 - 0.115, EDGE, (c + d) / 2 + 0.115, y + 0.97)
    drop(cell, x, y + 0.5, half=0.2)
    return (drawn["heads"][0][0] + drawn["heads"][0][1]) / 2, (low + high) / 2


def draw():
    cell = layout.create_cell("faltrim_biasgen")
    p, n = "pfet_lvt", "nfet"
    ports = {}

    # VERTICAL PLAN
    res_y = INNER + 1.0
    res_top = res_y + 2 * RES_HEAD + RES_LENGTH
    middle_base = res_top + 2.3          # the middle band's diffusion
    channel = {"vcn": middle_base - 1.2}  # met2 under the middle band
    pair_base = res_top + 0.3 - 3.45 - 10.0
    copy_base = middle_base + 12.2
    height = copy_base + UNIT_WIDTH + 0.6 + 4 * BUS_PITCH + 0.1 + 0.35 + WELL + 0.6 + INNER

    # RESISTOR ROW
    res_x = INNER + 1.8
    lines, pads, res_right, _ = resistors(cell, res_x, res_y)
    wtop_x = res_right + 0.2 + 0.5 + TRUNK / 2
    cap_x, cap_y = wtop_x + TRUNK / 2 + 1.45, res_y + 1.2
    mim(cell, cap_x, cap_y, 20)

    # PAIR ROW
    # MB2 with MS2 interdigitated (ABBA) between dummies, and MB1 with MS1 side by side between
    # dummies. MB1 and MS1 stay single 4/4 fingers, because two fingers of 2 um fall in another
    # model bin.
    pair_x = cap_x + 22.0
    pair2 = [dummy(n, 10, 1, "vss"), device(n, 10, [1], ["nb", "vcn"], "vcn"), device(n, 10, [1], ["ns", "vcp"], "vcn"),
             device(n, 10, [1], ["ns", "vcp"], "vcn"), device(n, 10, [1], ["nb", "vcn"], "vcn"), dummy(n, 10, 1, "vss")]
    pair1 = [dummy(n, 4, 4, "vss"), device(n, 4, [4], ["vss", "nb"], "vcn"), device(n, 4, [4], ["vss", "ns"], "vcn"),
             dummy(n, 4, 4, "vss")]
    width = pair_x + 6 * 1.58 + 5 * DIFF_GAP + NMOS_GAP + 4 * 4.58 + 3 * DIFF_GAP + 0.6 + INNER
    pair = row(cell, pair_x, pair_base, [("vss", pair2), ("vss", pair1)], [["nb"], ["ns"], ["vcn"], ["vcp"]],
               gap=NMOS_GAP, ptap=(pair_x, width - INNER))

    # bottom ports, 4 um apart
    column = {"vbn": pair_x + 0.3, "vcmi": pair_x + 4.3, "vcn": pair_x + 8.3, "vcp": pair_x + 12.3}

    # MIDDLE BAND, NMOS
    mirror = [dummy(n, 4, 8, "vss"), device(n, 4, [8], ["vss", "qn"], "qn"), device(n, 4, [8], ["vss", "wbot"], "qn"),
              dummy(n, 4, 8, "vss")]
    bottom = [fingers(n, 7.5, 1, 8, "wbot", "vdd", "vcn")]
    nrow = row(cell, INNER + 0.8, middle_base, [("vss", mirror), ("vss", bottom)], [["wbot"], ["qn", "vdd"]],
               gap=NMOS_GAP, ptap=(INNER, INNER + 0.8 + 4 * 8.58 + 3 * DIFF_GAP + NMOS_GAP + 8 * 1.29 + SD))

    # MIDDLE BAND, PMOS
    replica = [device(p, 1.2, [1], ["srep", "xsh"], "vcp")] + [device(p, 1.9, [1], ["srep", "vss"], "vcmi") for _ in range(3)]
    prow = row(cell, nrow["right"] + NMOS_CLEAR, middle_base,
               [("wtop", [fingers(p, 7.5, 1, 8, "wtop", "vss", "vcp")]),
                ("xsh", [fingers(p, 7.5, 2.5, 5, "xsh", "vcp", "vcp")]),
                ("srep", replica)],
               [["vcp"], ["vss"], ["xsh"]])

    # COPY ROW WITH ITS CASCODES
    copies = [dummy(p, UNIT_WIDTH, UNIT_LENGTH, "vdd")] + \
        [device(p, UNIT_WIDTH, [UNIT_LENGTH], ["vdd", COPY_DRAINS[group]], "pgate") for group in COPY_ORDER] + \
        [dummy(p, UNIT_WIDTH, UNIT_LENGTH, "vdd")]
    copy = row(cell, INNER + 0.9, copy_base,
               [("vdd", copies),
                ("pa", [fingers(p, 7.5, 1, 2, "pa", "wtop", "pcas")]),
                ("pb", [fingers(p, 7.5, 1, 2, "pb", "vcn", "pcas")]),
                ("pr", [fingers(p, 7.5, 1, 4, "pr", "srep", "pcas")])],
               [["pa"], ["pb"], ["pr"], ["qn", "wtop", "vcn", "srep"]])

    # TRUNKS
    pgate_x = (copy["bars"]["pgate"][0] + copy["bars"]["pgate"][1]) / 2
    pcas_x = copy["bars"]["pcas"][0] + 0.8
    qn_x = min(copy["reach"]["qn"]) - 0.2
    vdd_x = max(nrow["reach"]["vdd"]) - 0.5
    vss_x = prow["taps"][0][1] + 7.0
    srep_x = max(copy["reach"]["srep"]) - 0.3
    wbot_x = INNER + 0.6
    vcmi_bar = prow["bars"]["vcmi"]
    column["vcmi"] = min(max(column["vcmi"], vcmi_bar[0] + 0.6), vcmi_bar[1] - 0.6)

    # pgate and pcas down from the top edge to their bars
    for net, x, drawn in (("pgate", pgate_x, copy), ("pcas", pcas_x, copy)):
        y = bar_middle(drawn, net)
        drop(cell, x, y)
        trunk(cell, x, y, height - 0.2)
        ports[net] = (MET3, (x - 0.5, height - 1.0, x + 0.5, height))

    # qn from the copy row to the NMOS mirror, whose gate rises to its own track
    drop(cell, qn_x, bus_middle(copy, "qn"), lower=MET2)
    drop(cell, qn_x, bus_middle(nrow, "qn"), lower=MET2)
    trunk(cell, qn_x, bus_middle(nrow, "qn"), bus_middle(copy, "qn"))
    gate = nrow["gates"]["qn"][0]
    rect(cell, MET1, gate - 0.16, nrow["bars"]["qn"][2], gate + 0.16, nrow["bus"]["qn"] + BUS_WIDTH)
    via(cell, MET1, MET2, gate - 0.16, nrow["bus"]["qn"], gate + 0.16, nrow["bus"]["qn"] + BUS_WIDTH)

    # wbot from the resistor row's top left to MBOT and the mirror's output
    (pad, (low, high)), = lines["wbot"]
    rect(cell, MET2, wbot_x - 0.5, low, pad[2], high)
    via(cell, MET2, MET3, wbot_x - 0.5, low, wbot_x + 0.5, high)
    drop(cell, wbot_x, bus_middle(nrow, "wbot"), lower=MET2)
    trunk(cell, wbot_x, (low + high) / 2, bus_middle(nrow, "wbot"))

    # wtop from the resistor row's top right to MTOP's well and the pa cascode
    (pad, (low, high)), = lines["wtop"]
    rect(cell, MET2, pad[0], low, wtop_x + 0.5, high)
    via(cell, MET2, MET3, wtop_x - 0.5, low, wtop_x + 0.5, high)
    # on a source strip of MTOP, whose strap it meets
    strip = prow["taps"][0][1] + 2 * (SD + 1.0) + SD / 2
    drop(cell, strip, tap_middle(prow))
    drop(cell, wtop_x, bus_middle(copy, "wtop"), lower=MET2)
    trunk(cell, wtop_x, (low + high) / 2, bus_middle(copy, "wtop"))

    # srep from the replicas' well to the pr cascode
    srep_tap = prow["taps"][2]
    y = tap_middle(prow)
    via(cell, MET1, MET2, srep_tap[2] - 1.0, y - 0.2, srep_tap[2] - 0.3, y + 0.2)
    rect(cell, MET2, srep_tap[2] - 1.0, y - 0.2, srep_x + 0.5, y + 0.2)
    via(cell, MET2, MET3, srep_x - 0.5, y - 0.2, srep_x + 0.5, y + 0.2)
    drop(cell, srep_x, bus_middle(copy, "srep"), lower=MET2)
    trunk(cell, srep_x, y, bus_middle(copy, "srep"))

    # MRC's gate to its drains
    gate = prow["gates"]["vcp"][9]
    rect(cell, MET1, gate - 0.16, prow["bars"]["vcp"][2], gate + 0.16, prow["bus"]["vcp"] + BUS_WIDTH)
    via(cell, MET1, MET2, gate - 0.16, prow["bus"]["vcp"], gate + 0.16, prow["bus"]["vcp"] + BUS_WIDTH)

    # vdd: the copy row's well to its rail, and MBOT's drains up to the rail
    vdd_tap = copy["taps"][0][1] + UNIT_LENGTH + 1.5 * SD
    for x, y in ((vdd_tap, tap_middle(copy)), (vdd_x, bus_middle(nrow, "vdd"))):
        drop(cell, x, y, lower=MET1 if y == tap_middle(copy) else MET2)
        trunk(cell, x, y, height - 3.5)
        via(cell, MET3, MET4, x - 0.5, height - 4.4, x + 0.5, height - 2.6)
    # vss from the PMOS drains to its rail
    drop(cell, vss_x, bus_middle(prow, "vss"), lower=MET2)
    trunk(cell, vss_x, bus_middle(prow, "vss"), height - 1.0)
    via(cell, MET3, MET4, vss_x - 0.5, height - 1.9, vss_x + 0.5, height - 0.1)

    # vcn: bottom port, pair row, MBOT's gate through the channel, and the pb cascode
    x = column["vcn"]
    drop(cell, x, bus_middle(pair, "vcn"), lower=MET2)
    drop(cell, x, bar_middle(pair, "vcn"))
    drop(cell, x, bus_middle(copy, "vcn"), lower=MET2)
    y = channel["vcn"] + BUS_WIDTH / 2
    gate = nrow["bars"]["vcn"]
    middle = (gate[0] + gate[1]) / 2
    rect(cell, MET1, middle - 0.16, y - 0.2, middle + 0.16, gate[3])
    via(cell, MET1, MET2, middle - 0.16, y - 0.2, middle + 0.16, y + 0.2)
    rect(cell, MET2, middle - 0.16, y - 0.2, x + 0.5, y + 0.2)
    via(cell, MET2, MET3, x - 0.5, y - 0.2, x + 0.5, y + 0.2)
    trunk(cell, x, 0.2, bus_middle(copy, "vcn"))

    # vcp: bottom port, pair row and the PMOS band's track
    x = column["vcp"]
    drop(cell, x, bus_middle(pair, "vcp"), lower=MET2)
    drop(cell, x, bus_middle(prow, "vcp"), lower=MET2)
    trunk(cell, x, 0.2, bus_middle(prow, "vcp"))

    # vcmi: bottom port to the replicas' gates, with its antenna diode near the edge
    x = column["vcmi"]
    drop(cell, x, bar_middle(prow, "vcmi"))
    trunk(cell, x, 0.2, bar_middle(prow, "vcmi"))
    antenna_diode(cell, x - 0.3, 2.2)
    drop(cell, x, 2.5, half=0.2)

    # vbn: bottom port, the resistor row's middle node, the capacitor and its switch
    x = column["vbn"]
    for pad, (low, high) in lines["vbn"]:
        rect(cell, MET2, pad[0], low, x + 0.2, high)
    rect(cell, MET4, cap_x + 18.0, cap_y + 9.0, x + 0.5, cap_y + 11.0)
    via(cell, MET3, MET4, x - 0.5, cap_y + 9.0, x + 0.5, cap_y + 11.0)
    trunk(cell, x, 0.2, cap_y + 10.8)
    # capacitor's bottom plate to the ring
    rect(cell, MET3, cap_x, EDGE, cap_x + 1.0, cap_y)
    via(cell, MET1, MET3, cap_x, EDGE, cap_x + 1.0, EDGE + RING)

    # POWER-DOWN SWITCHES
    # One under each output's column, sources to the ring, gates on one enb line.
    switch_y = INNER + 2.3
    enb_y = switch_y + 1.0 + 0.9
    heads = [switch(cell, column[net], switch_y, net) for net in ("vbn", "vcn", "vcp")]
    for head_x, head_y in heads:
        rect(cell, MET1, head_x - 0.16, head_y - 0.15, head_x + 0.16, enb_y + 0.2)
        via(cell, MET1, MET2, head_x - 0.16, enb_y - 0.2, head_x + 0.16, enb_y + 0.2)

    # ENABLE
    # The inverter right of the PMOS band, en down from the top edge, enb down to the switches.
    logic = prow["right"] + 7.5
    n_y, p_y = middle_base + 0.5, middle_base + 3.6
    inverter_n = mos(cell, logic, n_y, 0.42, [0.15], "nfet", sd=0.8, gate_side="top", bar=False)
    inverter_p = mos(cell, logic, p_y, 1.0, [0.15], "pfet", sd=0.8, bar=False)
    (vss_n, enb_n), (vdd_p, enb_p) = [[(a + b) / 2 for a, b in d["strips"]] for d in (inverter_n, inverter_p)]
    en_gate = (inverter_n["gates"][0][0] + inverter_n["gates"][0][1]) / 2
    gate_metal(cell, inverter_n, en_gate - 0.115, en_gate + 0.115)
    gate_metal(cell, inverter_p, en_gate - 0.115, en_gate + 0.115)
    rect(cell, MET1, en_gate - 0.115, n_y + 0.42 + 0.175, en_gate + 0.115, p_y - 0.175)
    rect(cell, MET1, enb_n - 0.115, n_y + 0.39, enb_n + 0.115, p_y + 0.03)
    # source to the pair row's tap below
    rect(cell, MET1, vss_n - 0.115, pair["tap_y"] + 0.1, vss_n + 0.115, n_y + 0.39)
    # PMOS well, its tie and vdd up to the rail
    rect(cell, NWELL, logic - 0.6, p_y - 0.6, inverter_p["right"] + 0.6, p_y + 2.4)
    tap(cell, logic, p_y + 1.5, inverter_p["right"], p_y + 1.85, "n")
    rect(cell, MET1, vdd_p - 0.115, p_y + 0.97, vdd_p + 0.115, p_y + 1.6)
    vdd_logic = inverter_p["right"] + 2.5
    rect(cell, MET1, logic, p_y + 1.55, vdd_logic + 0.5, p_y + 1.8)
    drop(cell, vdd_logic, p_y + 1.9)
    trunk(cell, vdd_logic, p_y + 1.9, height - 3.5)
    via(cell, MET3, MET4, vdd_logic - 0.5, height - 4.4, vdd_logic + 0.5, height - 2.6)
    # en from the top edge, its diode near the edge
    en_y = (n_y + 0.42 + p_y) / 2
    en_x = vdd_logic + 1.6
    drop(cell, en_gate, en_y, half=0.185)
    rect(cell, MET3, en_gate - 0.185, en_y - 0.2, en_x + 0.5, en_y + 0.2)
    trunk(cell, en_x, en_y, height - 0.2)
    ports["en"] = (MET3, (en_x - 0.5, height - 1.0, en_x + 0.5, height))
    diode_y = height - 6.0
    antenna_diode(cell, en_x - 0.3, diode_y - 0.3)
    drop(cell, en_x, diode_y, half=0.2)
    # enb down to the switches' line
    enb_x = logic - 1.6
    via(cell, MET1, MET2, enb_n - 0.115, n_y + 0.05, enb_n + 0.215, n_y + 0.37)
    rect(cell, MET2, enb_x - 0.5, n_y + 0.01, enb_n + 0.215, n_y + 0.41)
    via(cell, MET2, MET3, enb_x - 0.5, n_y + 0.01, enb_x + 0.5, n_y + 0.41)
    trunk(cell, enb_x, enb_y, n_y + 0.21)
    via(cell, MET2, MET3, enb_x - 0.5, enb_y - 0.2, enb_x + 0.5, enb_y + 0.2)
    rect(cell, MET2, heads[0][0] - 0.16, enb_y - 0.2, enb_x + 0.5, enb_y + 0.2)

    # BUSES
    buses(cell, pair, {"vcn": [column["vcn"]], "vcp": [column["vcp"]]})
    buses(cell, nrow, {"wbot": [wbot_x], "qn": [qn_x, nrow["gates"]["qn"][0]], "vdd": [vdd_x]})
    buses(cell, prow, {"vcp": [column["vcp"]], "vss": [vss_x]})
    buses(cell, copy, {"qn": [qn_x], "wtop": [wtop_x], "srep": [srep_x], "vcn": [column["vcn"]]})

    ring(cell, EDGE, EDGE, width - EDGE, height - EDGE)
    # p-taps of the NMOS rows into the ring
    for y, x in ((nrow["tap_y"], INNER), (pair["tap_y"], width - INNER)):
        rect(cell, LI, x - 0.2, y + 0.09, x + 0.2, y + 0.26)
        rect(cell, MET1, x - 0.2, y + 0.03, x + 0.2, y + 0.32)
    # resistor dummies to the ring
    rect(cell, MET1, EDGE, pads[0][0][1], pads[0][0][2], pads[1][1][3])
    last = pads[-1][0]
    rect(cell, MET1, last[0], EDGE, last[2], last[3])

    # RAILS AND LABELS
    rect(cell, MET4, 0, height - 4.5, width, height - 2.5)
    rect(cell, MET4, 0, height - 2.0, width, height)
    for x in (INNER + 4.0, width / 2 - 12.0, width - 4.0):
        via(cell, MET1, MET4, x, height - EDGE - RING, x + 1.5, height - EDGE)
    for net, x in column.items():
        ports[net] = (MET3, (x - 0.5, 0, x + 0.5, 1.0))
    ports["vdd"] = (MET4, (0, height - 4.5, 4.0, height - 2.5))
    ports["vss"] = (MET4, (0, height - 2.0, 4.0, height))
    for net, (layer, box) in ports.items():
        label(cell, layer, net, *box)
    boundary(cell, 0, 0, width, height)
    return cell, ports


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/faltrim_biasgen.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    draw()
    layout.write(str(out))
