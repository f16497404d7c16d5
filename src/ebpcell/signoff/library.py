"""Sign-off of the built library: the checks `make check` runs on build/, cell by cell.

Everything reads the files the build wrote (build/gds, build/lef, build/spice, build/lib), so the
check signs off what a user gets. Each check returns per-cell results; nothing stops at the first
failing cell.
"""
from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from ..cells.library import cells
from ..tech import tech
from .arrays import abutment_array, between_taps, mirror_stacks
from .drc import DrcResult, run_drc
from .lvs import LvsResult, run_lvs


def build_dir() -> Path:
    return Path(os.environ.get("EBPCELL_BUILD", "build"))


class NotBuilt(RuntimeError):
    pass


def require(path: Path) -> Path:
    if not path.exists():
        raise NotBuilt(f"{path} is missing: run `make` (ebpcell build) before the sign-off")
    return path


@dataclass
class Library:
    layout: kdb.Layout
    cells: dict                  # base -> library Cell
    gds: dict                    # base -> klayout cell in `layout`

    def cell(self, base: str) -> kdb.Cell:
        return self.gds[base]


def load(bdir: Path | None = None) -> Library:
    bdir = bdir or build_dir()
    ly = kdb.Layout()
    ly.read(str(require(bdir / "gds" / "ebpcell.gds")))
    reg = cells()
    gds = {}
    for b, c in reg.items():
        kc = ly.cell(c.name)
        if kc is None:
            raise NotBuilt(f"{c.name} is not in {bdir}/gds/ebpcell.gds: rebuild")
        gds[b] = kc
    return Library(ly, reg, gds)


def drc_targets(lib: Library) -> dict[str, tuple[kdb.Layout, kdb.Cell]]:
    """Every cell between two tap cells, the abutment array of all cells, and every cell stacked on
    its own mirror image and on every other cell (signoff.arrays)."""
    tap = lib.cell("tap")
    targets = {f"taps_{b}": (lib.layout, between_taps(lib.layout, c, tap)) for b, c in lib.gds.items()}
    fills = [c for b, c in lib.gds.items() if lib.cells[b].kind == "fill"]
    targets["abutment_array"] = (lib.layout, abutment_array(lib.layout, list(lib.gds.values()), tap, fills=fills))
    targets["mirror_stacks"] = (lib.layout, mirror_stacks(lib.layout, list(lib.gds.values()), tap))
    return targets


def drc_library(lib: Library, workdir: Path) -> DrcResult:
    return run_drc(drc_targets(lib), workdir)


def lvs_library(lib: Library, workdir: Path) -> dict[str, LvsResult]:
    targets = {}
    for b, c in lib.cells.items():
        from ..cells.schematic import schematic_path
        targets[c.name] = (lib.layout, lib.gds[b], schematic_path(c.name), c.name)
    return run_lvs(targets, workdir)
