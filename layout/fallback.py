# ============================================================================
# fallback.py   klayout.db generator for single-height cells
# ============================================================================

import itertools
import sys
from collections import Counter
from dataclasses import dataclass

import klayout.db as db

from layout import template
from layout.gdsutil import (DBU, GRID, LayoutError, SUPPLY_NETS, down, generator_main,
                            layer_index, new_layout, rule, to_dbu, to_um, up)

MAX_SITES    = 64
SITE         = to_dbu(template.SITE_WIDTH)
GATE_PITCH   = 480         # kit gate pitch, dbu
RAIL_NET     = {"nmos": "VSS", "pmos": "VDD"}
PAD_HEIGHT   = 500         # input pad, dbu
LONG_RUN     = 1000        # parallel run beyond which M1.e applies, dbu
ORDER_STEPS  = 100000      # finger order search, steps per row
ORDER_TRIES  = 8           # cheapest gate orders planned
PAD_CHOICES  = 4           # pad positions tried per input
PAD_BANDS    = ("middle", "low", "high")
FAR          = 10 ** 9

# Grid passes: pads over their contacts, then pads that reach a grid point
# beside their contact, then centred off the grid.
GRID_PADS, REACHED_PADS, CENTRED_PADS = range(3)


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
    metal_space_long:   int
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
            "metal_space": "M1.b", "metal_space_long": "M1.e", "metal_endcap": "M1.c1",
            "psd_activ": "pSD.c", "nwell_pactiv": "NW.c", "source_extension": "Act.c",
        }
        return cls(**{field: to_dbu(rule(name, table)) for field, name in names.items()})


# ---------------------------------------------------------------- fingers
@dataclass(frozen=True)
class Finger:
    device: str
    left: str
    gate: str
    right: str
    width: int
    length: int

    def flipped(self):
        return Finger(self.device, self.right, self.gate, self.left, self.width, self.length)

    @property
    def key(self):
        return (self.left, self.gate, self.right, self.width, self.length)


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


# ---------------------------------------------------------------- gate order
def chains(fingers, kind, name):
    """Every order of a row's fingers in which neighbours share a diffusion net.

    Fingers with the same nets and size are interchangeable, so only the
    first of them is tried at each step.
    """
    found = []
    steps = 0

    def extend(order, pending):
        nonlocal steps
        steps += 1
        if steps > ORDER_STEPS:
            raise LayoutError(f"{name}: {kind.upper()} finger order search stopped after "
                              f"{ORDER_STEPS} steps")
        if not pending:
            found.append(tuple(order))
            return
        tried = set()
        for index, finger in enumerate(pending):
            for candidate in (finger, finger.flipped()):
                if candidate.key in tried or (order and candidate.left != order[-1].right):
                    continue
                tried.add(candidate.key)
                extend(order + [candidate], pending[:index] + pending[index + 1:])

    extend([], list(fingers))
    if not found:
        raise LayoutError(f"{name}: the {kind.upper()} fingers do not form one diffusion; "
                          f"a diffusion break is not supported")
    return found


@dataclass(frozen=True)
class Arrangement:
    rows: dict          # fingers by device type, left to right
    offsets: dict       # first gate position of each row
    gates: tuple        # gate net and length at each position


def common_orders(rows, name):
    """Row orders whose gates agree, net and length, wherever both rows have one.

    Every input must also hold adjacent positions, so that one poly strap
    joins its gates without crossing another input's gate.
    """
    found = []
    for nmos, pmos in itertools.product(chains(rows["nmos"], "nmos", name),
                                        chains(rows["pmos"], "pmos", name)):
        span = max(len(nmos), len(pmos))
        for n_offset in range(span - len(nmos) + 1):
            for p_offset in range(span - len(pmos) + 1):
                gates = [None] * span
                agree = True
                for order, offset in ((nmos, n_offset), (pmos, p_offset)):
                    for index, finger in enumerate(order):
                        gate = (finger.gate, finger.length)
                        if gates[offset + index] not in (None, gate):
                            agree = False
                        gates[offset + index] = gate
                nets = [gate[0] for gate in gates]
                if agree and all(adjacent(nets, net) for net in set(nets)):
                    found.append(Arrangement({"nmos": nmos, "pmos": pmos},
                                             {"nmos": n_offset, "pmos": p_offset},
                                             tuple(gates)))
    return found


