# ============================================================================
# liberty.py   Liberty writer and table reader of the corners
# ============================================================================

import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
from liberty.parser import ExceptionWithLineNum, LibertyParser
from liberty.types import EscapedString

from char.logic import HEADERS

RULE = "=" * 76

CELL_PREFIXES = ("tiskew_", "sg13g2_")

EDGE_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


class LibertyError(ValueError):
    pass


# ============================================================================
# Writer
# ============================================================================

def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def index_text(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def table_lines(name, template, slews, loads, rows, indent):
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{",
             f"{pad}  index_1 ({index_text(slews)});",
             f"{pad}  index_2 ({index_text(loads)});",
             f"{pad}  values ( \\"]
    for position, row in enumerate(rows):
        end = ", \\" if position < len(rows) - 1 else " \\"
        lines.append(f"{pad}    {index_text(row)}{end}")
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def footprint(cell):
    for prefix in CELL_PREFIXES:
        cell = cell.removeprefix(prefix)
    return re.sub(r"_\d+$", "", cell)


# Templates are named as the kit names its own, by the grid's size.
def templates(slews, loads):
    size = f"{len(slews)}x{len(loads)}"
    return f"TIMING_DELAY_{size}ds1", f"POWER_{size}ds1"


def cell_lines(name, entry, slews, loads, area, max_capacitance):
    timing_template, power_template = templates(slews, loads)
    lines = [f"  cell ({name}) {{",
             f"    area : {number(area)};",
             f'    cell_footprint : "{footprint(name)}";',
             f"    cell_leakage_power : {number(entry['cell_leakage_power'])};"]
    # A header's ENO = EN reads as a buffer, which repair would pick or swap.
    if name in HEADERS:
        lines += ["    dont_touch : true;",
                  "    dont_use : true;"]
    for item in entry["leakage"]:
        lines += ["    leakage_power () {",
                  f"      value : {number(item['value'])};",
                  f'      when : "{item["when"]}";',
                  "    }"]

    for output, function in entry["functions"].items():
        if output not in max_capacitance:
            raise LibertyError(f"{name}: no max_capacitance for pin {output}")
        lines += [f"    pin ({output}) {{",
                  '      direction : "output";',
                  f'      function : "{function}";']
        condition = entry.get("three_state", {}).get(output)
        if condition:
            if output not in entry.get("outputs", {}):
                raise LibertyError(f"{name}: no capacitance for the three-state pin {output}")
            lines += [f'      three_state : "{condition}";',
                      f"      capacitance : {number(entry['outputs'][output]['capacitance'])};"]
        lines += [f"      min_capacitance : {number(loads[0])};",
                  f"      max_capacitance : {number(max_capacitance[output])};"]
        arcs = [arc for arc in entry["arcs"] if arc["output"] == output]
        three_state = [arc for arc in entry.get("three_state_arcs", []) if arc["output"] == output]
        for arc in arcs + three_state:
            lines += timing_lines(name, arc, condition, timing_template, slews, loads)
        for arc in arcs:
            lines += ["      internal_power () {",
                      f'        related_pin : "{arc["pin"]}";']
            for table in ("rise_power", "fall_power"):
                lines += table_lines(table, power_template, slews, loads, arc[table], 8)
            lines.append("      }")
        lines.append("    }")

    for pin, values in entry["pins"].items():
        lines += [f"    pin ({pin}) {{",
                  '      direction : "input";',
                  f"      max_transition : {number(slews[-1])};",
                  f"      capacitance : {number(values['capacitance'])};"]
        for edge in ("rise", "fall"):
            low, high = values[f"{edge}_capacitance_range"]
            lines += [f"      {edge}_capacitance : {number(values[f'{edge}_capacitance'])};",
                      f"      {edge}_capacitance_range ({number(low)}, {number(high)});"]
        lines.append("    }")
    lines.append("  }")
    return lines


def timing_lines(name, arc, condition, template, slews, loads):
    """One timing group. A three-state group carries the edges that its arc has, each with its transition."""
    kind = arc.get("timing_type", "combinational")
    what = f"{name} {arc['pin']}->{arc['output']} {kind}"
    if kind == "combinational":
        edges = ("rise", "fall")
    else:
        if not condition:
            raise LibertyError(f"{what}: pin {arc['output']} has no three_state condition")
        edges = [edge for edge, (delay, _) in EDGE_TABLES.items() if delay in arc]
        if not edges:
            raise LibertyError(f"{what}: no delay table")
    lines = ["      timing () {",
             f'        related_pin : "{arc["pin"]}";',
             f"        timing_sense : {arc['sense']};",
             f"        timing_type : {kind};"]
    for edge in edges:
        for table in EDGE_TABLES[edge]:
            if table not in arc and kind != "combinational":
                raise LibertyError(f"{what}: {EDGE_TABLES[edge][0]} without {table}")
            lines += table_lines(table, template, slews, loads, arc[table], 8)
    lines.append("      }")
    return lines


def library_text(data, max_capacitance, areas, filename):
    corner = data["corner"]
    name = Path(filename).stem
    slews, loads = data["slews"], data["loads"]
    temp, vdd = number(corner["temp"]), number(corner["vdd"])
    timing_template, power_template = templates(slews, loads)

    lines = [f"/* {RULE}",
             f"   {filename}   {corner['name']} corner, generated by char/characterise.py",
             f"   {RULE} */",
             "",
             f"library ({name}) {{",
             "  delay_model : table_lookup;",
             "  capacitive_load_unit (1,pf);",
             '  current_unit : "1uA";',
             '  leakage_power_unit : "1pW";',
             '  pulling_resistance_unit : "1kohm";',
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             "  default_cell_leakage_power : 0;",
             "  default_fanout_load : 1;",
             "  default_inout_pin_cap : 0.006;",
             "  default_input_pin_cap : 0.006;",
             "  default_leakage_power_density : 0;",
             f"  default_max_capacitance : {number(loads[-1])};",
             "  default_max_fanout : 8;",
             f"  default_max_transition : {number(slews[-1])};",
             "  default_output_pin_cap : 0;",
             "  in_place_swap_mode : match_footprint;",
             "  input_threshold_pct_fall : 50;",
             "  input_threshold_pct_rise : 50;",
             "  nom_process : 1;",
             f"  nom_temperature : {temp};",
             f"  nom_voltage : {vdd};",
             "  output_threshold_pct_fall : 50;",
             "  output_threshold_pct_rise : 50;",
             "  slew_derate_from_library : 1;",
             "  slew_lower_threshold_pct_fall : 20;",
             "  slew_lower_threshold_pct_rise : 20;",
             "  slew_upper_threshold_pct_fall : 80;",
             "  slew_upper_threshold_pct_rise : 80;",
             f"  operating_conditions ({name}) {{",
             "    process : 1;",
             f"    temperature : {temp};",
             f"    voltage : {vdd};",
             "  }",
             f"  default_operating_conditions : {name};",
             f"  lu_table_template ({timing_template}) {{",
             "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;",
             f"    index_1 ({index_text(slews)});",
             f"    index_2 ({index_text(loads)});",
             "  }",
             f"  power_lut_template ({power_template}) {{",
             "    variable_1 : input_transition_time;",
             "    variable_2 : total_output_net_capacitance;",
             f"    index_1 ({index_text(slews)});",
             f"    index_2 ({index_text(loads)});",
             "  }"]
    for cell in sorted(data["cells"]):
        if cell not in areas:
            raise LibertyError(f"{cell}: no LEF size for its area")
        if cell not in max_capacitance:
            raise LibertyError(f"{cell}: no max_capacitance from the search")
        lines += cell_lines(cell, data["cells"][cell], slews, loads, areas[cell], max_capacitance[cell])
    lines += ["}", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- LEF size
# KLayout reads the abstract and draws each macro's SIZE on its OUTLINE layer.
def lef_area(path, cell):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"cannot read {path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LibertyError(f"{path}: KLayout cannot read it: {error}") from None
    macro = layout.cell(cell)
    if macro is None:
        raise LibertyError(f"{path}: no MACRO {cell}")
    outline = layout.find_layer(db.LayerInfo("OUTLINE"))
    box = macro.dbbox_per_layer(outline) if outline is not None else db.DBox()
    if box.empty() or box.width() * box.height() <= 0:
        raise LibertyError(f"{path}: MACRO {cell} has no SIZE")
    return round(box.width() * box.height(), 6)


# ============================================================================
# Reader
# ============================================================================
# Files are read by liberty-parser. The helpers below give its groups the
# project's error messages and plain Python values.

def read_liberty(path, cells=None):
    """Library group of a Liberty file, keeping only the named cells when given."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or error
        raise LibertyError(f"cannot read {path}: {reason}") from None
    return library_of(text, str(path), cells)


def library_of(text, source="<liberty>", cells=None):
    reader = LibertyParser()
    if cells is not None:
        wanted = set(cells)
        reader.set_cell_name_filter(lambda name: name in wanted)
    try:
        found = reader.parse_multi_liberty(text)
    except ExceptionWithLineNum as error:
        raise LibertyError(f"{source}:{error.line_num + 1}: cannot read: {error.e!r}") from None
    except Exception as error:
        raise LibertyError(f"{source}: cannot read: {error!r}") from None
    libraries = [group for group in found if group.group_name == "library"]
    if len(found) != 1 or len(libraries) != 1:
        raise LibertyError(f"{source}: expected one library group, found "
                           f"{', '.join(group.group_name for group in found) or 'nothing'}")
    return libraries[0]


def plain(value):
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, list):
        return tuple(plain(item) for item in value)
    if isinstance(value, (int, float)):
        return float(value)
    return str(value)


def label(group):
    return f"{group.group_name} ({', '.join(map(str, plain(group.args)))})"


def groups(parent, kind, name=None):
    return parent.get_groups(kind, name)


def group(parent, kind, name=None):
    found = groups(parent, kind, name)
    if len(found) != 1:
        what = f"{kind} ({name})" if name else kind
        raise LibertyError(f"{label(parent)}: {'no' if not found else 'more than one'} {what}")
    return found[0]


def attribute(parent, name):
    """Value of a simple or complex attribute, as a string, a float or a tuple."""
    values = parent.get_attributes(name)
    if len(values) != 1:
        raise LibertyError(f"{label(parent)}: {'no' if not values else 'more than one'} {name}")
    return plain(values[0])


def attributes(parent):
    return [(item.name, plain(item.value)) for item in parent.attributes]


def floats(value, what):
    items = value if isinstance(value, tuple) else (value,)
    try:
        return [float(number) for item in items
                for number in str(item).replace("\\", " ").split(",")]
    except ValueError:
        raise LibertyError(f"garbled numbers in {what}: {value!r}") from None


@dataclass(frozen=True)
class Table:
    index_1: tuple
    index_2: tuple
    values:  tuple

    def at(self, slew, load):
        if slew not in self.index_1 or load not in self.index_2:
            raise LibertyError(f"the table has no point at slew {slew:g} ns, load {load:g} pF")
        return self.values[self.index_1.index(slew)][self.index_2.index(load)]


def table_of(table_group, what):
    index_1 = tuple(floats(attribute(table_group, "index_1"), f"{what} index_1"))
    index_2 = tuple(floats(attribute(table_group, "index_2"), f"{what} index_2"))
    values = attribute(table_group, "values")
    rows = tuple(tuple(floats(row, f"{what} values"))
                 for row in (values if isinstance(values, tuple) else (values,)))
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise LibertyError(f"{what}: values do not match the {len(index_1)} by {len(index_2)} index")
    return Table(index_1, index_2, rows)


def timing_type(item):
    """timing_type of a timing group, which Liberty takes as combinational where it is left out."""
    found = item.get_attributes("timing_type")
    return plain(found[0]) if found else "combinational"


def arc_table(library, cell, output, related, kind, group_name, timing="combinational"):
    what = f"{cell} {related}->{output} {kind}"
    pin = group(group(library, "cell", cell), "pin", output)
    found = [item for item in groups(pin, group_name)
             if related in plain(item.get_attributes("related_pin"))
             and (group_name != "timing" or timing_type(item) == timing)]
    if len(found) != 1:
        kind_name = f"{timing} {group_name}" if group_name == "timing" else group_name
        raise LibertyError(f"{what}: expected one {kind_name} group, found {len(found)}")
    return table_of(group(found[0], kind), what)


def timing_table(library, cell, output, related, kind, timing="combinational"):
    return arc_table(library, cell, output, related, kind, "timing", timing)


def power_table(library, cell, output, related, kind):
    return arc_table(library, cell, output, related, kind, "internal_power")


def edge_violations(library, cell, output, related, fast_edge, kind="delay"):
    """Points at which the fast edge's delay (or transition) is not shorter than the slow edge's."""
    slow_edge = {"rise": "fall", "fall": "rise"}[fast_edge]
    name = {"delay": "cell_{}", "transition": "{}_transition"}[kind]
    fast = timing_table(library, cell, output, related, name.format(fast_edge))
    slow = timing_table(library, cell, output, related, name.format(slow_edge))
    if (fast.index_1, fast.index_2) != (slow.index_1, slow.index_2):
        raise LibertyError(f"{cell} {related}->{output}: {name.format('rise')} and "
                           f"{name.format('fall')} have other indexes")
    return [(slew, load, fast.values[i][j], slow.values[i][j])
            for i, slew in enumerate(fast.index_1) for j, load in enumerate(fast.index_2)
            if not fast.values[i][j] < slow.values[i][j]]


# ============================================================================
# Command line
# ============================================================================

def load_json(path):
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise LibertyError(f"cannot read {path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char.liberty",
                                     description="Write one corner's Liberty file.")
    parser.add_argument("--measurements", required=True, help="measurements.json of the corner")
    parser.add_argument("--search", required=True, help="measurements.json of the max_capacitance corner")
    parser.add_argument("--lef", required=True,
                        help="folder of the cell LEF files, or one LEF file holding every cell (the kit's)")
    parser.add_argument("--out", required=True, help="Liberty file to write")
    args = parser.parse_args(argv)

    try:
        data = load_json(args.measurements)
        search = load_json(args.search)
        max_capacitance = {cell: entry["max_capacitance"] for cell, entry in search["cells"].items()
                           if "max_capacitance" in entry}
        lef = Path(args.lef)
        areas = {cell: lef_area(lef if lef.is_file() else lef / f"{cell}.lef", cell) for cell in data["cells"]}
        text = library_text(data, max_capacitance, areas, Path(args.out).name)
    except LibertyError as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"liberty: {args.measurements} or {args.search} has no field {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
