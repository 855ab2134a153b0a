import sys
from pathlib import Path

import klayout.db as db

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RESISTOR = (66, 13)
LICON = (66, 44)
MCON = (67, 44)
VIA1 = (68, 44)
VIA2 = (69, 44)
VIA3 = (70, 44)
CAPM = (89, 44)
RPM = (86, 20)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
METAL = {"li": (67, 20), "m1": (68, 20), "m2": (69, 20), "m3": (70, 20), "m4": (71, 20)}
TEXT = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# RULES, nm
SD = 290            # licon with 60 to the gate and to the diffusion's end; the schematics' junction areas assume it
SERIES = 300        # uncontacted diffusion between the gates of a series string
ENDCAP = 150        # poly past the diffusion
IMPLANT = 130       # nsdm or psdm past diffusion or tap
BAR = 330           # poly contact bar: licon with 80 on each side
BAR_GAP = 250       # diffusion to the poly bar
STRIP = 260         # li and m1 over a column of cuts
RING = 330          # tap ring width
RING_GAP = 300      # ring to whatever it encloses
WELL = 180          # nwell past an n-tap
HEAD = 2080         # resistor head: 2.0 um slot contact and 80 of poly past it

# cut, size, space, (side, end) enclosure by the lower layer, the same by the upper
VIAS = {
    ("li", "m1"): (MCON, 170, 190, (0, 0), (30, 60)),
    ("m1", "m2"): (VIA1, 150, 170, (55, 85), (55, 85)),
    ("m2", "m3"): (VIA2, 200, 200, (40, 85), (65, 65)),
    ("m3", "m4"): (VIA3, 200, 200, (60, 90), (65, 65)),
}
STACK = ["li", "m1", "m2", "m3", "m4"]


def nm(microns):
    return round(microns * 1000)


def snap(value):
    return value // 5 * 5


# SHAPES
def rect(cell, layer, box):
    cell.shapes(cell.layout().layer(*layer)).insert(box)
    return box


