# ============================================================================
# edges.py   fast-edge and slow-edge margins of skewed arcs
# ============================================================================

from dataclasses import dataclass

from char.cells import arcs


class EdgeError(ValueError):
    pass


@dataclass(frozen=True)
class Margin:
    cell:    str
    arc:     str
    fast_ps: float
    slow_ps: float

    @property
    def margin_ps(self):
        return self.slow_ps - self.fast_ps


def fast_edge(declared):
    """Output edge driven by the strong network: rise below a skew of 1, fall above."""
    if declared < 1:
        return "rise"
    if declared > 1:
        return "fall"
    raise EdgeError(f"a declared skew of {declared:g} favours neither edge")


def delay_name(cell, arc, edge):
    return f"{cell.short}_{arc.label}_{edge}_ps"


def delay_names(cells):
    return [delay_name(cell, arc, edge)
            for cell in cells for arc in arcs(cell) for edge in ("rise", "fall")]


def capacitance_names(cells):
    return [f"{cell.short}_{arc.label}_{kind}_ff"
            for cell in cells for arc in arcs(cell) for kind in ("cin", "load")]


def smallest_margin(margins):
    """The arc with the least slow-less-fast margin."""
    if not margins:
        raise EdgeError("no skewed arc to judge")
    return min(margins, key=lambda margin: margin.margin_ps)


def margins(cell, figures, declared):
    fast = fast_edge(declared)
    slow = "fall" if fast == "rise" else "rise"
    found = [Margin(cell.short, arc.label, figures[delay_name(cell, arc, fast)],
                    figures[delay_name(cell, arc, slow)]) for arc in arcs(cell)]
    if not found:
        raise EdgeError(f"{cell.name} has no skewed arc")
    return found
