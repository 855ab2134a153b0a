import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from core import (BAR, BAR_GAP, METAL, NSDM, PSDM, RING, RING_GAP, SD, WELL, implant, label, mosfet,  # noqa: E402
                  nm, pad, poly_resistor, rect, ring, tap, tied, via, well, write)

PITCH = 480         # m2 track pitch in a channel
GAP = 270           # diffusion to diffusion in a matched row
RISER = 400         # m3 riser width
CLEAR = 400         # least distance between strip centres of the two NMOS rows where both reach the channel


class Channel:
    """Horizontal m2 tracks, one a net, that strips reach on m1 and risers reach on m3."""

    def __init__(self, cell, bottom, nets):
        self.cell = cell
        self.y = {net: bottom + i * PITCH for i, net in enumerate(nets)}
        self.span = {}

    def extend(self, net, left, right):
        lo, hi = self.span.get(net, (left, right))
        self.span[net] = (min(lo, left), max(hi, right))

    def drop(self, strip, net):
        """Runs an m1 strip up or down to its track and vias it there."""
        y = self.y[net]
        rect(self.cell, METAL["m1"], db.Box(strip.left, min(strip.bottom, y - 160), strip.right, max(strip.top, y + 160)))
        via(self.cell, db.Box(strip.left, y - 160, strip.right, y + 160), "m1", "m2")
        self.extend(net, strip.left, strip.right)

    def riser(self, net, x):
        box = pad(self.cell, x, self.y[net], "m2", "m3", RISER, 340)
        self.extend(net, box.left, box.right)
        return box

    def draw(self):
        for net, (left, right) in self.span.items():
            y = self.y[net]
            rect(self.cell, METAL["m2"], db.Box(left, y - 150, right, y + 150))

    def top(self):
        return max(self.y.values()) + 170

    def bottom(self):
        return min(self.y.values()) - 170


def centres(strips):
    return [s.center().x for s in strips]


