import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bias import draw_sense  # noqa: E402
from core import (IMPLANT, METAL, NSDM, NWELL, PSDM, SD, hline, label, mosfet, nm, pad, reach, rect, tap,  # noqa: E402
                  tied, via, vline, write)

M1, M2, M3 = (METAL[name] for name in ("m1", "m2", "m3"))

# ROW GEOMETRY, nm
# Every nfet's diffusion ends at N_TOP and every pfet's starts at P_BOTTOM, with the gate bars facing
# each other across the channel between them, as in clamp.py. Nets cross the channel on m3 tracks.
N_TOP = 0
P_BOTTOM = 4200
GAP = 500                   # diffusion to diffusion
RAIL_GAP = 600              # tallest diffusion to its rail tap
RAIL = 400
TRACK = {"HY": 700, "S": 1400, "B": 2100, "F": 2800, "SOK": 3500}
BL_LINK = 3400              # m2 from I1's output to the gates it drives
BOK_LINK = 2600


def nfet(cell, x, w, l, fingers=1):
    return mosfet(cell, "n", x, N_TOP - nm(w), w, l, fingers=fingers, gate="top")


def pfet(cell, x, w, l, fingers=1):
    return mosfet(cell, "p", x, P_BOTTOM, w, l, fingers=fingers, gate="bottom")


def to_track(cell, strip, net):
    """An m2 riser from a source or drain strip to its net's m3 track."""
    y = TRACK[net]
    via(cell, strip, "m1", "m2")
    rect(cell, M2, db.Box(strip.left, min(strip.bottom, y - 200), strip.right, max(strip.top, y + 200)))
    via(cell, db.Box(strip.left - 70, y - 200, strip.right + 70, y + 200), "m2", "m3")
    return strip.center().x


def gate_to_track(cell, x, net):
    pad(cell, x, TRACK[net], "m1", "m3", 400, 400)
    return x


def bridge(cell, left, right):
    """Joins two neighbouring strips on m1 at their middle."""
    y = left.center().y
    rect(cell, M1, db.Box(left.left, y - 130, right.right, y + 130))


