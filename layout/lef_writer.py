# ============================================================================
# lef_writer.py   LEF abstracts and row sites from cell GDS
# ============================================================================

import argparse
import sys
from dataclasses import dataclass
from decimal import ROUND_DOWN, Decimal
from pathlib import Path

import klayout.db as db

from char.netlist import NetlistError, read_ports

# ---------------------------------------------------------------- layers
BOUNDARY = (189, 4)

METALS = (
    # name       drawing    pin        label
    ("Metal1",   (8, 0),    (8, 2),    (8, 25)),
    ("Metal2",   (10, 0),   (10, 2),   (10, 25)),
)

CUTS = (
    ("Via1",     (19, 0)),
)

# Refused, because the abstract would leave these layers out
UNSUPPORTED = (
    ("Via2",      (29, 0)),
    ("Metal3",    (30, 0)),
    ("Via3",      (49, 0)),
    ("Metal4",    (50, 0)),
    ("Via4",      (66, 0)),
    ("Metal5",    (67, 0)),
    ("TopVia1",   (125, 0)),
    ("TopMetal1", (126, 0)),
    ("TopVia2",   (133, 0)),
    ("TopMetal2", (134, 0)),
)

# ---------------------------------------------------------------- devices
ACTIV       = (1, 0)
GATPOLY     = (5, 0)
CONT        = (6, 0)
THICK_OXIDE = (44, 0)

OXIDE_MODEL  = "OXIDE1"
ANTENNA_STEP = Decimal("0.0001")

# ---------------------------------------------------------------- sites
@dataclass(frozen=True)
class Site:
    name: str
    width: Decimal
    height: Decimal
    symmetry: str


CORE_SITE = Site("CoreSite",      Decimal("0.48"), Decimal("3.78"), "Y")
HDR_SITE  = Site("TiskewHdrSite", Decimal("0.48"), Decimal("7.56"), "X Y")
SITES     = (CORE_SITE, HDR_SITE)

# ---------------------------------------------------------------- pins
OUTPUTS  = {"Y", "X", "ENO"}
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND", "TVDD": "POWER"}
RAILS    = {"VDD", "VSS"}

RULE = "# " + "=" * 76


class LefError(Exception):
    pass


# ============================================================================
# Ports
# ============================================================================

def pin_kind(port):
    if port in SUPPLIES:
        return "INOUT", SUPPLIES[port]
    if port in OUTPUTS:
        return "OUTPUT", "SIGNAL"
    return "INPUT", "SIGNAL"


# ============================================================================
# Geometry
# ============================================================================