def riser(cell, x, bottom, top):
    return rect(cell, METAL["m3"], db.Box(x - RISER // 2, bottom, x + RISER // 2, top))


def draw_cmp(layout):
    cell = layout.create_cell("cmp")
    m1, m2 = METAL["m1"], METAL["m2"]

    # NBIAS ROW
    # Six L=4 units on one diffusion, every source on VSSA: XMIN, the tail's two, the gain sink's two,
    # the detector's sink. Columns S2 V T V Y V Z.
    bias = mosfet(cell, "n", 4850, 0, 1, 4, fingers=6, gate="bottom")
    bias_dummies = [tied(cell, "n", x, 0, 1, 4, "bottom") for x in (0, bias["diff"].right + GAP)]
    implant(cell, NSDM, bias_dummies[0]["diff"], bias_dummies[1]["diff"], bias["diff"])
    bias_nets = ["S2", "VSSA", "T", "VSSA", "Y", "VSSA", "Z"]
    fixed = {x: net for x, net in zip(centres(bias["sd"]), bias_nets)}
    for dummy in bias_dummies:
        for x in centres(dummy["sd"]):
            fixed[x] = "VSSA"

    # channel between the two NMOS rows
    lower = Channel(cell, 1500, ["VSSA", "T", "S2", "S1", "Y", "Z", "ZB", "COMP", "D", "VDDA", "A"])
    row_y = lower.top() + 330

    # INPUT PAIR
    # XM1 and XM2 as two W=2 halves each, ABBA between dummies, each half on its own diffusion because
    # no terminal is shared. Strips D S1 S2 A A S2 S1 D put both A strips in the middle. The offset
    # keeps every strip clear of the NBIAS row's strips.
    unit = nm(2) + 2 * SD
    pair_strips = [k * (unit + GAP) + d for k in range(6) for d in (SD // 2, unit - SD // 2)]

    def clearance(x0):
        return min(abs(x0 + s - b) for s in pair_strips for b in fixed)

    offset = max(range(0, 4290, 10), key=lambda x0: (min(clearance(x0), 1000), -x0))
    pair_x = [offset + k * (unit + GAP) for k in range(6)]
    pair_dummies = [tied(cell, "n", pair_x[k], row_y, 2, 2, "top") for k in (0, 5)]
    m1a, m2a, m2b, m1b = [mosfet(cell, "n", pair_x[k], row_y, 2, 2, gate="top") for k in range(1, 5)]
    implant(cell, NSDM, pair_dummies[0]["diff"], pair_dummies[1]["diff"], m1a["diff"])

    # SMALL NMOS: the clamp follower and the inverters' pulldowns, each under its PMOS partner
    small_x = []
    x = pair_dummies[1]["diff"].right + 1500
    while len(small_x) < 3:
        strips = [x + SD // 2, x + 150 + SD + SD // 2]
        if min(abs(s - b) for s in strips for b in fixed) >= CLEAR:
            small_x.append(x)
            x += 2800
        else:
            x += 50
    xmf, xi2n, xi3n = [mosfet(cell, "n", sx, row_y, 0.42, 0.15, gate="top") for sx in small_x]
    gate_x = [sx + SD + 75 for sx in small_x]
    for device in (m1a, m2a, m2b, m1b, xmf, xi2n, xi3n):
        assert min(abs(s.center().x - b) for s in device["sd"] for b in fixed) >= CLEAR

    # NMOS RING
    inside = db.Box()
    for device in (bias, *bias_dummies, m1a, m2a, m2b, m1b, *pair_dummies, xmf, xi2n, xi3n):
        inside += device["box"]
    substrate = ring(cell, "p", inside)
    left_side, right_side, bottom_side, top_side = substrate["m1"]

    # NMOS STRIPS TO THE CHANNEL
    for strip, net in zip(bias["sd"], bias_nets):
        lower.drop(strip, net)
    for dummy in bias_dummies + pair_dummies:
        for strip in dummy["tie"]:
            lower.drop(strip, "VSSA")
    for device, nets in ((m1a, ("D", "S1")), (m2a, ("S2", "A")), (m2b, ("A", "S2")), (m1b, ("S1", "D")),
                         (xmf, ("A", "VDDA")), (xi2n, ("VSSA", "ZB")), (xi3n, ("VSSA", "COMP"))):
        for strip, net in zip(device["sd"], nets):
            lower.drop(strip, net)
    for side in (left_side, right_side):
        y = lower.y["VSSA"]
        via(cell, db.Box(side.left, y - 160, side.right, y + 160), "m1", "m2")
        lower.extend("VSSA", side.left, side.right)

    # pair gates: INN joins the inner halves on m1, INP the outer ones on m2
    inn = rect(cell, m1, m2a["gate"] + m2b["gate"])
    inp_pads = [pad(cell, d["gate"].center().x, d["gate"].center().y, "m1", "m2", 400, 320) for d in (m1a, m1b)]
    inp = rect(cell, m2, db.Box(inp_pads[0].left, inp_pads[0].bottom + 10, inp_pads[1].right, inp_pads[0].top - 10))

    # PMOS ROW
    # XMIP, the mirror as ABBA on one diffusion (columns D V A V D) between dummies and centred over the
    # pair, XMP7 beside it to keep A short, then XMP8 and the inverters' pullups over their NMOS
    # partners so that shared gates rise straight up.
    p_y = substrate["outer"].top + 300 + WELL + RING + RING_GAP + BAR_GAP + BAR
    mirror_width = 2 * (nm(1) + 2 * SD + GAP) + 4 * nm(1) + 5 * SD
    mirror_x = (m1a["diff"].left + m1b["diff"].right - mirror_width) // 2 // 10 * 10
    mirror_dummies = [tied(cell, "p", mirror_x, p_y, 8, 1, "bottom")]
    mirror = mosfet(cell, "p", mirror_dummies[0]["diff"].right + GAP, p_y, 8, 1, fingers=4, gate="bottom")
    mirror_dummies.append(tied(cell, "p", mirror["diff"].right + GAP, p_y, 8, 1, "bottom"))
    implant(cell, PSDM, mirror_dummies[0]["diff"], mirror_dummies[1]["diff"], mirror["diff"])
    xmip = mosfet(cell, "p", mirror_x - 2000 - nm(4) - 2 * SD, p_y, 1, 4, gate="bottom")
    xmp7 = mosfet(cell, "p", mirror_dummies[1]["diff"].right + 1500, p_y, 1, 0.35, gate="bottom")
    xmp8 = mosfet(cell, "p", gate_x[0] - SD - 250, p_y, 0.42, 0.5, gate="bottom")
    xi2p, xi3p = [mosfet(cell, "p", gx - SD - 75, p_y, 0.84, 0.15, gate="bottom") for gx in gate_x[1:]]
    assert xmp8["diff"].left - xmp7["diff"].right >= 1500

    # channel over the PMOS row
    upper = Channel(cell, mirror["diff"].top + 520, ["D", "S1", "Z", "ZB", "COMP", "Y"])
    inside = db.Box(xmip["diff"].left, upper.bottom(), xi3p["diff"].right + 1500, upper.top())
    for device in (mirror, *mirror_dummies, xmip, xmp7, xmp8, xi2p, xi3p):
        inside += device["box"]
    supply = ring(cell, "n", inside)
    top_strip = supply["m1"][3]

    # PMOS STRIPS
    def to_supply(strip):
        rect(cell, m1, db.Box(strip.left, strip.bottom, strip.right, top_strip.top))

    for k in (1, 3):
        to_supply(mirror["sd"][k])
    for k in (0, 4):
        upper.drop(mirror["sd"][k], "D")
    for dummy in mirror_dummies:
        for strip in dummy["tie"]:
            to_supply(strip)
    for device, net in ((xmip, "S1"), (xmp7, "Y"), (xmp8, "Z"), (xi2p, "ZB"), (xi3p, "COMP")):
        to_supply(device["sd"][0])
        upper.drop(device["sd"][1], net)

    # RISERS
    # One m3 line a net between the channels, through the gates it meets on the way. A leaves the
    # mirror's middle strip straight down and meets XMP7's gate on a short m3 spur.
    def gate_pad(device, x=None):
        g = device["gate"]
        return pad(cell, g.center().x if x is None else x, g.center().y, "m1", "m3", 400, 400)

    middle = mirror["sd"][2]
    column_x = {
        "D": mirror["diff"].left + SD + 500,
        "S1": xmip["gate"].center().x,
        "Y": gate_x[0],
        "VDDA": gate_x[0] + 1400,
        "Z": gate_x[1],
        "ZB": gate_x[2],
        "COMP": gate_x[2] + 1400,
    }
    gate_pad(mirror, column_x["D"])
    for n_device, p_device in ((xmf, xmp8), (xi2n, xi2p), (xi3n, xi3p)):
        gate_pad(n_device)
        gate_pad(p_device)
    for net, x in column_x.items():
        bottom = lower.riser(net, x)
        if net == "VDDA":
            ring_pad = pad(cell, x, supply["m1"][2].center().y, "m1", "m3", 400, 400)
            riser(cell, x, bottom.bottom, ring_pad.top)
            continue
        top = upper.riser(net, x)
        riser(cell, x, bottom.bottom, top.top)

    a_x = middle.center().x
    a_top = via(cell, db.Box(a_x - 200, middle.bottom, a_x + 200, middle.bottom + 400), "m1", "m3")
    a_bottom = lower.riser("A", a_x)
    riser(cell, a_x, a_bottom.bottom, a_top.top)
    spur = gate_pad(xmp7)
    rect(cell, METAL["m3"], db.Box(a_x - 200, spur.bottom, spur.right, spur.top))

    # PEDESTAL RESISTORS
    # Four 31 um pieces each, interleaved ABBA ABBA (A = XR1, B = XR2) right of the NMOS ring. Pieces of
    # one resistor join at alternate ends, so all four free ends come out at the foot, beside the
    # channel's T, S2 and S1 tracks: S1 on piece 0, S2 on piece 1, T on pieces 6 and 7.
    res_x = right_side.right + 2500
    res_y = 3200
    pieces = [poly_resistor(cell, res_x + i * 1100, res_y, 0.35, 31) for i in range(8)]
    foot = [p["ends"][0] for p in pieces]
    head = [p["ends"][1] for p in pieces]

    def join(ends, i, j):
        rect(cell, m1, ends[i] + ends[j])

    def link(ends, i, j, y):
        a = pad(cell, ends[i].center().x, y, "m1", "m2", 350, 320)
        b = pad(cell, ends[j].center().x, y, "m1", "m2", 350, 320)
        rect(cell, m2, db.Box(a.left, y - 150, b.right, y + 150))

    top_y = head[0].center().y
    link(head, 0, 3, top_y)
    link(head, 4, 7, top_y)
    join(head, 1, 2)
    join(head, 5, 6)
    join(foot, 3, 4)
    link(foot, 2, 5, lower.y["VSSA"])
    join(foot, 6, 7)
    for net, i in (("S1", 0), ("S2", 1), ("T", 6)):
        y = lower.y[net]
        box = pad(cell, foot[i].center().x, y, "m1", "m2", 350, 320)
        lower.extend(net, box.left, box.right)

    # TRIP FEEDBACK
    # XCF is a pfet in its own well over the supply ring: gate on Y, diffusions, tap and well on D. It
    # works in accumulation, so it carries neither the MIM's nor the well's corner. Its gate sits over
    # Y's riser, and D comes over on m3 to the tap.
    length = 1.1
    cap_x = column_x["Y"] - SD - nm(length) // 2
    cap_y = supply["outer"].top + WELL + 1500 + 1600
    feedback = mosfet(cell, "p", cap_x, cap_y, 1, length, gate="top")
    body_box = db.Box(cap_x, cap_y - 1200, feedback["diff"].right, cap_y - 800)
    body = tap(cell, "n", body_box)
    comb_y = cap_y - 400
    for strip in feedback["sd"]:
        rect(cell, m1, db.Box(strip.left, comb_y - 130, strip.right, strip.top))
    rect(cell, m1, db.Box(feedback["sd"][0].left, comb_y - 130, feedback["sd"][1].right, comb_y + 130))
    rect(cell, m1, db.Box(feedback["sd"][0].left, body.bottom, feedback["sd"][0].right, comb_y))
    well(cell, (feedback["box"] + body_box).enlarged(400, 400))
    d_pad = pad(cell, cap_x - 700, body.center().y, "m1", "m3", 400, 400)
    rect(cell, m1, db.Box(d_pad.left, body.bottom, body.left + 10, body.top))
    riser(cell, column_x["D"], upper.y["D"], d_pad.top)
    rect(cell, METAL["m3"], db.Box(column_x["D"] - 200, d_pad.bottom, d_pad.right, d_pad.top))
    y_gate = gate_pad(feedback)
    riser(cell, column_x["Y"], upper.y["Y"], y_gate.top)

    lower.draw()
    upper.draw()

    # PORTS
    label(cell, "m1", bottom_side, "VSSA")
    label(cell, "m1", top_strip, "VDDA")
    label(cell, "m2", inp, "INP")
    label(cell, "m1", inn, "INN")
    label(cell, "m1", bias["gate"], "NBIAS")
    label(cell, "m1", xmip["gate"], "PBIAS")
    label(cell, "m3", db.Box(column_x["COMP"] - 200, lower.y["COMP"], column_x["COMP"] + 200, upper.y["COMP"]), "COMP")
    return cell


if __name__ == "__main__":
    write("cmp", draw_cmp)
