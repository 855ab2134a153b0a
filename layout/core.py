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


DRAWN = {"rst_sw": draw_rst_sw, "ota": draw_ota}


def main(names):
    folder = Path("build/layout")
    folder.mkdir(parents=True, exist_ok=True)
    for name in names or DRAWN:
        layout = db.Layout()
        layout.dbu = 0.001
        DRAWN[name](layout)
        layout.write(str(folder / f"{name}.gds"))


if __name__ == "__main__":
    main(sys.argv[1:])
