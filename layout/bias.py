import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from core import (BAR, BAR_GAP, ENDCAP, METAL, NSDM, PSDM, RING, RING_GAP, SD, WELL,  # noqa: E402
                  hline, implant, label, mim_cap, mosfet, nm, pad, reach, rect, ring, tap, tied, via, vline, well,
                  write)

BREAK = 270             # diffusion to diffusion between cells
UNIT = nm(4) + 2 * SD + BREAK
ROW_GAP = 700           # rows that face each other across a VSSA comb
M1, M2, M3 = (METAL[name] for name in ("m1", "m2", "m3"))


def tie_row(cell, device, target):
    """A dummy row: every strip on its own gate and on to the height of target."""
    bar = device["gate"]
    for strip in device["sd"]:
        rect(cell, M1, db.Box(strip.left, min(strip.bottom, bar.bottom, target.bottom), strip.right,
                              max(strip.top, bar.top, target.top)))
    rect(cell, M1, db.Box(device["sd"][0].left, bar.bottom, device["sd"][-1].right, bar.top))


def bound(devices):
    box = db.Box()
    for device in devices:
        box += device["box"]
    return box


# SENSE
# Four rows of four W=2 L=8 fingers between a dummy row below and above, a tied dummy at each end.
# Rows 1 and 2, and rows 3 and 4, share a gate bar; the VSSA combs run between the other rows.
def draw_sense(cell, x, y):
    w, l = 2, 8
    shared = nm(w) + 2 * BAR_GAP + BAR
    ys = [y]
    for step in (nm(w) + ROW_GAP, shared, nm(w) + ROW_GAP, shared, nm(w) + ROW_GAP):
        ys.append(ys[-1] + step)
    gates = ["bottom", "top", "bottom", "top", "bottom", "top"]
    rows, ends = [], []
    for ry, gate in zip(ys, gates):
        row = mosfet(cell, "n", x, ry, w, l, fingers=4, gate=gate)
        pair = [tied(cell, "n", x - BREAK - nm(l) - 2 * SD, ry, w, l, gate),
                tied(cell, "n", row["diff"].right + BREAK, ry, w, l, gate)]
        implant(cell, NSDM, pair[0]["diff"], pair[1]["diff"], row["diff"])
        rows.append(row)
        ends.append(pair)
    guard = ring(cell, "p", bound(rows + [d for pair in ends for d in pair]))
    left_side, right_side = guard["m1"][0], guard["m1"][1]

    # VSSA combs, each across the whole ring
    for below, above in ((0, 1), (2, 3), (4, 5)):
        centre = ys[above] - ROW_GAP // 2
        bar = rect(cell, M1, db.Box(left_side.left, centre - 130, right_side.right, centre + 130))
        for index in (below, above):
            if index in (0, 5):
                tie_row(cell, rows[index], bar)
            else:
                for strip in rows[index]["sd"][0::2]:
                    rect(cell, M1, strip + db.Box(strip.left, bar.bottom, strip.right, bar.top))
            for dummy in ends[index]:
                reach(cell, dummy, bar)

    # H on m2 over the drain columns, out above the ring
    top = guard["outer"].top + 700
    columns = []
    for k in (1, 3):
        for row in rows[1:5]:
            via(cell, row["sd"][k], "m1", "m2")
        strip = rows[1]["sd"][k]
        columns.append(rect(cell, M2, db.Box(strip.left, strip.bottom, strip.right, top)))

    # VG2 joins both gate bars over the middle source column and leaves below
    middle = rows[1]["sd"][2].center().x
    for row in (rows[1], rows[3]):
        pad(cell, middle, row["gate"].center().y, "m1", "m2", 400, 260)
    vg2 = vline(cell, "m2", middle, rows[3]["gate"].center().y, guard["outer"].bottom - 1500, 300)
    return {"ring": guard, "columns": columns, "vg2": vg2}