class Geometry:
    def __init__(self, gds, cell):
        path = Path(gds)
        if not path.is_file():
            raise LefError(f"GDS {path} does not exist")

        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise LefError(f"GDS {path} cannot be read: {error}") from None

        self.top = self.layout.cell(cell)
        if self.top is None:
            raise LefError(f"GDS {path} has no cell named {cell}")
        self.path = path
        self.scale = Decimal(repr(self.layout.dbu))

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).flatten()

    def labels(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return []
        found = []
        for shape in self.top.shapes(index).each():
            if shape.is_text():
                found.append((shape.text_string, shape.text.position()))
        return sorted(found, key=lambda item: (item[0], item[1].x, item[1].y))

    def dbu(self, microns):
        value = microns / self.scale
        if value != value.to_integral_value():
            raise LefError(f"database unit {self.scale} um does not resolve {microns} um")
        return int(value)

    def um(self, value):
        text = format((Decimal(value) * self.scale).normalize(), "f")
        return "0" if text in ("-0", "0") else text


def rectangles(geometry, region, layer_name):
    boxes = []
    for polygon in region.merged().each():
        if not polygon.is_rectilinear():
            corner = polygon.bbox().p1
            raise LefError(f"{layer_name} has a non-Manhattan shape near"
                           f" ({geometry.um(corner.x)}, {geometry.um(corner.y)}) um")
        for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = part.bbox()
            boxes.append((box.left, box.bottom, box.right, box.top))

    # Stack slabs that share both sides
    merged = []
    for box in sorted(boxes, key=lambda b: (b[0], b[2], b[1])):
        last = merged[-1] if merged else None
        if last and last[0] == box[0] and last[2] == box[2] and last[3] == box[1]:
            merged[-1] = (last[0], last[1], last[2], box[3])
        else:
            merged.append(box)
    return sorted(merged, key=lambda b: (b[1], b[0], b[3], b[2]))


# ============================================================================
# Abstract
# ============================================================================

def boundary(geometry):
    region = geometry.region(BOUNDARY).merged()
    if region.is_empty():
        raise LefError(f"GDS {geometry.path} has no prBoundary ({BOUNDARY[0]}/{BOUNDARY[1]})")
    polygons = list(region.each())
    if len(polygons) != 1 or not polygons[0].is_box():
        raise LefError(f"prBoundary of GDS {geometry.path} is not one rectangle")

    box = region.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(
            f"prBoundary lower left is at ({geometry.um(box.left)}, {geometry.um(box.bottom)}) um,"
            " not at the origin")

    pitch = geometry.dbu(CORE_SITE.width)
    if box.width() % pitch:
        raise LefError(
            f"cell width {geometry.um(box.width())} um is not a multiple of {CORE_SITE.width} um")

    for site in SITES:
        if box.height() == geometry.dbu(site.height):
            return box, site
    heights = " or ".join(f"{site.height} um" for site in SITES)
    raise LefError(f"cell height {geometry.um(box.height())} um is not {heights}")


def check_layers(geometry):
    for name, layer in UNSUPPORTED:
        if not geometry.region(layer).is_empty():
            raise LefError(f"GDS {geometry.path} has shapes on {name} ({layer[0]}/{layer[1]})")


def pin_pieces(geometry, ports):
    ports_found = set()
    pieces = {port: {} for port in ports}
    obstructions = {}

    for name, drawing, pin, label in METALS:
        pin_region = geometry.region(pin).merged()
        conductor = (geometry.region(drawing) + pin_region).merged()
        owner = {}

        for text, point in geometry.labels(label):
            if text not in pieces:
                raise LefError(f"label {text} on {name} names no port of the netlist")
            shape = next((p for p in pin_region.each() if p.inside(point)), None)
            if shape is None:
                raise LefError(
                    f"label {text} at ({geometry.um(point.x)}, {geometry.um(point.y)}) um"
                    f" is on no {name} pin shape ({pin[0]}/{pin[1]})")

            piece = conductor.interacting(db.Region(shape))
            for polygon in piece.each():
                key = str(polygon)
                if owner.setdefault(key, text) != text:
                    raise LefError(f"ports {owner[key]} and {text} share one {name} piece")
            pieces[text][name] = pieces[text].get(name, db.Region()) + piece
            ports_found.add(text)

        taken = db.Region()
        for port in ports:
            if name in pieces[port]:
                taken += pieces[port][name]
        rest = conductor - taken
        if not rest.is_empty():
            obstructions[name] = rest

    missing = [port for port in ports if port not in ports_found]
    if missing:
        raise LefError(f"port {', '.join(missing)} of the netlist has no label")

    for name, layer in CUTS:
        cuts = geometry.region(layer)
        if not cuts.is_empty():
            obstructions[name] = cuts

    return pieces, obstructions


# ============================================================================
# Antenna figures
# ============================================================================

@dataclass
class Antenna:
    gate: int = 0
    diffusion: int = 0


def check_oxide(geometry):
    gates = geometry.region(ACTIV) & geometry.region(GATPOLY)
    thick = gates & geometry.region(THICK_OXIDE)
    if not thick.is_empty():
        corner = thick.bbox().p1
        raise LefError(
            f"gate under ThickGateOx ({THICK_OXIDE[0]}/{THICK_OXIDE[1]}) near"
            f" ({geometry.um(corner.x)}, {geometry.um(corner.y)}) um, and the abstract"
            f" declares {OXIDE_MODEL} only")


def antenna_areas(geometry, pieces):
    layout = geometry.layout
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, geometry.top, []))

    def layer(spec, name):
        return l2n.make_layer(layout.layer(*spec), name)

    # Gates and source/drain pieces, split as the kit counts them
    activ = layer(ACTIV, "activ")
    poly = layer(GATPOLY, "poly")
    contact = layer(CONT, "cont")
    gate = activ & poly
    diffusion = activ - poly
    l2n.register(gate, "gate")
    l2n.register(diffusion, "diffusion")

    # Conductor stack
    metals = {}
    for name, drawing, pin, _ in METALS:
        metals[name] = (layer(drawing, name), layer(pin, f"{name}.pin"))
    via1 = layer(dict(CUTS)["Via1"], "Via1")
    metal1 = metals["Metal1"][0]
    metal2 = metals["Metal2"][0]

    for conductor in (gate, diffusion, poly, contact, via1):
        l2n.connect(conductor)
    for drawing, pin in metals.values():
        l2n.connect(drawing)
        l2n.connect(pin)
        l2n.connect(drawing, pin)
    l2n.connect(gate, poly)
    l2n.connect(contact, poly)
    l2n.connect(contact, diffusion)
    l2n.connect(contact, metal1)
    l2n.connect(via1, metal1)
    l2n.connect(via1, metal2)
    l2n.extract_netlist()

    figures = {port: Antenna() for port in pieces}
    circuit = l2n.netlist().circuit_by_name(geometry.top.name)
    nets = list(circuit.each_net()) if circuit else []
    for net in nets:
        owners = set()
        for port, layers in pieces.items():
            for name, piece in layers.items():
                drawing, pin = metals[name]
                shapes = l2n.shapes_of_net(net, drawing, True) + l2n.shapes_of_net(net, pin, True)
                if not shapes.interacting(piece).is_empty():
                    owners.add(port)
        if len(owners) > 1:
            raise LefError(f"ports {' and '.join(sorted(owners))} are joined"
                           " through the device layers")
        if owners:
            figure = figures[owners.pop()]
            figure.gate += l2n.shapes_of_net(net, gate, True).area()
            figure.diffusion += l2n.shapes_of_net(net, diffusion, True).area()
    return figures


