"""What a layout cell must hold before DRC or LVS runs on it.

Magic and the kit's KLayout deck read only the kit's GDS layers and pass over the rest without a
word. So a cell that is empty, that holds only texts, or whose shapes lie on a layer the kit does not
define gives a DRC that checks nothing ("clean", measured on a box on 999/0) and an extraction
with nothing in it (Magic: "There is nothing here to extract"). Such a cell is bad input: it is
refused, naming the cell, the layer and the kit's layer list, before any tool runs or any scratch
folder is made.

The kit's layers are those of its KLayout layer properties (libs.tech/klayout/tech/sky130A.lyp),
every `<source>` of which is a `layer/datatype@1`; a source written otherwise is an error, never
skipped.
"""
from __future__ import annotations

import functools
import re

import klayout.db as kdb

from . import tools

LAYER_PROPERTIES = "libs.tech/klayout/tech/sky130A.lyp"


@functools.lru_cache(maxsize=None)
def kit_layers() -> frozenset[tuple[int, int]]:
    """(layer, datatype) of every layer the kit's layer properties list."""
    path = tools.kit(LAYER_PROPERTIES)
    sources = re.findall(r"<source>([^<]*)</source>", path.read_text())
    out = set()
    for s in sources:
        m = re.fullmatch(r"(\d+)/(\d+)@1", s.strip())
        if not m:
            raise ValueError(f"{path}: layer source {s!r} is not layer/datatype@1")
        out.add((int(m.group(1)), int(m.group(2))))
    if not out:
        raise ValueError(f"{path} lists no layer")
    return frozenset(out)


def check_target(layout: kdb.Layout, cell: kdb.Cell, what: str = "") -> None:
    """ValueError naming the cell (and `what`, e.g. 'DRC target X') unless it (with its subcells)
    holds a shape that is not a text, and every shape and text of it lies on one of the kit's layers."""
    label = f"layout cell {cell.name!r}" + (f" ({what})" if what else "")
    known = kit_layers()
    drawn = texts = False
    unknown: dict[str, int] = {}
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        if cell.begin_shapes_rec(li).at_end():
            continue
        if (info.layer, info.datatype) not in known:
            it, n = cell.begin_shapes_rec(li), 0
            while not it.at_end():
                n += 1
                it.next()
            unknown[f"{info.layer}/{info.datatype}"] = n
            continue
        shapes = cell.begin_shapes_rec(li)
        shapes.shape_flags = kdb.Shapes.SAll & ~kdb.Shapes.STexts
        if shapes.at_end():
            texts = True
        else:
            drawn = True
    if unknown:
        first = next(iter(unknown))
        raise ValueError(f"{label}: layer {first} ({unknown[first]} shape(s))"
                         + (f" and {len(unknown) - 1} more layer(s)" if len(unknown) > 1 else "")
                         + f" is not a layer of the kit ({len(known)} layers in $PDK_ROOT/sky130A/"
                           f"{LAYER_PROPERTIES}): Magic and the KLayout deck would not see it")
    if not drawn:
        raise ValueError(f"{label} is empty: "
                         + ("it holds texts and no shape" if texts else "it holds no shape")
                         + "; DRC and LVS need at least one shape on a layer of the kit")
