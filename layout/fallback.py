# ============================================================================
# fallback.py   klayout.db generator for single-height cells
# ============================================================================

import argparse
import sys
from dataclasses import dataclass

import klayout.db as db

from char.netlist import NetlistError, read_netlist
from layout import template
from layout.gdsutil import (DBU, LayoutError, SUPPLY_NETS, layer_index, new_layout,
                            rule, to_dbu, to_um, write_gds)

GRID        = 5            # manufacturing grid, dbu
MAX_SITES   = 64
SITE        = to_dbu(template.SITE_WIDTH)
RAIL_NET    = {"nmos": "VSS", "pmos": "VDD"}
PAD_HEIGHT  = 500          # input pad, dbu


# ---------------------------------------------------------------- rules (dbu)
@dataclass(frozen=True)
class Rules:
    contact:            int
    contact_space:      int
    contact_in_activ:   int
    contact_in_poly:    int
    poly_contact_activ: int
    contact_gate:       int
    poly_space:         int
    poly_endcap:        int
    poly_activ:         int
    activ_space:        int
    metal_width:        int
    metal_space:        int
    metal_endcap:       int
    psd_activ:          int
    nwell_pactiv:       int
    source_extension:   int

    @classmethod
    def from_table(cls, table=None):
        names = {
            "contact": "Cnt.a", "contact_space": "Cnt.b", "contact_in_activ": "Cnt.c",
            "contact_in_poly": "Cnt.d", "poly_contact_activ": "Cnt.e",
            "contact_gate": "Cnt.f", "poly_space": "Gat.b", "poly_endcap": "Gat.c",
            "poly_activ": "Gat.d", "activ_space": "Act.b", "metal_width": "M1.a",
            "metal_space": "M1.b", "metal_endcap": "M1.c1", "psd_activ": "pSD.c",
            "nwell_pactiv": "NW.c", "source_extension": "Act.c",
        }
        return cls(**{field: to_dbu(rule(name, table)) for field, name in names.items()})


