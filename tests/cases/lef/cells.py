# ============================================================================
# cells.py   small drawn cells for the LEF writer tests
# ============================================================================

import klayout.db as db

BOUNDARY = (189, 4)
ACTIV    = (1, 0)
GATPOLY  = (5, 0)
CONT     = (6, 0)
THICK_OX = (44, 0)
METAL1   = (8, 0)
M1_PIN   = (8, 2)
M1_LABEL = (8, 25)
VIA1     = (19, 0)
METAL2   = (10, 0)
M2_PIN   = (10, 2)
M2_LABEL = (10, 25)
METAL3   = (30, 0)

INVERTER_NETLIST = """\
* test inverter
.subckt {cell} Y A VDD VSS
* skew 0.25
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=1.1u l=0.13u m=2
.ends
"""

NOR2_NETLIST = """\
* test NOR2
.subckt {cell} Y A B VDD VSS
XMN0 Y A VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMN1 Y B VSS VSS sg13_lv_nmos w=0.4u l=0.15u
XMP0 mid A VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMP1 Y B mid VDD sg13_lv_pmos w=1.0u l=0.15u
.ends
"""

HEADER_NETLIST = """\
.subckt {cell} VSS VDD
+ TVDD EN ENO
.ends
"""


class Drawing:
    def __init__(self, cell):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell)

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, left, bottom, right, top):
        self.top.shapes(self.layer(spec)).insert(db.DBox(left, bottom, right, top))

    def polygon(self, spec, points):
        shape = db.DPolygon([db.DPoint(x, y) for x, y in points])
        self.top.shapes(self.layer(spec)).insert(shape)

    def label(self, spec, text, x, y):
        self.top.shapes(self.layer(spec)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def pin(self, name, left, bottom, right, top, at=None):
        self.box(METAL1, left, bottom, right, top)
        self.box(M1_PIN, left, bottom, right, top)
        x, y = at or ((left + right) / 2, (bottom + top) / 2)
        self.label(M1_LABEL, name, x, y)

    def contact(self, left, bottom):
        self.box(CONT, left, bottom, left + 0.16, bottom + 0.16)

    def write(self, path):
        self.layout.write(str(path))
        return path


# ---------------------------------------------------------------- inverter
def inverter(cell="tst_inv_1", width=1.44, height=3.78, origin=(0.0, 0.0),
             boundary=True, skip=(), extra_labels=(), contacts=("A", "Y", "VDD", "VSS")):
    drawing = Drawing(cell)
    x0, y0 = origin
    if boundary:
        drawing.box(BOUNDARY, x0, y0, x0 + width, y0 + height)

    # rails and stubs
    if "VSS" not in skip:
        drawing.pin("VSS", 0, -0.22, width, 0.22, at=(0.3, 0))
    drawing.box(METAL1, 0.27, 0.0, 0.53, 1.17)
    if "VDD" not in skip:
        drawing.pin("VDD", 0, 3.56, width, 4.0, at=(0.3, 3.78))
    drawing.box(METAL1, 0.27, 2.25, 0.53, 3.6)

    # signals
    if "Y" not in skip:
        drawing.pin("Y", 0.9, 0.58, 1.14, 3.2)
    if "A" not in skip:
        drawing.pin("A", 0.2, 1.48, 0.68, 1.9)

    # floating strap
    drawing.box(METAL1, 0.6, 2.05, 0.74, 2.95)

    # NMOS 0.30 um wide and two PMOS gates 1.10 um wide in series, every
    # gate 0.13 um long, so that A sees 0.325 um2 of gate and Y 0.497 um2 of
    # diffusion (0.52 x 0.30 beside the NMOS and 0.31 x 1.10 beside the PMOS).
    # The 0.08 um diffusion between the PMOS gates floats.
    drawing.box(ACTIV, 0.2, 0.7, 1.2, 1.0)
    drawing.box(ACTIV, 0.2, 2.3, 1.2, 3.4)
    drawing.box(GATPOLY, 0.55, 0.5, 0.68, 3.58)
    drawing.box(GATPOLY, 0.76, 2.1, 0.89, 3.58)
    drawing.box(GATPOLY, 0.55, 3.45, 0.89, 3.58)
    drawing.box(GATPOLY, 0.3, 1.5, 0.68, 1.88)

    if "A" in contacts:
        drawing.contact(0.4, 1.61)
    if "VSS" in contacts:
        drawing.contact(0.33, 0.77)
    if "VDD" in contacts:
        drawing.contact(0.33, 2.5)
    if "Y" in contacts:
        drawing.contact(0.94, 0.77)
        drawing.contact(0.94, 2.5)

    for text, x, y in extra_labels:
        drawing.label(M1_LABEL, text, x, y)
    return drawing


# ---------------------------------------------------------------- NOR2
def nor2(cell="tst_nor2_1"):
    drawing = Drawing(cell)
    width = 1.92
    drawing.box(BOUNDARY, 0, 0, width, 3.78)

    # rails and stubs
    drawing.pin("VSS", 0, -0.22, width, 0.22, at=(0.3, 0))
    drawing.box(METAL1, 0.27, 0.0, 0.53, 1.17)
    drawing.box(METAL1, 1.3, 0.0, 1.56, 1.17)
    drawing.pin("VDD", 0, 3.56, width, 4.0, at=(0.3, 3.78))
    drawing.box(METAL1, 0.27, 2.25, 0.53, 3.6)

    # signals
    drawing.pin("A", 0.2, 1.4, 0.6, 1.8)
    drawing.pin("B", 1.2, 1.3, 1.8, 1.7)
    drawing.pin("Y", 0.72, 0.6, 0.96, 2.15, at=(0.84, 1.0))
    drawing.box(METAL1, 0.72, 1.95, 1.6, 2.15)
    drawing.box(METAL1, 1.36, 1.95, 1.6, 3.2)

    # Parallel NMOS 0.40 um wide and series PMOS 1.00 um wide. Gate A is
    # 0.13 um long (0.182 um2), gate B 0.15 um (0.210 um2). Y takes the
    # shared NMOS drain (0.32 x 0.40) and the PMOS end (0.55 x 1.00).
    drawing.box(ACTIV, 0.2, 0.6, 1.7, 1.0)
    drawing.box(ACTIV, 0.2, 2.3, 1.7, 3.3)
    drawing.box(GATPOLY, 0.55, 0.4, 0.68, 3.5)
    drawing.box(GATPOLY, 1.0, 0.4, 1.15, 3.5)
    drawing.box(GATPOLY, 0.2, 1.4, 0.68, 1.75)
    drawing.box(GATPOLY, 1.0, 1.35, 1.8, 1.65)

    drawing.contact(0.3, 1.5)
    drawing.contact(1.5, 1.42)
    drawing.contact(0.33, 0.72)
    drawing.contact(1.36, 0.72)
    drawing.contact(0.76, 0.72)
    drawing.contact(0.33, 2.6)
    drawing.contact(1.4, 2.6)
    return drawing


# ---------------------------------------------------------------- header
def header(cell="tst_hdr_1"):
    drawing = Drawing(cell)
    width = 2.88
    drawing.box(BOUNDARY, 0, 0, width, 7.56)

    drawing.pin("VSS", 0, -0.22, width, 0.22, at=(1.0, 0))
    drawing.pin("VSS", 0, 7.34, width, 7.78, at=(1.0, 7.56))
    drawing.pin("VDD", 0, 3.56, width, 4.0, at=(1.0, 3.78))
    drawing.pin("EN", 0.3, 1.0, 0.6, 1.4)
    drawing.pin("ENO", 2.2, 5.8, 2.5, 6.2)

    # TVDD on Metal2 with its Metal1 landing
    drawing.box(METAL2, 1.0, 4.8, 2.0, 5.2)
    drawing.box(M2_PIN, 1.0, 4.8, 2.0, 5.2)
    drawing.label(M2_LABEL, "TVDD", 1.5, 5.0)
    drawing.box(VIA1, 1.1, 4.9, 1.29, 5.09)
    drawing.box(METAL1, 1.0, 4.8, 1.4, 5.6)

    # gate strap over Metal2
    drawing.box(METAL1, 1.2, 1.0, 1.6, 1.4)
    drawing.box(VIA1, 1.3, 1.1, 1.49, 1.29)
    drawing.box(METAL2, 1.2, 1.0, 2.2, 1.4)

    # EN gate of 0.13 x 0.50 um, ENO diffusion of 0.50 x 0.20 um
    drawing.box(GATPOLY, 0.35, 1.05, 0.55, 1.35)
    drawing.box(GATPOLY, 0.4, 1.35, 0.53, 2.8)
    drawing.box(ACTIV, 0.2, 2.0, 0.8, 2.5)
    drawing.contact(0.37, 1.12)
    drawing.box(ACTIV, 2.1, 5.9, 2.6, 6.1)
    drawing.contact(2.27, 5.92)
    return drawing
