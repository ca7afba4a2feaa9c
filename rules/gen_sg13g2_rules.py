#!/usr/bin/env python3
# ============================================================================
# gen_sg13g2_rules.py   rule table from the kit's KLayout DRC deck
# ============================================================================
#
# Each output() call of the deck is linked to the drc_rules['KEY'] reads of its
# block and to the variables its description prints. The maximal deck prints
# fixed numbers, so one of its rules is linked by name only where the number
# equals the JSON value.
import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

DECK_DIR = "libs.tech/klayout/tech/drc/rule_decks"
JSON_NAME = "sg13g2_tech_default.json"
OUT = Path(__file__).resolve().parent / "sg13g2_rules.py"

OUTPUT_RE = re.compile(r"""\.output\(\s*(['"])(.*?)\1\s*,\s*(['"])(.*?)\3\s*\)""", re.S)
READ_RE = re.compile(r"""drc_rules\[['"](\w+)['"]\]""")
ASSIGN_RE = re.compile(
    r"""^\s*(\w+)\s*=\s*drc_rules\[['"](\w+)['"]\]\.to_([fi])"""
    r"""(?:\s*([*/])\s*([0-9.]+))?\s*$""", re.M)
VAR_RE = re.compile(r"#\{(\w+)\}")
ASCII = {"\u00b5": "u", "\u03bc": "u", "\u00b2": "^2", "\u2192": "->"}


class RulesError(Exception):
    """A deck or JSON problem that stops the generator."""


def find_deck(pdk_root, kit):
    """Return (rule_decks dir, JSON path) of the kit, or raise RulesError."""
    if not pdk_root:
        raise RulesError("PDK_ROOT is not set; pass --pdk-root")
    kit_dir = Path(pdk_root) / kit
    if not kit_dir.is_dir():
        raise RulesError(f"kit '{kit}' not found under PDK_ROOT {pdk_root}")
    deck = kit_dir / DECK_DIR
    if not deck.is_dir() or not sorted(deck.rglob("*.drc")):
        raise RulesError(f"missing DRC deck: no *.drc files in {deck}")
    js = deck / JSON_NAME
    if not js.is_file():
        raise RulesError(f"missing rule values: {js} does not exist")
    return deck, js


def read_deck(deck):
    """Return {relative path: text} of every rule deck file, sorted."""
    return {p.relative_to(deck).as_posix(): p.read_text(encoding="utf-8")
            for p in sorted(deck.rglob("*.drc"))}


def read_json(path):
    """Return the "drc_rules" dict of the JSON file."""
    try:
        rules = json.loads(Path(path).read_text(encoding="utf-8"))["drc_rules"]
    except (ValueError, KeyError, TypeError) as e:
        raise RulesError(f"{path}: cannot read key 'drc_rules': {e}") from None
    return rules


def is_number(v):
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def ruby_str(v, conv):
    """The text Ruby prints for v.to_f / v.to_i."""
    if conv == "i":
        return str(int(v))
    s = repr(float(v))
    if "e" in s and "." not in s.split("e")[0]:
        s = s.replace("e", ".0e")
    return s


def ascii_text(s):
    s = " ".join(s.split())
    for k, v in ASCII.items():
        s = s.replace(k, v)
    return s.encode("ascii", "replace").decode()


def loop_values(text, pos, var):
    """Values of a loop counter `var = start + index` over a literal list, or None."""
    before = text[:pos]
    m = list(re.finditer(rf"\b{var}\s*=\s*(?:(\w+)\s*\+\s*index|index\s*\+\s*(\w+))", before))
    if not m:
        return None
    start, head = m[-1].group(1) or m[-1].group(2), before[:m[-1].start()]
    if not start.isdigit():
        s = list(re.finditer(rf"\b{start}\s*=\s*(\d+)\s*$", head, re.M))
        if not s:
            return None
        start = s[-1].group(1)
    loop = list(re.finditer(r"(\w+)(?:\.zip\([^)]*\))?\.each_with_index", head))
    if not loop:
        return None
    lst = list(re.finditer(rf"\b{loop[-1].group(1)}\s*=\s*\[([^\]]*)\]", head))
    if not lst:
        return None
    n = len([x for x in lst[-1].group(1).split(",") if x.strip()])
    return [str(int(start) + i) for i in range(n)]