def up(value):
    return -(-value // GRID) * GRID


def down(value):
    return value // GRID * GRID


def site_width(content):
    """Smallest multiple of the site that holds content (dbu)."""
    if content <= 0:
        raise LayoutError(f"cell content width {to_um(content)} um is not positive")
    return -(-content // SITE) * SITE


# ---------------------------------------------------------------- diffusion rows
@dataclass
class Finger:
    device: str
    left: str
    gate: str
    right: str
    width: int
    length: int


def fingers_of(devices, kind, bands, rules):
    low, high = bands[kind]
    narrowest = rules.contact + 2 * rules.contact_in_activ
    fingers = []
    for device in devices:
        if device.kind != kind:
            continue
        if device.bulk != RAIL_NET[kind]:
            raise LayoutError(f"{device.name}: bulk {device.bulk} is not {RAIL_NET[kind]}")
        width = to_dbu(device.finger_width_um)
        length = to_dbu(device.length_um)
        if abs(width * DBU - device.finger_width_um) > 1e-9 or width % GRID:
            raise LayoutError(f"{device.name}: finger width {device.finger_width_um:g} um "
                              f"is off the {GRID} nm grid")
        if length % GRID:
            raise LayoutError(f"{device.name}: length {device.length_um:g} um is off the {GRID} nm grid")
        if width < narrowest:
            raise LayoutError(f"{device.name}: finger of {to_um(width)} um is narrower than "
                              f"the {to_um(narrowest)} um that takes a contact")
        if width > high - low:
            raise LayoutError(f"{device.name}: finger of {to_um(width)} um does not fit the "
                              f"{kind.upper()} band of {to_um(high - low)} um")
        for _ in range(device.ng * device.m):
            fingers.append(Finger(device.name, device.source, device.gate, device.drain,
                                  width, length))
    return fingers


def chain(fingers, start):
    """Order the fingers so that neighbours share a diffusion net."""
    pending = list(fingers)
    ordered = []
    net = start
    while pending:
        for index, finger in enumerate(pending):
            if net in (finger.left, finger.right):
                break
        else:
            raise LayoutError(f"no finger continues the diffusion at net {net}; "
                              f"a diffusion break is not supported")
        finger = pending.pop(index)
        if finger.left != net:
            finger = Finger(finger.device, finger.right, finger.gate, finger.left,
                            finger.width, finger.length)
        ordered.append(finger)
        net = finger.right
    return ordered


@dataclass
class Column:
    x: int
    net: str
    contacts: list
    bar: tuple = None


# ---------------------------------------------------------------- cell
class CellBuilder:

    def __init__(self, subckt, table=None):
        self.subckt = subckt
        self.rules = Rules.from_table(table)
        self.bands = {kind: (to_dbu(band.low), to_dbu(band.high))
                      for kind, band in template.device_bands(table).items()}
        for supply in SUPPLY_NETS:
            if supply not in subckt.ports:
                raise LayoutError(f"{subckt.name}: port {supply} is missing")

        self.rows = {}
        for kind in ("nmos", "pmos"):
            fingers = fingers_of(subckt.devices, kind, self.bands, self.rules)
            if not fingers:
                raise LayoutError(f"{subckt.name}: no {kind.upper()} device")
            self.rows[kind] = chain(fingers, RAIL_NET[kind])

        inputs = sorted({f.gate for row in self.rows.values() for f in row})
        if len(inputs) != 1:
            raise LayoutError(f"{subckt.name}: {len(inputs)} input nets; "
                              f"only single-input cells are supported")
        self.input = inputs[0]
        if self.input not in subckt.ports:
            raise LayoutError(f"{subckt.name}: gate net {self.input} is not a port")

        self._place_columns()
        self._place_rows()
        self._plan_routes()
        self._place_in_cell()

    # -------------------------------------------------------------- x, relative to slot 0
    def _place_columns(self):
        r = self.rules
        gates = max(len(row) for row in self.rows.values())
        lengths = []
        for position in range(gates):
            found = {row[position].length for row in self.rows.values() if position < len(row)}
            if len(found) != 1:
                raise LayoutError(f"{self.subckt.name}: gate {position} has different lengths "
                                  f"in the two rows")
            lengths.append(found.pop())
        self.lengths = lengths

        self.slots = [0]
        for length in lengths:
            self.slots.append(self.slots[-1] + r.contact + 2 * r.contact_gate + length)
        self.gates = [(self.slots[i] + self.slots[i + 1]) // 2 for i in range(gates)]

    # -------------------------------------------------------------- y, device rows
    def _place_rows(self):
        r = self.rules
        self.activ = {}
        self.columns = {}
        for kind, row in self.rows.items():
            low, high = self.bands[kind]
            spans = []
            for finger in row:
                spans.append((low, low + finger.width) if kind == "nmos"
                             else (high - finger.width, high))
            self.activ[kind] = spans

            nets = [row[0].left] + [finger.right for finger in row]
            columns = []
            for slot, net in enumerate(nets):
                # Contacts shared by two fingers of unequal width stay on the narrower.
                near = [spans[i] for i in (slot - 1, slot) if 0 <= i < len(row)]
                bottom = max(s[0] for s in near) + r.contact_in_activ
                top = min(s[1] for s in near) - r.contact_in_activ
                count = (top - bottom - r.contact) // (r.contact + r.contact_space) + 1
                if count < 1:
                    raise LayoutError(f"{self.subckt.name}: {kind.upper()} diffusion at slot "
                                      f"{slot} is too narrow for a contact")
                used = count * r.contact + (count - 1) * r.contact_space
                first = bottom + down((top - bottom - used) // 2)
                contacts = [first + i * (r.contact + r.contact_space) for i in range(count)]
                columns.append(Column(self.slots[slot], net, contacts))
            self.columns[kind] = columns

        for kind, columns in self.columns.items():
            for column in columns:
                if not self._needs_contact(column.net):
                    column.contacts = []
                    continue
                bottom = column.contacts[0] - r.metal_endcap
                top = column.contacts[-1] + r.contact + r.metal_endcap
                column.bar = (bottom, top)

    def _needs_contact(self, net):
        if net in self.subckt.ports:
            return True
        uses = sum(column.net == net for columns in self.columns.values() for column in columns)
        return uses > 1

    # -------------------------------------------------------------- mid region
    def _plan_routes(self):
        r = self.rules
        n_activ = max(span[1] for span in self.activ["nmos"])
        p_activ = min(span[0] for span in self.activ["pmos"])
        n_metal = max(c.bar[1] for c in self.columns["nmos"] if c.bar)
        p_metal = min(c.bar[0] for c in self.columns["pmos"] if c.bar)
        self.metal_room = (n_metal + r.metal_space, p_metal - r.metal_space)

        # input contact: poly pad and Metal1 pad
        self.poly_half = r.contact // 2 + r.contact_in_poly
        self.pad_half = r.contact // 2 + r.metal_endcap
        self.pad_x_half = self.poly_half
        low = max(n_activ + r.poly_activ + self.poly_half,
                  n_activ + r.poly_contact_activ + r.contact // 2,
                  self.metal_room[0] + self.pad_half)
        high = min(p_activ - r.poly_activ - self.poly_half,
                   p_activ - r.poly_contact_activ - r.contact // 2,
                   self.metal_room[1] - self.pad_half)
        if low > high:
            raise LayoutError(f"{self.subckt.name}: no room between the rows for the "
                              f"input contact ({to_um(low)} > {to_um(high)} um)")
        self.contact_y = down((low + high) // 2)

        # output and other diffusion nets
        self.nets = {}
        for kind, columns in self.columns.items():
            for column in columns:
                if column.bar and column.net not in SUPPLY_NETS:
                    self.nets.setdefault(column.net, []).append((kind, column))
        spread = [net for net, places in self.nets.items()
                  if len({column.x for _, column in places}) > 1]
        if len(spread) > 1:
            raise LayoutError(f"{self.subckt.name}: nets {', '.join(sorted(spread))} all need "
                              f"the track between the rows")
        self.track = None
        if spread:
            room = self.metal_room[1] - self.metal_room[0]
            height = min(r.contact + 2 * r.metal_endcap, down(room))
            if height < r.metal_width:
                raise LayoutError(f"{self.subckt.name}: no room between the rows for "
                                  f"the {spread[0]} track")
            middle = down((self.metal_room[0] + self.metal_room[1]) // 2)
            self.track = (spread[0], middle - height // 2, middle - height // 2 + height)

        outputs = [net for net in self.nets if net in self.subckt.ports]
        if not outputs:
            raise LayoutError(f"{self.subckt.name}: no output net on the diffusion")
        self.output = sorted(outputs)[0]
        self.output_x = min(column.x for _, column in self.nets[self.output])

        # The input pad sits left of every wire that crosses between the rows.
        half_bar = r.contact // 2 + r.metal_endcap
        crossing = min(column.x for places in self.nets.values() for _, column in places)
        self.pad_x_max = crossing - half_bar - r.metal_space - self.pad_x_half

    # -------------------------------------------------------------- x, in the cell
    def _extent(self, shift, pad_x):
        """Leftmost and rightmost clearances needed, as (left, right) edges in dbu."""
        r = self.rules
        half_bar = r.contact // 2 + r.metal_endcap
        activ_margin = max(up((r.activ_space + 1) // 2),
                           r.psd_activ - to_dbu(template.PSD_OVERHANG),
                           r.nwell_pactiv - to_dbu(template.NWELL_OVERHANG))
        metal_margin = up(r.metal_space // 2)
        poly_margin = up(r.poly_space // 2)
        overhang = r.contact // 2 + r.contact_in_activ
        lefts = [shift - overhang - activ_margin,
                 shift - half_bar - metal_margin,
                 pad_x - self.pad_x_half - max(metal_margin, poly_margin)]
        rights = [shift + self.slots[len(row)] + overhang + activ_margin
                  for row in self.rows.values()]
        rights += [shift + self.slots[len(row)] + half_bar + metal_margin
                   for row in self.rows.values()]
        return min(lefts), max(rights)

    def _place_in_cell(self):
        for sites in range(1, MAX_SITES + 1):
            width = sites * SITE

            # pins on the Metal1 grid where they fit
            for track in range(1, sites * 2 + 1):
                shift = track * SITE - self.output_x
                pad_x = down((shift + self.pad_x_max) // SITE * SITE)
                left, right = self._extent(shift, pad_x)
                if left >= 0 and right <= width:
                    self.width, self.shift, self.pad_x = width, shift, pad_x
                    return

            # otherwise centred
            left, right = self._extent(0, min(0, self.pad_x_max))
            if right - left <= width:
                shift = down((width - (right - left)) // 2) - left
                self.width, self.shift = width, shift
                self.pad_x = shift + min(0, self.pad_x_max)
                return
        raise LayoutError(f"{self.subckt.name}: does not fit {MAX_SITES} sites")

    # -------------------------------------------------------------- drawing
    def draw(self, layout):
        r = self.rules
        cell = layout.create_cell(self.subckt.name)
        shapes = {name: cell.shapes(layer_index(layout, name))
                  for name in ("Activ", "GatPoly", "Cont", "Metal1", "Metal1.text")}
        x0 = self.shift
        half = r.contact // 2
        half_bar = half + r.metal_endcap
        overhang = half + r.contact_in_activ
        metal = db.Region()

        # diffusion
        for kind, row in self.rows.items():
            spans = self.activ[kind]
            for position, (bottom, top) in enumerate(spans):
                left = self._overhang(spans, position, position - 1)
                right = self._overhang(spans, position, position + 1)
                shapes["Activ"].insert(db.Box(x0 + self.slots[position] - left, bottom,
                                              x0 + self.slots[position + 1] + right, top))

        # diffusion contacts and their bars
        for kind, columns in self.columns.items():
            for column in columns:
                x = x0 + column.x
                for y in column.contacts:
                    shapes["Cont"].insert(db.Box(x - half, y, x + half, y + r.contact))
                if not column.bar:
                    continue
                bottom, top = column.bar
                if column.net == "VSS":
                    bottom = 0
                elif column.net == "VDD":
                    top = to_dbu(template.CELL_HEIGHT)
                elif self.track and column.net == self.track[0]:
                    bottom = min(bottom, self.track[1])
                    top = max(top, self.track[2])
                metal.insert(db.Box(x - half_bar, bottom, x + half_bar, top))

        # joins between the rows
        for net, places in self.nets.items():
            xs = sorted({column.x for _, column in places})
            if self.track and net == self.track[0]:
                metal.insert(db.Box(x0 + xs[0] - half_bar, self.track[1],
                                    x0 + xs[-1] + half_bar, self.track[2]))
            else:
                bottom = min(column.bar[0] for _, column in places)
                top = max(column.bar[1] for _, column in places)
                metal.insert(db.Box(x0 + xs[0] - half_bar, bottom, x0 + xs[0] + half_bar, top))

        # gates
        y = self.contact_y
        strap = (y - self.poly_half, y + self.poly_half)
        poly = db.Region()
        for position, gate_x in enumerate(self.gates):
            spans = [self.activ[kind][position] for kind in ("nmos", "pmos")
                     if position < len(self.rows[kind])]
            bottom = min([s[0] - r.poly_endcap for s in spans] + [strap[0]])
            top = max([s[1] + r.poly_endcap for s in spans] + [strap[1]])
            length = self.lengths[position]
            poly.insert(db.Box(x0 + gate_x - length // 2, bottom,
                               x0 + gate_x - length // 2 + length, top))
        last = x0 + self.gates[-1] + self.lengths[-1] - self.lengths[-1] // 2
        poly.insert(db.Box(self.pad_x - self.poly_half, strap[0], last, strap[1]))
        shapes["GatPoly"].insert(poly.merged())

        # input contact and pad
        shapes["Cont"].insert(db.Box(self.pad_x - half, y - half, self.pad_x + half, y + half))
        pad_bottom, pad_top = self._pad_span()
        metal.insert(db.Box(self.pad_x - self.pad_x_half, pad_bottom,
                            self.pad_x + self.pad_x_half, pad_top))
        shapes["Metal1"].insert(metal.merged())

        # labels
        shapes["Metal1.text"].insert(db.Text(self.input, db.Trans(self.pad_x, y)))
        label_y = down((self.metal_room[0] + self.metal_room[1]) // 2)
        shapes["Metal1.text"].insert(db.Text(self.output,
                                             db.Trans(x0 + self.output_x, label_y)))
        return cell

    def _overhang(self, spans, position, neighbour):
        """Diffusion past a slot centre on the side of the neighbouring finger.

        Where a finger is wider than its neighbour, its extra part stops just
        past the shared slot (Act.c from its gate), which keeps the step in
        the diffusion clear of the neighbour's gate end cap (Gat.d).
        """
        r = self.rules
        full = r.contact // 2 + r.contact_in_activ
        if not 0 <= neighbour < len(spans):
            return full
        own, other = spans[position], spans[neighbour]
        if own[1] - own[0] <= other[1] - other[0]:
            return full
        return max(0, up(r.source_extension - r.contact // 2 - r.contact_gate))

    def _pad_span(self):
        """Input pad, one track pitch tall where the rows leave room for it.

        A pad at least one Metal1 pitch tall holds a horizontal track in
        every row and flip, whatever the row's y offset.
        """
        low, high = self.metal_room
        height = min(PAD_HEIGHT, high - low)
        bottom = max(low, down(self.contact_y - height // 2))
        bottom = min(bottom, high - height)
        bottom = min(bottom, self.contact_y - self.pad_half)
        top = max(bottom + height, self.contact_y + self.pad_half)
        return bottom, top


def build(subckt, table=None):
    """Layout and cell of a netlist, template applied."""
    builder = CellBuilder(subckt, table)
    layout = new_layout()
    cell = builder.draw(layout)
    template.stamp_template(layout, cell, to_um(builder.width), subckt.ports)
    return layout, cell, builder


# ---------------------------------------------------------------- command line
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m layout.fallback",
                                     description="Draw a single-height cell from its netlist.")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--gds", required=True, help="GDS to write")
    args = parser.parse_args(argv)

    try:
        subckt = read_netlist(args.netlist, args.cell, require_skew=False)
        layout, _, builder = build(subckt)
        write_gds(layout, args.gds)
    except (LayoutError, NetlistError) as error:
        print(f"fallback: {error}", file=sys.stderr)
        return 1
    print(f"fallback: {args.cell} {to_um(builder.width):.2f} um wide written to {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
