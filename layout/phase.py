import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import core  # noqa: E402
from core import METAL, NSDM, NWELL, PSDM, label, mosfet, nm, rect, tap, via  # noqa: E402

# ROW GEOMETRY, nm
# Every gate is one or two columns, each an nfet under a pfet on one gate net. The nfets' diffusions
# share their top edge and the pfets' their bottom edge, so the gate bars line up across the channel.
N_TOP = 3000                # top of the nfet diffusions
P_BOTTOM = N_TOP + 3600     # bottom of the pfet diffusions
N_DEEPEST = 1000            # widest nfet
P_TALLEST = 2000            # widest pfet
TRACKS = [N_TOP + 1100 + k * 800 for k in range(3)]   # m3 tracks in the channel
GAP = 500                   # diffusion to diffusion between columns
RAIL_GAP = 600              # diffusion to rail tap
RAIL = 400                  # rail tap height
PIN = 330                   # width of an input's m1-m3 stack, left of its gate


# NETLIST
# A column is its gate net, then the nfet's and the pfet's (w, l, left net, right net). A series node
# (a net ending in _M) is the right strip of one column and the left strip of the next.
def inverter(gate, out, n_w, p_w, l=0.15):
    return [(gate, (n_w, l, "VSSA", out), (p_w, l, "VDDA", out))]


def mbb(prefix, x, son, sonb, don, donb):
    d1, d2, d3, xd = (f"{prefix}.{n}" for n in ("D1", "D2", "D3", "XD"))
    nor_m, nand_m = f"{prefix}.NOR_M", f"{prefix}.NAND_M"
    return (inverter(x, d1, 0.42, 0.42, 2) + inverter(d1, d2, 0.42, 0.42, 2)
            + inverter(d2, d3, 0.42, 0.42, 2) + inverter(d3, xd, 0.42, 0.42, 2)
            + [(x, (0.5, 0.15, "VSSA", sonb), (2, 0.15, "VDDA", nor_m)),
               (xd, (0.5, 0.15, "VSSA", sonb), (2, 0.15, nor_m, sonb))]
            + inverter(sonb, son, 0.5, 1)
            + [(xd, (1, 0.15, "VSSA", nand_m), (1, 0.15, "VDDA", don)),
               (x, (1, 0.15, nand_m, don), (1, 0.15, "VDDA", don))]
            + inverter(don, donb, 0.5, 1))


COLUMNS = (inverter("PH_RST", "RB", 0.5, 1) + inverter("RB", "R", 0.5, 1)
           + mbb("XPI", "PH_INT", "PS", "PSB", "PD", "PDB")
           + mbb("XPD", "PH_DEINT", "RS", "RSB", "RD", "RDB"))

# m3 track of each net that joins columns; every other such net runs on the third, in pieces that
# never overlap
TRACK = {"PH_RST": 0, "PH_INT": 0, "PH_DEINT": 0, "XPI.XD": 1, "XPD.XD": 1}
PORTS = {"PH_RST", "PH_INT", "PH_DEINT", "R", "RB", "PS", "PSB", "PD", "PDB", "RS", "RSB", "RD", "RDB"}


def track_y(net):
    return TRACKS[TRACK.get(net, 2)]


# DRAWING
def draw_phase(layout):
    cell = layout.create_cell("phase")
    x = 0
    placed = []
    for gate, (n_w, n_l, n_left, n_right), (p_w, p_l, p_left, p_right) in COLUMNS:
        n = mosfet(cell, "n", x, N_TOP - nm(n_w), n_w, n_l, gate="top")
        p = mosfet(cell, "p", x, P_BOTTOM, p_w, p_l, gate="bottom")
        placed.append({"x": x, "gate": gate, "n": n, "p": p,
                       "nets": {("n", 0): n_left, ("n", 1): n_right, ("p", 0): p_left, ("p", 1): p_right}})
        x = n["diff"].right + GAP
    left, right = -GAP, x
    m1, m2, m3 = METAL["m1"], METAL["m2"], METAL["m3"]

    # implants over each row, rails and well
    rect(cell, NSDM, db.Box(-core.IMPLANT, N_TOP - N_DEEPEST - core.IMPLANT, right - GAP + core.IMPLANT, N_TOP + core.IMPLANT))
    rect(cell, PSDM, db.Box(-core.IMPLANT, P_BOTTOM - core.IMPLANT, right - GAP + core.IMPLANT, P_BOTTOM + P_TALLEST + core.IMPLANT))
    vssa_y = N_TOP - N_DEEPEST - RAIL_GAP - RAIL
    vdda_y = P_BOTTOM + P_TALLEST + RAIL_GAP
    vssa = tap(cell, "p", db.Box(left, vssa_y, right, vssa_y + RAIL))
    vdda = tap(cell, "n", db.Box(left, vdda_y, right, vdda_y + RAIL))
    rect(cell, NWELL, db.Box(left - core.WELL, P_BOTTOM - 1000, right + core.WELL, vdda_y + RAIL + core.WELL))

    # gates: one m1 block across the channel, with the input's stack at its left edge
    pins = {}
    for column in placed:
        n_gate, p_gate = column["n"]["gate"], column["p"]["gate"]
        xl = column["x"] - 65
        rect(cell, m1, db.Box(xl, n_gate.bottom, max(n_gate.right, p_gate.right), p_gate.top))
        y = track_y(column["gate"])
        stack = via(cell, db.Box(xl, y - 200, xl + PIN, y + 200), "m1", "m3")
        pins.setdefault(column["gate"], []).append(stack)

    # sources on the rails, series nodes on m1, the rest up or down on m2
    drains = {}
    for i, column in enumerate(placed):
        for kind in ("n", "p"):
            device = column[kind]
            for side, strip in enumerate(device["sd"]):
                net = column["nets"][kind, side]
                if net in ("VSSA", "VDDA"):
                    rail = vssa if net == "VSSA" else vdda
                    rect(cell, m1, strip + db.Box(strip.left, rail.bottom, strip.right, rail.top))
                elif net.endswith("_M"):
                    if side == 1:
                        other = placed[i + 1][kind]["sd"][0]
                        middle = strip.center().y
                        rect(cell, m1, db.Box(strip.left, middle - 150, other.right, middle + 150))
                else:
                    via(cell, strip, "m1", "m2")
                    drains.setdefault(net, []).append(strip)

    for net, strips in drains.items():
        if net in pins:
            y = track_y(net)
            for strip in strips:
                xc = strip.center().x
                rect(cell, m2, db.Box(strip.left, min(strip.bottom, y - 200), strip.right, max(strip.top, y + 200)))
                pins[net].append(via(cell, db.Box(xc - 165, y - 200, xc + 165, y + 200), "m2", "m3"))
        else:
            # an output that drives no gate here: its nfet and pfet drains joined straight across
            line = rect(cell, m2, db.Box(strips[0].left, min(s.bottom for s in strips), strips[0].right, max(s.top for s in strips)))
            label(cell, "m2", line, net)

    # tracks
    for net, boxes in pins.items():
        y = track_y(net)
        start, end = min(b.left for b in boxes), max(b.right for b in boxes)

        # A lone input stack is below m3's minimum area, so its track runs on to the cell's edge.
        if len(boxes) == 1:
            start = left
        track = rect(cell, m3, db.Box(start, y - 150, end, y + 150))
        if net in PORTS:
            label(cell, "m3", track, net)

    label(cell, "m1", vssa, "VSSA")
    label(cell, "m1", vdda, "VDDA")
    return cell


if __name__ == "__main__":
    core.write("phase", draw_phase)
