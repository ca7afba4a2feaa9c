# ============================================================================
# template.py   single-height cell template and template pass
# ============================================================================

import argparse
import sys
from dataclasses import dataclass

import klayout.db as db

from char.netlist import NetlistError, read_ports
from layout.gdsutil import (LayoutError, SUPPLY_NETS, box, find_cell, layer_index,
                            new_layout, read_gds, rule, to_dbu, to_um, write_gds)

# ---------------------------------------------------------------- template (um)
SITE_NAME           = "CoreSite"
SITE_WIDTH          = 0.48
CELL_HEIGHT         = 3.78

VSS_RAIL            = (-0.22, 0.22)
VDD_RAIL            = (3.56, 4.00)

SUBSTRATE_TIE_ACTIV = (-0.15, 0.15)
SUBSTRATE_TIE_PSD   = (-0.18, 0.18)
NWELL_TIE_ACTIV     = (3.63, 3.93)
PSD_OVERHANG        = 0.07

NWELL               = (1.75, 4.17)
NWELL_OVERHANG      = 0.24
PMOS_PSD            = (1.76, 3.60)

NMOS_BAND           = (0.36, 1.44)
PMOS_BAND           = (2.06, 3.42)

TIE_CONTACT_SIZE    = 0.16
TIE_CONTACT_OFFSET  = 0.24
TIE_CONTACT_PITCH   = 0.48

# Layers that the template owns outright. Activ and Cont are shared with the
# devices, so only the tie shapes on them are replaced.
OWNED_LAYERS = ("NWell", "pSD", "prBoundary", "Metal1.pin")
TEXT_LAYERS  = ("Metal1", "Metal1.pin", "Metal1.text")

RAIL_PINS = {"VSS": VSS_RAIL, "VDD": VDD_RAIL}


# ---------------------------------------------------------------- device sizes (metres)
MIN_WIDTH  = 0.30e-6
WIDTH_GRID = 5e-9


# ---------------------------------------------------------------- device bands
@dataclass(frozen=True)
class DeviceBand:
    low:  float
    high: float

    @property
    def max_finger(self):
        return round(self.high - self.low, 6)


def device_bands(table=None):
    """Activ y range open to each device type, in um, from the template and the rule table.

    The template bands are narrowed by the gate rules. pSD.j and pSD.i keep
    gates 0.30 um from the pSD edges, NW.c keeps PMOS diffusion inside the
    NWell, and the poly end cap (Gat.c) must clear the tie diffusion by Gat.d.
    The widest finger of a type is the height of its band.
    """
    psd_ngate  = to_dbu(rule("pSD.j", table))
    psd_pgate  = to_dbu(rule("pSD.i", table))
    nwell_pmos = to_dbu(rule("NW.c", table))
    gate_tie   = to_dbu(rule("Gat.d", table)) + to_dbu(rule("Gat.c", table))

    limits = {
        "nmos": (max(to_dbu(NMOS_BAND[0]),
                     to_dbu(SUBSTRATE_TIE_PSD[1]) + psd_ngate,
                     to_dbu(SUBSTRATE_TIE_ACTIV[1]) + gate_tie),
                 min(to_dbu(NMOS_BAND[1]),
                     to_dbu(PMOS_PSD[0]) - psd_ngate)),
        "pmos": (max(to_dbu(PMOS_BAND[0]),
                     to_dbu(PMOS_PSD[0]) + psd_pgate,
                     to_dbu(NWELL[0]) + nwell_pmos),
                 min(to_dbu(PMOS_BAND[1]),
                     to_dbu(PMOS_PSD[1]) - psd_pgate,
                     to_dbu(NWELL_TIE_ACTIV[0]) - gate_tie)),
    }
    bands = {}
    for kind, (low, high) in limits.items():
        if high <= low:
            raise LayoutError(f"the rules leave no room for {kind.upper()} devices "
                              f"({to_um(low)} to {to_um(high)} um)")
        bands[kind] = DeviceBand(to_um(low), to_um(high))
    return bands