def cuts(cell, layer, box, size, space):
    pitch = size + space
    nx, ny = (box.width() + space) // pitch, (box.height() + space) // pitch
    if nx < 1 or ny < 1:
        raise ValueError(f"no {size} nm cut fits in {box}")
    x0 = box.left + snap((box.width() - nx * pitch + space) // 2)
    y0 = box.bottom + snap((box.height() - ny * pitch + space) // 2)
    for i in range(nx):
        for j in range(ny):
            rect(cell, layer, db.Box(x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size))
    return db.Box(x0, y0, x0 + nx * pitch - space, y0 + ny * pitch - space)


def via(cell, box, lower, upper):
    # Every metal from lower to upper covers box, so box must meet the widest rule among them.
    layers = STACK[STACK.index(lower):STACK.index(upper) + 1]
    for below, above in zip(layers, layers[1:]):
        layer, size, space, (side_low, end_low), (side_high, end_high) = VIAS[below, above]
        side, end = max(side_low, side_high), max(end_low, end_high)
        inner = box.enlarged(-side, -end) if box.height() >= box.width() else box.enlarged(-end, -side)
        cuts(cell, layer, inner, size, space)
    for metal in layers:
        rect(cell, METAL[metal], box)
    return box


def label(cell, metal, box, text):
    cell.shapes(cell.layout().layer(*TEXT[metal])).insert(db.Text(text, db.Trans(box.center())))


# DEVICES
# Positions and boxes are in nm, the database unit; device sizes are in um, as in the schematics.
def mosfet(cell, kind, x, y, w, l, fingers=1, gate="top", series=False):
    """An nfet_01v8 or pfet_01v8 ("n" or "p"), its diffusion's lower left corner at (x, y).

    The gates run upwards and meet in a poly bar above the diffusion (gate="top") or below it. Every
    source and drain gets an m1 strip, left to right; series=True leaves the inner nodes uncontacted.
    A pfet's well comes from ring() or well().
    """
    w, l = nm(w), nm(l)
    inner = SERIES if series else SD
    length = fingers * l + (fingers - 1) * inner + 2 * SD
    diff = rect(cell, DIFF, db.Box(x, y, x + length, y + w))
    implant = rect(cell, NSDM if kind == "n" else PSDM, diff.enlarged(IMPLANT, IMPLANT))

    # gates and their bar
    gates = [x + SD + i * (l + inner) for i in range(fingers)]
    middle = (gates[0] + gates[-1] + l) // 2
    span = max(gates[-1] + l - gates[0], BAR)
    bar_y = y + w + BAR_GAP if gate == "top" else y - BAR_GAP - BAR
    bar = rect(cell, POLY, db.Box(snap(middle - span // 2), bar_y, snap(middle - span // 2) + span, bar_y + BAR))
    for left in gates:
        bottom, top = (y - ENDCAP, bar.top) if gate == "top" else (bar.bottom, y + w + ENDCAP)
        rect(cell, POLY, db.Box(left, bottom, left + l, top))
    contacts = cuts(cell, LICON, bar.enlarged(-80, -80), 170, 170)
    rect(cell, NPC, contacts.enlarged(100, 100))
    gate_strip = via(cell, contacts.enlarged(100, 45), "li", "m1")

    # source and drain columns
    columns = [x + SD // 2] + ([] if series else [left + l + inner // 2 for left in gates[:-1]]) + [x + length - SD // 2]
    strips = []
    for centre in columns:
        licons = cuts(cell, LICON, db.Box(centre - 85, y + 60, centre + 85, y + w - 60), 170, 170)
        strips.append(via(cell, db.Box(centre - STRIP // 2, licons.bottom - 80, centre + STRIP // 2, licons.top + 80), "li", "m1"))

    extent = implant + bar + gate_strip
    for left in gates:
        extent += db.Box(left, y - ENDCAP, left + l, y + w + ENDCAP)
    return {"sd": strips, "gate": gate_strip, "diff": diff, "box": extent}


def comb(cell, strips, y):
    """Joins m1 strips with an m1 bar centred on y, on the side away from the gate bar."""
    bar = rect(cell, METAL["m1"], db.Box(strips[0].left, y - STRIP // 2, strips[-1].right, y + STRIP // 2))
    for strip in strips:
        rect(cell, METAL["m1"], strip + db.Box(strip.left, bar.bottom, strip.right, bar.top))
    return bar


def strap(cell, strips, metal="m2"):
    """Joins m1 strips from above, with a bar on metal over their common height."""
    bar = db.Box(strips[0].left, max(s.bottom for s in strips), strips[-1].right, min(s.top for s in strips))
    for strip in strips:
        via(cell, db.Box(strip.left, bar.bottom, strip.right, bar.top), "m1", metal)
    return rect(cell, METAL[metal], bar)


def tap(cell, kind, box):
    """A tap strip, "p" for the substrate or "n" for an nwell, contacted up to m1."""
    rect(cell, TAP, box)
    rect(cell, PSDM if kind == "p" else NSDM, box.enlarged(IMPLANT, IMPLANT))
    upright = box.height() >= box.width()
    licons = cuts(cell, LICON, box.enlarged(*((-80, -120) if upright else (-120, -80))), 170, 170)
    return via(cell, licons.enlarged(*((45, 80) if upright else (80, 45))), "li", "m1")


def well(cell, box):
    return rect(cell, NWELL, box)


def ring(cell, kind, inside):
    """A guard ring of taps around the box inside, with its m1 sides (left, right, bottom, top).

    An "n" ring also draws the nwell under it and everything inside.
    """
    hole = inside.enlarged(RING_GAP, RING_GAP)
    outer = hole.enlarged(RING, RING)
    sides = [db.Box(outer.left, outer.bottom, hole.left, outer.top), db.Box(hole.right, outer.bottom, outer.right, outer.top),
             db.Box(outer.left, outer.bottom, outer.right, hole.bottom), db.Box(outer.left, hole.top, outer.right, outer.top)]
    inset = (RING - STRIP) // 2
    metal = []
    for n, side in enumerate(sides):
        rect(cell, TAP, side)
        rect(cell, PSDM if kind == "p" else NSDM, side.enlarged(IMPLANT, IMPLANT))
        strip = side.enlarged(-inset, 0) if n < 2 else side.enlarged(0, -inset)
        for layer in ("li", "m1"):
            rect(cell, METAL[layer], strip)
        metal.append(strip)

        # The cuts of the bottom and top sides keep clear of the corners, where the upright sides' cuts are.
        if n < 2:
            cuts(cell, LICON, side.enlarged(-80, -120), 170, 170)
            cuts(cell, MCON, strip.enlarged(-45, -60), 170, 190)
        else:
            span = db.Box(outer.left + RING + 120, side.bottom, outer.right - RING - 120, side.top)
            cuts(cell, LICON, span.enlarged(0, -80), 170, 170)
            cuts(cell, MCON, span.enlarged(0, -inset - 45), 170, 190)
    if kind == "n":
        well(cell, outer.enlarged(WELL, WELL))
    return {"m1": metal, "outer": outer}


def mim_cap(cell, x, y, w, l):
    """A cap_mim_m3_1, capm's lower left corner at (x, y), with its top plate on m4 and bottom on m3.

    Any other m3 must keep 1.34 um from capm, so the bottom plate is reached by widening its own m3.
    """
    capm = rect(cell, CAPM, db.Box(x, y, x + nm(w), y + nm(l)))
    bottom = rect(cell, METAL["m3"], capm.enlarged(200, 200))
    top = rect(cell, METAL["m4"], capm.enlarged(-200, -200))
    cuts(cell, VIA3, top.enlarged(-200, -200), 200, 200)
    return {"top": top, "bottom": bottom, "capm": capm}


def poly_resistor(cell, x, y, w, l):
    """An upright res_high_po whose body starts at (x, y), with an m1 box at each end.

    Other poly and diffusion must keep 0.48 um from its poly, and n+ diffusion 0.525 um.
    """
    w, l = nm(w), nm(l)
    poly = rect(cell, POLY, db.Box(x, y - HEAD, x + w, y + l + HEAD))
    rect(cell, POLY_RESISTOR, db.Box(x, y, x + w, y + l))
    rpm = poly.enlarged(200, 200)
    rect(cell, RPM, rpm.enlarged(max(0, (1270 - rpm.width() + 9) // 10 * 5), 0))
    rect(cell, PSDM, poly.enlarged(110, 110))
    rect(cell, NPC, poly.enlarged(95, 95))

    # slot contacts, each 0.19 x 2.0 um
    slots = max(1, (w - 160 + 350) // 540)
    ends = []
    for bottom in (y - 2000, y + l):
        first = x + snap((w - slots * 540 + 350) // 2)
        for i in range(slots):
            rect(cell, LICON, db.Box(first + i * 540, bottom, first + i * 540 + 190, bottom + 2000))
        ends.append(via(cell, db.Box(x, bottom - 80, x + w, bottom + 2080), "li", "m1"))
    return {"ends": ends, "poly": poly}


# BLOCKS
def draw_rst_sw(layout):
    cell = layout.create_cell("rst_sw")

    # NMOS in its substrate ring, gate contact at its foot
    nmos = mosfet(cell, "n", 0, 0, 1, 0.15, gate="bottom")
    substrate = ring(cell, "p", nmos["box"])

    # PMOS above, in its own well and ring, gate contact at its head; the well starts 0.3 um above the substrate ring
    y = substrate["outer"].top + 300 + WELL + RING + RING_GAP + ENDCAP
    pmos = mosfet(cell, "p", 0, y, 4, 0.15, gate="top")
    supply = ring(cell, "n", pmos["box"])

    # SUM and OUT join the two halves on m2, across both rings
    for n, net in enumerate(("SUM", "OUT")):
        low, high = nmos["sd"][n], pmos["sd"][n]
        via(cell, low, "m1", "m2")
        via(cell, high, "m1", "m2")
        rect(cell, METAL["m2"], db.Box(low.left, low.bottom, low.right, high.top))
        label(cell, "m2", (low, high)[n], net)

    label(cell, "m1", nmos["gate"], "R")
    label(cell, "m1", pmos["gate"], "RB")
    label(cell, "m1", substrate["m1"][2], "VSSA")
    label(cell, "m1", supply["m1"][3], "VDDA")
    return cell


def tied(cell, kind, x, y, w, l, gate):
    """A one-finger dummy with gate, source and drain joined on m1; "tie" holds its two m1 columns."""
    device = mosfet(cell, kind, x, y, w, l, gate=gate)
    left, right = device["sd"]
    bar = device["gate"]
    bottom, top = min(left.bottom, bar.bottom), max(left.top, bar.top)
    device["tie"] = [rect(cell, METAL["m1"], db.Box(strip.left, bottom, strip.right, top)) for strip in (left, right)]
    rect(cell, METAL["m1"], db.Box(left.left, bar.bottom, right.right, bar.top))
    return device


def reach(cell, device, target):
    """Runs a dummy's m1 columns up or down to the height of target."""
    for strip in device["tie"]:
        rect(cell, METAL["m1"], db.Box(strip.left, min(strip.bottom, target.bottom), strip.right, max(strip.top, target.top)))


def implant(cell, layer, first, last, row):
    """One implant over a row of devices from the first diffusion to the last, which leaves no narrow gap between them."""
    return rect(cell, layer, db.Box(first.left, row.bottom, last.right, row.top).enlarged(IMPLANT, IMPLANT))


def column(strip, bottom, top, width=None):
    """A box centred on a column strip between two heights, as wide as the strip unless told."""
    half = (width or strip.width()) // 2
    return db.Box(strip.center().x - half, bottom, strip.center().x + half, top)


def draw_ota(layout):
    cell = layout.create_cell("ota")
    m1, m2, m3, m4 = (METAL[name] for name in ("m1", "m2", "m3", "m4"))
    gap = 270                               # diffusion to diffusion
    pitch = nm(4) + SD                      # column pitch of the L=4 rows
    band = 600                              # height of a via band on a column

    # NBIAS ROWS
    # Two rows of six fingers share one gate bar. Each holds five of M7 and one of M5, with M5 at opposite
    # ends so that tail and sink share a centroid. Columns O V O V O V T below, T V O V O V O above.
    lower = mosfet(cell, "n", 0, 0, 1, 4, fingers=6, gate="top")
    upper_y = lower["diff"].top + 2 * BAR_GAP + BAR
    upper = mosfet(cell, "n", 0, upper_y, 1, 4, fingers=6, gate="bottom")
    lower_dummies, upper_dummies = [], []
    for x in (-gap - nm(4) - 2 * SD, lower["diff"].right + gap):
        lower_dummies.append(tied(cell, "n", x, 0, 1, 4, "top"))
        upper_dummies.append(tied(cell, "n", x, upper_y, 1, 4, "bottom"))
    for row in (lower, upper):
        implant(cell, NSDM, lower_dummies[0]["diff"], lower_dummies[1]["diff"], row["diff"])

    # INPUT PAIR
    # ABBA over columns 1 to 5 of the rows below: M1 outside with its gates at the head (INN), M2 inside
    # with its gates at the foot (INP). Columns D1 T N1 T D1. The gap below leaves room for the VSSA bar.
    pair_x = pitch
    pair_y = upper["sd"][0].top + 1100
    pair = [mosfet(cell, "n", pair_x + k * pitch, pair_y, 4, 4, gate="top" if k in (0, 3) else "bottom") for k in range(4)]
    columns = [pair[0]["sd"][0]] + [device["sd"][1] for device in pair]
    pair_dummies = [tied(cell, "n", x, pair_y, 4, 4, "bottom") for x in (pair_x - gap - nm(4) - 2 * SD, pair[3]["diff"].right + gap)]
    implant(cell, NSDM, pair_dummies[0]["diff"], pair_dummies[1]["diff"], pair[0]["diff"])
    inn = rect(cell, m1, pair[0]["gate"] + pair[3]["gate"])
    inp = rect(cell, m1, pair[1]["gate"] + pair[2]["gate"])

    inside = db.Box()
    for device in [lower, upper] + pair + lower_dummies + upper_dummies + pair_dummies:
        inside += device["box"]
    substrate = ring(cell, "p", inside)
    left_side, right_side, bottom_side, top_side = substrate["m1"]

    # PMOS ROW
    # Dummy, loads M3/M4 as ABBA (columns D1 V N1 V D1), dummy, M6 in 20 fingers (V O V ... V), dummy.
    # Every gate bar is at the foot, facing the pair.
    p_y = substrate["outer"].top + 300 + WELL + RING + RING_GAP + BAR_GAP + BAR
    x = lower_dummies[0]["diff"].left
    p_dummies, devices = [], []
    for kind in ("dummy", "loads", "dummy", "m6", "dummy"):
        if kind == "dummy":
            device = tied(cell, "p", x, p_y, 10, 1, "bottom")
            p_dummies.append(device)
        else:
            device = mosfet(cell, "p", x, p_y, 10, 1, fingers=4 if kind == "loads" else 20, gate="bottom")
        devices.append(device)
        x = device["diff"].right + gap
    loads, m6 = devices[1], devices[3]
    implant(cell, PSDM, p_dummies[0]["diff"], p_dummies[2]["diff"], loads["diff"])
    inside = db.Box()
    for device in devices:
        inside += device["box"]
    supply = ring(cell, "n", inside)
    top_strip = supply["m1"][3]

    # COMPENSATION
    # Rz in ten pieces of 32 um joined at alternate ends, both free ends at the head, N1 on the first and
    # CZ on the last. Cc is lifted so that its top plate reaches CZ's end on m4.
    out_x = max(substrate["outer"].right, supply["outer"].right + WELL) + 1000
    rz_x = out_x + 3000
    rz_y = substrate["outer"].bottom + 3500
    pieces = [poly_resistor(cell, rz_x + i * 1100, rz_y, 0.35, 32) for i in range(10)]
    for i in range(9):
        rect(cell, m1, pieces[i]["ends"][i % 2] + pieces[i + 1]["ends"][i % 2])
    cz_end = pieces[9]["ends"][1]
    cc = mim_cap(cell, cz_end.right + 2500, rz_y + 2500, 32, 32)

    # VSSA
    comb(cell, lower["sd"][1:6:2], bottom_side.center().y)
    for dummy in lower_dummies:
        reach(cell, dummy, bottom_side)
    vssa_bar = comb(cell, upper["sd"][1:6:2], upper["sd"][0].top + 140 + STRIP // 2)
    rect(cell, m1, db.Box(left_side.left, vssa_bar.bottom, right_side.right, vssa_bar.top))
    for dummy in upper_dummies + pair_dummies:
        reach(cell, dummy, vssa_bar)

    # VDDA
    comb(cell, loads["sd"][1:4:2], top_strip.center().y)
    comb(cell, m6["sd"][::2], top_strip.center().y)
    for dummy in p_dummies:
        reach(cell, dummy, top_strip)

    # TAIL
    tail_y = columns[0].bottom
    tail = [via(cell, column(strip, strip.bottom, strip.top, 330), "m1", "m3") for strip in (upper["sd"][0], lower["sd"][6])]
    for strip in columns[1:4:2]:
        via(cell, column(strip, tail_y, tail_y + band, 330), "m1", "m3")
    rect(cell, m3, db.Box(tail[0].left, tail_y, tail[1].right, tail_y + band))
    for stub in tail:
        rect(cell, m3, db.Box(stub.left, stub.bottom, stub.right, tail_y + band))

    # D1
    middle = columns[0].center().y
    pair_d1 = [via(cell, column(strip, middle - 300, middle + 300), "m1", "m2") for strip in columns[0:5:4]]
    rect(cell, m2, pair_d1[0] + pair_d1[1])
    load = loads["sd"]
    high = load[0].top - 2500
    load_d1 = [via(cell, column(strip, high - 300, high + 300), "m1", "m2") for strip in load[0:5:4]]
    rect(cell, m2, load_d1[0] + load_d1[1])
    gate = loads["gate"]
    via(cell, column(load[1], gate.bottom, gate.top, 400), "m1", "m2")
    channel = snap((top_side.top + supply["outer"].bottom) // 2)
    rect(cell, m2, column(load[1], channel - 150, high))
    rect(cell, m2, db.Box(load[1].left, channel - 150, columns[0].right, channel + 150))
    rect(cell, m2, column(columns[0], middle, channel + 150))

    # N1 along M6's gate strip
    level = m6["gate"]
    rise = db.Box(rz_x - 1300, level.bottom, rz_x - 1000, pieces[0]["ends"][1].top)
    rect(cell, m2, db.Box(load[2].left, level.bottom, rise.right, level.top))
    via(cell, column(load[2], load[2].bottom, load[2].bottom + band), "m1", "m2")
    rect(cell, m2, column(load[2], level.bottom, load[2].bottom + band))
    for strip in m6["sd"][1:20:4]:
        via(cell, column(strip, level.bottom, level.top, 600), "m1", "m2")
    pair_n1 = via(cell, column(columns[2], columns[2].top - band, columns[2].top), "m1", "m2")
    rect(cell, m2, column(columns[2], pair_n1.bottom, level.top))
    rz_n1 = via(cell, pieces[0]["ends"][1], "m1", "m2")
    rect(cell, m2, rise)
    rect(cell, m2, db.Box(rise.left, rz_n1.bottom, rz_n1.right, rz_n1.top))

    # OUT
    # M7's and M6's drains on m2, a trunk on m3 right of the rings, and along the foot to Cc's bottom plate.
    lower_out = [lower["sd"][i] for i in (0, 2, 4)]
    upper_out = [upper["sd"][i] for i in (2, 4, 6)]
    for strip in lower_out + upper_out:
        via(cell, strip, "m1", "m2")
    rect(cell, m2, lower_out[0] + lower_out[2])
    rect(cell, m2, lower_out[1] + upper_out[1])
    m7_out = rect(cell, m2, db.Box(upper_out[0].left, upper_out[0].bottom, out_x + 600, upper_out[0].top))
    drains = m6["sd"][1::2]
    low = drains[0].bottom + 2000
    for strip in drains:
        via(cell, column(strip, low - 300, low + 300), "m1", "m2")
    m6_out = rect(cell, m2, db.Box(drains[0].left, low - 300, out_x + 600, low + 300))
    trunk = rect(cell, m3, db.Box(out_x, substrate["outer"].bottom, out_x + 600, m6_out.top))
    for bar in (m7_out, m6_out):
        via(cell, db.Box(trunk.left, bar.bottom, trunk.right, bar.top), "m2", "m3")
    foot = rect(cell, m3, db.Box(trunk.left, trunk.bottom, cc["bottom"].right, trunk.bottom + 1000))
    rect(cell, m3, db.Box(cc["bottom"].left, foot.bottom, cc["bottom"].right, cc["bottom"].bottom))

    # CZ
    stack = via(cell, db.Box(cz_end.right + 300, cz_end.bottom, cz_end.right + 900, cz_end.top), "m1", "m4")
    rect(cell, m1, cz_end + stack)
    rect(cell, m4, db.Box(stack.left, stack.bottom, cc["top"].left + 1000, stack.top))

    # PBIAS has no device here and is labelled on a stub of its own.
    corner = p_dummies[0]["diff"].left
    pbias = rect(cell, m2, db.Box(corner, supply["outer"].top + 1000, corner + 1000, supply["outer"].top + 2000))
    label(cell, "m1", bottom_side, "VSSA")
    label(cell, "m1", top_strip, "VDDA")
    label(cell, "m1", inn, "INN")
    label(cell, "m1", inp, "INP")
    label(cell, "m1", lower["gate"], "NBIAS")
    label(cell, "m3", trunk, "OUT")
    label(cell, "m2", pbias, "PBIAS")
    return cell


def pad(cell, x, y, lower, upper, w=400, h=400):
    return via(cell, db.Box(x - w // 2, y - h // 2, x + w // 2, y + h // 2), lower, upper)


def hline(cell, metal, x1, x2, y, width):
    return rect(cell, METAL[metal], db.Box(min(x1, x2), y - width // 2, max(x1, x2), y + width // 2))


def vline(cell, metal, x, y1, y2, width):
    return rect(cell, METAL[metal], db.Box(x - width // 2, min(y1, y2), x + width // 2, max(y1, y2)))


# STEP 2 ARRAY
# The top left quadrant of the 18 x 20 grid, its outer corner first, mirrored into the other three so
# that every group of 4 or more cells has its centroid at the grid's centre: 5..2 bit units, D diode,
# F fixed part, * one of the centre cells below. A ring of dummies surrounds the grid.
QUADRANT = [
    "F5DFFFFDFF",
    "DFF4FD5FFF",
    "F5DF3FFDFF",
    "DFF4FD5FFF",
    "F5DF2FFDFF",
    "DFF4FD5FFF",
    "F5DF3FFDFF",
    "DFF4FD5FF*",
    "FFDFFFFD**",
]
# centre cells by (row, column): bit 0 and its point-mirror dummy, bit 1 across the centre, the rest paired
CENTRE = {(8, 9): "0", (9, 10): "x", (8, 10): "D", (9, 9): "D", (7, 9): "1", (10, 10): "1",
          (8, 8): "D", (9, 11): "D", (7, 10): "F", (10, 9): "F", (8, 11): "D", (9, 8): "x"}
ROWS, COLUMNS = 18, 20
PITCH_X, PITCH_Y = 9000, 5000
SLOTS = [1000, 2300, 3600, 4900, 6200, 7500]    # m3 track offsets in a column
BUSES = ["NF", "B5", "B4", "B3", "B2", "B1", "B0", "X", "Y5", "Y4", "Y3", "Y2", "Y1", "Y0"]


def placement():
    grid = {}
    for r in range(ROWS // 2):
        for c in range(COLUMNS // 2):
            kind = QUADRANT[r][c]
            if kind != "*":
                for row, column in ((r, c), (r, COLUMNS - 1 - c), (ROWS - 1 - r, c), (ROWS - 1 - r, COLUMNS - 1 - c)):
                    grid[row, column] = kind
    grid.update(CENTRE)
    for r in range(-1, ROWS + 1):
        for c in range(-1, COLUMNS + 1):
            grid.setdefault((r, c), "x")
    return grid


def nets(kind):
    """The inner node (unit drain, cascode source) and the output (cascode drain) of an F or bit tile."""
    if kind == "F":
        return "NF", "X"
    return f"B{kind}", f"Y{kind}"


def tile(cell, kind, x, y):
    """A unit cell (W=2 L=8) over its cascode cell (W=0.5 L=4), which sits under the unit's drain."""
    unit = mosfet(cell, "n", x, y + 2150, 2, 8, gate="top")
    cascode = mosfet(cell, "n", x + 4000, y + 1100, 0.5, 4, gate="bottom")
    source, inner = unit["sd"]
    output, below = cascode["sd"]
    rect(cell, METAL["m1"], db.Box(source.left, y + 200, source.right, source.top))
    rect(cell, METAL["m1"], db.Box(inner.left, below.bottom, inner.right, inner.top))
    if kind == "x":
        rect(cell, METAL["m1"], db.Box(x + 15, y + 200, inner.right, unit["gate"].top))
        return None
    if kind == "D":
        rect(cell, METAL["m1"], db.Box(x + 8100, inner.top - 300, inner.right, unit["gate"].top))
        rect(cell, METAL["m1"], db.Box(output.left, cascode["gate"].bottom, x + 4500, output.top))
    return {"inner": inner, "output": output}


def draw_array(cell, x0, y0):
    grid = placement()
    tiles = {}
    for (r, c), kind in grid.items():
        x, y = x0 + (c + 1) * PITCH_X, y0 + (ROWS - r) * PITCH_Y
        tiles[r, c] = (kind, x, y, tile(cell, kind, x, y))
    left, right = x0, x0 + (COLUMNS + 2) * PITCH_X
    bottom, top = y0, y0 + (ROWS + 2) * PITCH_Y
    guard = ring(cell, "p", db.Box(left - 200, bottom - 500, right - 200, top + 150))
    ring_left, ring_right = guard["m1"][0], guard["m1"][1]

    # Every row's ground rail lies on a substrate tap. The cells in the middle would otherwise be
    # 90 um from the ring, and Magic wants a tap within 15 um (LU.2).
    for r in range(-1, ROWS + 1):
        ry = y0 + (ROWS - r) * PITCH_Y
        tap(cell, "p", db.Box(ring_left.right + 700, ry - 50, ring_right.left - 700, ry + 350))
        rect(cell, METAL["m1"], db.Box(ring_left.left, ry, ring_right.right, ry + 400))
        rect(cell, NSDM, db.Box(left - 200, ry + 600, right - 200, ry + 4800))

    # VG2 and VCASC rows, out to a spine on each side
    vcasc_x = guard["outer"].left - 1500
    vg2_x = guard["outer"].right + 1500
    rows_y = [y0 + (ROWS - r) * PITCH_Y for r in range(ROWS)]
    for ry in rows_y:
        hline(cell, "m2", left + PITCH_X, vg2_x + 300, ry + 4565, 260)
        hline(cell, "m2", vcasc_x - 300, right - 600, ry + 685, 260)
        pad(cell, vg2_x, ry + 4565, "m2", "m3", 600, 400)
        pad(cell, vcasc_x, ry + 685, "m2", "m3", 600, 400)
    spine_bottom = rows_y[-1] + 300
    for (kind, x, y, t) in tiles.values():
        if t:
            pad(cell, x + 4290, y + 4565, "m1", "m2", 600, 260)
            pad(cell, x + 6290, y + 685, "m1", "m2", 600, 260)

    # column tracks, one for each net of the column
    slots = {}
    for c in range(COLUMNS):
        used = sorted({n for r in range(ROWS) if tiles[r, c][3] and tiles[r, c][0] != "D" for n in nets(tiles[r, c][0])}, key=BUSES.index)
        for i, net in enumerate(used):
            slots[c, net] = x0 + (c + 1) * PITCH_X + SLOTS[i]
    lowest = {}
    for (r, c), (kind, x, y, t) in tiles.items():
        if not t or kind == "D":
            continue
        inner_net, output_net = nets(kind)
        sx = slots[c, inner_net]
        via(cell, db.Box(t["inner"].left, y + 2600, t["inner"].right, y + 2970), "m1", "m2")
        rect(cell, METAL["m2"], db.Box(sx - 165, y + 2600, t["inner"].right, y + 2970))
        pad(cell, sx, y + 2785, "m2", "m3", 330, 370)
        ox = slots[c, output_net]
        via(cell, t["output"], "m1", "m2")
        rect(cell, METAL["m2"], db.Box(min(ox - 165, t["output"].left), y + 1160, max(ox + 165, t["output"].right), y + 1530))
        pad(cell, ox, y + 1345, "m2", "m3", 330, 370)
        for net, bottom in ((inner_net, y + 2600), (output_net, y + 1160)):
            lowest[c, net] = min(lowest.get((c, net), bottom), bottom)

    # buses above the ring
    bus_y = {net: guard["outer"].top + 1200 + i * 900 for i, net in enumerate(BUSES)}
    span = {}
    for (c, net), sx in slots.items():
        vline(cell, "m3", sx, lowest[c, net], bus_y[net] + 200, 400)
        pad(cell, sx, bus_y[net], "m2", "m3", 400, 400)
        lo, hi = span.get(net, (sx, sx))
        span[net] = (min(lo, sx), max(hi, sx))
    return {"ring": guard, "vg2_x": vg2_x, "vcasc_x": vcasc_x, "spine_bottom": spine_bottom, "bus_y": bus_y,
            "span": span, "top": bus_y[BUSES[-1]] + 200}


# STEP 1 AND TURNAROUND
STRINGS = 17        # 16 input strings and the tap
TAP_STRING = 8
TAP_ROWS = (3, 12)  # substrate taps above these strings, symmetric about the tap
TAP_CASCODE = 8
BREAK = 270         # diffusion to diffusion between cells


def cell_row(cell, kind, x, y, w, l, count, gate="top"):
    """count one-finger cells a diffusion break apart under one implant, their gates joined on m1."""
    cells = [mosfet(cell, kind, x + i * (nm(l) + 2 * SD + BREAK), y, w, l, gate=gate) for i in range(count)]
    implant(cell, NSDM if kind == "n" else PSDM, cells[0]["diff"], cells[-1]["diff"], cells[0]["diff"])
    line = rect(cell, METAL["m1"], cells[0]["gate"] + cells[-1]["gate"])
    return {"cells": cells, "gate": line}


def draw_step1(cell, x, y):
    """The step-1 strings (W=1 L=20 x6) between two dummy strings, with the PBIAS copy below them and the
    17 cascode cells above."""
    copy = mosfet(cell, "n", x, y, 1.46, 20, fingers=6)
    rows = [mosfet(cell, "n", x, y + 2400 + i * 2000 + 1400 * sum(i > j + 1 for j in TAP_ROWS), 1, 20, fingers=6)
            for i in range(STRINGS + 2)]
    dummies, strings = [rows[0], rows[-1]], rows[1:-1]
    inputs = [s for i, s in enumerate(strings) if i != TAP_STRING]
    tap_string = strings[TAP_STRING]

    # The tap is the middle string, so each of its cells lies at the centroid of the input's cells of the
    # same series position and a linear gradient cancels position by position. Its cells are not spread
    # over other rows: the drain-end cell weighs 3.6 times the source-end one (0.24 against 0.067 %/mV),
    # so offsets that alternate from one position to the next would not cancel.

    # NI0..NI5 over the input strings only
    for k in range(6):
        for s in inputs:
            via(cell, s["sd"][k], "m1", "m2")
        first = inputs[0]["sd"][k]
        rect(cell, METAL["m2"], db.Box(first.left, first.bottom, first.right, inputs[-1]["sd"][k].top))

    # dummies, every strip and the gate on VSSA
    for dummy in dummies:
        bar = dummy["gate"]
        for strip in dummy["sd"]:
            rect(cell, METAL["m1"], db.Box(strip.left, strip.bottom, strip.right, bar.top))
        rect(cell, METAL["m1"], db.Box(dummy["sd"][0].left, bar.bottom, dummy["sd"][-1].right, bar.top))

    # gates
    for s in [copy] + strings:
        pad(cell, x + 10000, s["gate"].center().y, "m1", "m2", 400, 260)
    vline(cell, "m2", x + 10000, copy["gate"].bottom, strings[-1]["gate"].top, 400)

    # cascode row
    row_y = rows[-1]["gate"].top + 1100
    cascodes = [mosfet(cell, "n", x + i * 5400, row_y, 8, 4) for i in range(STRINGS)]
    tap_cascode = cascodes[TAP_CASCODE]
    others = [c for i, c in enumerate(cascodes) if i != TAP_CASCODE]
    ni0 = hline(cell, "m2", x, others[-1]["sd"][0].right, row_y + 700, 400)
    for c in others:
        pad(cell, c["sd"][0].center().x, ni0.center().y, "m1", "m2", 260, 400)
        drain = c["sd"][1]
        rect(cell, METAL["m1"], db.Box(drain.left - 300, drain.top - 300, drain.right, c["gate"].top))
    drains = inputs[-1]["sd"][0]
    rect(cell, METAL["m2"], db.Box(drains.left, drains.top - 100, drains.right, ni0.top))
    gate_y = cascodes[0]["gate"].center().y
    for c in cascodes:
        pad(cell, c["gate"].center().x, gate_y, "m1", "m2", 400, 260)
    ibias = hline(cell, "m2", cascodes[0]["gate"].center().x - 200, cascodes[-1]["gate"].center().x + 200, gate_y, 260)

    # IBIAS over the NI0 bar
    pad(cell, x + 10000, strings[-1]["gate"].top - 200, "m2", "m3", 400, 400)
    pad(cell, x + 10000, gate_y, "m2", "m3", 400, 400)
    vline(cell, "m3", x + 10000, strings[-1]["gate"].top - 400, gate_y + 200, 400)

    # NT0 round the left end
    source = tap_cascode["sd"][0]
    route_y = row_y - 500
    rect(cell, METAL["m1"], db.Box(source.left, route_y - 130, source.right, source.top))
    hline(cell, "m1", x - 1300, source.right, route_y, 260)
    vline(cell, "m1", x - 1150, route_y + 130, tap_string["sd"][0].bottom, 300)
    hline(cell, "m1", x - 1300, tap_string["sd"][0].right, tap_string["sd"][0].center().y, 300)

    hline(cell, "m1", x - 1300, copy["sd"][0].right, copy["sd"][0].center().y, 300)

    # ring, taps and sources
    box = db.Box(x - 1300, copy["box"].bottom, cascodes[-1]["box"].right, cascodes[-1]["box"].top)
    for c in cascodes + rows + [copy]:
        box += c["box"]
    guard = ring(cell, "p", box)
    for j in TAP_ROWS:
        bar = strings[j]["gate"].top + 385
        contact = tap(cell, "p", db.Box(x + 400, bar, x + 121630, bar + 400))
        rect(cell, METAL["m1"], db.Box(contact.left, contact.bottom, guard["m1"][1].right, contact.top))
    for s in [copy] + rows:
        right = s["sd"][-1]
        rect(cell, METAL["m1"], db.Box(right.left, right.center().y - 150, guard["m1"][1].right, right.center().y + 150))
    pd = tap_cascode["sd"][1]
    pd_pad = pad(cell, pd.center().x, pd.top - 600, "m1", "m3", 400, 400)
    label(cell, "m2", ibias, "IBIAS")
    label(cell, "m1", copy["sd"][0], "PBIAS")
    return {"ring": guard, "pd": pd_pad}


def draw_turnaround(cell, x, y):
    """The PMOS diode string A (PD) and its copy B (VCASC), W=4 L=20 x6, as two rows of cells from x with
    a dummy at each end. Column k holds series position k + 1 of both strings, A below in even columns
    and above in odd ones, so that the cells read ABBA ABBA ABBA column by column from the bottom."""
    gap = 800                       # between the rows, for the links that cross over at each boundary
    rows = []
    for ry, gate in ((y, "bottom"), (y + nm(4) + gap, "top")):
        row = cell_row(cell, "p", x, ry, 4, 20, 6, gate=gate)

        # An end cell needs only a neighbour across the usual break, so the dummies are L=2, which also
        # keeps VCASC's way out short.
        ends = (x - BREAK - nm(2) - 2 * SD, row["cells"][-1]["diff"].right + BREAK)
        dummies = [tied(cell, "p", dx, ry, 4, 2, gate) for dx in ends]
        implant(cell, PSDM, dummies[0]["diff"], dummies[1]["diff"], row["cells"][0]["diff"])
        row["dummies"] = dummies
        rows.append(row)
    lower, upper = rows

    # NPD1..5 and NPC1..5
    # At every boundary the string on the left below goes on above on the right, and the other the
    # other way: one link rises on m1 and the other falls on m2.
    rise_y = lower["cells"][0]["diff"].top + 300
    fall_y = rise_y + 300
    m1, m2 = METAL["m1"], METAL["m2"]
    for k in range(1, 6):
        low_left, low_right = lower["cells"][k - 1]["sd"][1], lower["cells"][k]["sd"][0]
        high_left, high_right = upper["cells"][k - 1]["sd"][1], upper["cells"][k]["sd"][0]
        rect(cell, m1, db.Box(low_left.left, low_left.top - 300, low_left.right, rise_y + 150))
        rect(cell, m1, db.Box(low_left.left, rise_y - 150, high_right.right, rise_y + 150))
        rect(cell, m1, db.Box(high_right.left, rise_y - 150, high_right.right, high_right.bottom + 300))
        via(cell, column(high_left, high_left.bottom, high_left.bottom + 600), "m1", "m2")
        via(cell, column(low_right, low_right.top - 600, low_right.top), "m1", "m2")
        rect(cell, m2, db.Box(high_left.left, fall_y - 150, high_left.right, high_left.bottom + 600))
        rect(cell, m2, db.Box(high_left.left, fall_y - 150, low_right.right, fall_y + 150))
        rect(cell, m2, db.Box(low_right.left, low_right.top - 600, low_right.right, fall_y + 150))

    # PD: A's drain on its own gates, both rows' gates joined on m2
    drain = lower["cells"][0]["sd"][0]
    rect(cell, m1, db.Box(drain.left, lower["gate"].bottom, lower["gate"].right, lower["gate"].top))
    rect(cell, m1, db.Box(drain.left, lower["gate"].bottom, drain.right, drain.top))
    for row in rows:
        pad(cell, x + 10000, row["gate"].center().y, "m1", "m2", 400, 260)
    vline(cell, "m2", x + 10000, lower["gate"].center().y, upper["gate"].center().y, 400)

    # ring, dummies and sources
    box = db.Box()
    for row in rows:
        for device in row["cells"] + row["dummies"]:
            box += device["box"]
    guard = ring(cell, "n", box)
    left_side, right_side = guard["m1"][0], guard["m1"][1]
    for row in rows:
        start, end = row["dummies"][0]["sd"][0], row["cells"][-1]["sd"][1]
        rect(cell, m1, db.Box(left_side.left, start.center().y - 150, start.right, start.center().y + 150))
        rect(cell, m1, db.Box(end.left, end.center().y - 150, right_side.right, end.center().y + 150))

    # VCASC leaves at the left end, away from the pair
    vcasc = upper["cells"][0]["sd"][0]
    return {"ring": guard, "gate": lower["gate"], "vcasc": pad(cell, vcasc.center().x, vcasc.center().y, "m1", "m3", 400, 400)}


# STEERING
def cmos(cell, x, yn, yp, w, join):
    """An nfet under a pfet (L=0.15), gate bars facing each other, joined on m1 when they share a gate."""
    n = mosfet(cell, "n", x, yn, w, 0.15, gate="top")
    p = mosfet(cell, "p", x, yp, w, 0.15, gate="bottom")
    if join:
        rect(cell, METAL["m1"], db.Box(n["gate"].left, n["gate"].bottom, n["gate"].right, p["gate"].top))
    return n, p


def down(cell, strip, bus, hop=True):
    rect(cell, METAL["m1"], db.Box(strip.left, bus.bottom, strip.right, strip.top))
    if hop:
        via(cell, db.Box(strip.left, bus.bottom, strip.right, bus.top), "m1", "m2")


def up(cell, strip, bus, hop=True):
    rect(cell, METAL["m1"], db.Box(strip.left, strip.bottom, strip.right, bus.top))
    if hop:
        via(cell, db.Box(strip.left, bus.bottom, strip.right, bus.top), "m1", "m2")


def draw_steering(cell, left, right, y, bits, output_x):
    """Bit slices (gates from Yk to X and to VDUM, and an inverter) and the output gates to SUM and VDUM.

    bits maps k to the x of its Y line, which comes up on m3 from the array's bus.
    """
    yn = y + 3400
    yp = yn + 420 + 3000
    low = {name: db.Box(left, y + i * 900 - 200, right, y + i * 900 + 200) for i, name in enumerate(("VSSA", "VDUM", "X"))}
    high = {name: db.Box(left, yp + 1320 + i * 900 - 200, right, yp + 1320 + i * 900 + 200) for i, name in enumerate(("VDUM", "X", "VDDA"))}
    substrate = tap(cell, "p", low["VSSA"])
    supply = tap(cell, "n", high["VDDA"])
    low["VSSA"], high["VDDA"] = substrate, supply
    for name in ("VDUM", "X"):
        rect(cell, METAL["m2"], low[name])
        rect(cell, METAL["m2"], high[name])
    well(cell, db.Box(left - 400, yn + 420 + 1500, right + 400, high["VDDA"].top + 400))
    middle = (yn + 420 + yp) // 2

    ends = {}
    for k, yx in bits.items():
        xa, xb, xc = yx + 900, yx + 2300, yx + 3700
        a = cmos(cell, xa, yn, yp, 0.42, True)      # TDN / TXP on GB
        b = cmos(cell, xb, yn, yp, 0.42, True)      # TXN / TDP on G
        c = cmos(cell, xc, yn, yp, 0.42, True)      # inverter

        # Y
        ylow = hline(cell, "m2", yx - 200, b[0]["sd"][0].right, y + 2700, 400)
        yhigh = hline(cell, "m2", yx - 200, b[1]["sd"][0].right, yp + 720, 400)
        for n, p in (a, b):
            down(cell, n["sd"][0], ylow)
            up(cell, p["sd"][0], yhigh)
        pad(cell, yx, ylow.center().y, "m2", "m3")
        pad(cell, yx, yhigh.center().y, "m2", "m3")
        ends[k] = yhigh.top

        down(cell, a[0]["sd"][1], low["VDUM"])
        up(cell, a[1]["sd"][1], high["X"])
        down(cell, b[0]["sd"][1], low["X"])
        up(cell, b[1]["sd"][1], high["VDUM"])
        down(cell, c[0]["sd"][0], low["VSSA"], hop=False)
        up(cell, c[1]["sd"][0], high["VDDA"], hop=False)

        # G and GB
        g = hline(cell, "m1", b[0]["gate"].left, c[0]["gate"].right, middle, 300)
        label(cell, "m1", g, f"G{k}")
        drain_n, drain_p = c[0]["sd"][1], c[1]["sd"][1]
        via(cell, drain_n, "m1", "m2")
        via(cell, drain_p, "m1", "m2")
        rect(cell, METAL["m2"], db.Box(drain_n.left, drain_n.bottom, drain_n.right, drain_p.top))
        pad(cell, a[0]["gate"].center().x, middle, "m1", "m2", 370, 320)
        hline(cell, "m2", a[0]["gate"].center().x - 185, drain_n.right, middle, 320)

    # output gates
    d = cmos(cell, output_x, yn, yp, 0.5, False)
    e = cmos(cell, output_x + 1600, yn, yp, 0.5, False)
    for n, p in (d, e):
        down(cell, n["sd"][0], low["X"])
        up(cell, p["sd"][0], high["X"])
    down(cell, e[0]["sd"][1], low["VDUM"])
    up(cell, e[1]["sd"][1], high["VDUM"])
    sum_n, sum_p = d[0]["sd"][1], d[1]["sd"][1]
    via(cell, sum_n, "m1", "m2")
    via(cell, sum_p, "m1", "m2")
    total = rect(cell, METAL["m2"], db.Box(sum_n.left, sum_n.bottom, sum_n.right, sum_p.top))
    label(cell, "m2", total, "SUM")
    for device, name in ((d[0], "RS"), (d[1], "RSB"), (e[0], "RD"), (e[1], "RDB")):
        label(cell, "m1", device["gate"], name)
    label(cell, "m2", low["VDUM"], "VDUM")
    return {"low": low, "high": high, "ends": ends}


def draw_iref(layout):
    cell = layout.create_cell("iref")
    array = draw_array(cell, 0, 0)
    bus_y = array["bus_y"]
    step1 = draw_step1(cell, 3000, array["top"] + 3000)
    y = step1["ring"]["outer"].top + 300 + WELL + RING + RING_GAP + BAR_GAP + BAR
    turnaround = draw_turnaround(cell, 3000, y)

    # Steering sits over the buses at the right. Each bit's Y line rises in the gap between two columns
    # of tracks, which sets the slices' pitch.
    def gap(c):
        return (c + 1) * PITCH_X + 8750

    bits = {k: gap(19 - k) for k in range(6)}
    x_join = gap(13)
    steering = draw_steering(cell, x_join - 600, gap(20) + 7300, array["top"] + 1500, bits, gap(20) + 5000)
    span = dict(array["span"])
    span["X"] = (min(x_join, span["X"][0]), span["X"][1])
    for k, yx in bits.items():
        lo, hi = span[f"Y{k}"]
        span[f"Y{k}"] = (min(lo, yx), max(hi, yx))
        vline(cell, "m3", yx, bus_y[f"Y{k}"] - 200, steering["ends"][k], 400)
        pad(cell, yx, bus_y[f"Y{k}"], "m2", "m3")
    for net, (lo, hi) in span.items():
        hline(cell, "m2", lo - 200, hi + 200, bus_y[net], 400)

    # X and VDUM rails
    low, high = steering["low"], steering["high"]
    pad(cell, x_join, bus_y["X"], "m2", "m3")
    for net, x, bottom in (("X", x_join, bus_y["X"] - 200), ("VDUM", x_join + 1000, low["VDUM"].bottom)):
        vline(cell, "m3", x, bottom, high[net].top, 400)
        pad(cell, x, low[net].center().y, "m2", "m3")
        pad(cell, x, high[net].center().y, "m2", "m3")

    # VCASC and PD
    vcasc = turnaround["vcasc"]
    vline(cell, "m3", array["vcasc_x"], array["spine_bottom"], vcasc.top, 600)
    hline(cell, "m3", array["vcasc_x"] - 300, vcasc.right, vcasc.center().y, 400)
    pd = step1["pd"]
    vline(cell, "m3", pd.center().x, pd.bottom, turnaround["gate"].center().y + 200, 400)
    pad(cell, pd.center().x, turnaround["gate"].center().y, "m1", "m3")

    # VG2 decoupling
    top = high["VDDA"].top + 4000
    cap = mim_cap(cell, array["vg2_x"] - 24500, top, 22, 22)
    vline(cell, "m3", array["vg2_x"], array["spine_bottom"], top - 1500, 600)
    pad(cell, array["vg2_x"], top - 1700, "m3", "m4", 600, 400)
    vline(cell, "m4", array["vg2_x"], top - 1900, top + 11000, 600)
    hline(cell, "m4", cap["top"].right - 1000, array["vg2_x"] + 300, top + 11000, 1000)

    # ground
    ground = array["ring"]["m1"][3]
    step1_ring = step1["ring"]["m1"]
    for x in (20000, 100000):
        rect(cell, METAL["m1"], db.Box(x - 1000, ground.bottom, x + 1000, step1_ring[2].top))
    x = x_join + 3000
    rect(cell, METAL["m1"], db.Box(x - 1000, ground.bottom, x + 1000, low["VSSA"].top))
    plate = cap["bottom"]
    rect(cell, METAL["m3"], db.Box(step1_ring[1].left - 200, plate.bottom, plate.left, plate.bottom + 2000))
    pad(cell, step1_ring[1].center().x, plate.bottom + 1000, "m1", "m3", 400, 1000)

    # supply
    supply = turnaround["ring"]["m1"][1]
    x = x_join + 5000
    pad(cell, x, high["VDDA"].center().y, "m1", "m4", 500, 500)
    vline(cell, "m4", x, high["VDDA"].center().y - 200, supply.center().y + 1000, 600)
    hline(cell, "m4", supply.center().x - 200, x + 300, supply.center().y, 2000)
    pad(cell, supply.center().x, supply.center().y, "m1", "m4", 400, 2000)

    label(cell, "m1", ground, "VSSA")
    label(cell, "m1", supply, "VDDA")
    label(cell, "m4", db.Box(array["vg2_x"] - 300, top + 2000, array["vg2_x"] + 300, top + 4000), "VG2")
    spine = array["spine_bottom"]
    label(cell, "m3", db.Box(array["vcasc_x"] - 300, spine + 1000, array["vcasc_x"] + 300, spine + 3000), "VCASC")
    return cell


DRAWN = {"rst_sw": draw_rst_sw, "ota": draw_ota, "iref": draw_iref}


def write(name, draw):
    """Draws one block with draw(layout) into build/layout/NAME.gds."""
    folder = Path("build/layout")
    folder.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    layout.write(str(folder / f"{name}.gds"))


def main(names):
    for name in names or DRAWN:
        write(name, DRAWN[name])


if __name__ == "__main__":
    main(sys.argv[1:])