def parse_file(fname, text, drc_rules):
    """Return ([(name, description, keys, value key)], [skipped template names]).

    Raises RulesError for a key that the file reads but the JSON lacks or
    holds as a non-number."""
    for m in READ_RE.finditer(text):
        key, line = m.group(1), text.count("\n", 0, m.start()) + 1
        if key not in drc_rules:
            raise RulesError(f"{fname}:{line}: rule value drc_rules['{key}'] "
                             f"is missing from {JSON_NAME}")
        if not is_number(drc_rules[key]):
            raise RulesError(f"{fname}:{line}: rule value drc_rules['{key}'] = "
                             f"{drc_rules[key]!r} in {JSON_NAME} is not a number")
    assigns = [(m.start(), m.groups()) for m in ASSIGN_RE.finditer(text)]
    found, skipped, prev = [], [], 0
    for m in OUTPUT_RE.finditer(text):
        name, desc = m.group(2), m.group(4)
        dvars = {}  # description variable -> (key, printed text)
        for pos, (var, key, conv, op, num) in assigns:
            if pos < m.start():
                v = drc_rules[key]
                if op:
                    v = float(v) * float(num) if op == "*" else float(v) / float(num)
                dvars[var] = (key, ruby_str(v, conv))
        block = READ_RE.findall(text[prev:m.end()])
        prev = m.end()
        shown = [dvars[v][0] for v in VAR_RE.findall(desc) if v in dvars]
        keys = list(dict.fromkeys(block + shown))
        guess = VAR_RE.sub("n", name).replace(".", "_")
        if guess in keys:
            vkey = guess
        elif len(set(shown)) == 1:
            vkey = shown[0]
        elif len(set(block)) == 1:
            vkey = block[0]
        else:  # maximal deck: by name (M2.c -> M2_c or Mn_c) if the printed number agrees
            n = re.search(r"=\s*(-?[0-9.]+)\s*$", desc) if not keys else None
            vkey = next((g for g in (guess, re.sub(r"^([A-Za-z]+)\d+_", r"\1n_", guess))
                         if n and is_number(drc_rules.get(g))
                         and math.isclose(float(n.group(1)), drc_rules[g], abs_tol=1e-9)), None)
        if vkey:
            keys = [vkey] + [k for k in keys if k != vkey]
        desc = VAR_RE.sub(lambda v: dvars[v.group(1)][1] if v.group(1) in dvars
                          else v.group(0), desc)
        names = [(name, desc)]
        for var in dict.fromkeys(VAR_RE.findall(name)):
            vals = loop_values(text, m.start(), var)
            if vals is None:
                skipped.append(name)
                names = []
                break
            names = [(n.replace(f"#{{{var}}}", x), d.replace(f"#{{{var}}}", x))
                     for n, d in names for x in vals]
        found += [(n, ascii_text(d), tuple(keys), vkey) for n, d in names]
    return found, skipped


def build_table(deck_texts, drc_rules):
    """Return (VALUES, RULES, KEYS, DESCRIPTIONS, skipped) from deck texts and JSON."""
    values = {k: v for k, v in drc_rules.items() if is_number(v)}
    rules, keys, descs, skipped, where = {}, {}, {}, [], {}
    for fname, text in sorted(deck_texts.items()):
        found, skip = parse_file(fname, text, drc_rules)
        skipped += [f"{fname}: {s}" for s in skip]
        for name, desc, ks, vkey in found:
            if name in where:
                if (keys.get(name), descs[name]) != (ks or None, desc):
                    raise RulesError(f"rule {name} is output differently in "
                                     f"{where[name]} and {fname}")
                continue
            where[name], descs[name] = fname, desc
            if ks:
                keys[name] = ks
            if vkey:
                rules[name] = drc_rules[vkey]
    return values, rules, keys, descs, skipped