# NBIAS DIODE
def draw_nbias(cell, x, y):
    units = [tied(cell, "n", x, y, 1, 4, "top"), mosfet(cell, "n", x + UNIT, y, 1, 4, gate="top"),
             tied(cell, "n", x + 2 * UNIT, y, 1, 4, "top")]
    implant(cell, NSDM, units[0]["diff"], units[2]["diff"], units[1]["diff"])
    diode = units[1]
    drain, source = diode["sd"]
    gate = diode["gate"]
    rect(cell, M1, db.Box(drain.left, gate.bottom, gate.right, gate.top))
    rect(cell, M1, db.Box(drain.left, drain.bottom, drain.right, gate.top))
    guard = ring(cell, "p", bound(units))
    bottom = guard["m1"][2]
    rect(cell, M1, db.Box(source.left, bottom.bottom, source.right, source.top))
    for dummy in (units[0], units[2]):
        reach(cell, dummy, bottom)
    stack = pad(cell, gate.center().x, gate.center().y, "m1", "m4", 500, 500)
    return {"ring": guard, "stack": stack}


# PMOS UNITS AND LOAD STRING
# Units D MP1 MP0 MBS MBS MBS D on one row, gate bars up; the 13-cell string above, gate bar down.
def draw_pmos(cell, x, y):
    units = []
    for k in range(7):
        if k in (0, 6):
            units.append(tied(cell, "p", x + k * UNIT, y, 1, 4, "top"))
        else:
            units.append(mosfet(cell, "p", x + k * UNIT, y, 1, 4, gate="top"))
    implant(cell, PSDM, units[0]["diff"], units[6]["diff"], units[0]["diff"])
    line = rect(cell, M1, units[1]["gate"] + units[5]["gate"])

    # The string's gate bar keeps 0.4 um from the units' bars; its own cuts would clash with theirs.
    string_y = y + nm(1) + 2 * (BAR_GAP + BAR) + 400
    string = mosfet(cell, "p", x, string_y, 1, 4, fingers=13, gate="bottom")
    band = rect(cell, M1, db.Box(line.left, line.bottom, line.right, string["gate"].top))

    guard = ring(cell, "n", bound(units + [string]))
    bottom, top_side = guard["m1"][2], guard["m1"][3]

    # VDDA
    for unit in units[1:6]:
        source = unit["sd"][1]
        rect(cell, M1, db.Box(source.left, bottom.bottom, source.right, source.top))
    for dummy in (units[0], units[6]):
        reach(cell, dummy, bottom)
    end = string["sd"][0]
    rect(cell, M1, db.Box(end.left, end.bottom, end.right, top_side.top))

    # PBIAS diode
    drain = units[2]["sd"][0]
    rect(cell, M1, db.Box(drain.left, drain.bottom, drain.right, line.top))

    # BS
    boost = [unit["sd"][0] for unit in units[3:6]]
    for strip in boost:
        via(cell, strip, "m1", "m2")
    bs = hline(cell, "m2", boost[0].left, boost[-1].right, y + nm(1) // 2, 300)

    nbias = units[1]["sd"][0]
    via(cell, nbias, "m1", "m2")
    h = string["sd"][13]
    via(cell, h, "m1", "m2")
    return {"ring": guard, "band": band, "bs": bs, "nbias": nbias, "h": h}


# START-UP LOGIC
# The boost switch, then the three inverters to UP, NMOS over a substrate tap and PMOS under a well tap.
def draw_logic(cell, x, y):
    yn = y + 400 + 700
    yp = yn + 420 + 2000
    middle = yp - 1150                      # inverter inputs; UP runs at the switch's gate bar
    switch = mosfet(cell, "p", x + 800, yp, 1, 2, gate="bottom")
    column = switch["diff"].right + 1200
    stages = []
    for wn, wp, l in ((0.42, 0.42, 1), (0.42, 0.84, 0.15), (0.42, 0.84, 0.15)):
        n = mosfet(cell, "n", column, yn, wn, l, gate="top")
        p = mosfet(cell, "p", column, yp, wp, l, gate="bottom")
        rect(cell, M1, db.Box(n["gate"].left, n["gate"].bottom, n["gate"].right, p["gate"].top))
        rect(cell, M1, db.Box(column - 600, middle - 150, n["gate"].left + 10, middle + 150))
        stages.append((n, p))
        column = n["diff"].right + 1000
    right = column - 1000 + 800
    ground = tap(cell, "p", db.Box(x, y, right, y + 400))
    supply_y = yp + nm(1) + 700
    supply = tap(cell, "n", db.Box(x, supply_y, right, supply_y + 400))
    well(cell, db.Box(x - 400, yn + 420 + 800, right + 400, supply_y + 800))

    # supplies, drains and the chain
    for k, (n, p) in enumerate(stages):
        source = n["sd"][0]
        rect(cell, M1, db.Box(source.left, ground.bottom, source.right, source.top))
        source = p["sd"][0]
        rect(cell, M1, db.Box(source.left, source.bottom, source.right, supply.top))
        low, high = n["sd"][1], p["sd"][1]
        via(cell, low, "m1", "m2")
        via(cell, high, "m1", "m2")
        rect(cell, M2, db.Box(low.left, low.bottom, low.right, high.top))
        if k < 2:
            following = stages[k + 1][0]["diff"].left
            pad(cell, following - 400, middle, "m1", "m2", 400, 260)
            rect(cell, M2, db.Box(low.left, middle - 150, following - 200, middle + 150))
    h = pad(cell, stages[0][0]["diff"].left - 400, middle, "m1", "m3", 400, 400)

    # UP to the switch's gate
    last = stages[2][0]["sd"][1]
    gate = switch["gate"]
    pad(cell, last.center().x, gate.center().y, "m2", "m3", 400, 400)
    pad(cell, gate.center().x, gate.center().y, "m1", "m3", 400, 400)
    hline(cell, "m3", gate.center().x, last.center().x, gate.center().y, 300)
    up = db.Box(last.left, stages[2][0]["sd"][1].bottom, last.right, stages[2][1]["sd"][1].top)

    # BS in, VCASC out
    bs, vcasc = switch["sd"]
    via(cell, bs, "m1", "m2")
    via(cell, vcasc, "m1", "m2")
    out = rect(cell, M2, db.Box(vcasc.left, vcasc.bottom, vcasc.right, supply.top + 1200))
    return {"ground": ground, "supply": supply, "h": h, "bs": bs, "vcasc": out, "up": up}


def draw_bias(layout):
    cell = layout.create_cell("bias")

    # PLACEMENT
    # The NBIAS diode's ring is the origin, the sense ring is top-aligned beside it, the PMOS ring sits
    # over both with MP1's drain above the diode's gate, and the start-up logic lies right of the PMOS
    # ring over the sense's right end. The sense is first drawn in a scratch layout to learn its outline.
    scratch = db.Layout()
    scratch.dbu = layout.dbu
    outline = draw_sense(scratch.create_cell("sense"), 0, 0)["ring"]["outer"]
    nbias = draw_nbias(cell, 0, 0)
    b_ring = nbias["ring"]["outer"]
    sense = draw_sense(cell, b_ring.right + 1000 - outline.left, b_ring.top - outline.top)
    a_ring = sense["ring"]["outer"]

    # MP1's drain over the diode's gate
    gate_x = nbias["stack"].center().x
    pmos_x = gate_x - (UNIT + SD // 2)
    pmos_y = a_ring.top + 300 + WELL + RING + RING_GAP + ENDCAP
    pmos = draw_pmos(cell, pmos_x, pmos_y)
    c_ring = pmos["ring"]["outer"]

    trunk_x = c_ring.right + WELL + 1500
    logic = draw_logic(cell, trunk_x + 1500, a_ring.top + 900)

    # NBIAS
    strip = pmos["nbias"]
    vline(cell, "m2", strip.center().x, nbias["stack"].bottom, strip.top, strip.width())

    # H
    bar_y = a_ring.top + 500
    first = sense["columns"][0]
    hline(cell, "m2", first.left, trunk_x + 200, bar_y, 400)
    pad(cell, trunk_x, bar_y, "m2", "m3", 400, 400)
    h = pmos["h"]
    hline(cell, "m2", h.left, trunk_x + 200, h.center().y, 300)
    pad(cell, trunk_x, h.center().y, "m2", "m3", 400, 400)
    hline(cell, "m3", trunk_x, logic["h"].right, logic["h"].center().y, 300)

    # BS
    bs = pmos["bs"]
    hline(cell, "m2", bs.left, logic["bs"].right, bs.center().y, 300)
    rect(cell, M2, db.Box(logic["bs"].left, bs.bottom, logic["bs"].right, logic["bs"].top))

    # CAPACITORS
    # XC0 under the NBIAS diode, XC1 over the PMOS region, XCH over the logic.
    c0 = mim_cap(cell, b_ring.left - 1000, b_ring.bottom - 1700 - nm(16), 16, 16)
    vline(cell, "m4", gate_x, c0["top"].top - 1000, nbias["stack"].top, 600)
    a_left = sense["ring"]["m1"][0]
    y = c0["capm"].center().y
    rect(cell, M3, db.Box(c0["bottom"].right - 200, y - 500, a_left.center().x, y + 500))
    pad(cell, a_left.center().x, y, "m1", "m3", 400, 1000)

    c1 = mim_cap(cell, c_ring.left + 1000, c_ring.top + 2500, 16, 16)
    band = pmos["band"]
    stack = pad(cell, band.left + 1200, band.center().y, "m1", "m3", 400, 400)
    rect(cell, M3, db.Box(stack.left, stack.bottom, stack.right, c1["bottom"].bottom + 500))
    top_side = pmos["ring"]["m1"][3]
    x = c1["capm"].left + 10000
    pad(cell, x, top_side.center().y, "m1", "m4", 500, 500)
    vline(cell, "m4", x, top_side.center().y, c1["top"].bottom + 1000, 600)

    supply = logic["supply"]
    ch = mim_cap(cell, trunk_x - 100, supply.top + 2000, 5, 5)
    vline(cell, "m3", trunk_x, bar_y, ch["bottom"].bottom + 500, 600)
    x = ch["capm"].right + 2000
    hline(cell, "m4", ch["top"].right - 500, x + 300, ch["top"].center().y, 600)
    vline(cell, "m4", x, ch["top"].center().y + 300, supply.center().y, 600)
    pad(cell, x, supply.center().y, "m1", "m4", 500, 500)

    # SUPPLIES
    b_right = nbias["ring"]["m1"][1]
    rect(cell, M1, db.Box(b_right.left, b_ring.bottom, a_left.right, b_ring.top))
    a_top = sense["ring"]["m1"][3]
    ground = logic["ground"]
    rect(cell, M1, db.Box(ground.left, a_top.bottom, ground.left + 2000, ground.top))
    c_right = pmos["ring"]["m1"][1]
    rect(cell, M1, db.Box(c_right.left, c_right.top - 100, c_right.right, supply.top))
    rect(cell, M1, db.Box(c_right.left, supply.bottom, supply.left + 100, supply.top))

    # PORTS
    label(cell, "m1", sense["ring"]["m1"][2], "VSSA")
    label(cell, "m1", pmos["ring"]["m1"][3], "VDDA")
    label(cell, "m1", band, "PBIAS")
    label(cell, "m2", db.Box(strip.left, c_ring.bottom - 600, strip.right, c_ring.bottom - 200), "NBIAS")
    vg2, vcasc = sense["vg2"], logic["vcasc"]
    label(cell, "m2", db.Box(vg2.left, vg2.bottom, vg2.right, vg2.bottom + 600), "VG2")
    label(cell, "m2", db.Box(vcasc.left, vcasc.top - 600, vcasc.right, vcasc.top), "VCASC")
    label(cell, "m2", logic["up"], "UP")
    return cell


if __name__ == "__main__":
    write("bias", draw_bias)
