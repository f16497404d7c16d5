"""`fet`: a multi-finger SKY130 MOSFET (nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_hvt).

Geometry (local coordinates, database units): the diffusion runs along x from 0 to `diff_len` and
along y from 0 to W; gates are vertical poly fingers. Source/drain stripes alternate S, D, S, ...
from the left; stripe j lies left of gate j. Every stripe carries a column of licons with li1 over
them. Optional: dummy poly at both ends, a poly bar with contacts above and/or below the fingers,
and straps that join the fingers into one device (sources on li1 on the side away from the gate
contact, drains on met1 across the diffusion).

`draw_fet` is the plain function; `FetPCell` wraps it as a klayout.db PCell.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

from ..geom import Canvas, box, centred_positions, declare_ports, fit_count, min_width, text_names
from ..tech import Tech, finite, tech

GATE_SIDES = ("top", "bottom", "both", "none")
# the terminals in the kit's order: the .subckt line of fet_netlist and the declared port order of
# a labelled fet
FET_PORTS = ("D", "G", "S", "B")


@dataclass
class FetGeom:
    """Where a drawn fet's terminals are (database units, in the cell's coordinates)."""
    device: str
    w: int
    l: int
    nf: int
    diff: kdb.Box
    gates: list[kdb.Box]                       # poly over diffusion, one per finger
    stripes: list[kdb.Box]                     # li1 over each source/drain stripe (S, D, S, ...)
    contacts: list[list[kdb.Box]]              # licons per stripe
    gate_li: dict[str, kdb.Box] = field(default_factory=dict)   # "top"/"bottom" -> li1 over the gate contacts
    source_li: kdb.Box | None = None           # li1 source strap (nf >= 2, strap on)
    drain_m1: kdb.Box | None = None            # met1 drain strap (nf >= 3, strap on)
    gate_cuts: list[kdb.Box] = field(default_factory=list)      # licons on the gate bars
    bbox: kdb.Box | None = None

    @property
    def source(self) -> list[kdb.Box]:
        return self.stripes[0::2]

    @property
    def drain(self) -> list[kdb.Box]:
        return self.stripes[1::2]


def _check(t: Tech, device: str, w: float, l: float, nf: int, contacts, gate: str) -> tuple:
    dev = t.device(device)
    finite(w, "w")
    finite(l, "l")
    if not isinstance(nf, int) or isinstance(nf, bool) or nf < 1:
        raise ValueError(f"nf={nf!r} must be a whole number of fingers >= 1")
    # the upper limits first, in whole dbu (exact, and before a huge value meets the coordinate range)
    n = lambda um: round(um / t.dbu_um)
    if n(l) > n(dev.l_max):
        raise ValueError(f"l={l:.12g} um is above the {device} maximum length {dev.l_max:g} um "
                         f"(the longest of the kit's model bins)")
    if n(w) > n(dev.w_total_max):
        raise ValueError(f"w={w:.12g} um is above the {device} maximum width {dev.w_total_max:g} um "
                         f"(the widest of the kit's model bins)")
    if n(w) * nf > n(dev.w_total_max):
        raise ValueError(f"nf={nf} with w={w:.12g} um is a total width of {t.um(n(w) * nf):.12g} um, above the {device} "
                         f"maximum {dev.w_total_max:g} um (the widest of the kit's model bins, which bin w x nf)")
    wd = t.dbu(w, "w")
    ld = t.dbu(l, "l")
    if wd < t.dbu(dev.w_min, "w_min"):
        raise ValueError(f"w={w:g} um is below the {device} minimum width {dev.w_min:g} um (difftap.2)")
    if ld < t.dbu(dev.l_min, "l_min"):
        raise ValueError(f"l={l:g} um is below the {device} minimum length {dev.l_min:g} um (poly.1a)")
    if gate not in GATE_SIDES:
        raise ValueError(f"gate={gate!r} must be one of {', '.join(GATE_SIDES)}")
    cw, csp, enc = t.r("licon.1"), t.r("licon.2"), t.r("licon.5a")
    nmax = fit_count(wd - 2 * enc, cw, csp)
    if contacts == "max":
        nc = nmax
    else:
        try:
            nc = int(contacts)
        except (TypeError, ValueError):
            raise ValueError(f"contacts={contacts!r} must be a count >= 1 or 'max'") from None
        if nc < 1:
            raise ValueError(f"contacts={contacts!r} must be a count >= 1 or 'max'")
        if nc > nmax:
            raise ValueError(
                f"contacts={nc} do not fit in w={w:g} um: at most {nmax} "
                f"(licon.1 {t.rule('licon.1'):g}, licon.2 {t.rule('licon.2'):g}, licon.5a {t.rule('licon.5a'):g})")
    return dev, wd, ld, nc


def fet_end(t: Tech, L: int, P: int) -> int:
    """Diffusion length beyond the outer gate edge (dbu) for gate length L and pitch P (dbu)."""
    return max((P - L) // 2 + t.r("licon.1") // 2 + t.r("licon.5c"), t.r("poly.7"))


def fet_reach(t: Tech, L: int) -> int:
    """An upper bound (dbu) of how far a fet's shapes reach beyond its diffusion along x: a dummy
    finger, then a guard ring at its largest clearance, the ring, and its well or implant."""
    from .guard_ring import ring_clearance, ring_width_min
    clr = max(max(ring_clearance(t, k).values()) for k in ("p", "n"))
    return t.r("poly.4") + L + clr + ring_width_min(t) + max(t.r("difftap.10"), t.r("nsd.5a"))


def draw_fet(layout: kdb.Layout, cell: kdb.Cell, device: str = "nfet_01v8", w: float | None = None,
             l: float | None = None, nf: int = 1, dummy: bool = False, contacts="max", gate: str = "top",
             strap: bool = True, labels: bool = False, areaid: bool = True,
             origin: tuple[int, int] = (0, 0), pitch: float | None = None,
             align: str = "centre", pitch_left: float | None = None,
             pitch_right: float | None = None) -> FetGeom:
    """Draw one fet into `cell` with the lower-left corner of its diffusion at `origin` (dbu).

    pitch: gate-to-gate pitch (um); each source/drain contact column is centred between two gates,
    and the end columns sit half a pitch outside the end gates, so fingers drawn one pitch apart
    share their stripes exactly. Default: the smallest contacted pitch. pitch_left/pitch_right: the
    end contact columns sit half of these outside the end gates (default `pitch`), so a finger can
    share a stripe with a neighbour at a different distance on each side.
    align: contact rows centred in W, or packed to the bottom or top edge of the diffusion (so
    fingers of different W abutted along a row still share identical contacts)."""
    t = tech()
    d0 = t.device(device)
    w = d0.w_min if w is None else w
    l = d0.l_min if l is None else l
    dev, W, L, nc = _check(t, device, w, l, nf, contacts, gate)
    if strap and gate == "both" and nf >= 2:
        raise ValueError("gate='both' leaves no side free for the li1 source strap; use strap=0 "
                         "or a single gate side")
    cv = Canvas(layout, cell, t)
    ox, oy = origin
    B = lambda x1, y1, x2, y2: box(ox + x1, oy + y1, ox + x2, oy + y2)

    cw = t.r("licon.1")
    g2c = t.r("licon.11")
    pitch_min = L + cw + 2 * g2c                            # contacted stripe between two gates
    P = pitch_min if pitch is None else t.dbu(pitch, "pitch")
    if P < pitch_min:
        raise ValueError(f"pitch={t.um(P):g} um is below the contacted gate pitch {t.um(pitch_min):g} um "
                         f"for l={l:g} (l + licon.1 + 2*licon.11)")
    if (P - L) % (2 * t.grid_dbu):
        raise ValueError(f"pitch={t.um(P):g} um puts the contacts off the {t.grid:g} um grid "
                         f"(pitch - l must be a multiple of {2 * t.grid:g} um)")
    ends = []
    for name, v in (("pitch_left", pitch_left), ("pitch_right", pitch_right)):
        E = P if v is None else t.dbu(v, name)
        if E < pitch_min or (E - L) % (2 * t.grid_dbu):
            raise ValueError(f"{name}={t.um(E):g} um must be at least {t.um(pitch_min):g} um and keep the "
                             f"contacts on the {t.grid:g} um grid")
        ends.append(E)
    PL, PR = ends
    if align not in ("centre", "bottom", "top"):
        raise ValueError(f"align={align!r} must be centre, bottom or top")
    # end stripe: the contact half an end pitch outside the gate centre, licon.5c beyond it (poly.7 at least)
    sd_end = fet_end(t, L, PL)
    diff_len = sd_end + fet_end(t, L, PR) + nf * L + (nf - 1) * (P - L)
    t.extent(diff_len + 2 * fet_reach(t, L), f"nf={nf} at pitch={t.um(P):.12g} um")
    pitch = P
    endcap = t.r("poly.8")

    diff = cv.rect("diff", B(0, 0, diff_len, W))

    # contact rows (same y for every stripe)
    cp = cw + t.r("licon.2")
    if align == "centre":
        cy = centred_positions(0, W, nc, cw, cp, t.grid_dbu)
    elif align == "bottom":
        cy = [t.r("licon.5a") + k * cp for k in range(nc)]
    else:
        cy = [W - t.r("licon.5a") - cw - k * cp for k in range(nc)][::-1]

    # li1 over each stripe: licon.5a-enclosed contacts, li.5 beyond them, lengthened to li.6 area
    li_lo, li_hi = cy[0] - t.r("li.5"), cy[-1] + cw + t.r("li.5")
    need = t.snap_up(t.rule("li.6") / (t.dbu_um ** 2) / cw)
    if li_hi - li_lo < need:
        extra = t.snap_up((need - (li_hi - li_lo)) / 2)
        li_lo, li_hi = li_lo - extra, li_hi + extra

    # gate contact geometry: licon bottom this far beyond the diffusion: poly licon to diff
    # (licon.14), to p+ diff also licon.9 to the psdm that encloses it, and the gate li1 clear
    # of the stripe li1 that may overhang the diffusion (li.3)
    gc_off = max(t.r("licon.14"), t.r("li.3") + max(0, li_hi - W, -li_lo))
    if dev.polarity == "p":
        gc_off = max(gc_off, t.r("licon.9") + t.r("nsd.5a"))
    p_enc, p_enc1 = t.r("licon.8"), t.r("licon.8a")
    sides = {"top": ["top"], "bottom": ["bottom"], "both": ["top", "bottom"], "none": []}[gate]

    gates, stripes, cuts = [], [], []
    gx = [sd_end + i * pitch for i in range(nf)]
    # poly fingers, extended to the gate bars where present
    y_lo = -endcap
    y_hi = W + endcap
    if "top" in sides:
        y_hi = W + gc_off + cw + p_enc
    if "bottom" in sides:
        y_lo = -(gc_off + cw + p_enc)
    for x in gx:
        cv.rect("poly", B(x, y_lo, x + L, y_hi))
        gates.append(B(x, 0, x + L, W))

    # source/drain stripes
    for j in range(nf + 1):
        if j == 0:
            x0 = gx[0] - (PL - L) // 2 - cw // 2
        elif j == nf:
            x0 = gx[-1] + L + (PR - L) // 2 - cw // 2
        else:
            x0 = gx[0] - (P - L) // 2 + j * P - cw // 2     # centred between gates
        col = []
        for y in cy:
            col.append(cv.rect("licon1", B(x0, y, x0 + cw, y + cw)))
        cuts.append(col)
        stripes.append(cv.rect("li1", B(x0, li_lo, x0 + cw, li_hi)))

    # gate bars with contacts
    gate_li, gate_cuts = {}, []
    npc_enc = t.r("licon.15")
    for side in sides:
        if side == "top":
            ly0 = W + gc_off
        else:
            ly0 = -(gc_off + cw)
        lx = [x + L // 2 - cw // 2 for x in gx]
        # one licon per finger when they are far enough apart, else every other one
        keep, last = [], None
        for x in lx:
            if last is None or x - (last + cw) >= t.r("licon.2"):
                keep.append(x)
                last = x
        for x in keep:
            gate_cuts.append(cv.rect("licon1", B(x, ly0, x + cw, ly0 + cw)))
        bx0 = min(keep[0] - p_enc1, gx[0])
        bx1 = max(keep[-1] + cw + p_enc1, gx[-1] + L)
        cv.rect("poly", B(bx0, ly0 - p_enc, bx1, ly0 + cw + p_enc))
        cv.rect("npc", B(keep[0] - npc_enc, ly0 - npc_enc, keep[-1] + cw + npc_enc, ly0 + cw + npc_enc))
        gate_li[side] = cv.rect("li1", B(keep[0] - t.r("li.5"), ly0, keep[-1] + cw + t.r("li.5"), ly0 + cw))

    # dummy poly: one finger beyond each end, clear of the diffusion by poly.4
    if dummy:
        dgap = t.r("poly.4")
        d_lo, d_hi = -endcap, W + endcap
        cv.rect("poly", B(-dgap - L, d_lo, -dgap, d_hi))
        cv.rect("poly", B(diff_len + dgap, d_lo, diff_len + dgap + L, d_hi))

    # straps
    source_li = drain_m1 = None
    if strap and nf >= 2:
        li_w, li_sp = t.r("li.1"), t.r("li.3")
        src = stripes[0::2]
        if "bottom" in sides:        # source strap above the diffusion
            y0 = max(s.top for s in stripes) - oy + li_sp
            y0 = max(y0, W + t.r("poly.8"))
            sbar = B(0, y0, 0, y0 + li_w)
        else:                        # below
            y1 = min(s.bottom for s in stripes) - oy - li_sp
            y1 = min(y1, -t.r("poly.8"))
            sbar = B(0, y1 - li_w, 0, y1)
        source_li = cv.rect("li1", kdb.Box(src[0].left, sbar.bottom, src[-1].right, sbar.top))
        for s in src:
            cv.rect("li1", kdb.Box(s.left, min(s.bottom, sbar.bottom), s.right, max(s.top, sbar.top)))
        drn = stripes[1::2]
        if len(drn) >= 2:
            mc, m_enc, m_enc1 = t.r("ct.1"), t.r("m1.4"), t.r("m1.5")
            # centred on the li1 stripes (which follow the contact rows), so li1 covers the mcon
            s0 = drn[0]
            my = s0.bottom + centred_positions(0, s0.height(), 1, mc, mc, t.grid_dbu)[0]
            for s in drn:
                cv.rect("mcon", kdb.Box(s.left, my, s.right, my + mc))
            drain_m1 = cv.rect("met1", kdb.Box(drn[0].left - m_enc1, my - m_enc, drn[-1].right + m_enc1, my + mc + m_enc))

    # implant, well and threshold layers
    imp = t.r("nsd.5a")
    cv.rect(dev.implant, diff.enlarged(imp, imp))
    if dev.well:
        e = t.r("difftap.8")
        nw = diff.enlarged(e, e)
        nw = min_width(nw, t.r("nwell.1"), t.grid_dbu)
        cv.rect(dev.well, nw)
    if dev.vt_layer:
        e = t.r("hvtp.3") if dev.vt_layer == "hvtp" else t.r("lvtn.4b")
        vt = kdb.Box(gates[0].left, 0 + oy, gates[-1].right, W + oy).enlarged(e, e)
        cv.rect(dev.vt_layer, vt)

    geom = FetGeom(device=device, w=W, l=L, nf=nf, diff=diff, gates=gates, stripes=stripes,
                   contacts=cuts, gate_li=gate_li, gate_cuts=gate_cuts, source_li=source_li, drain_m1=drain_m1)
    if labels:
        cv.pin("li1", stripes[0], "S")
        if drain_m1 is not None:
            cv.pin("met1", drain_m1, "D")
        else:
            cv.pin("li1", stripes[1], "D")
        if gate_li:
            cv.pin("li1", next(iter(gate_li.values())), "G")
    bb = kdb.Box()
    for name in ("diff", "poly", "li1", "met1", dev.implant):
        bb += cell.bbox(cv.li(name))
    if areaid:
        cv.rect("areaid.sc", bb)
    geom.bbox = bb
    return geom


def fet_netlist(name: str, device: str, w: float, l: float, nf: int) -> str:
    """The SPICE of one fet as the PCell emits it: one sky130_fd_pr device, w = total width
    (nf fingers of w each, the ngspice/xschem convention), l, nf, m=1."""
    t = tech()
    dev = t.device(device)
    wt = round(w * nf, 6)
    return (f"* ebpcell fet {device} w={w:g} l={l:g} nf={nf} (w below is the total width)\n"
            f".subckt {name} {' '.join(FET_PORTS)}\n"
            f"XM1 D G S B {dev.model} w={wt:g} l={l:g} nf={nf} m=1\n"
            f".ends {name}\n")


def draw_fet_guarded(layout: kdb.Layout, cell: kdb.Cell, guard: bool = True, labels: bool = True,
                     **fet) -> tuple[FetGeom, "RingGeom | None"]:
    """A fet as a lone layout holds it: with `guard`, a p+ ring (nfets) or an n+ ring in n-well
    (pfets) at the rule distances, so the latch-up and well-tap rules hold for the device alone."""
    from .guard_ring import draw_guard_ring, ring_clearance
    g = draw_fet(layout, cell, labels=labels, **fet)
    if not guard:
        _declare_labelled(layout, cell, labels)
        return g, None
    t = tech()
    dev = t.device(g.device)
    kind = "p" if dev.polarity == "n" else "n"
    clr = ring_clearance(t, kind)
    cv = Canvas(layout, cell, t)
    inner = g.diff.enlarged(clr["diff"], clr["diff"])
    for name, key in (("poly", "poly"), ("li1", "li1"), ("npc", "npc"), (dev.implant, "implant")):
        b = cell.bbox(cv.li(name))
        if not b.empty():
            inner += b.enlarged(clr[key], clr[key])
    for c in g.gate_cuts:
        inner += c.enlarged(clr["licon_poly"], clr["licon_poly"])
    ring = draw_guard_ring(layout, cell, inner, kind=kind, label="B" if labels else None)
    _declare_labelled(layout, cell, labels)
    return g, ring


def _declare_labelled(layout: kdb.Layout, cell: kdb.Cell, labels: bool) -> None:
    """A labelled lone fet declares its labelled terminals as its ports, in FET_PORTS order (no
    B without the guard ring that contacts the body)."""
    if labels:
        named = text_names(layout, cell)
        declare_ports(layout, cell, [p for p in FET_PORTS if p in named])
