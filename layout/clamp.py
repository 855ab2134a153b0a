import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import core  # noqa: E402
from core import METAL, NSDM, NWELL, PSDM, label, mosfet, nm, rect, tap, via  # noqa: E402

# ROW GEOMETRY, nm
# The nfets' diffusions share their top edge and the pfets' their bottom edge, with the gate bars in
# the channel between them, as in phase.py.
N_TOP = 2500                # top of the nfet diffusions
P_BOTTOM = N_TOP + 2800     # bottom of the pfet diffusions
N_DEEPEST = 1000            # XMK
P_TALLEST = 4000            # XMC
GAP = 500                   # diffusion to diffusion
RAIL_GAP = 600              # diffusion to rail tap
RAIL = 400                  # rail tap height
HOP = N_TOP + 1400          # m2 from a drain to the next gate
PIN = 330                   # width of a gate's m1-m2 landing


def draw_clamp(layout):
    cell = layout.create_cell("clamp")
    m1, m2 = METAL["m1"], METAL["m2"]

    # DEVICES
    # XMK's drain lies under the sense drain, so OVN drops straight between them. XMC and XMS sit
    # above XMK, source to source, and the inverters follow to the right.
    sink = mosfet(cell, "n", 0, N_TOP - nm(1), 1, 4, gate="top")
    sense_x = sink["diff"].right - nm(0.5) - 2 * core.SD
    sense = mosfet(cell, "p", sense_x, P_BOTTOM, 1, 0.5, gate="bottom")
    clamp_x = sense_x - GAP - nm(0.5) - 2 * core.SD
    clamp = mosfet(cell, "p", clamp_x, P_BOTTOM, 4, 0.5, gate="bottom")

    first_x = sink["diff"].right + GAP
    first_n = mosfet(cell, "n", first_x, N_TOP - nm(0.42), 0.42, 1, gate="top")
    first_p = mosfet(cell, "p", first_x, P_BOTTOM, 0.42, 1, gate="bottom")
    second_x = first_n["diff"].right + GAP
    second_n = mosfet(cell, "n", second_x, N_TOP - nm(0.42), 0.42, 0.15, gate="top")
    second_p = mosfet(cell, "p", second_x, P_BOTTOM, 0.84, 0.15, gate="bottom")
    right = second_p["diff"].right + GAP
    left = -GAP

    # implants over each row, rails and well
    rect(cell, NSDM, db.Box(-core.IMPLANT, N_TOP - N_DEEPEST - core.IMPLANT, right - GAP + core.IMPLANT, N_TOP + core.IMPLANT))
    rect(cell, PSDM, db.Box(clamp_x - core.IMPLANT, P_BOTTOM - core.IMPLANT, right - GAP + core.IMPLANT, P_BOTTOM + P_TALLEST + core.IMPLANT))
    vssa_y = N_TOP - N_DEEPEST - RAIL_GAP - RAIL
    vdda_y = P_BOTTOM + P_TALLEST + RAIL_GAP
    vssa = tap(cell, "p", db.Box(left, vssa_y, right, vssa_y + RAIL))
    vdda = tap(cell, "n", db.Box(left, vdda_y, right, vdda_y + RAIL))
    rect(cell, NWELL, db.Box(left - core.WELL, P_BOTTOM - 700, right + core.WELL, vdda_y + RAIL + core.WELL))

    # RAILS
    for device in (sink, first_n, second_n):
        strip = device["sd"][0]
        rect(cell, m1, strip + db.Box(strip.left, vssa.bottom, strip.right, vssa.top))
    for device in (first_p, second_p):
        strip = device["sd"][0]
        rect(cell, m1, strip + db.Box(strip.left, vdda.bottom, strip.right, vdda.top))

    # XMC's drain crosses XMK's gate strip on m2 on its way to VSSA.
    drain = clamp["sd"][0]
    via(cell, drain, "m1", "m2")
    centre = drain.center().x
    via(cell, db.Box(centre - 165, vssa.bottom, centre + 165, vssa.top), "m1", "m2")
    rect(cell, m2, db.Box(drain.left, vssa.bottom, drain.right, drain.top))

    # SUM
    # Kept on m1 between the two sources, at the top of XMS's strip, away from OVN's drop and the
    # channel.
    source, sense_source = clamp["sd"][1], sense["sd"][0]
    sum_bar = rect(cell, m1, db.Box(source.left, sense_source.top - core.STRIP, sense_source.right, sense_source.top))

    # PBIAS and NBIAS
    pbias = rect(cell, m1, clamp["gate"] + sense["gate"])
    nbias = sink["gate"]

    # gate blocks of the inverters, across the channel
    landings = []
    for n, p in ((first_n, first_p), (second_n, second_p)):
        xl = n["diff"].left - 65
        rect(cell, m1, db.Box(xl, n["gate"].bottom, max(n["gate"].right, p["gate"].right), p["gate"].top))
        landings.append(via(cell, db.Box(xl, HOP - 200, xl + PIN, HOP + 200), "m1", "m2"))

    # drains on m2, each stepping across to the next gate
    outputs = {}
    for net, low, high, landing in (("OVN", sink["sd"][1], sense["sd"][1], landings[0]),
                                    ("OVB", first_n["sd"][1], first_p["sd"][1], landings[1]),
                                    ("OVL", second_n["sd"][1], second_p["sd"][1], None)):
        via(cell, low, "m1", "m2")
        via(cell, high, "m1", "m2")
        outputs[net] = rect(cell, m2, db.Box(low.left, low.bottom, low.right, high.top))
        if landing:
            rect(cell, m2, db.Box(low.left, HOP - 150, landing.right, HOP + 150))

    # PORTS
    label(cell, "m1", vssa, "VSSA")
    label(cell, "m1", vdda, "VDDA")
    label(cell, "m1", sum_bar, "SUM")
    label(cell, "m1", pbias, "PBIAS")
    label(cell, "m1", nbias, "NBIAS")
    label(cell, "m2", outputs["OVL"], "OVL")
    return cell


if __name__ == "__main__":
    core.write("clamp", draw_clamp)