def square_um(geometry, area):
    # Rounded down, so that neither figure lends a pin more margin than it was drawn with
    value = (Decimal(area) * geometry.scale * geometry.scale).quantize(ANTENNA_STEP, ROUND_DOWN)
    if value == 0:
        raise LefError(f"antenna area of {area} square database units rounds to 0")
    return format(value.normalize(), "f")


def antenna_lines(geometry, port, figure, layers):
    if port in SUPPLIES:
        return []

    direction, _ = pin_kind(port)
    if direction == "INPUT" and figure.gate == 0:
        raise LefError(f"input {port} reaches no gate (GatPoly over Activ)")
    if direction == "OUTPUT" and figure.diffusion == 0:
        raise LefError(f"output {port} reaches no diffusion (Activ)")

    names = [entry[0] for entry in METALS if entry[0] in layers]
    lines = []
    if figure.diffusion:
        area = square_um(geometry, figure.diffusion)
        lines += [f"    ANTENNADIFFAREA {area} LAYER {name} ;" for name in names]
    if figure.gate:
        area = square_um(geometry, figure.gate)
        lines.append(f"    ANTENNAMODEL {OXIDE_MODEL} ;")
        lines += [f"      ANTENNAGATEAREA {area} LAYER {name} ;" for name in names]
    return lines


def layer_lines(geometry, layers, indent):
    lines = []
    for name in [entry[0] for entry in METALS + CUTS]:
        if name not in layers:
            continue
        lines.append(f"{indent}LAYER {name} ;")
        for left, bottom, right, top in rectangles(geometry, layers[name], name):
            coordinates = " ".join(geometry.um(v) for v in (left, bottom, right, top))
            lines.append(f"{indent}  RECT {coordinates} ;")
    return lines


def header(filename, description):
    return [RULE, f"# {filename}   {description}", RULE, "",
            "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]


def macro_text(gds, netlist, cell=None):
    cell = cell or Path(gds).stem
    try:
        ports = read_ports(netlist, cell)
    except NetlistError as error:
        raise LefError(str(error)) from None
    geometry = Geometry(gds, cell)
    box, site = boundary(geometry)
    check_layers(geometry)
    pieces, obstructions = pin_pieces(geometry, ports)
    check_oxide(geometry)
    figures = antenna_areas(geometry, pieces)

    lines = header(f"{cell}.lef", "abstract generated by layout/lef_writer.py")
    lines += [
        f"MACRO {cell}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell} 0 0 ;",
        f"  SIZE {geometry.um(box.width())} BY {geometry.um(box.height())} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {site.name} ;",
    ]

    for port in ports:
        direction, use = pin_kind(port)
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if port in RAILS:
            lines.append("    SHAPE ABUTMENT ;")
        lines += antenna_lines(geometry, port, figures[port], pieces[port])
        lines.append("    PORT")
        lines += layer_lines(geometry, pieces[port], "      ")
        lines += ["    END", f"  END {port}"]

    if obstructions:
        lines.append("  OBS")
        lines += layer_lines(geometry, obstructions, "    ")
        lines.append("  END")

    lines += [f"END {cell}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


# ============================================================================
# Sites
# ============================================================================

def sites_text():
    lines = header("tiskew_sites.lef", "row sites, generated by layout/lef_writer.py")

    lines += [
        "# CoreSite repeats the definition in the kit's sg13g2_stdcell.lef value for value,",
        "# so that the cell abstracts find their site when read with the technology LEF",
        "# alone. OpenROAD keeps the first definition that it reads.",
        "",
    ]

    for site in SITES:
        lines += [
            f"SITE {site.name}",
            "  CLASS CORE ;",
            f"  SYMMETRY {site.symmetry} ;",
            f"  SIZE {site.width} BY {site.height} ;",
            f"END {site.name}",
            "",
        ]
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m layout.lef_writer",
                                     description="Write a cell's LEF abstract or the site LEF.")
    parser.add_argument("--gds", help="final cell GDS")
    parser.add_argument("--netlist", help="cell schematic with its .subckt line")
    parser.add_argument("--cell", help="cell name (default: the GDS file name)")
    parser.add_argument("--sites", action="store_true", help="write the site definitions")
    parser.add_argument("--lef", required=True, help="LEF file to write")
    args = parser.parse_args(argv)

    if not args.sites and not (args.gds and args.netlist):
        parser.error("--gds and --netlist are needed unless --sites is given")

    try:
        text = sites_text() if args.sites else macro_text(args.gds, args.netlist, args.cell)
    except LefError as error:
        print(f"lef_writer: error: {error}", file=sys.stderr)
        return 1

    output = Path(args.lef)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
