"""`via_stack`: contacts from li1 up to met1 (mcon) and/or met1 up to met2 (via), as an array of
rows x cols cuts, every layer sized to its enclosure and minimum-area rules."""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

from ..geom import Canvas, declare_ports
from ..tech import Tech, tech
from .tap import _grow_to_area

ORDER = ("li1", "met1", "met2")
# cut between a layer and the next: (cut layer, size rule, space rule,
#   (lower enclosure, lower one-direction), (upper enclosure, upper one-direction), lower/upper area)
CUTS = {
    "li1": ("mcon", "ct.1", "ct.2", ("ct.4", "ct.4"), ("m1.4", "m1.5")),
    "met1": ("via", "via.1a", "via.2", ("via.4a", "via.5a"), ("m2.4", "m2.5")),
}
AREA = {"li1": "li.6", "met1": "m1.6", "met2": "m2.6"}


@dataclass
class ViaStackGeom:
    pads: dict[str, kdb.Box] = field(default_factory=dict)


def check_via_stack(t: Tech, bottom: str, top: str, rows, cols) -> None:
    """Layers in order, and rows and cols whole numbers >= 1 whose every cut array, with its pads
    around it, stays inside the layout's coordinate range."""
    if bottom not in ORDER[:2]:
        raise ValueError(f"bottom={bottom!r} must be li1 or met1")
    if top not in ORDER[1:]:
        raise ValueError(f"top={top!r} must be met1 or met2")
    if ORDER.index(top) <= ORDER.index(bottom):
        raise ValueError(f"top={top!r} must be above bottom={bottom!r}")
    layers = ORDER[ORDER.index(bottom):ORDER.index(top) + 1]
    for name, v in (("rows", rows), ("cols", cols)):
        if not isinstance(v, int) or isinstance(v, bool) or v < 1:
            raise ValueError(f"{name}={v!r} must be a whole number >= 1")
        for lower in layers[:-1]:
            _, size_r, space_r, lo_enc, up_enc = CUTS[lower]
            enc = max(t.r(r) for r in lo_enc + up_enc)
            t.extent(v * t.r(size_r) + (v - 1) * t.r(space_r) + 2 * enc, f"{name}={v}")


def draw_via_stack(layout: kdb.Layout, cell: kdb.Cell, bottom: str = "li1", top: str = "met1",
                   rows: int = 1, cols: int = 1, centre: tuple[int, int] = (0, 0),
                   label: str | None = None, square: bool = False,
                   min_area: bool = True) -> ViaStackGeom:
    """A via stack centred on `centre` (dbu).

    square: every metal pad gets its one-direction enclosure on all four sides (a square pad that
    suits a wire leaving in any direction). min_area: grow pads to the layer's minimum area (off
    when the caller's wire continues the pad)."""
    t = tech()
    check_via_stack(t, bottom, top, rows, cols)
    cv = Canvas(layout, cell, t)
    cx, cy = centre
    pads: dict[str, kdb.Box] = {}
    layers = ORDER[ORDER.index(bottom):ORDER.index(top) + 1]
    for lower, upper in zip(layers, layers[1:]):
        cut, size_r, space_r, lo_enc, up_enc = CUTS[lower]
        s, sp = t.r(size_r), t.r(space_r)
        w = cols * s + (cols - 1) * sp
        h = rows * s + (rows - 1) * sp
        x0, y0 = cx - w // 2, cy - h // 2
        x0 -= x0 % t.grid_dbu
        y0 -= y0 % t.grid_dbu
        for i in range(cols):
            for j in range(rows):
                x, y = x0 + i * (s + sp), y0 + j * (s + sp)
                cv.rect(cut, kdb.Box(x, y, x + s, y + s))
        arr = kdb.Box(x0, y0, x0 + w, y0 + h)
        along_x = w >= h
        for layer, (enc, enc1) in ((lower, lo_enc), (upper, up_enc)):
            e, e1 = t.r(enc), t.r(enc1)
            if square:
                b = arr.enlarged(max(e, e1), max(e, e1))
            else:
                b = arr.enlarged(e1, e) if along_x else arr.enlarged(e, e1)
            pads[layer] = pads[layer] + b if layer in pads else b
    for layer, b in pads.items():
        if min_area:
            b = _grow_to_area(b, t.rule(AREA[layer]) / t.dbu_um ** 2, b.width() >= b.height(), t.grid_dbu)
        pads[layer] = cv.rect(layer, b)
    if label:
        cv.pin(top, pads[top], label)
        # its one pin is its one port; a caller drawing it into a larger cell declares that
        # cell's ports after it (as draw_fet_guarded and the library's Cell.draw do)
        declare_ports(layout, cell, [label])
    return ViaStackGeom(pads=pads)