# ---------------------------------------------------------------- size check
def size_problems(netlist, table=None):
    """Fingers under the contactable width, wider than their band or off the grid."""
    limits = {kind: band.max_finger for kind, band in device_bands(table).items()}
    problems = []
    for device in netlist.devices:
        finger = device.finger_width
        finger_nm = round(finger * 1e9, 6)
        label = f"{netlist.name} {device.name}: {device.kind.upper()} finger {finger_nm / 1000:g} um"
        if finger_nm < round(MIN_WIDTH * 1e9, 6):
            problems.append(f"{label} is narrower than {MIN_WIDTH * 1e6:.2f} um")
        limit_um = limits[device.kind]
        if finger_nm > round(limit_um * 1000, 6):
            problems.append(f"{label} is wider than the {limit_um:.2f} um band")
        steps = finger_nm / (WIDTH_GRID * 1e9)
        if abs(steps - round(steps)) > 1e-6:
            problems.append(f"{label} is off the {WIDTH_GRID * 1e9:g} nm grid")
    return problems


def site_count(width_um):
    sites = round(width_um / SITE_WIDTH)
    if sites < 1 or abs(sites * SITE_WIDTH - width_um) > 1e-6:
        raise LayoutError(f"cell width {width_um} um is not a multiple of the "
                          f"{SITE_WIDTH} um site")
    return sites


# ---------------------------------------------------------------- template shapes
def template_regions(layout, width_um):
    """Template shapes of a cell of the given width, by layer name."""
    sites = site_count(width_um)
    width = sites * SITE_WIDTH
    regions = {name: db.Region() for name in
               ("Activ", "Cont", "Metal1", "Metal1.pin", "pSD", "NWell", "prBoundary")}

    # rails
    for low, high in (VSS_RAIL, VDD_RAIL):
        regions["Metal1"].insert(box(0, low, width, high))
        regions["Metal1.pin"].insert(box(0, low, width, high))

    # ties
    for low, high in (SUBSTRATE_TIE_ACTIV, NWELL_TIE_ACTIV):
        regions["Activ"].insert(box(0, low, width, high))
    half = TIE_CONTACT_SIZE / 2
    for site in range(sites):
        x = TIE_CONTACT_OFFSET + site * TIE_CONTACT_PITCH
        for y in (0.0, CELL_HEIGHT):
            regions["Cont"].insert(box(x - half, y - half, x + half, y + half))

    # implant and well
    regions["pSD"].insert(box(-PSD_OVERHANG, SUBSTRATE_TIE_PSD[0],
                              width + PSD_OVERHANG, SUBSTRATE_TIE_PSD[1]))
    regions["pSD"].insert(box(-PSD_OVERHANG, PMOS_PSD[0], width + PSD_OVERHANG, PMOS_PSD[1]))
    regions["NWell"].insert(box(-NWELL_OVERHANG, NWELL[0], width + NWELL_OVERHANG, NWELL[1]))

    regions["prBoundary"].insert(box(0, 0, width, CELL_HEIGHT))
    return regions


# ---------------------------------------------------------------- template pass
def _texts(cell, layer):
    found = []
    for shape in cell.shapes(layer).each():
        if shape.is_text():
            text = shape.text
            found.append((text.string, text.trans.disp.x, text.trans.disp.y))
    return found


