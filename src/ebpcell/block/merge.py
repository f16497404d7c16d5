"""Merge the routed DEF with our cell layouts into one GDS (top cell = the DEF's design).

KLayout's LEF/DEF reader draws the routing, vias, power grid and pins with the kit's layer map
(libs.tech/klayout/tech/sky130A.map, by path) and takes every placed macro's layout from our
library GDS (macro_layouts). A macro without a layout would silently become a LEF abstract: that
is refused, as is any cell in the result that has no transistor or tap geometry where our library
cell has it.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from ..signoff import tools
from ..tech import tech


def read_routed(def_path: Path, lefs: list[Path], cell_gds: Path) -> kdb.Layout:
    lib = kdb.Layout()
    lib.read(str(cell_gds))
    opt = kdb.LoadLayoutOptions()
    c = opt.lefdef_config
    c.map_file = str(tools.kit("libs.tech/klayout/tech/sky130A.map"))
    c.lef_files = [str(Path(p).resolve()) for p in lefs]
    c.read_lef_with_def = False
    c.macro_layouts = [lib]
    c.macro_resolution_mode = 2          # macros come from macro_layouts only, never LEF shapes
    c.produce_cell_outlines = False
    c.produce_obstructions = False
    c.produce_blockages = False
    c.produce_placement_blockages = False
    c.produce_regions = False
    c.produce_fills = False
    c.produce_labels = True              # DEF pin names as text on the pin layers
    c.produce_pins = True
    c.produce_lef_pins = False
    c.produce_lef_labels = False
    c.produce_routing = True
    c.produce_special_routing = True
    c.produce_via_geometry = True
    c.create_other_layers = False
    c.dbu = tech().dbu_um
    ly = kdb.Layout()
    ly.read(str(def_path), opt)
    return ly


def def_masters(def_path: Path) -> set[str]:
    from .signoff import def_components
    return set(def_components(Path(def_path).read_text()))


def check_macros(ly: kdb.Layout, masters: set[str], cell_gds: Path) -> list[str]:
    """Placed cells (DEF masters) that the library GDS lacks or whose merged layout differs from
    the library cell (empty when all match)."""
    lib = kdb.Layout()
    lib.read(str(cell_gds))
    t = tech()
    bad = []
    for name in sorted(masters):
        src = lib.cell(name)
        if src is None or ly.cell(name) is None:
            bad.append(f"{name} (no layout in {cell_gds.name})")
            continue
        for lname in ("diff", "tap", "li1", "met1"):
            li, ls = ly.find_layer(*t.layer(lname)), lib.find_layer(*t.layer(lname))
            n_lib = 0 if ls is None else kdb.Region(src.begin_shapes_rec(ls)).area()
            n = 0 if li is None else kdb.Region(ly.cell(name).begin_shapes_rec(li)).area()
            if n != n_lib:
                bad.append(f"{name} ({lname} area {n} vs library {n_lib})")
                break
    return bad


def merge(def_path: Path, lefs: list[Path], cell_gds: Path, out: Path, top: str = "block") -> Path:
    from ..files import atomic_write
    ly = read_routed(def_path, lefs, cell_gds)
    cell = ly.cell(top)
    if cell is None:
        raise ValueError(f"{def_path} has no design {top!r}; top cells: {', '.join(c.name for c in ly.top_cells())}")
    bad = check_macros(ly, def_masters(def_path), cell_gds)
    if bad:
        raise RuntimeError("merged cells differ from the library layout: " + "; ".join(bad))
    tops = ly.top_cells()
    if len(tops) != 1:
        raise RuntimeError(f"merged layout has {len(tops)} top cells: {', '.join(c.name for c in tops)}")
    opts = kdb.SaveLayoutOptions()
    opts.gds2_write_timestamps = False    # deterministic output
    atomic_write(Path(out), lambda p: ly.write(str(p), opts))
    return Path(out)
