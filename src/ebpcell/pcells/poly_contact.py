"""`poly_contact`: an array of licons on a poly pad, with npc and li1 over it."""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from ..geom import Canvas, declare_ports
from ..tech import Tech, tech
from .tap import _grow_to_area


@dataclass
class PolyContactGeom:
    poly: kdb.Box
    li: kdb.Box
    npc: kdb.Box


def check_poly_contact(t: Tech, rows, cols) -> None:
    """rows and cols: whole numbers >= 1 whose array, with the poly, npc and li1 around it, stays
    inside the layout's coordinate range."""
    cw, csp = t.r("licon.1"), t.r("licon.2")
    for name, v in (("rows", rows), ("cols", cols)):
        if not isinstance(v, int) or isinstance(v, bool) or v < 1:
            raise ValueError(f"{name}={v!r} must be a whole number >= 1")
        t.extent(v * cw + (v - 1) * csp + 2 * max(t.r("licon.8a"), t.r("licon.15"), t.r("li.5")), f"{name}={v}")


def draw_poly_contact(layout: kdb.Layout, cell: kdb.Cell, rows: int = 1, cols: int = 1,
                      origin: tuple[int, int] = (0, 0), label: str | None = None,
                      orient: str = "auto") -> PolyContactGeom:
    """`origin` is the lower-left corner of the lower-left licon (dbu). orient: the side that takes
    the one-direction enclosures (licon.8a, li.5): "h" (left/right), "v" (top/bottom) or "auto"
    (the array's longer side)."""
    t = tech()
    check_poly_contact(t, rows, cols)
    cw, csp = t.r("licon.1"), t.r("licon.2")
    cv = Canvas(layout, cell, t)
    ox, oy = origin
    for i in range(cols):
        for j in range(rows):
            x, y = ox + i * (cw + csp), oy + j * (cw + csp)
            cv.rect("licon1", kdb.Box(x, y, x + cw, y + cw))
    arr = kdb.Box(ox, oy, ox + cols * cw + (cols - 1) * csp, oy + rows * cw + (rows - 1) * csp)
    # poly: licon.8 all round and licon.8a along the longer side; li1: li.5 along the same side
    if orient not in ("auto", "h", "v"):
        raise ValueError(f"orient={orient!r} must be auto, h or v")
    along_x = arr.width() >= arr.height() if orient == "auto" else orient == "h"
    e8, e8a, e5 = t.r("licon.8"), t.r("licon.8a"), t.r("li.5")
    poly = cv.rect("poly", arr.enlarged(e8a, e8) if along_x else arr.enlarged(e8, e8a))
    npc = cv.rect("npc", arr.enlarged(t.r("licon.15"), t.r("licon.15")))
    lb = arr.enlarged(e5, 0) if along_x else arr.enlarged(0, e5)
    li = cv.rect("li1", _grow_to_area(lb, t.rule("li.6") / t.dbu_um ** 2, along_x, t.grid_dbu))
    if label:
        cv.pin("li1", li, label)
        # its one pin is its one port; a caller drawing it into a larger cell declares that
        # cell's ports after it (as draw_fet_guarded and the library's Cell.draw do)
        declare_ports(layout, cell, [label])
    return PolyContactGeom(poly=poly, li=li, npc=npc)
