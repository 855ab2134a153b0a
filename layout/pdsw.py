import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import core  # noqa: E402
from core import METAL, NWELL, label, mosfet, poly_resistor, rect, tap, via, write  # noqa: E402

# GEOMETRY, nm
GAP = 270                   # diffusion to diffusion between the SUM and VDUM gates
N_W, P_W = 1, 2             # gate widths (um), as in cells/pdsw.spice
P_BOTTOM = 1700             # bottom of the pfet diffusions; the nfets' top is at N_W
WELL_EDGE = 1400            # nwell's lower edge, 0.34 um clear of the nfets
RAIL = 400                  # tap rail height
RAIL_GAP = 300              # gate contact to rail
PIN = 500                   # gate stubs run this far past their rail
RES_GAP = 1500              # gate block to the resistor's poly
MIDDLE = 1300               # PDI link and resistor axis, in the channel


def draw_pdsw(layout):
    cell = layout.create_cell("pdsw")
    m1, m2 = METAL["m1"], METAL["m2"]

    # GATES
    # The SUM gate is the VDUM gate mirrored about PDI, so both see the same edges and wells. Gate
    # contacts sit at the outer edges (nfets below, pfets above), which leaves the channel between the
    # rows to SUM, PDI and VDUM alone.
    pitch = core.nm(0.15) + 2 * core.SD + GAP
    n_sum = mosfet(cell, "n", 0, 0, N_W, 0.15, gate="bottom")
    n_dum = mosfet(cell, "n", pitch, 0, N_W, 0.15, gate="bottom")
    p_sum = mosfet(cell, "p", 0, P_BOTTOM, P_W, 0.15, gate="top")
    p_dum = mosfet(cell, "p", pitch, P_BOTTOM, P_W, 0.15, gate="top")
    left, right = n_sum["diff"].left, n_dum["diff"].right

    # one implant a row, so that no sliver is left between the pair
    core.implant(cell, core.NSDM, n_sum["diff"], n_dum["diff"], n_sum["diff"])
    core.implant(cell, core.PSDM, p_sum["diff"], p_dum["diff"], p_sum["diff"])

    # CHANNEL
    # Each terminal's nfet and pfet strips are joined straight across on m1, SUM at the left edge.
    columns = {}
    for net, n_strip, p_strip in (("SUM", n_sum["sd"][0], p_sum["sd"][0]),
                                  ("PDI", n_sum["sd"][1], p_sum["sd"][1]),
                                  ("PDI", n_dum["sd"][0], p_dum["sd"][0]),
                                  ("VDUM", n_dum["sd"][1], p_dum["sd"][1])):
        strap = rect(cell, m1, db.Box(n_strip.left, n_strip.bottom, n_strip.right, p_strip.top))
        columns.setdefault(net, []).append(strap)
    middle = MIDDLE
    pdi = columns["PDI"]
    link = rect(cell, m1, db.Box(pdi[0].left, middle - 180, pdi[1].right, middle + 180))

    # RAILS AND WELL
    vssa_top = n_sum["gate"].bottom - RAIL_GAP
    vdda_bottom = p_sum["gate"].top + RAIL_GAP
    vssa = tap(cell, "p", db.Box(left - 400, vssa_top - RAIL, right + 400, vssa_top))
    vdda = tap(cell, "n", db.Box(left - 400, vdda_bottom, right + 400, vdda_bottom + RAIL))
    rect(cell, NWELL, db.Box(left - 400 - core.WELL, WELL_EDGE, right + 400 + core.WELL, vdda_bottom + RAIL + core.WELL))

    # GATE STUBS
    # The drives leave on m2 across the rails, away from SUM's strap.
    stubs = {}
    for name, device, rail, downward in (("PS", n_sum, vssa, True), ("PD", n_dum, vssa, True),
                                         ("PSB", p_sum, vdda, False), ("PDB", p_dum, vdda, False)):
        contact = via(cell, device["gate"], "m1", "m2")
        x = contact.center().x
        end = rail.bottom - PIN if downward else rail.top + PIN
        stubs[name] = rect(cell, m2, db.Box(x - 185, min(contact.bottom, end), x + 185, max(contact.top, end)))

    # ISOLATION RESISTOR
    # Drawn upright by core's primitive and turned to lie along the channel, PDI head first, so that
    # PDI reaches it on m2 over the VDUM strap (a quiet 1.1 V) and IPD is at the far end.
    upright = layout.create_cell("pdsw_resistor")
    resistor = poly_resistor(upright, 0, 0, 0.35, 30)
    turn = db.Trans(db.Trans.R90, right + RES_GAP + core.nm(30) + core.HEAD, middle - core.nm(0.35) // 2)
    for index in layout.layer_indexes():
        cell.shapes(index).insert(upright.shapes(index), turn)
    layout.delete_cell(upright.cell_index())
    ipd_end, pdi_end = (end.transformed(turn) for end in resistor["ends"])
    via(cell, db.Box(link.left + 100, link.bottom, link.left + 420, link.top), "m1", "m2")
    head = via(cell, db.Box(pdi_end.left, middle - 180, pdi_end.right, middle + 180), "m1", "m2")
    rect(cell, m2, db.Box(link.left + 100, link.bottom, head.right, link.top))

    # PINS
    label(cell, "m1", columns["SUM"][0], "SUM")
    label(cell, "m1", columns["VDUM"][0], "VDUM")
    label(cell, "m1", ipd_end, "IPD")
    for name, stub in stubs.items():
        label(cell, "m2", stub, name)
    label(cell, "m1", vssa, "VSSA")
    label(cell, "m1", vdda, "VDDA")
    return cell


if __name__ == "__main__":
    write("pdsw", draw_pdsw)
