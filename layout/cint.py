import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from core import CAPM, METAL, VIA3, cuts, label, nm, rect, write  # noqa: E402

# LAYERS
M5 = (72, 20)
VIA4 = (71, 44)

# PLATES
# The kit's MIM generator stops at 30 um a side, so 21 pF is drawn as a 4 x 4 array. A plate is 25.51 um
# and not the 25.625 um of equal area, because the model widens every plate by its edge term.
PLATES = 4
PLATE = 25.51
GAP = 1000              # capm to capm, 0.84 minimum

# SHEETS AND RING, nm
TOP_INSET = 200         # SUM's m4 inside the array's outline
RING_GAP = 1700         # SUM's m4 to OUT's m4 ring
RING = 2000             # ring width, one via4 across
LEAD = 2000             # SUM lead width
LEAD_GAP = 1000         # lead to the ring's pieces beside it


def draw_cint(layout):
    cell = layout.create_cell("cint")
    m3, m4 = METAL["m3"], METAL["m4"]
    plate = nm(PLATE)
    pitch = plate + GAP

    # PLATES
    for i in range(PLATES):
        for j in range(PLATES):
            capm = rect(cell, CAPM, db.Box(i * pitch, j * pitch, i * pitch + plate, j * pitch + plate))
            cuts(cell, VIA3, capm.enlarged(-400, -400), 200, 200)
    array = db.Box(0, 0, PLATES * pitch - GAP, PLATES * pitch - GAP)

    # SUM SHEET
    top = rect(cell, m4, array.enlarged(-TOP_INSET, -TOP_INSET))

    # OUT SHEET, RING AND SHIELD
    # The ring and the m5 shield are on OUT, not ground. What they pick up goes to the node the OTA
    # drives, and their capacitance to SUM adds to Cint instead of loading SUM.
    inner = top.enlarged(RING_GAP, RING_GAP)
    outer = inner.enlarged(RING, RING)
    rect(cell, m3, outer)
    rect(cell, M5, outer)
    middle = top.center().y
    gap_low, gap_high = middle - LEAD // 2 - LEAD_GAP, middle + LEAD // 2 + LEAD_GAP
    sides = {
        "left_low": db.Box(outer.left, inner.bottom, inner.left, gap_low),
        "left_high": db.Box(outer.left, gap_high, inner.left, inner.top),
        "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
        "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": db.Box(outer.left, inner.top, outer.right, outer.top),
    }
    for name, side in sides.items():
        rect(cell, m4, side)

        # Via3 on the upright sides and via4 on the others, so that no via3 sits under a via4.
        if name in ("bottom", "top"):
            cuts(cell, VIA4, side.enlarged(-600, -600), 800, 800)
        else:
            cuts(cell, VIA3, side.enlarged(-300, -300), 200, 200)

    # SUM LEAD
    # The lead leaves through the ring's left side to the cell's edge, with OUT on m3 below, on m4 at
    # both sides and on m5 above, so that whatever the macro runs past it couples to OUT and not SUM.
    lead = rect(cell, m4, db.Box(outer.left, middle - LEAD // 2, top.left, middle + LEAD // 2))

    label(cell, "m4", lead, "SUM")
    label(cell, "m4", sides["left_low"], "OUT")
    return cell


if __name__ == "__main__":
    write("cint", draw_cint)
