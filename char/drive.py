# ============================================================================
# drive.py   worst-case drive currents and measured skew
# ============================================================================

from dataclasses import dataclass
from pathlib import Path

from char.cells import bits_label, vectors
from char.netlist import read_netlist

NETWORKS = ("pd", "pu")


class DriveError(ValueError):
    pass


@dataclass(frozen=True)
class Skew:
    cell:      str
    pd_vector: str
    pd_ua:     float
    pu_vector: str
    pu_ua:     float
    declared:  float

    @property
    def measured(self):
        return self.pd_ua / self.pu_ua

    @property
    def error_pct(self):
        return 100 * abs(self.measured / self.declared - 1)

    def figures(self):
        short = self.cell
        return {f"{short}_pd_ua":     self.pd_ua,
                f"{short}_pu_ua":     self.pu_ua,
                f"{short}_skew":      self.measured,
                f"{short}_declared":  self.declared,
                f"{short}_error_pct": self.error_pct}


def current_name(cell, network, bits):
    return f"{cell.short}_{network}_{bits_label(bits)}_ua"


def current_names(cells):
    return [current_name(cell, network, bits)
            for cell in cells for network in NETWORKS for bits in vectors(cell, network)]


def worst_vector(currents):
    """The vector whose current is the smallest, as (vector, current)."""
    if not currents:
        raise DriveError("no input vector turns the network on")
    vector = min(currents, key=currents.get)
    return vector, currents[vector]


def declared_skew(cell, cells_dir):
    return read_netlist(Path(cells_dir) / f"{cell.name}.spice", cell=cell.name).skew


def skew(cell, figures, declared):
    worst = {}
    for network in NETWORKS:
        currents = {bits_label(bits): figures[current_name(cell, network, bits)]
                    for bits in vectors(cell, network)}
        worst[network] = worst_vector(currents)
        vector, current = worst[network]
        if current <= 0:
            raise DriveError(f"{cell.short}: {network} current {current:g} uA at vector "
                             f"{vector} is not positive")
    return Skew(cell.short, *worst["pd"], *worst["pu"], declared)
