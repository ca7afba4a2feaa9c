# ============================================================================
# header.py   double-height test cells for the abutment check
# ============================================================================

import klayout.db as db

# ---------------------------------------------------------------- layers
BOUNDARY = (189, 4)
ACTIV    = (1, 0)
GATPOLY  = (5, 0)
CONT     = (6, 0)
METAL1   = (8, 0)
M1_PIN   = (8, 2)
M1_LABEL = (8, 25)
VIA1     = (19, 0)
METAL2   = (10, 0)
M2_PIN   = (10, 2)
M2_LABEL = (10, 25)
PSD      = (14, 0)
NWELL    = (31, 0)

# ---------------------------------------------------------------- template (um)
HEIGHT       = 7.56
# The switch needs a well 1.68 um wide (NW.c on both sides of its Activ)
# between the two clear insets, so the cell is 13 sites wide.
WIDTH        = 6.24
SITE         = 0.48
RAIL_HALF    = 0.22
TIE_HALF     = 0.15
TIE_PSD_HALF = 0.18
PSD_OVERHANG = 0.07
CONTACT      = 0.16
VIA          = 0.19
# The TVDD tie sits over the switch's source strip, so that their Metal2 merges.
TIE_X        = 0.84

# NW.f keeps the well 0.24 um from the substrate ties, which end 0.15 um
# from the outer rails; these edges leave more than that.
NWELL_BOTTOM = 1.00
NWELL_TOP    = 6.56

# NW.b1 asks for 1.8 um between NWells of different nets. The kit NWell
# reaches 0.30 um past the side of sg13g2_slgcp_1 and sg13g2_dlhq_1, and
# sg13g2_dlhq_1 takes it down to 1.595 um above its VSS edge.
CLEAR_INSET  = 2.10
CLEAR_BOTTOM = 0.205
CLEAR_TOP    = 7.355


def _grid(value):
    return round(round(value / 0.005) * 0.005, 3)


def draw(path, cell="tst_hdr_1", width=WIDTH, left=CLEAR_INSET, right=CLEAR_INSET, switch=False,
         bottom=NWELL_BOTTOM, top=NWELL_TOP):
    """Write a double-height cell whose TVDD NWell is inset by left and right (um).

    With switch set, a PMOS from TVDD to the VDD rail sits in the well, as the
    header's switch does.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    target = layout.create_cell(cell)

    def shape(spec, x1, y1, x2, y2):
        target.shapes(layout.layer(*spec)).insert(db.DBox(x1, y1, x2, y2))

    def label(spec, text, x, y):
        target.shapes(layout.layer(*spec)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    shape(BOUNDARY, 0, 0, width, HEIGHT)

    # rails
    for name, y in (("VSS", 0.0), ("VDD", HEIGHT / 2), ("VSS", HEIGHT)):
        shape(METAL1, 0, y - RAIL_HALF, width, y + RAIL_HALF)
        shape(M1_PIN, 0, y - RAIL_HALF, width, y + RAIL_HALF)
        label(M1_LABEL, name, 0.5, y)

    # substrate ties under the VSS rails
    sites = round(width / SITE)
    for y in (0.0, HEIGHT):
        shape(ACTIV, 0, y - TIE_HALF, width, y + TIE_HALF)
        shape(PSD, -PSD_OVERHANG, y - TIE_PSD_HALF, width + PSD_OVERHANG, y + TIE_PSD_HALF)
        for site in range(sites):
            x = SITE / 2 + site * SITE
            shape(CONT, x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)

    # TVDD well with its tie up to Metal2
    shape(NWELL, left, bottom, width - right, top)
    x = _grid(left + TIE_X)
    y = 5.0
    shape(ACTIV, x - 0.18, y - 0.18, x + 0.18, y + 0.18)
    shape(CONT, x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
    shape(METAL1, x - 0.18, y - 0.25, x + 0.18, y + 0.25)
    shape(VIA1, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    shape(METAL2, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    shape(M2_PIN, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    label(M2_LABEL, "TVDD", x, y)

    # PMOS switch, source up to TVDD on Metal2, drain to the VDD rail
    if switch:
        shape(ACTIV, left + 0.31, 2.00, left + 1.37, 2.60)
        shape(PSD, left + 0.13, 1.70, left + 1.55, 2.90)
        shape(GATPOLY, left + 0.78, 1.82, left + 0.91, 2.78)
        for contact_left in (left + 0.39, left + 1.14):
            shape(CONT, contact_left, 2.22, contact_left + CONTACT, 2.22 + CONTACT)
        shape(METAL1, left + 0.36, 2.10, left + 0.58, 2.55)
        shape(VIA1, left + 0.375, 2.275, left + 0.375 + VIA, 2.275 + VIA)
        shape(METAL2, left + 0.32, 2.225, left + 0.62, y + 0.25)
        shape(METAL1, left + 1.12, 2.15, left + 1.32, HEIGHT / 2)

    layout.write(str(path))
    return path
