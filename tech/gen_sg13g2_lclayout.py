# ============================================================================
# gen_sg13g2_lclayout.py   writes the SG13G2 lclayout technology file
# ============================================================================

import argparse
import difflib
import math
import sys
from pathlib import Path

OUTPUT = Path(__file__).resolve().with_name("sg13g2_lclayout.py")


class TechError(Exception):
    pass


# ---------------------------------------------------------------- template (um)
# Project choices. Everything else comes from the rule table.
TEMPLATE = {
    "site_width":        0.48,
    "cell_height":       3.78,
    "gate_pitch":        0.96,
    "rail_width":        0.44,
    "nmos_band":         (0.36, 1.44),
    "pmos_band":         (2.06, 3.42),
    "tie_activ_edge":    0.15,
    "tie_psd_edge":      0.18,
    "pmos_psd_top":      3.60,
    "min_device_width":  0.30,
    "row_pitch":         0.27,
    "poly_wire":         0.13,
    "metal1_wire":       0.16,
    "metal2_wire":       0.20,
}

RULE_NAMES = (
    "Act.b",
    "Gat.a", "Gat.b", "Gat.c", "Gat.d", "Gat.e",
    "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f", "Cnt.g2",
    "M1.a", "M1.b", "M1.c1", "M1.d",
    "V1.a", "V1.b", "V1.c1",
    "M2.a", "M2.b", "M2.d",
    "NW.b", "NW.c", "NW.d",
    "pSD.i", "pSD.j",
)

# ---------------------------------------------------------------- layers
OUTPUT_MAP = (
    ("l_ndiffusion",    [(1, 0)]),
    ("l_pdiffusion",    [(1, 0)]),
    ("l_nplus",         [(1, 0)]),
    ("l_pplus",         [(1, 0), (14, 0)]),
    ("l_nwell",         [(31, 0)]),
    ("l_poly",          [(5, 0)]),
    ("l_ndiff_contact", [(6, 0)]),
    ("l_pdiff_contact", [(6, 0)]),
    ("l_poly_contact",  [(6, 0)]),
    ("l_metal1",        [(8, 0)]),
    ("l_metal1_pin",    [(8, 2)]),
    ("l_metal1_label",  [(8, 25)]),
    ("l_via1",          [(19, 0)]),
    ("l_metal2",        [(10, 0)]),
    ("l_metal2_pin",    [(10, 2)]),
    ("l_metal2_label",  [(10, 25)]),
    ("l_abutment_box",  [(189, 4)]),
)

ROUTING_LAYERS = (
    ("l_ndiffusion", ""),
    ("l_pdiffusion", ""),
    ("l_poly",       "hv"),
    ("l_metal1",     "hv"),
)

# ---------------------------------------------------------------- routing costs
ORIENTATION_CHANGE_PENALTY = 100

WIRE_WEIGHTS = (
    ("l_poly",   4),
    ("l_metal1", 1),
)

VIA_WEIGHTS = (
    ("l_metal1", "l_ndiffusion", 500),
    ("l_metal1", "l_pdiffusion", 500),
    ("l_metal1", "l_nplus",      500),
    ("l_metal1", "l_pplus",      500),
    ("l_metal1", "l_poly",       500),
    ("l_metal1", "l_metal2",     400),
)


# ---------------------------------------------------------------- rule access
def rule_table():
    from rules import sg13g2_rules
    return sg13g2_rules.RULES, sg13g2_rules.VALUES


