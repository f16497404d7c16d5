"""The cell registry: every cell of the library, how to draw it, and what it does.

Each family module (inv.py, buf.py, tie.py, tap.py, fill.py, ...) calls `register` for its
cells at import; `cells()` imports them all. Everything downstream (build, views, sign-off, the
block) iterates over this registry, so a new cell needs no other wiring.
"""
from __future__ import annotations

import importlib
from dataclasses import dataclass, field
from typing import Callable

import klayout.db as kdb

from ..geom import declare_ports
from ..tech import tech

# The released families: built into every view, characterised, in the block, under `make check`.
FAMILIES = ["inv", "buf", "tie", "tap", "fill", "latch", "flop"]

# The supply ports, in the kit's order, after a cell's inputs and outputs. The tap joins its wells
# to the rails, so its ports are the two rails only.
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
TAP_SUPPLIES = ("VGND", "VPWR")


@dataclass
class Cell:
    base: str
    kind: str                                   # comb | tie | tap | fill | latch | flop
    drawer: Callable[[kdb.Layout], "object"]    # draws the cell into a layout, returns its CellLayout
    inputs: list[str] = field(default_factory=list)
    outputs: list[str] = field(default_factory=list)
    functions: dict[str, str] = field(default_factory=dict)   # output -> Liberty boolean function
    seq: dict = field(default_factory=dict)     # sequential description (latch/flop groups)
    description: str = ""

    @property
    def name(self) -> str:
        return tech().template.prefix + self.base

    @property
    def has_logic(self) -> bool:
        return self.kind in ("comb", "latch", "flop")

    @property
    def ports(self) -> list[str]:
        """The cell's ports in the library's order (inputs, outputs, supplies): the order of its
        LVS reference's .subckt line, which a positional SPICE instance connects by."""
        return [*self.inputs, *self.outputs, *(TAP_SUPPLIES if self.kind == "tap" else SUPPLIES)]

    def draw(self, layout: kdb.Layout):
        """Draw the cell into `layout` with its port order declared on its pin texts (the GDS
        carries it to LVS, which holds the reference's .subckt line to it)."""
        drawn = self.drawer(layout)
        declare_ports(layout, drawn.cell, self.ports)
        return drawn


_REGISTRY: dict[str, Cell] = {}


def register(cell: Cell) -> Cell:
    if cell.base in _REGISTRY:
        raise ValueError(f"cell {cell.base} registered twice")
    _REGISTRY[cell.base] = cell
    return cell


def family(cell: Cell) -> str:
    """The family module that drew the cell (inv, latch, ...)."""
    return getattr(cell.drawer, "__module__", "").rsplit(".", 1)[-1]


def _of(families: list[str]) -> dict[str, Cell]:
    for fam in families:
        importlib.import_module(f"{__package__}.{fam}")
    # in family order, then in each module's order, whatever imported what first
    return {b: c for fam in families for b, c in _REGISTRY.items() if family(c) == fam}


def cells() -> dict[str, Cell]:
    """All cells of the released library, by base name, in library order."""
    return _of(FAMILIES)


def get(name: str) -> Cell:
    """A cell by base name or full name; an unknown name is an error naming the known cells."""
    all_ = cells()
    base = name[len(tech().template.prefix):] if name.startswith(tech().template.prefix) else name
    if base not in all_:
        raise ValueError(f"unknown cell {name!r}; known cells: {', '.join(all_)}")
    return all_[base]