def draw_sup(layout):
    cell = layout.create_cell("sup")
    tracks = {net: [] for net in TRACK}

    # ANALOG ROWS
    # nfets: dummy, MF (two fingers, F in the middle), the follower and hysteresis sinks as one string
    # of 16 (F .. VSSA .. HY), the detector sink of 4 (B .. VSSA), dummy. pfets above: dummy, the
    # sense load of 10 (VDDA .. S), the detector of 4 (VDDA .. B), dummy.
    x = 0
    n_left = tied(cell, "n", x, N_TOP - nm(1), 1, 4, "top")
    x = n_left["diff"].right + GAP
    follower = nfet(cell, x, 1, 4, fingers=2)
    x = follower["diff"].right + GAP
    sinks = nfet(cell, x, 1, 4, fingers=16)
    x = sinks["diff"].right + GAP
    detector_sink = nfet(cell, x, 1, 4, fingers=4)
    x = detector_sink["diff"].right + GAP
    n_right = tied(cell, "n", x, N_TOP - nm(1), 1, 4, "top")

    x = follower["diff"].left
    p_left = tied(cell, "p", x - GAP - nm(4) - 2 * SD, P_BOTTOM, 1, 4, "bottom")
    load = pfet(cell, x, 1, 4, fingers=10)
    x = load["diff"].right + GAP
    detector = pfet(cell, x, 1, 4, fingers=4)
    x = detector["diff"].right + GAP
    p_right = tied(cell, "p", x, P_BOTTOM, 1, 4, "bottom")
    analog_right = max(n_right["diff"].right, p_right["diff"].right)

    # LOGIC COLUMNS
    # I2 (S), I1 (B), the hysteresis switch, I3, the NAND's three inputs (UP, SOK, BOK) and I4, each an
    # nfet under a pfet on one gate block that reaches left of the diffusion for its input's landing.
    # The NAND's nfets are in series from VSSA on the left to RDYB on the right.
    columns, landing = {}, {}
    x = analog_right + 3000
    for name, wn, wp, l in (("I2", 0.42, 0.42, 1), ("I1", 0.42, 0.42, 1), ("HW", 0.42, None, 1),
                            ("I3", 0.42, 0.84, 0.15), ("NC", 0.42, 0.42, 0.15), ("NB", 0.42, 0.42, 0.15),
                            ("NA", 0.42, 0.42, 0.15), ("I4", 0.42, 0.84, 0.15)):
        n = nfet(cell, x, wn, l)
        p = pfet(cell, x, wp, l) if wp else None
        top = p["gate"].top if p else BL_LINK + 300
        right_edge = max(n["gate"].right, p["gate"].right) if p else n["gate"].right
        rect(cell, M1, db.Box(n["diff"].left - 65, n["gate"].bottom, right_edge, top))
        columns[name] = (n, p)
        landing[name] = n["diff"].left - 65 + 165
        x = n["diff"].right + GAP + (0 if name in ("NC", "NB") else 500)
    right = x

    # IMPLANTS, RAILS AND WELL
    left = p_left["diff"].left
    rect(cell, NSDM, db.Box(n_left["diff"].left - IMPLANT, N_TOP - nm(1) - IMPLANT, right - GAP + IMPLANT, N_TOP + IMPLANT))
    rect(cell, PSDM, db.Box(left - IMPLANT, P_BOTTOM - IMPLANT, right - GAP + IMPLANT, P_BOTTOM + nm(1) + IMPLANT))
    vssa_y = N_TOP - nm(1) - RAIL_GAP - RAIL
    vdda_y = P_BOTTOM + nm(1) + RAIL_GAP
    vssa = tap(cell, "p", db.Box(left - 500, vssa_y, right, vssa_y + RAIL))
    vdda = tap(cell, "n", db.Box(left - 500, vdda_y, right, vdda_y + RAIL))
    rect(cell, NWELL, db.Box(left - 500 - 180, P_BOTTOM - 700, right + 180, vdda_y + RAIL + 180))

    def ground(strip):
        rect(cell, M1, db.Box(strip.left, vssa.bottom, strip.right, strip.top))

    def supply(strip):
        rect(cell, M1, db.Box(strip.left, strip.bottom, strip.right, vdda.top))

    for dummy in (n_left, n_right):
        reach(cell, dummy, vssa)
    for dummy in (p_left, p_right):
        reach(cell, dummy, vdda)

    # ANALOG NETS
    ground(sinks["sd"][8])
    ground(detector_sink["sd"][4])
    supply(load["sd"][0])
    supply(detector["sd"][0])
    for strip in follower["sd"][0::2]:
        via(cell, strip, "m1", "m2")
        rect(cell, M2, db.Box(strip.left, strip.bottom, strip.right, vdda.top))
        centre = strip.center().x
        via(cell, db.Box(centre - 300, vdda.bottom, centre + 300, vdda.top), "m1", "m2")
    tracks["F"] += [to_track(cell, follower["sd"][1], "F"), to_track(cell, sinks["sd"][0], "F")]
    tracks["HY"].append(to_track(cell, sinks["sd"][16], "HY"))
    tracks["B"] += [to_track(cell, detector_sink["sd"][0], "B"), to_track(cell, detector["sd"][4], "B")]
    tracks["S"].append(to_track(cell, load["sd"][10], "S"))
    gate = detector["gate"]
    rect(cell, M1, db.Box(gate.center().x - 200, TRACK["F"] - 200, gate.center().x + 200, gate.top))
    tracks["F"].append(gate_to_track(cell, gate.center().x, "F"))
    nbias = rect(cell, M1, sinks["gate"] + detector_sink["gate"])

    # LOGIC NETS
    for name in ("I2", "I1", "I3", "I4"):
        n, p = columns[name]
        ground(n["sd"][0])
        supply(p["sd"][0])
        low, high = n["sd"][1], p["sd"][1]
        via(cell, low, "m1", "m2")
        via(cell, high, "m1", "m2")
        rect(cell, M2, db.Box(low.left, low.bottom, low.right, high.top))

    tracks["S"].append(gate_to_track(cell, landing["I2"], "S"))
    tracks["B"].append(gate_to_track(cell, landing["I1"], "B"))

    # SOK from I2 to the NAND's middle input
    tracks["SOK"].append(to_track(cell, columns["I2"][0]["sd"][1], "SOK"))
    tracks["SOK"].append(gate_to_track(cell, landing["NB"], "SOK"))

    # BL from I1 to the hysteresis switch and I3
    out = columns["I1"][0]["sd"][1]
    for name in ("HW", "I3"):
        pad(cell, landing[name], BL_LINK, "m1", "m2", 330, 300)
    hline(cell, "m2", out.left, landing["I3"] + 165, BL_LINK, 300)

    # hysteresis switch: drain on B, source on HY
    switch = columns["HW"][0]
    tracks["B"].append(to_track(cell, switch["sd"][0], "B"))
    tracks["HY"].append(to_track(cell, switch["sd"][1], "HY"))

    # BOK from I3 over the NAND's first two columns to its last input
    out = columns["I3"][0]["sd"][1]
    pad(cell, landing["NA"], BOK_LINK, "m1", "m2", 330, 300)
    hline(cell, "m2", out.left, landing["NA"] + 165, BOK_LINK, 300)

    # NAND: nfets VSSA - NC - N2 - NB - N1 - NA - RDYB, pfets from VDDA to RDYB
    nc, nb, na = (columns[name] for name in ("NC", "NB", "NA"))
    ground(nc[0]["sd"][0])
    bridge(cell, nc[0]["sd"][1], nb[0]["sd"][0])
    bridge(cell, nb[0]["sd"][1], na[0]["sd"][0])
    for _, p in (nc, nb, na):
        supply(p["sd"][0])
    rdyb_y = P_BOTTOM + nm(0.42) + 300
    drains = [nc[1]["sd"][1], nb[1]["sd"][1], na[1]["sd"][1]]
    for strip in drains:
        via(cell, strip, "m1", "m2")
        rect(cell, M2, db.Box(strip.left, strip.bottom, strip.right, rdyb_y + 150))
    low = na[0]["sd"][1]
    via(cell, low, "m1", "m2")
    rect(cell, M2, db.Box(low.left, low.bottom, low.right, drains[-1].top))
    i4 = landing["I4"]
    hline(cell, "m2", drains[0].left, i4 + 165, rdyb_y, 300)
    rect(cell, M2, db.Box(i4 - 165, BL_LINK - 150, i4 + 165, rdyb_y + 150))
    pad(cell, i4, BL_LINK, "m1", "m2", 330, 300)

    # m3 tracks, each from its first to its last stop
    for net, stops in tracks.items():
        hline(cell, "m3", min(stops) - 200, max(stops) + 200, TRACK[net], 300)

    # SENSE
    # The sense's 4 x 4 unit cells in their ring below the rows; S rises on m3 left of the HY track's
    # first stop, and the ring joins the VSSA rail on m1.
    scratch = db.Layout()
    scratch.dbu = layout.dbu
    outline = draw_sense(scratch.create_cell("sense"), 0, 0)["ring"]["outer"]
    sense_x = follower["diff"].left - outline.left
    sense = draw_sense(cell, sense_x, vssa.bottom - 2500 - outline.top)
    ring = sense["ring"]
    columns_s = sense["columns"]
    riser = sinks["sd"][0].center().x - 1500
    bar_y = ring["outer"].top + 500
    hline(cell, "m2", min(columns_s[0].left, riser - 200), max(columns_s[-1].right, riser + 200), bar_y, 400)
    pad(cell, riser, bar_y, "m2", "m3", 400, 400)
    vline(cell, "m3", riser, bar_y - 200, TRACK["S"] + 150, 400)
    hline(cell, "m3", riser - 200, min(tracks["S"]), TRACK["S"], 300)
    top_side = ring["m1"][3]
    for x_join in (top_side.left + 1000, top_side.right - 1000):
        rect(cell, M1, db.Box(x_join - 500, top_side.bottom, x_join + 500, vssa.top))

    # PORTS
    label(cell, "m1", vssa, "VSSA")
    label(cell, "m1", vdda, "VDDA")
    label(cell, "m1", follower["gate"], "VCM")
    label(cell, "m1", nbias, "NBIAS")
    label(cell, "m1", load["gate"], "PBIAS")
    label(cell, "m1", db.Box(landing["NC"] - 165, BL_LINK - 150, landing["NC"] + 165, BL_LINK + 150), "UP")
    vg2 = sense["vg2"]
    label(cell, "m2", db.Box(vg2.left, vg2.bottom, vg2.right, vg2.bottom + 600), "VG2")
    n, p = columns["I4"]
    label(cell, "m2", db.Box(n["sd"][1].left, n["sd"][1].bottom, n["sd"][1].right, p["sd"][1].top), "RDY")
    return cell


if __name__ == "__main__":
    write("sup", draw_sup)
