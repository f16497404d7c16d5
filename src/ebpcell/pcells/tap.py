"""`tap`: a substrate tap (p+ tap in p-substrate, kind="p") or a well tap (n+ tap in n-well,
kind="n") of a given size, filled with licons and covered with li1."""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from ..geom import Canvas, centred_positions, declare_ports, fit_count, min_width
from ..tech import Tech, tech

KINDS = ("p", "n")


@dataclass
class TapGeom:
    tap: kdb.Box
    li: kdb.Box
    contacts: list[kdb.Box]


def tap_limits(t: Tech) -> tuple[int, int]:
    """Smallest (short side, long side) of a tap in dbu: one licon with licon.5a on the short side
    and licon.7 on the long one."""
    cw = t.r("licon.1")
    return cw + 2 * t.r("licon.5a"), cw + 2 * t.r("licon.7")


def check_tap(t: Tech, kind: str, w: float, h: float) -> tuple[int, int]:
    if kind not in KINDS:
        raise ValueError(f"kind={kind!r} must be 'p' (substrate tap) or 'n' (well tap)")
    W, H = t.dbu(w, "w"), t.dbu(h, "h")
    # with its implant and well around it
    t.extent(max(W, H) + 2 * max(t.r("nsd.5a"), t.r("difftap.10")), f"tap {w:.12g} x {h:.12g} um")
    short, long_ = tap_limits(t)
    if min(W, H) < short or max(W, H) < long_:
        raise ValueError(
            f"tap {w:g} x {h:g} um is too small for one contact: needs at least "
            f"{t.um(short):g} x {t.um(long_):g} um (licon.1 + 2*licon.5a by licon.1 + 2*licon.7)")
    area = t.um(W) * t.um(H)
    if W * H < round(t.rule("nsd.10b") / t.dbu_um ** 2):
        raise ValueError(f"tap area {area:g} um^2 is below nsd.10b/psd.10b {t.rule('nsd.10b'):g} um^2")
    return W, H


def draw_tap(layout: kdb.Layout, cell: kdb.Cell, kind: str = "p", w: float | None = None, h: float | None = None,
             origin: tuple[int, int] = (0, 0), implant: bool = True, well: bool = True,
             label: str | None = None) -> TapGeom:
    t = tech()
    side = t.um(max(tap_limits(t)))
    W, H = check_tap(t, kind, side if w is None else w, side if h is None else h)
    cv = Canvas(layout, cell, t)
    ox, oy = origin
    tap = cv.rect("tap", kdb.Box(ox, oy, ox + W, oy + H))
    cw, csp = t.r("licon.1"), t.r("licon.2")
    # licon.7 (0.12 in one direction) along the longer side, licon.5a across
    enc_long, enc_short = t.r("licon.7"), t.r("licon.5a")
    ex, ey = (enc_long, enc_short) if W >= H else (enc_short, enc_long)
    nx = fit_count(W - 2 * ex, cw, csp)
    ny = fit_count(H - 2 * ey, cw, csp)
    xs = centred_positions(ox, W, nx, cw, cw + csp, t.grid_dbu)
    ys = centred_positions(oy, H, ny, cw, cw + csp, t.grid_dbu)
    cuts = [cv.rect("licon1", kdb.Box(x, y, x + cw, y + cw)) for x in xs for y in ys]
    # li1 over the cuts with li.5 along the longer side, grown to li.6 area inside the tap
    e5 = t.r("li.5")
    lb = kdb.Box(xs[0], ys[0], xs[-1] + cw, ys[-1] + cw)
    lb = lb.enlarged(e5, 0) if W >= H else lb.enlarged(0, e5)
    li = cv.rect("li1", _grow_to_area(lb, t.rule("li.6") / t.dbu_um ** 2, W >= H, t.grid_dbu))
    if implant:
        e = t.r("nsd.5a")
        cv.rect("psdm" if kind == "p" else "nsdm", tap.enlarged(e, e))
    if kind == "n" and well:
        e = t.r("difftap.10")
        cv.rect("nwell", min_width(tap.enlarged(e, e), t.r("nwell.1"), t.grid_dbu))
    if label:
        cv.pin("li1", li, label)
        # its one pin is its one port; a caller drawing it into a larger cell declares that
        # cell's ports after it (as draw_fet_guarded and the library's Cell.draw do)
        declare_ports(layout, cell, [label])
    return TapGeom(tap=tap, li=li, contacts=cuts)


def _grow_to_area(b: kdb.Box, area: float, along_x: bool, grid: int) -> kdb.Box:
    if b.area() >= area:
        return b
    if along_x:
        need = -(-int(area) // b.height()) - b.width()
        e = -(-need // 2)
        e += (-e) % grid
        return b.enlarged(e, 0)
    need = -(-int(area) // b.width()) - b.height()
    e = -(-need // 2)
    e += (-e) % grid
    return b.enlarged(0, e)