def stamp_template(layout, cell, width_um, ports):
    """Replace the cell's rails, ties, wells, implants, boundary and pins by the template.

    Signal pins are found from text labels on Metal1 (drawing, pin or text
    purpose) that the generator left on the net's metal. The pass raises
    LayoutError when a port has no label or a device lies outside its band.
    """
    site_count(width_um)
    if cell.child_instances():
        cell.flatten(True)
    layers = {name: layer_index(layout, name) for name in
              ("Activ", "GatPoly", "Cont", "Metal1", "Metal1.pin", "Metal1.text",
               "pSD", "NWell", "prBoundary")}
    width = to_dbu(width_um)

    # labels left by the generator
    labels = {}
    for name in TEXT_LAYERS:
        for string, x, y in sorted(_texts(cell, layers[name])):
            labels.setdefault(string, (x, y))
        texts = [shape for shape in cell.shapes(layers[name]).each() if shape.is_text()]
        for shape in texts:
            cell.shapes(layers[name]).erase(shape)

    # remove the generator's own template layers
    for name in OWNED_LAYERS:
        cell.shapes(layers[name]).clear()

    poly = db.Region(cell.shapes(layers["GatPoly"]))
    activ = db.Region(cell.shapes(layers["Activ"])).merged()
    devices = activ.interacting(poly)
    contacts = db.Region(cell.shapes(layers["Cont"]))
    contacts = contacts.interacting(devices) + contacts.interacting(poly)

    # Metal1 in the rail bands is cut so that straps meet the new rails.
    big = 10 * width + to_dbu(100)
    rail_bands = db.Region()
    rail_bands.insert(db.Box(-big, -big, big, to_dbu(VSS_RAIL[1])))
    rail_bands.insert(db.Box(-big, to_dbu(VDD_RAIL[0]), big, big))
    metal = db.Region(cell.shapes(layers["Metal1"])) - rail_bands

    _check_devices(devices, width)
    for name, region in (("GatPoly", poly), ("Cont", contacts), ("Metal1", metal)):
        if not region.is_empty():
            bbox = region.bbox()
            if bbox.left < 0 or bbox.right > width:
                raise LayoutError(f"{name} reaches past the cell boundary "
                                  f"(x {to_um(bbox.left)} to {to_um(bbox.right)} um, "
                                  f"width {width_um} um)")

    template = template_regions(layout, width_um)
    results = {
        "Activ":      devices + template["Activ"],
        "Cont":       contacts + template["Cont"],
        "Metal1":     (metal + template["Metal1"]).merged(),
        "pSD":        template["pSD"],
        "NWell":      template["NWell"],
        "prBoundary": template["prBoundary"],
    }
    for name, region in results.items():
        cell.shapes(layers[name]).clear()
        cell.shapes(layers[name]).insert(region)

    _stamp_pins(cell, layers, results["Metal1"], width, ports, labels)
    return cell


def _check_devices(devices, width):
    bands = {"NMOS": NMOS_BAND, "PMOS": PMOS_BAND}
    for polygon in devices.each():
        bbox = polygon.bbox()
        inside = [name for name, (low, high) in bands.items()
                  if bbox.bottom >= to_dbu(low) and bbox.top <= to_dbu(high)]
        if not inside:
            raise LayoutError(f"transistor diffusion at y {to_um(bbox.bottom)} to "
                              f"{to_um(bbox.top)} um is in neither the NMOS band "
                              f"{NMOS_BAND} nor the PMOS band {PMOS_BAND}")
        if bbox.left < 0 or bbox.right > width:
            raise LayoutError(f"transistor diffusion at x {to_um(bbox.left)} to "
                              f"{to_um(bbox.right)} um reaches past the cell boundary")