def lookup(rules, names=RULE_NAMES):
    found = {}
    for name in names:
        if name not in rules:
            raise TechError(f"rule table has no value for {name}")
        value = rules[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
            raise TechError(f"rule {name} is not a number: {value!r}")
        if value < 0:
            raise TechError(f"rule {name} is negative: {value}")
        found[name] = float(value)
    return found


class Units:
    """um to lclayout units of one kit grid step"""

    def __init__(self, grid_um):
        if isinstance(grid_um, bool) or not isinstance(grid_um, (int, float)) or not grid_um > 0:
            raise TechError(f"kit grid must be a positive number, got {grid_um!r}")
        self.grid_um = float(grid_um)

    def __call__(self, um, what):
        steps = um / self.grid_um
        if abs(steps - round(steps)) > 1e-6:
            raise TechError(f"{what} of {um} um is off the {self.grid_um} um grid")
        return int(round(steps))

    def um(self, units):
        return f"{units * self.grid_um:.3f} um"


# ---------------------------------------------------------------- derivation
def derive(rules, values, template=TEMPLATE):
    missing = sorted(set(TEMPLATE) - set(template))
    if missing:
        raise TechError(f"template lacks {', '.join(missing)}")
    if "grid" not in values:
        raise TechError("rule table has no value for the kit grid (grid)")
    r = lookup(rules)
    u = Units(values["grid"])
    t = template

    def g(name):
        return u(r[name], name)

    d = {"units": u}

    # cell and grid
    site = u(t["site_width"], "site width")
    height = u(t["cell_height"], "cell height")
    pitch = u(t["gate_pitch"], "gate pitch")
    if site <= 0 or pitch <= 0 or pitch % site:
        raise TechError("gate pitch must be a positive multiple of the site width")
    d["unit_cell_width"] = pitch
    d["unit_cell_height"] = height
    d["routing_grid_pitch_x"] = site
    d["grid_offset_x"] = site

    # wires
    widths = (
        ("l_poly",   "poly_wire",   "Gat.a"),
        ("l_metal1", "metal1_wire", "M1.a"),
        ("l_metal2", "metal2_wire", "M2.a"),
    )
    d["wire_width"] = {}
    d["minimum_width"] = {}
    for layer, key, name in widths:
        width = u(t[key], key.replace("_", " "))
        if width < g(name):
            raise TechError(f"{layer} wire of {t[key]} um is below {name} ({r[name]} um)")
        d["wire_width"][layer] = width
        d["minimum_width"][layer] = g(name)
    rail = u(t["rail_width"], "rail width")
    if rail < g("M1.a"):
        raise TechError(f"power rail of {t['rail_width']} um is below M1.a ({r['M1.a']} um)")
    d["power_rail_width"] = rail

    # devices
    d["gate_length"] = g("Gat.a")
    d["gate_extension"] = g("Gat.c")
    device = u(t["min_device_width"], "minimum device width")
    if device < g("Cnt.a") + 2 * g("Cnt.c"):
        raise TechError(f"minimum device width {t['min_device_width']} um cannot take a "
                        "diffusion contact (Cnt.a + 2 Cnt.c)")
    d["minimum_gate_width"] = device

    # lclayout's own diffusion width around each gate
    diffusion = max(pitch + g("Cnt.a") + 2 * g("Cnt.c"),
                    g("Gat.a") + 2 * g("Cnt.a") + 2 * g("Cnt.c") + 2 * g("Cnt.f"))
    margin = pitch - diffusion // 2
    if 2 * margin < g("Act.b"):
        raise TechError(f"gate pitch {t['gate_pitch']} um leaves Activ {u.um(margin)} from "
                        "the cell edge, below Act.b / 2")

    # bands
    nmos_low, nmos_high = (u(y, "NMOS band") for y in t["nmos_band"])
    pmos_low, pmos_high = (u(y, "PMOS band") for y in t["pmos_band"])
    if nmos_high - nmos_low < device or pmos_high - pmos_low < device:
        raise TechError("a device band is narrower than the minimum device")
    if height - pmos_high != nmos_low:
        raise TechError("lclayout needs both bands at the same distance from their rails")

    # lclayout keeps every device at one distance from its rail, so the
    # offset is the largest of the band edge and these clearances
    tie_activ = u(t["tie_activ_edge"], "tie Activ edge")
    tie_psd = u(t["tie_psd_edge"], "tie pSD edge")
    pmos_psd = height - u(t["pmos_psd_top"], "PMOS pSD top")
    rail_row = rail // 2 - g("M1.a") // 2
    pad = g("Cnt.a") // 2 + g("M1.c1")
    # lclayout counts a pad at exactly M1.b from the rail row as a conflict
    contact = rail_row + g("M1.a") // 2 + g("M1.b") + pad + 1
    clearances = {
        "band edge":             nmos_low,
        "contact pad to rail":   contact - g("Cnt.c") - g("Cnt.a") // 2,
        "NMOS gate to tie pSD":  tie_psd + g("pSD.j"),
        "PMOS gate inside pSD":  pmos_psd + g("pSD.i"),
        "gate end to tie Activ": tie_activ + g("Gat.d") + g("Gat.c"),
    }
    reason = max(clearances, key=clearances.get)
    offset = clearances[reason]
    if offset < max((g("Act.b") + 1) // 2, g("Gat.c") + (g("Gat.b") + 1) // 2):
        raise TechError("transistor offset is below lclayout's own limit")
    if offset + device > nmos_high or height - offset - device < pmos_low:
        raise TechError(f"no minimum device fits its band after the {reason} clearance")
    d["transistor_offset_y"] = offset
    d["offset_reason"] = reason
    d["nmos_finger_max"] = nmos_high - offset
    d["pmos_finger_max"] = height - offset - pmos_low

    # Routing rows: a regular pitch, plus a row at the inner edge of each
    # rail so that the router sees the whole rail width.
    row = u(t["row_pitch"], "row pitch")
    if row <= 0:
        raise TechError("row pitch must be positive")
    rows = {0, height, rail_row, height - rail_row}
    rows.update(range(row, height, row))
    d["grid_ys"] = sorted(rows)
    d["routing_grid_pitch_y"] = row
    d["grid_offset_y"] = 0

    d["via_size"] = {
        "l_poly_contact":  g("Cnt.a"),
        "l_ndiff_contact": g("Cnt.a"),
        "l_pdiff_contact": g("Cnt.a"),
        "l_via1":          g("V1.a"),
    }

    # Enclosures are drawn equal on every side, so the end-cap rules bind.
    # A gate contact pad is often a whole input pin, and lclayout's area fix
    # holds every Metal1 shape fixed, so that pad is drawn at M1.d at once.
    side = math.ceil(math.sqrt(r["M1.d"]) / u.grid_um - 1e-6)
    gate_pad = max(g("M1.c1"), (side - g("Cnt.a") + 1) // 2)
    d["minimum_enclosure"] = [
        ("l_ndiffusion", "l_ndiff_contact", g("Cnt.c"), "Cnt.c"),
        ("l_pdiffusion", "l_pdiff_contact", g("Cnt.c"), "Cnt.c"),
        ("l_nplus",      "l_ndiff_contact", g("Cnt.c"), "Cnt.c"),
        ("l_pplus",      "l_pdiff_contact", max(g("Cnt.c"), g("Cnt.g2")), "Cnt.c, Cnt.g2"),
        ("l_poly",       "l_poly_contact",  g("Cnt.d"), "Cnt.d"),
        ("l_metal1",     "l_ndiff_contact", g("M1.c1"), "M1.c1"),
        ("l_metal1",     "l_pdiff_contact", g("M1.c1"), "M1.c1"),
        ("l_metal1",     "l_poly_contact",  gate_pad,   "M1.c1, M1.d"),
        ("l_metal1",     "l_via1",          g("V1.c1"), "V1.c1"),
        ("l_nwell",      "l_pdiffusion",    g("NW.c"),  "NW.c"),
    ]

    # The border layers stand for the neighbour cells. Above and below they
    # also stand for the template's tie Activ, which poly clears by Gat.d.
    half_poly = (g("Gat.b") + 1) // 2
    poly_border = max(half_poly, tie_activ + g("Gat.d"))
    spacing = [
        ("l_ndiffusion",   "l_ndiffusion",        g("Act.b"),  "Act.b"),
        ("l_pdiffusion",   "l_pdiffusion",        g("Act.b"),  "Act.b"),
        ("l_ndiffusion",   "l_pdiffusion",        g("Act.b"),  "Act.b"),
        ("l_nplus",        "l_pdiffusion",        g("Act.b"),  "Act.b"),
        ("l_pplus",        "l_ndiffusion",        g("Act.b"),  "Act.b"),
        ("l_nwell",        "l_nwell",             g("NW.b"),   "NW.b"),
        ("l_nwell",        "l_ndiffusion",        g("NW.d"),   "NW.d"),
        ("l_nwell",        "l_pwell",             0,           "wells abut"),
        ("l_poly",         "l_poly",              g("Gat.b"),  "Gat.b"),
        ("l_poly",         "l_ndiffusion",        g("Gat.d"),  "Gat.d"),
        ("l_poly",         "l_pdiffusion",        g("Gat.d"),  "Gat.d"),
        ("l_poly",         "l_ndiff_contact",     g("Cnt.f"),  "Cnt.f"),
        ("l_poly",         "l_pdiff_contact",     g("Cnt.f"),  "Cnt.f"),
        ("l_poly",         "l_border_vertical",   poly_border, "Gat.d from the tie Activ"),
        ("l_poly",         "l_border_horizontal", half_poly,   "Gat.b / 2"),
        ("l_poly_contact", "l_ndiffusion",        g("Cnt.e"),  "Cnt.e"),
        ("l_poly_contact", "l_pdiffusion",        g("Cnt.e"),  "Cnt.e"),
    ]
    contacts = ("l_ndiff_contact", "l_pdiff_contact", "l_poly_contact")
    for index, first in enumerate(contacts):
        for second in contacts[index:]:
            spacing.append((first, second, g("Cnt.b"), "Cnt.b"))
    spacing += [
        ("l_metal1", "l_metal1", g("M1.b"), "M1.b"),
        ("l_via1",   "l_via1",   g("V1.b"), "V1.b"),
        ("l_metal2", "l_metal2", g("M2.b"), "M2.b"),
    ]
    d["min_spacing"] = spacing

    d["minimum_notch"] = [
        ("l_ndiffusion", g("Act.b"), "Act.b"),
        ("l_pdiffusion", g("Act.b"), "Act.b"),
        ("l_poly",       g("Gat.b"), "Gat.b"),
        ("l_metal1",     g("M1.b"),  "M1.b"),
        ("l_metal2",     g("M2.b"),  "M2.b"),
        ("l_nwell",      g("NW.b"),  "NW.b"),
    ]

    square = u.grid_um ** 2
    d["min_area"] = [
        (layer, math.ceil(r[name] / square - 1e-6), name)
        for layer, name in (("l_poly", "Gat.e"), ("l_metal1", "M1.d"), ("l_metal2", "M2.d"))
    ]
    return d


# ---------------------------------------------------------------- writing
def _ruled(title, char="-"):
    if char == "=":
        return "# " + "=" * 76
    return "# " + "-" * 64 + " " + title


def _table(out, name, rows, key_count, comments=()):
    for line in comments:
        out.append(f"# {line}")
    keys = []
    for row in rows:
        key = row[:key_count]
        keys.append(f"({', '.join(key)}):" if key_count > 1 else f"{key[0]}:")
    key_width = max(len(key) for key in keys)
    out.append(f"{name} = {{")
    for key, row in zip(keys, rows):
        value = str(row[key_count]).rjust(5)
        note = f"   # {row[key_count + 1]}" if len(row) > key_count + 1 else ""
        out.append(f"    {key.ljust(key_width)} {value},{note}".rstrip())
    out.append("}")
    out.append("")


def render(d):
    u = d["units"]
    out = []
    add = out.append

    add(_ruled("", "="))
    add("# sg13g2_lclayout.py   lclayout technology for IHP SG13G2")
    add(_ruled("", "="))
    add("# Generated by tech/gen_sg13g2_lclayout.py from rules/sg13g2_rules.py.")
    add("# Do not edit. Change the generator and run python -m tech.gen_sg13g2_lclayout.")
    add("")
    add("from lclayout.layout.layers import *")
    add("from lclayout.writer.gds_writer import GdsWriter")
    add("")

    add(_ruled("units"))
    add(f"# One unit is the kit grid of {u.grid_um} um, so every shape lands on it.")
    add(f"db_unit = {u.grid_um * 1e-6:.0e}")
    add("transistor_channel_width_sizing = 1")
    add("")

    add(_ruled("layers"))
    width = max(len(name) for name, _ in OUTPUT_MAP) + 1
    add("output_map = {")
    for name, targets in OUTPUT_MAP:
        target = targets[0] if len(targets) == 1 else targets
        add(f"    {(name + ':').ljust(width)} {target},")
    add("}")
    add("")
    add("# Metal2 is left to the block router, so no Via1 is ever drawn.")
    add("routing_layers = {")
    for name, directions in ROUTING_LAYERS:
        add(f"    {(name + ':').ljust(14)} '{directions}',")
    add("}")
    add("")
    add("pin_layer          = l_metal1")
    add("power_layer        = [l_metal1]")
    add("connectable_layers = {l_nwell}")
    add("")

    add(_ruled("cell and grid"))
    scalars = (
        ("unit_cell_width",         d["unit_cell_width"],         "gate pitch"),
        ("unit_cell_height",        d["unit_cell_height"],        "row height"),
        ("routing_grid_pitch_x",    d["routing_grid_pitch_x"],    "site width"),
        ("routing_grid_pitch_y",    d["routing_grid_pitch_y"],    "row pitch"),
        ("grid_offset_x",           d["grid_offset_x"],           ""),
        ("grid_offset_y",           d["grid_offset_y"],           ""),
        ("power_rail_width",        d["power_rail_width"],        ""),
        ("transistor_offset_y",     d["transistor_offset_y"],     d["offset_reason"]),
        ("gate_length",             d["gate_length"],             "Gat.a"),
        ("gate_extension",          d["gate_extension"],          "Gat.c"),
        ("minimum_gate_width_nfet", d["minimum_gate_width"],      ""),
        ("minimum_gate_width_pfet", d["minimum_gate_width"],      ""),
        ("minimum_pin_width",       d["minimum_width"]["l_metal1"], "M1.a"),
    )
    name_width = max(len(name) for name, _, _ in scalars)
    for name, value, note in scalars:
        comment = u.um(value) + (f", {note}" if note else "")
        add(f"{name.ljust(name_width)} = {str(value).rjust(4)}   # {comment}")
    add("")
    add(f"# Fingers up to {u.um(d['nmos_finger_max'])} (NMOS) and "
        f"{u.um(d['pmos_finger_max'])} (PMOS) fit their bands.")
    add("grid_ys = [")
    ys = d["grid_ys"]
    for start in range(0, len(ys), 8):
        add("    " + ", ".join(str(y).rjust(3) for y in ys[start:start + 8]) + ",")
    add("]")
    add("")

    add(_ruled("widths"))
    wires = [(layer, value, u.um(value)) for layer, value in d["wire_width"].items()]
    _table(out, "wire_width", wires, 1)
    _table(out, "wire_width_horizontal", wires, 1)
    _table(out, "minimum_width",
           [(layer, value, u.um(value)) for layer, value in d["minimum_width"].items()], 1)
    _table(out, "via_size",
           [(layer, value, u.um(value)) for layer, value in d["via_size"].items()], 1)

    add(_ruled("rules"))
    _table(out, "minimum_enclosure", d["minimum_enclosure"], 2,
           ("Enclosure of the second layer by the first. Metal2 enclosure of Via1",
            "is left out because Via1 is never drawn."))
    _table(out, "min_spacing", d["min_spacing"], 2)
    _table(out, "minimum_notch", d["minimum_notch"], 1)
    _table(out, "min_area", d["min_area"], 1, ("Square units",))

    add(_ruled("routing costs"))
    add(f"orientation_change_penalty = {ORIENTATION_CHANGE_PENALTY}")
    add("")
    _table(out, "weights_horizontal", WIRE_WEIGHTS, 1)
    _table(out, "weights_vertical", WIRE_WEIGHTS, 1)
    _table(out, "via_weights", VIA_WEIGHTS, 2)
    _table(out, "multi_via", (("l_metal1", "l_poly", 1), ("l_metal1", "l_metal2", 1)), 2)

    add(_ruled("output"))
    add("output_writers = [")
    add("    GdsWriter(db_unit=db_unit, output_map=output_map),")
    add("]")
    return "\n".join(out) + "\n"


def generate(rules=None, values=None, template=TEMPLATE):
    if rules is None or values is None:
        table_rules, table_values = rule_table()
        rules = table_rules if rules is None else rules
        values = table_values if values is None else values
    return render(derive(rules, values, template))


# ---------------------------------------------------------------- command
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tech.gen_sg13g2_lclayout",
                                     description="Write the SG13G2 lclayout technology file.")
    parser.add_argument("--out", type=Path, default=OUTPUT)
    parser.add_argument("--check", action="store_true",
                        help="compare with the file instead of writing it")
    args = parser.parse_args(argv)

    try:
        text = generate()
    except TechError as error:
        print(f"gen_sg13g2_lclayout: {error}", file=sys.stderr)
        return 1

    if args.check:
        current = args.out.read_text() if args.out.exists() else ""
        if current != text:
            sys.stdout.writelines(difflib.unified_diff(
                current.splitlines(True), text.splitlines(True), str(args.out), "generated"))
            return 1
        return 0

    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