def fmt_dict(name, d, comment):
    if not d:
        return f"{name} = {{}}\n"
    width = max(len(json.dumps(k)) for k in d) + 1
    lines = [f"    {(json.dumps(k) + ':').ljust(width)} {v}," for k, v in sorted(d.items())]
    return f"# {comment}\n{name} = {{\n" + "\n".join(lines) + "\n}\n"


def render(kit, values, rules, keys, descs, skipped):
    rule_line = "# " + "=" * 76
    out = [
        rule_line,
        "# GENERATED FILE - DO NOT EDIT.",
        "# Generated by rules/gen_sg13g2_rules.py from the kit's KLayout DRC deck:",
        f"#   rule values:        $PDK_ROOT/{kit}/{DECK_DIR}/{JSON_NAME} (\"drc_rules\")",
        f"#   names/descriptions: $PDK_ROOT/{kit}/{DECK_DIR}/**/*.drc (output() calls)",
        "# Regenerate with: make rules",
        rule_line,
        f'"""IHP SG13G2 design rules read from the {kit} KLayout DRC deck.',
        "",
        "VALUES: every numeric JSON value by JSON key (um, or the JSON's own unit).",
        "RULES: deck rule name -> value, for rules linked to a single JSON number.",
        "KEYS: deck rule name -> JSON keys its block reads (value key first).",
        "DESCRIPTIONS: deck rule name -> description, values substituted.",
        '"""',
        "",
    ]
    if skipped:
        out.append("# Loop rule names not expanded (not in the tables):")
        out += [f"#   {s}" for s in sorted(skipped)]
        out.append("")
    text = "\n".join(out) + "\n"
    text += fmt_dict("VALUES", values, "JSON key -> value") + "\n"
    text += fmt_dict("RULES", rules, "deck rule name -> value") + "\n"
    text += fmt_dict("KEYS", {k: f"({', '.join(map(json.dumps, v))},)" for k, v in keys.items()},
                     "deck rule name -> JSON keys read") + "\n"
    text += fmt_dict("DESCRIPTIONS", {k: json.dumps(v) for k, v in descs.items()},
                     "deck rule name -> description") + "\n"
    text += '''
def rule(name):
    """Return the value of deck rule `name` (e.g. "Act.a") in um."""
    try:
        return RULES[name]
    except KeyError:
        why = ("has no single JSON value" if name in DESCRIPTIONS
               else "is not a rule of the deck")
        raise KeyError(f"design rule {name!r} {why}; see rules/sg13g2_rules.py") from None
'''
    return text


def generate(pdk_root, kit="ihp-sg13g2"):
    """Return (text of sg13g2_rules.py, table tuple) for the kit under pdk_root."""
    deck, js = find_deck(pdk_root, kit)
    table = build_table(read_deck(deck), read_json(js))
    return render(kit, *table), table


def main(argv=None):
    ap = argparse.ArgumentParser(description="Write the SG13G2 rule table from the kit's DRC deck.")
    ap.add_argument("--kit", default="ihp-sg13g2")
    ap.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"))
    ap.add_argument("--out", default=str(OUT))
    a = ap.parse_args(argv)
    try:
        text, (values, rules, keys, descs, skipped) = generate(a.pdk_root, a.kit)
    except RulesError as e:
        print(f"gen_sg13g2_rules: error: {e}", file=sys.stderr)
        return 2
    Path(a.out).write_text(text, encoding="ascii")
    print(f"wrote {a.out}: {len(values)} values, {len(rules)} rules, "
          f"{len(descs)} descriptions, {len(skipped)} loop names not expanded")
    return 0


if __name__ == "__main__":
    sys.exit(main())