def _stamp_pins(cell, layers, metal, width, ports, labels):
    pins = cell.shapes(layers["Metal1.pin"])
    texts = cell.shapes(layers["Metal1.text"])
    owner = {}

    for port in ports:
        if port in RAIL_PINS:
            low, high = RAIL_PINS[port]
            pins.insert(db.Box(0, to_dbu(low), width, to_dbu(high)))
            y = to_dbu(0.0 if port == "VSS" else CELL_HEIGHT)
            texts.insert(db.Text(port, db.Trans(width // 2, y)))
            continue

        if port not in labels:
            raise LayoutError(f"port {port} has no label on Metal1")
        x, y = labels[port]
        probe = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
        shapes = metal.interacting(probe)
        if shapes.is_empty():
            raise LayoutError(f"label of port {port} at ({to_um(x)}, {to_um(y)}) um "
                              f"is not on Metal1")
        for polygon in shapes.each():
            key = str(polygon)
            if key in owner:
                raise LayoutError(f"ports {owner[key]} and {port} are on the same Metal1")
            owner[key] = port
            if polygon.bbox().bottom < to_dbu(VSS_RAIL[1]) or polygon.bbox().top > to_dbu(VDD_RAIL[0]):
                raise LayoutError(f"port {port} is shorted to a rail")
        pins.insert(shapes)
        texts.insert(db.Text(port, db.Trans(x, y)))

    missing = [supply for supply in SUPPLY_NETS if supply not in ports]
    if missing:
        raise LayoutError(f"netlist ports lack {', '.join(missing)}")


# ---------------------------------------------------------------- edge measurement
def _bbox_um(region):
    b = region.bbox()
    return (to_um(b.left), to_um(b.bottom), to_um(b.right), to_um(b.top))


def _polygon_at_y(region, y, what):
    """The one polygon of region that crosses the horizontal line at y (dbu)."""
    found = [p for p in region.each() if p.bbox().bottom < y < p.bbox().top]
    if len(found) != 1:
        raise LayoutError(f"{what}: expected one shape across y = {to_um(y)} um, "
                          f"found {len(found)}")
    return db.Region(found[0])


def expected_edges(width_um):
    """Template edges of a cell of the given width, in the form of measure_edges."""
    width = site_count(width_um) * SITE_WIDTH
    sites = range(site_count(width_um))
    contacts = tuple(round(TIE_CONTACT_OFFSET + k * TIE_CONTACT_PITCH, 6) for k in sites)
    return {
        "boundary":            (0.0, 0.0, width, CELL_HEIGHT),
        "vss_rail":            (0.0, VSS_RAIL[0], width, VSS_RAIL[1]),
        "vdd_rail":            (0.0, VDD_RAIL[0], width, VDD_RAIL[1]),
        "substrate_tie_activ": (0.0, SUBSTRATE_TIE_ACTIV[0], width, SUBSTRATE_TIE_ACTIV[1]),
        "nwell_tie_activ":     (0.0, NWELL_TIE_ACTIV[0], width, NWELL_TIE_ACTIV[1]),
        "substrate_tie_psd":   (-PSD_OVERHANG, SUBSTRATE_TIE_PSD[0],
                                round(width + PSD_OVERHANG, 6), SUBSTRATE_TIE_PSD[1]),
        "pmos_psd":            (-PSD_OVERHANG, PMOS_PSD[0],
                                round(width + PSD_OVERHANG, 6), PMOS_PSD[1]),
        "nwell_tie_psd_um2":   0.0,
        "nwell":               (-NWELL_OVERHANG, NWELL[0],
                                round(width + NWELL_OVERHANG, 6), NWELL[1]),
        "substrate_tie_contacts": (contacts, 0.0, TIE_CONTACT_SIZE),
        "nwell_tie_contacts":  (contacts, CELL_HEIGHT, TIE_CONTACT_SIZE),
    }


def measure_edges(layout, cell):
    """Measure the template edges of a finished cell, in um.

    Besides the keys of expected_edges, the result holds the y extent of the
    NMOS and PMOS diffusion (lowest bottom, highest top) and, for every
    Metal1 label, whether it sits on a Metal1 pin shape.
    """
    def region(name):
        return db.Region(cell.begin_shapes_rec(layer_index(layout, name))).merged()

    boundary = region("prBoundary")
    if boundary.is_empty():
        raise LayoutError(f"{cell.name}: no prBoundary shape")
    height = boundary.bbox().height()
    activ, poly, contacts = region("Activ"), region("GatPoly"), region("Cont")
    nwell, psd, pins = region("NWell"), region("pSD"), region("Metal1.pin")
    edges = {"boundary": _bbox_um(boundary)}

    # labels and rails
    labels = []
    iterator = cell.begin_shapes_rec(layer_index(layout, "Metal1.text"))
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            text = shape.text.transformed(iterator.trans())
            labels.append((text.string, text.trans.disp.x, text.trans.disp.y))
        iterator.next()
    edges["pins"] = {}
    for string, x, y in sorted(labels):
        probe = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
        under = pins.interacting(probe)
        edges["pins"][string] = not under.is_empty()
        if string in RAIL_PINS:
            edges[f"{string.lower()}_rail"] = _bbox_um(under) if not under.is_empty() else None
    for name in ("vss_rail", "vdd_rail"):
        if edges.get(name) is None:
            raise LayoutError(f"{cell.name}: no {name[:3].upper()} pin shape under a label")

    # ties
    free = activ.not_interacting(poly)
    ties = {"substrate_tie": _polygon_at_y(free, 0, f"{cell.name} substrate tie"),
            "nwell_tie": _polygon_at_y(free, height, f"{cell.name} NWell tie")}
    for name, tie in ties.items():
        edges[f"{name}_activ"] = _bbox_um(tie)
        inside = (contacts & tie).merged()
        centres = sorted({to_um(p.bbox().center().x) for p in inside.each()})
        rows = sorted({to_um(p.bbox().center().y) for p in inside.each()})
        sizes = sorted({to_um(p.bbox().width()) for p in inside.each()}
                       | {to_um(p.bbox().height()) for p in inside.each()})
        if len(rows) != 1 or len(sizes) != 1:
            raise LayoutError(f"{cell.name}: {name} contacts are not one row of equal squares")
        edges[f"{name}_contacts"] = (tuple(centres), rows[0], sizes[0])

    # implant and well
    edges["substrate_tie_psd"] = _bbox_um(psd.interacting(ties["substrate_tie"]))
    devices = activ.interacting(poly)
    pmos = devices.interacting(nwell)
    nmos = devices.not_interacting(nwell)
    if nmos.is_empty() or pmos.is_empty():
        raise LayoutError(f"{cell.name}: no NMOS or no PMOS diffusion")
    edges["pmos_psd"] = _bbox_um(psd.interacting(pmos))
    edges["nwell_tie_psd_um2"] = round((psd & ties["nwell_tie"]).area() * 1e-6, 6)
    edges["nwell"] = _bbox_um(nwell)

    # device extents
    for name, devices_of in (("nmos", nmos), ("pmos", pmos)):
        bottoms = [p.bbox().bottom for p in devices_of.each()]
        tops = [p.bbox().top for p in devices_of.each()]
        edges[f"{name}_activ_y"] = (to_um(min(bottoms)), to_um(max(tops)))
    return edges


# ---------------------------------------------------------------- command line
def copy_cell(source_layout, source_cell, name):
    """Flat copy of a cell into a fresh layout that holds only the project's layers."""
    layout = new_layout()
    target = layout.create_cell(name)
    source_cell.flatten(True)
    for index in source_layout.layer_indexes():
        info = source_layout.get_info(index)
        shapes = source_cell.shapes(index)
        if shapes.is_empty():
            continue
        target.shapes(layout.layer(info.layer, info.datatype)).insert(shapes)
    return layout, target


def boundary_width(layout, cell):
    region = db.Region(cell.begin_shapes_rec(layer_index(layout, "prBoundary")))
    if region.is_empty():
        raise LayoutError(f"cell {cell.name} has no prBoundary; give --width")
    return to_um(region.bbox().width())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m layout.template",
                                     description="Stamp the single-height template over a cell.")
    parser.add_argument("input", help="GDS from the placer and router")
    parser.add_argument("output", help="GDS to write")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", required=True, help="SPICE netlist that gives the ports")
    parser.add_argument("--width", type=float, help="cell width in um (default: prBoundary)")
    args = parser.parse_args(argv)

    try:
        ports = read_ports(args.netlist, args.cell)
        source = read_gds(args.input)
        source_cell = find_cell(source, args.cell, args.input)
        width = args.width if args.width is not None else boundary_width(source, source_cell)
        layout, cell = copy_cell(source, source_cell, args.cell)
        stamp_template(layout, cell, width, ports)
        write_gds(layout, args.output)
    except (LayoutError, NetlistError) as error:
        print(f"template: {error}", file=sys.stderr)
        return 1
    print(f"template: {args.cell} {width:.2f} um wide written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