def adjacent(nets, net):
    positions = [index for index, name in enumerate(nets) if name == net]
    return positions[-1] - positions[0] + 1 == len(positions)


def slot_nets(arrangement):
    """Diffusion net at each slot of each row; slot k lies left of gate position k."""
    found = {}
    for kind, row in arrangement.rows.items():
        offset = arrangement.offsets[kind]
        nets = [row[0].left] + [finger.right for finger in row]
        found[kind] = {offset + index: net for index, net in enumerate(nets)}
    return found


def contacted_nets(slots, ports):
    uses = Counter(net for row in slots.values() for net in row.values())
    return {net for net in uses if net in ports or uses[net] > 1}


def order_cost(arrangement, ports):
    """Fewer and shorter joins first, then fewer contacts, then rails on the left."""
    slots = slot_nets(arrangement)
    contacted = contacted_nets(slots, ports)
    places = {}
    for row in slots.values():
        for slot, net in row.items():
            if net in contacted:
                places.setdefault(net, set()).add(slot)
    spread = [sorted(found) for net, found in places.items()
              if net not in SUPPLY_NETS and len(found) > 1]
    rails_right = sum(slots[kind][arrangement.offsets[kind]] != RAIL_NET[kind]
                      for kind in slots)
    return (len(spread), sum(found[-1] - found[0] for found in spread),
            sum(len(found) for found in places.values()), rails_right,
            sum(arrangement.offsets.values()),
            [[finger.key for finger in row] for row in arrangement.rows.values()])


@dataclass
class Column:
    x: int
    net: str
    contacts: list
    bar: tuple = None


# ---------------------------------------------------------------- Metal1 spacing
def metal_clear(first, second, rules):
    """True where two Metal1 boxes of different nets keep M1.b, or M1.e on a long run."""
    dx = max(first.left - second.right, second.left - first.right)
    dy = max(first.bottom - second.top, second.bottom - first.top)
    if dx < 0 and dy < 0:
        return False
    if dx >= 0 and dy >= 0:
        return dx * dx + dy * dy >= rules.metal_space ** 2
    gap, run = (dx, -dy) if dx >= 0 else (dy, -dx)
    return gap >= (rules.metal_space_long if run > LONG_RUN else rules.metal_space)


