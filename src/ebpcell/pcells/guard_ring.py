"""`guard_ring`: a p+ (kind="p", in the substrate) or n+ (kind="n", in n-well) tap ring around a
given inner box, contacted all round and covered with a li1 ring."""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from ..geom import Canvas, centred_positions, declare_ports, fit_count
from ..tech import Tech, tech
from .tap import KINDS


@dataclass
class RingGeom:
    outer: kdb.Box
    inner: kdb.Box
    li: list[kdb.Box]


def ring_width_min(t: Tech) -> int:
    """Tap ring width: one licon with licon.5c on both sides across the ring."""
    return t.r("licon.1") + 2 * t.r("licon.5c")


def check_guard_ring(t: Tech, inner: kdb.Box, kind: str, width: float | None) -> int:
    """The ring width in dbu, after the kind, the width, the inner box and the whole ring (with its
    implant and well) inside the layout's coordinate range are checked."""
    if kind not in KINDS:
        raise ValueError(f"kind={kind!r} must be 'p' (p+ ring) or 'n' (n+ ring in n-well)")
    wmin = ring_width_min(t)
    rw = wmin if width is None else t.dbu(width, "width")
    if rw < wmin:
        raise ValueError(f"width={t.um(rw):g} um is below the ring minimum {t.um(wmin):g} um "
                         f"(licon.1 + 2*licon.5c)")
    cw = t.r("licon.1")
    if inner.width() < cw or inner.height() < cw:
        raise ValueError(f"inner box {t.um(inner.width()):g} x {t.um(inner.height()):g} um is too small for a ring")
    t.extent(max(inner.width(), inner.height()) + 2 * (rw + max(t.r("nsd.5a"), t.r("difftap.10"))),
             f"a ring of width={t.um(rw):.12g} um around inner_w x inner_h = "
             f"{t.um(inner.width()):.12g} x {t.um(inner.height()):.12g} um")
    return rw


def draw_guard_ring(layout: kdb.Layout, cell: kdb.Cell, inner: kdb.Box, kind: str = "p",
                    width: float | None = None, label: str | None = None) -> RingGeom:
    """Draw a ring whose inside edge is `inner` (dbu)."""
    t = tech()
    rw = check_guard_ring(t, inner, kind, width)
    cw, csp = t.r("licon.1"), t.r("licon.2")
    cv = Canvas(layout, cell, t)
    outer = inner.enlarged(rw, rw)
    sides = [
        kdb.Box(outer.left, outer.bottom, outer.right, inner.bottom),   # bottom
        kdb.Box(outer.left, inner.top, outer.right, outer.top),         # top
        kdb.Box(outer.left, inner.bottom, inner.left, inner.top),       # left
        kdb.Box(inner.right, inner.bottom, outer.right, inner.top),     # right
    ]
    for s in sides:
        cv.rect("tap", s)
    off = (rw - cw) // 2
    off -= off % t.grid_dbu
    lis = []
    # contacts: rows along the full bottom/top sides, columns between them on the left/right
    # row contacts keep licon.7 from the ring's corners and li.5 inside the li1 corner
    end = max(t.r("licon.7"), off + t.r("li.5"))
    for s in sides[:2]:
        n = fit_count(s.width() - 2 * end, cw, csp)
        for x in centred_positions(s.left + end, s.width() - 2 * end, n, cw, cw + csp, t.grid_dbu):
            cv.rect("licon1", kdb.Box(x, s.bottom + off, x + cw, s.bottom + off + cw))
        lis.append(cv.rect("li1", kdb.Box(s.left + off, s.bottom + off, s.right - off, s.bottom + off + cw)))
    for s in sides[2:]:
        span0, span1 = inner.bottom + (csp - off), inner.top - (csp - off)
        n = fit_count(span1 - span0, cw, csp)
        for y in centred_positions(span0, span1 - span0, n, cw, cw + csp, t.grid_dbu):
            cv.rect("licon1", kdb.Box(s.left + off, y, s.left + off + cw, y + cw))
        lis.append(cv.rect("li1", kdb.Box(s.left + off, inner.bottom - rw + off, s.left + off + cw, inner.top + rw - off)))
    e = t.r("nsd.5a")
    imp = "psdm" if kind == "p" else "nsdm"
    for poly in (kdb.Region(outer.enlarged(e, e)) - kdb.Region(inner.enlarged(-e, -e))).each():
        cell.shapes(cv.li(imp)).insert(poly)
    if kind == "n":
        w = t.r("difftap.10")
        cv.rect("nwell", outer.enlarged(w, w))
    if label:
        cv.pin("li1", lis[0], label)
        # its one pin is its one port; a caller drawing it into a larger cell declares that
        # cell's ports after it (as draw_fet_guarded and the library's Cell.draw do)
        declare_ports(layout, cell, [label])
    return RingGeom(outer=outer, inner=inner, li=lis)


def ring_clearance(t: Tech, kind: str) -> dict[str, int]:
    """Spacing from a device's shapes to the ring's inner tap edge, per layer (dbu).

    The ring's licons and li1 sit `off` inside the tap edge, so li1 and npc distances are reduced
    by that offset."""
    off = (ring_width_min(t) - t.r("licon.1")) // 2
    return {
        "diff": t.r("difftap.3"),
        "poly": t.r("poly.5"),
        # gate contact to the ring's tap (to a p+ tap also licon.9 + psd.5a)
        "licon_poly": max(t.r("licon.14"), t.r("licon.9") + t.r("nsd.5a")) if kind == "p" else t.r("licon.14"),
        "li1": max(0, t.r("li.3") - off),
        "npc": max(0, t.r("licon.4") - off),    # npc clear of the ring's tap licons
        "implant": t.r("nsd.5a"),              # device implant edge to the ring's implant edge
    }