def subtract(intervals, low, high):
    """Closed intervals less the open interval (low, high)."""
    result = []
    for start, end in intervals:
        if end <= low or start >= high:
            result.append((start, end))
            continue
        if start <= low:
            result.append((start, low))
        if end >= high:
            result.append((high, end))
    return result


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

        rows = {}
        for kind in ("nmos", "pmos"):
            rows[kind] = fingers_of(subckt.devices, kind, self.bands, self.rules)
            if not rows[kind]:
                raise LayoutError(f"{subckt.name}: no {kind.upper()} device")

        self.inputs = sorted({f.gate for row in rows.values() for f in row})
        diffusion = {net for row in rows.values() for f in row for net in (f.left, f.right)}
        for net in self.inputs:
            if net not in subckt.ports:
                raise LayoutError(f"{subckt.name}: gate net {net} is not a port")
            if net in diffusion:
                raise LayoutError(f"{subckt.name}: net {net} is both a gate and a "
                                  f"diffusion net, which is not supported")
        unused = [port for port in subckt.ports
                  if port not in diffusion and port not in self.inputs]
        if unused:
            raise LayoutError(f"{subckt.name}: port {', '.join(unused)} reaches no device")

        orders = sorted(common_orders(rows, subckt.name), key=lambda a: order_cost(a, subckt.ports))
        if not orders:
            raise LayoutError(f"{subckt.name}: no gate order is common to the NMOS and "
                              f"PMOS rows (nets and lengths by position)")

        # The narrowest plan wins, then the better grid pass, then the cheaper
        # order. Where no order can be drawn, the first order's error is raised.
        best = None
        first_error = None
        for arrangement in orders[:ORDER_TRIES]:
            try:
                plan = self._plan(arrangement, best and best[0])
            except LayoutError as error:
                first_error = first_error or error
                continue
            if plan:
                best = plan
        if best is None:
            raise first_error
        vars(self).update(best[1])

    def _plan(self, arrangement, bound=None):
        """Narrowest drawing of one order as (sites, grid pass) and its state.

        Only a plan that beats the bound is returned. Joins and pad bands
        are tried in order, so that the first of equal plans is kept.
        """
        self.rows = arrangement.rows
        self.offsets = arrangement.offsets
        self.order = tuple(net for net, _ in arrangement.gates)
        self.lengths = [length for _, length in arrangement.gates]
        self.slot_nets = slot_nets(arrangement)
        self.contacted = contacted_nets(self.slot_nets, self.subckt.ports)
        self._place_columns()
        self._place_rows()

        best = None
        first_error = None
        for _ in self._plan_metal():
            heights = set()
            for band in PAD_BANDS:
                try:
                    self._plan_pads(band)
                    if self.contact_y in heights:
                        continue
                    heights.add(self.contact_y)
                    fit = self._place_in_cell(best[0] if best else bound)
                except LayoutError as error:
                    first_error = first_error or error
                    continue
                if fit:
                    best = (fit, dict(vars(self)))
        if best is None and bound is None:
            raise first_error
        return best

    # -------------------------------------------------------------- x, relative to slot 0
    def _place_columns(self):
        r = self.rules
        half = r.contact // 2
        contacted = {slot for row in self.slot_nets.values()
                     for slot, net in row.items() if net in self.contacted}

        self.slots = [0]
        self.gate_lefts = [half + r.contact_gate]
        for position in range(1, len(self.lengths)):
            right = self.gate_lefts[-1] + self.lengths[position - 1]
            if position in contacted:
                slot = right + r.contact_gate + half
                left = slot + r.contact - half + r.contact_gate
            else:
                # series gates over uncontacted diffusion
                lengths = (self.lengths[position - 1] + self.lengths[position]) // 2
                gap = up(max(GATE_PITCH - lengths, r.poly_space))
                slot = right + down(gap // 2)
                left = right + gap
            self.slots.append(slot)
            self.gate_lefts.append(left)
        self.slots.append(self.gate_lefts[-1] + self.lengths[-1] + r.contact_gate + half)
        self.gates = [left + length // 2 for left, length in zip(self.gate_lefts, self.lengths)]

    # -------------------------------------------------------------- y, device rows
    def _place_rows(self):
        r = self.rules
        self.activ = {}
        self.columns = {}
        for kind, row in self.rows.items():
            low, high = self.bands[kind]
            spans = [(low, low + finger.width) if kind == "nmos" else (high - finger.width, high)
                     for finger in row]
            self.activ[kind] = spans

            columns = []
            for index, (slot, net) in enumerate(sorted(self.slot_nets[kind].items())):
                if net in SUPPLY_NETS and net != RAIL_NET[kind]:
                    raise LayoutError(f"{self.subckt.name}: {net} on {kind.upper()} diffusion "
                                      f"is not supported")
                column = Column(self.slots[slot], net, [])
                columns.append(column)
                if net not in self.contacted:
                    continue

                # Contacts shared by two fingers of unequal width stay on the narrower.
                near = [spans[i] for i in (index - 1, index) if 0 <= i < len(row)]
                bottom = max(s[0] for s in near) + r.contact_in_activ
                top = min(s[1] for s in near) - r.contact_in_activ
                count = (top - bottom - r.contact) // (r.contact + r.contact_space) + 1
                if count < 1:
                    raise LayoutError(f"{self.subckt.name}: {kind.upper()} diffusion at slot "
                                      f"{slot} is too narrow for a contact")
                used = count * r.contact + (count - 1) * r.contact_space
                first = bottom + down((top - bottom - used) // 2)
                column.contacts = [first + i * (r.contact + r.contact_space) for i in range(count)]
                column.bar = (column.contacts[0] - r.metal_endcap,
                              column.contacts[-1] + r.contact + r.metal_endcap)
            self.columns[kind] = columns

    # -------------------------------------------------------------- Metal1 of the rows
    def _plan_metal(self):
        """Every Metal1 plan of the rows, one at a time, the greedy plan first.

        Each signal net tries its joins in order and keeps the first that
        clears the nets before it. Every order of the nets is tried, because
        a track can leave room for another only when it is laid first.
        """
        r = self.rules
        half_bar = r.contact // 2 + r.metal_endcap
        for kind, columns in self.columns.items():
            if not any(column.bar for column in columns):
                raise LayoutError(f"{self.subckt.name}: no contact on the {kind.upper()} diffusion")
        n_metal = max(c.bar[1] for c in self.columns["nmos"] if c.bar)
        p_metal = min(c.bar[0] for c in self.columns["pmos"] if c.bar)
        self.metal_room = (n_metal + r.metal_space, p_metal - r.metal_space)

        # bars, supplies to their rails
        metal = {}
        places = {}
        for kind, columns in self.columns.items():
            for column in columns:
                if not column.bar:
                    continue
                bottom, top = column.bar
                if column.net == "VSS":
                    bottom = 0
                elif column.net == "VDD":
                    top = to_dbu(template.CELL_HEIGHT)
                else:
                    places.setdefault(column.net, []).append((kind, column))
                metal.setdefault(column.net, []).append(
                    db.Box(column.x - half_bar, bottom, column.x + half_bar, top))

        # joins of each signal net
        joins = {}
        for net in sorted(places):
            kinds = {kind for kind, _ in places[net]}
            xs = {column.x for _, column in places[net]}
            if len(xs) == 1 and len(kinds) == 1:
                continue
            if len(xs) == 1:
                levels = ["straight"]
            else:
                levels = [kind for kind in ("nmos", "pmos") if kind in kinds] + ["middle"]
            joins[net] = [(level, "full") for level in levels]
            joins[net] += [(level, style) for level in ("low", "high")
                           for style in ("full", "left", "right")]

        found = False
        blocked = []
        for sequence in itertools.permutations(joins):
            for plan, levels in self._lay_joins(sequence, metal, {}, places, joins, blocked):
                found = True
                self.metal, self.levels = plan, levels
                self._place_labels(places)
                yield
        if not found:
            raise LayoutError(f"{self.subckt.name}: no room for a Metal1 track that "
                              f"joins the columns of net {blocked[0]}")

    def _lay_joins(self, sequence, metal, levels, places, joins, blocked):
        """Joins of the nets in sequence that clear each other, depth first."""
        if not sequence:
            yield metal, levels
            return
        net = sequence[0]
        foreign = [box for other, found in metal.items() if other != net for box in found]
        cleared = False
        for level, style in joins[net]:
            boxes = self._join(places[net], level, style, foreign)
            if boxes:
                cleared = True
                yield from self._lay_joins(sequence[1:], {**metal, net: boxes},
                                           {**levels, net: level}, places, joins, blocked)
        if not cleared:
            blocked.append(net)

    def _place_labels(self, places):
        half_bar = self.rules.contact // 2 + self.rules.metal_endcap
        self.label_y = down((self.metal_room[0] + self.metal_room[1]) // 2)
        self.labels = {}
        for net in sorted(places):
            if net not in self.subckt.ports:
                continue
            crossing = sorted(box.center().x for box in self.metal[net]
                              if box.bottom < self.label_y < box.top and box.width() <= 2 * half_bar)
            if crossing:
                self.labels[net] = (crossing[0], self.label_y)
            else:
                box = self.metal[net][0]
                self.labels[net] = (box.center().x, box.center().y)
        if not self.labels:
            raise LayoutError(f"{self.subckt.name}: no output net on the diffusion")
        self.output = sorted(self.labels)[0]
        self.output_x = self.labels[self.output][0]

    def _join(self, places, level, style, foreign):
        """Metal1 of one net's columns, joined straight or along a track, if clear.

        A low or high track sits as near the NMOS or PMOS row as the other
        nets allow. Its thin styles leave the bars on a vertical of M1.a
        along their left or right edge, which gives an input pad room beside it.
        """
        r = self.rules
        height = r.contact + 2 * r.metal_endcap
        half_bar = r.contact // 2 + r.metal_endcap
        xs = [column.x for _, column in places]
        near = half_bar + r.metal_space_long
        foreign = [box for box in foreign
                   if box.right > min(xs) - near and box.left < max(xs) + near]
        if level == "straight":
            low = min(column.bar[0] for _, column in places)
            high = max(column.bar[1] for _, column in places)
        elif level == "nmos":
            high = min(column.bar[1] for kind, column in places if kind == "nmos")
            low = high - height
        elif level == "pmos":
            low = max(column.bar[0] for kind, column in places if kind == "pmos")
            high = low + height
        elif level == "middle":
            room = self.metal_room[1] - self.metal_room[0]
            height = min(height, down(room))
            if height < r.metal_width:
                return None
            middle = down((self.metal_room[0] + self.metal_room[1]) // 2)
            low = middle - height // 2
            high = low + height
        else:
            bottoms = range(self.metal_room[0], self.metal_room[1] - height + 1, GRID)
            for bottom in (bottoms if level == "low" else reversed(bottoms)):
                boxes = self._join_boxes(places, bottom, bottom + height, style)
                if self._clear(boxes, foreign):
                    return boxes
            return None
        boxes = self._join_boxes(places, low, high, style)
        return boxes if self._clear(boxes, foreign) else None

    def _join_boxes(self, places, low, high, style):
        r = self.rules
        half_bar = r.contact // 2 + r.metal_endcap
        xs = [column.x for _, column in places]
        boxes = []
        for x, (bottom, top) in ((column.x, column.bar) for _, column in places):
            if style == "full":
                boxes.append(db.Box(x - half_bar, min(bottom, low), x + half_bar, max(top, high)))
                continue
            left = x - half_bar if style == "left" else x + half_bar - r.metal_width
            boxes.append(db.Box(x - half_bar, bottom, x + half_bar, top))
            boxes.append(db.Box(left, min(bottom, low), left + r.metal_width, max(top, high)))
        boxes.append(db.Box(min(xs) - half_bar, low, max(xs) + half_bar, high))
        return boxes

    def _clear(self, boxes, foreign):
        """True where no box comes too near a foreign one, the track tried first."""
        return all(metal_clear(box, other, self.rules) for box in reversed(boxes) for other in foreign)

    # -------------------------------------------------------------- input contacts
    def _plan_pads(self, band="middle"):
        r = self.rules
        n_activ = max(span[1] for span in self.activ["nmos"])
        p_activ = min(span[0] for span in self.activ["pmos"])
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
                              f"input contacts ({to_um(low)} > {to_um(high)} um)")
        self.contact_y = {"middle": down((low + high) // 2), "low": up(low), "high": down(high)}[band]
        self.pad_span = self._pad_span()

        # Each contact keeps to its own gates' gap in the poly, and each pad
        # stays clear of wires that cross between the rows.
        self.gate_spans = {}
        for position, net in enumerate(self.order):
            left = self.gate_lefts[position]
            right = left + self.lengths[position]
            found = self.gate_spans.get(net, (left, right))
            self.gate_spans[net] = (min(found[0], left), max(found[1], right))
        pad_low, pad_high = self.pad_span
        crossing = [box for found in self.metal.values() for box in found
                    if box.bottom < pad_high + r.metal_space and box.top > pad_low - r.metal_space]
        self.pin_room = [(-FAR, FAR)]
        for box in crossing:
            self.pin_room = subtract(self.pin_room, box.left - r.metal_space,
                                     box.right + r.metal_space)
        self.pad_room = {}
        for net in self.inputs:
            own = self.gate_spans[net]
            lefts = [right for other, (_, right) in self.gate_spans.items()
                     if other != net and right <= own[0]]
            rights = [left for other, (left, _) in self.gate_spans.items()
                      if other != net and left >= own[1]]
            margin = r.poly_space + self.poly_half
            room = [(max(lefts, default=-FAR) + margin, min(rights, default=FAR) - margin)]
            for box in crossing:
                room = subtract(room, box.left - r.metal_space - self.pad_x_half,
                                box.right + r.metal_space + self.pad_x_half)
            room = [(start, end) for start, end in room if start <= end]
            if not room:
                raise LayoutError(f"{self.subckt.name}: no room for the contact of input {net}")
            self.pad_room[net] = room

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

    def _pad_choices(self, shift, width, reach=False):
        """Pins and contacts of every input in cell x, nearest to its own gates first.

        With a width the pins sit on the site grid inside the cell, over
        their contacts or, with reach, at the end of a pad that runs from
        the contact to the grid. Without a width they sit over their
        contacts at the nearest free point.
        """
        choices = []
        for net in self.inputs:
            centres = [shift + self.gates[p] for p, name in enumerate(self.order) if name == net]
            if reach:
                ranked = self._reaching_pads(net, shift, width, centres)
            else:
                found = set()
                for start, end in self.pad_room[net]:
                    start, end = start + shift, end + shift
                    for centre in centres:
                        nearest = min(max(centre, start), end)
                        if width is None:
                            found.add(down(nearest) if down(nearest) >= start else up(nearest))
                            continue
                        for x in (nearest // SITE * SITE, -(-nearest // SITE) * SITE):
                            if max(start, 0) <= x <= min(end, width):
                                found.add(x)
                ranked = [(x, x, min(abs(x - c) for c in centres))
                          for x in sorted(found, key=lambda x: (min(abs(x - c) for c in centres), x))]
            if not ranked:
                return []
            choices.append(ranked[:PAD_CHOICES])

        combos = sorted(itertools.product(*choices),
                        key=lambda combo: (sum(d for _, _, d in combo), [x for x, _, _ in combo]))
        usable = []
        for combo in combos:
            pins = {net: pin for net, (pin, _, _) in zip(self.inputs, combo)}
            contacts = {net: contact for net, (_, contact, _) in zip(self.inputs, combo)}
            if self._pads_apart(shift, pins, contacts):
                usable.append((pins, contacts))
        return usable

    def _reaching_pads(self, net, shift, width, centres):
        """(pin, contact, distance) of every grid pin that a pad from a free contact reaches."""
        found = {}
        for pin in range(0, width + 1, SITE):
            for start, end in self.pad_room[net]:
                contact = min(max(pin, start + shift), end + shift)
                low, high = self._pad_metal(pin - shift, contact - shift)
                if not any(free[0] <= low and high <= free[1] for free in self.pin_room):
                    continue
                distance = abs(pin - contact) + min(abs(contact - c) for c in centres)
                if pin not in found or distance < found[pin][2]:
                    found[pin] = (pin, contact, distance)
        return sorted(found.values(), key=lambda choice: (choice[2], choice[0]))

    def _pad_metal(self, pin, contact):
        return min(pin, contact) - self.pad_x_half, max(pin, contact) + self.pad_x_half

    def _pads_apart(self, shift, pins, contacts):
        """Pins a site apart, so that a router reaches each, pads M1.b and straps Gat.b apart."""
        r = self.rules
        pads = {net: self._pad_metal(pins[net], contacts[net]) for net in pins}
        straps = {net: self._strap(net, x - shift) for net, x in contacts.items()}
        for first, second in itertools.combinations(pins, 2):
            if abs(pins[first] - pins[second]) < SITE:
                return False
            (a, b), (c, d) = pads[first], pads[second]
            if max(a - d, c - b) < r.metal_space:
                return False
            (a, b), (c, d) = straps[first], straps[second]
            if max(a - d, c - b) < r.poly_space:
                return False
        return True

    def _strap(self, net, contact_x):
        left, right = self.gate_spans[net]
        return min(contact_x - self.poly_half, left), max(contact_x + self.poly_half, right)

    # -------------------------------------------------------------- x, in the cell
    def _extent(self, shift, pins, contacts):
        """Leftmost and rightmost clearances needed, as (left, right) edges in dbu."""
        r = self.rules
        activ_margin = max(up((r.activ_space + 1) // 2),
                           r.psd_activ - to_dbu(template.PSD_OVERHANG),
                           r.nwell_pactiv - to_dbu(template.NWELL_OVERHANG))
        metal_margin = up(r.metal_space // 2)
        poly_margin = up(r.poly_space // 2)
        overhang = r.contact // 2 + r.contact_in_activ
        boxes = [box for found in self.metal.values() for box in found]
        pads = [self._pad_metal(pins[net], contacts[net]) for net in pins]
        lefts = [shift + self.slots[self.offsets[kind]] - overhang - activ_margin
                 for kind in self.rows]
        lefts += [shift + box.left - metal_margin for box in boxes]
        lefts += [low - max(metal_margin, poly_margin) for low, _ in pads]
        rights = [shift + self.slots[self.offsets[kind] + len(row)] + overhang + activ_margin
                  for kind, row in self.rows.items()]
        rights += [shift + box.right + metal_margin for box in boxes]
        rights += [high + max(metal_margin, poly_margin) for _, high in pads]
        return min(lefts), max(rights)

    def _place_in_cell(self, bound=None):
        """Fewest sites and the best grid pass that fit, as (sites, pass).

        With a bound, only a fit that sorts before it is looked for, and
        None is returned where there is none.
        """
        for sites in range(1, MAX_SITES + 1):
            width = sites * SITE

            # pins on the Metal1 grid where they fit
            for grid_pass in (GRID_PADS, REACHED_PADS):
                if bound and (sites, grid_pass) >= bound:
                    return None
                for track in range(1, sites * 2 + 1):
                    shift = track * SITE - self.output_x
                    for pins, contacts in self._pad_choices(shift, width, grid_pass == REACHED_PADS):
                        left, right = self._extent(shift, pins, contacts)
                        if left >= 0 and right <= width:
                            self.width, self.shift = width, shift
                            self.pads, self.contacts = pins, contacts
                            return sites, grid_pass

            # otherwise centred
            if bound and (sites, CENTRED_PADS) >= bound:
                return None
            for pins, contacts in self._pad_choices(0, None):
                left, right = self._extent(0, pins, contacts)
                if right - left <= width:
                    shift = down((width - (right - left)) // 2) - left
                    self.width, self.shift = width, shift
                    self.pads = {net: x + shift for net, x in pins.items()}
                    self.contacts = dict(self.pads)
                    return sites, CENTRED_PADS
        if bound:
            return None
        raise LayoutError(f"{self.subckt.name}: does not fit {MAX_SITES} sites")

    # -------------------------------------------------------------- drawing
    def draw(self, layout):
        r = self.rules
        cell = layout.create_cell(self.subckt.name)
        shapes = {name: cell.shapes(layer_index(layout, name))
                  for name in ("Activ", "GatPoly", "Cont", "Metal1", "Metal1.text")}
        x0 = self.shift
        half = r.contact // 2
        metal = db.Region()

        # diffusion
        for kind, row in self.rows.items():
            spans = self.activ[kind]
            offset = self.offsets[kind]
            for index, (bottom, top) in enumerate(spans):
                position = offset + index
                left = self._overhang(spans, index, index - 1, position)
                right = self._overhang(spans, index, index + 1, position + 1)
                shapes["Activ"].insert(db.Box(x0 + self.slots[position] - left, bottom,
                                              x0 + self.slots[position + 1] + right, top))

        # diffusion contacts and wires
        for columns in self.columns.values():
            for column in columns:
                x = x0 + column.x
                for y in column.contacts:
                    shapes["Cont"].insert(db.Box(x - half, y, x + half, y + r.contact))
        for boxes in self.metal.values():
            for box in boxes:
                metal.insert(box.moved(x0, 0))

        # gates
        y = self.contact_y
        strap = (y - self.poly_half, y + self.poly_half)
        poly = db.Region()
        for position, left in enumerate(self.gate_lefts):
            spans = [self.activ[kind][position - self.offsets[kind]] for kind in ("nmos", "pmos")
                     if 0 <= position - self.offsets[kind] < len(self.rows[kind])]
            bottom = min([s[0] - r.poly_endcap for s in spans] + [strap[0]])
            top = max([s[1] + r.poly_endcap for s in spans] + [strap[1]])
            poly.insert(db.Box(x0 + left, bottom, x0 + left + self.lengths[position], top))

        # input contacts, straps and pads
        pad_bottom, pad_top = self.pad_span
        for net, pad_x in self.pads.items():
            contact_x = self.contacts[net]
            low, high = self._strap(net, contact_x - x0)
            poly.insert(db.Box(x0 + low, strap[0], x0 + high, strap[1]))
            shapes["Cont"].insert(db.Box(contact_x - half, y - half, contact_x + half, y + half))
            left, right = self._pad_metal(pad_x, contact_x)
            metal.insert(db.Box(left, pad_bottom, right, pad_top))
        shapes["GatPoly"].insert(poly.merged())
        shapes["Metal1"].insert(metal.merged())

        # labels
        for net, pad_x in self.pads.items():
            shapes["Metal1.text"].insert(db.Text(net, db.Trans(pad_x, y)))
        for net, (x, label_y) in self.labels.items():
            shapes["Metal1.text"].insert(db.Text(net, db.Trans(x0 + x, label_y)))
        return cell

    def _overhang(self, spans, index, neighbour, slot):
        """Diffusion past a slot centre on the side of the neighbouring finger.

        Where a finger is wider than its neighbour, its extra part stops just
        past the shared slot (Act.c from its gate), which keeps the step in
        the diffusion clear of the neighbour's gate end cap (Gat.d).
        """
        r = self.rules
        full = r.contact // 2 + r.contact_in_activ
        if not 0 <= neighbour < len(spans):
            return full
        own, other = spans[index], spans[neighbour]
        if own[1] - own[0] <= other[1] - other[0]:
            return full
        position = slot - 1 if neighbour > index else slot
        if neighbour > index:
            own_edge = self.gate_lefts[position] + self.lengths[position]
            other_edge = self.gate_lefts[position + 1]
        else:
            own_edge = self.gate_lefts[position]
            other_edge = self.gate_lefts[position - 1] + self.lengths[position - 1]
        reach = abs(self.slots[slot] - own_edge)
        extension = max(0, up(r.source_extension - reach))
        if abs(other_edge - self.slots[slot]) - extension < r.poly_activ:
            raise LayoutError(f"{self.subckt.name}: the step between fingers of unequal "
                              f"width at slot {slot} comes too close to a gate")
        return extension


def build(subckt, table=None):
    """Layout and cell of a netlist, template applied."""
    builder = CellBuilder(subckt, table)
    layout = new_layout()
    cell = builder.draw(layout)
    template.stamp_template(layout, cell, to_um(builder.width), subckt.ports)
    return layout, cell, builder


# ---------------------------------------------------------------- command line
def main(argv=None):
    return generator_main("fallback", "Draw a single-height cell from its netlist.", build, argv)


if __name__ == "__main__":
    sys.exit(main())
