"""Cell layout from a schematic and a column placement given in the code.

A cell is described by its schematic (schematics/<cell>.spice) and a list of columns; each column
holds at most one n finger (bottom row) and one p finger (top row), named by schematic device.
A device of nf fingers appears in nf columns. From that the generator:

  1. orients each finger so that neighbours share a source/drain stripe where their nets agree,
     and breaks the diffusion where they do not;
  2. draws every finger with the fet PCell (nf=1, common pitch, contacts packed to the rail side so
     shared stripes coincide exactly), on the template frame;
  3. joins supply stripes to their rails, and n and p gates of one net in one column by poly;
  4. routes every other connection, gate contacts and pins with the cell router;
  5. draws wires, vias (via_stack PCell) and gate contacts (poly_contact PCell), and the pins.

Nothing here reads the layout back into the schematic: the schematic is the reference that LVS
compares the drawn cell against.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

from ..geom import Canvas
from ..pcells.fet import draw_fet, fet_end
from ..pcells.poly_contact import draw_poly_contact
from ..pcells.via_stack import draw_via_stack
from ..tech import tech
from .frame import draw_frame
from .router import CUTS, LAYERS, Gate, GateCol, RouteError, Router, Term
from .schematic import Mos, Schematic, read_schematic

POWER = {"n": "VGND", "p": "VPWR"}


@dataclass
class CellSpec:
    """How a cell is laid out. `columns`: (n finger, p finger) per column, device names or None."""
    base: str
    columns: list[tuple[str | None, str | None]] | str     # or "auto": found by auto_columns
    inputs: list[str]
    outputs: list[str]
    extra_sites: int = 0
    net_order: list[str] = field(default_factory=list)   # nets to route first
    min_sites: int = 1
    loose: bool = False          # a site and a half between all gates: a li1 channel beside each

    @property
    def name(self) -> str:
        return tech().template.prefix + self.base


def column_spec(specs: dict[str, tuple], base: str) -> CellSpec:
    """The CellSpec of a family module's SPECS entry: (columns, inputs, outputs, kind, functions,
    seq, description[, extra CellSpec fields])."""
    cols, ins, outs = specs[base][:3]
    opts = specs[base][7] if len(specs[base]) > 7 else {}
    return CellSpec(base, cols, inputs=ins, outputs=outs, **opts)


@dataclass
class Finger:
    mos: Mos
    row: str            # "n" / "p"
    col: int
    left: str = ""
    right: str = ""
    x: int = 0          # gate centre, dbu
    hp: int = 0         # half pitch: the nearest a contact column may sit to the gate centre
    hp_left: int = 0    # where its left and right contact columns actually sit
    hp_right: int = 0


@dataclass
class CellLayout:
    spec: CellSpec
    schematic: Schematic
    layout: kdb.Layout
    cell: kdb.Cell
    sites: int
    pins: dict[str, kdb.Box]


def _half_pitch(t, L: int) -> int:
    f = t.frame
    need = (L + t.r("licon.1") + 2 * t.r("licon.11") + 1) // 2
    return max(f.col_pitch, -(-need // f.col_pitch) * f.col_pitch)


def _fingers(spec: CellSpec, sch: Schematic) -> dict[str, list[Finger]]:
    rows: dict[str, list[Finger]] = {"n": [], "p": []}
    used: dict[str, int] = {}
    for c, col in enumerate(spec.columns):
        if len(col) != 2:
            raise ValueError(f"{spec.name}: column {c} must be (n finger, p finger)")
        for row, name in zip("np", col):
            if name is None:
                continue
            m = sch.device(name)
            if m.polarity != row:
                raise ValueError(f"{spec.name}: column {c}: {name} is a {m.polarity}fet in the {row} row")
            used[name] = used.get(name, 0) + 1
            rows[row].append(Finger(m, row, c))
    for m in sch.devices:
        if used.get(m.name, 0) != m.nf:
            raise ValueError(f"{spec.name}: {m.name} has nf={m.nf} but is placed in {used.get(m.name, 0)} columns")
    # orientation: share the stripe with the left neighbour when it sits in the previous column
    for row, fs in rows.items():
        prev = None
        for f in fs:
            a, b = f.mos.s, f.mos.d
            if prev is not None and prev.col == f.col - 1 and prev.right in (a, b):
                f.left, f.right = (a, b) if prev.right == a else (b, a)
            else:
                # look ahead: put the net the next finger can share on the right
                nxt = next((g for g in fs if g.col == f.col + 1), None)
                if nxt is not None and b not in (nxt.mos.s, nxt.mos.d) and a in (nxt.mos.s, nxt.mos.d):
                    f.left, f.right = b, a
                else:
                    f.left, f.right = a, b
            prev = f
    return rows


def _same_w(a: Finger, b: Finger) -> bool:
    return abs(a.mos.w_finger - b.mos.w_finger) < 1e-9


def _step_hp(t, f: Finger) -> int:
    """How far the shared contact column must sit from a finger whose neighbour across that
    stripe is wider: the step in the diffusion keeps poly.4 from this finger's gate poly."""
    fr = t.frame
    need = t.dbu(f.mos.l, "l") // 2 + t.r("poly.4") + t.r("licon.1") // 2 + t.r("licon.5c")
    return max(f.hp, -(-need // fr.col_pitch) * fr.col_pitch)


def _share_sides(t, p: Finger, f: Finger) -> tuple[int, int]:
    """(p's right, f's left) contact offsets for two fingers sharing a stripe."""
    if _same_w(p, f):
        return p.hp, f.hp
    if p.mos.w_finger < f.mos.w_finger:
        return _step_hp(t, p), f.hp
    return p.hp, _step_hp(t, f)


def _split(col: dict) -> bool:
    """A column whose n and p gates are different nets: it needs two gate contacts."""
    return "n" in col and "p" in col and col["n"].mos.g != col["p"].mos.g


def _place(spec: CellSpec, rows: dict[str, list[Finger]]) -> int:
    """Gate x of every finger and where its contact columns sit; returns the rightmost stripe x.

    Neighbouring gates are one site apart, or a site and a half when either column needs two
    gate contacts (its n and p gates differ): at one site two contact pads in the same band row
    would break poly.2, and such a column blocks every row of its neighbour. Fingers that share a
    stripe keep sharing it at any distance: the left finger's right contact column moves."""
    t = tech()
    fr = t.frame
    cw = t.r("licon.1")
    brk = 2 * (cw // 2 + t.r("licon.5c")) + t.r("difftap.3")
    brk = -(-brk // fr.col_pitch) * fr.col_pitch                 # stripe to stripe across a break
    edge = cw // 2 + t.r("licon.5c") + max(t.edge_keepout["diff"], t.edge_keepout["diff_in_implant"])
    first = -(-edge // fr.col_pitch) * fr.col_pitch
    first = max(first, 2 * fr.col_pitch)
    by_col: dict[int, dict[str, Finger]] = {}
    for row, fs in rows.items():
        for f in fs:
            f.hp = f.hp_left = f.hp_right = _half_pitch(t, t.dbu(f.mos.l, "l"))
            by_col.setdefault(f.col, {})[row] = f
    last: dict[str, Finger | None] = {"n": None, "p": None}
    xprev = cprev = None
    right = first
    for c in sorted(by_col):
        col = by_col[c]
        req = []
        for row, f in col.items():
            p = last[row]
            if p is None:
                req.append(first + f.hp_left)
            elif p.col == cprev and p.right == f.left:
                pr, fl = _share_sides(t, p, f)
                f.hp_left = fl
                req.append(p.x + pr + f.hp_left)
            else:
                req.append(p.x + p.hp_right + brk + f.hp_left)
        x = max(req)
        if xprev is not None:
            wide = spec.loose or _split(col) or _split(by_col[cprev])
            x = max(x, xprev + (3 if wide else 2) * fr.col_pitch)
        for row, f in col.items():
            p = last[row]
            if p is not None and p.col == cprev and p.right == f.left:
                p.hp_right = x - f.hp_left - p.x
            f.x = x
            last[row] = f
            right = max(right, x + f.hp_right)
        xprev, cprev = x, c
    return right


def _cost(spec: CellSpec, sch: Schematic, cols) -> float:
    """Width of a column order plus a share of its wiring (half-perimeter of each signal net's
    span over the columns), in dbu: what the automatic placement minimises."""
    trial = CellSpec(spec.base, cols, spec.inputs, spec.outputs, loose=spec.loose)
    rows = _fingers(trial, sch)
    right = _place(trial, rows)
    span: dict[str, list[int]] = {}
    for fs in rows.values():
        for f in fs:
            for net, x in ((f.left, f.x - f.hp_left), (f.right, f.x + f.hp_right), (f.mos.g, f.x)):
                if net not in POWER.values():
                    span.setdefault(net, []).append(x)
    wire = sum(max(xs) - min(xs) for xs in span.values())
    splits = sum(1 for c in cols if c[0] and c[1] and sch.device(c[0]).g != sch.device(c[1]).g)
    return right + 0.1 * wire + 1000 * splits


def auto_columns(spec: CellSpec, sch: Schematic, seed: int = 1, iters: int = 4000) -> list:
    """A column placement found by search: n and p fingers of one gate net are paired into
    columns (one poly, one contact), the rest stand alone; the order is annealed to shorten the
    cell and its wiring. Deterministic for a given seed."""
    import math
    import random
    ns: dict[str, list[str]] = {}
    ps: dict[str, list[str]] = {}
    for m in sch.devices:
        for _ in range(m.nf):
            (ns if m.polarity == "n" else ps).setdefault(m.g, []).append(m.name)
    cols = []
    for g in sorted(set(ns) | set(ps)):
        a, b = ns.get(g, []), ps.get(g, [])
        for k in range(max(len(a), len(b))):
            cols.append((a[k] if k < len(a) else None, b[k] if k < len(b) else None))
    rnd = random.Random(seed)
    best = cur = list(cols)
    best_c = cur_c = _cost(spec, sch, cur)
    T = 2000.0
    for it in range(iters):
        cand = list(cur)
        i, j = rnd.randrange(len(cand)), rnd.randrange(len(cand))
        move = rnd.random()
        if move < 0.4:
            cand[i], cand[j] = cand[j], cand[i]
        elif move < 0.8:
            c = cand.pop(i)
            cand.insert(j, c)
        else:
            i, j = min(i, j), max(i, j)
            cand[i:j + 1] = cand[i:j + 1][::-1]
        c = _cost(spec, sch, cand)
        if c < cur_c or rnd.random() < math.exp((cur_c - c) / T):
            cur, cur_c = cand, c
            if c < best_c:
                best, best_c = list(cand), c
        T *= 0.998
    return best


def generate(spec: CellSpec, layout: kdb.Layout | None = None, attempts: int = 4) -> CellLayout:
    """Lay out `spec`. With columns="auto", placements are tried from the tightest (several
    annealing seeds) to loose ones (a li1 channel beside every gate) until one routes; every
    step is deterministic, so the same sources give the same layout. The search is bounded by
    counts (placements x `attempts` net orders), never by seconds: a loaded machine routes
    the same cells as a quiet one."""
    import dataclasses
    t = tech()
    fr = t.frame
    sch = read_schematic(spec.name)
    for p in spec.inputs + spec.outputs:
        if p not in sch.ports:
            raise ValueError(f"{spec.name}: pin {p} is not a port of {sch.path.name}")
    if spec.columns == "auto":
        plans = []
        for loose in (False, True):
            s2 = dataclasses.replace(spec, loose=loose)
            for seed in (1, 2, 3):
                plans.append(dataclasses.replace(s2, columns=auto_columns(s2, sch, seed)))
    else:
        plans = [spec]
    cw = t.r("licon.1")
    edge = cw // 2 + t.r("licon.5c") + max(t.edge_keepout["diff"], t.edge_keepout["diff_in_implant"])
    site = 2 * fr.col_pitch
    errors = []
    for plan in plans:
        rows = _fingers(plan, sch)
        right = _place(plan, rows)
        sites = max(plan.min_sites, -(-(right + edge) // site)) + plan.extra_sites
        if sites * t.template.site_width > t.cell_width_max + 1e-9:
            # no row could keep this cell's middle within the latch-up distance of a tap (a
            # 61-site tdlat_1 passed the bare pitch, then no row of the block had room for it)
            errors.append(f"{'loose' if plan.loose else 'tight'} {sites} sites = "
                          f"{sites * t.template.site_width:.2f} um wide, over the {t.cell_width_max:g} um "
                          f"between two taps {t.tap_pitch_max:g} um apart ({t.latchup['rule']} "
                          f"{t.latchup['max_distance']:g} um)")
            continue
        first_nets: list[str] = list(plan.net_order)
        order_err = None
        for attempt in range(attempts):
            ly = layout or kdb.Layout()
            ly.dbu = t.dbu_um
            if ly.cell(spec.name):
                ly.delete_cell(ly.cell(spec.name).cell_index())
            cell = ly.create_cell(spec.name)
            try:
                pins = _build(plan, sch, rows, sites, ly, cell, first_nets)
                return CellLayout(plan, sch, ly, cell, sites, pins)
            except RouteError as e:
                # again with the failing net first; later shuffled (seeded) so that two nets
                # that block each other do not ping-pong
                order_err = e
                net = str(e).split()[1].rstrip(":")
                if net in first_nets:
                    first_nets.remove(net)
                first_nets.insert(0, net)
                if attempt >= 2:
                    import random
                    random.Random(attempt).shuffle(first_nets)
        errors.append(f"{'loose' if plan.loose else 'tight'} {sites} sites: {order_err}")
    raise ValueError(f"{spec.name}: no placement routed: {'; '.join(errors)}")


def _build(spec, sch, rows, sites, ly, cell, first_nets) -> dict[str, kdb.Box]:
    t = tech()
    fr = t.frame
    cv = Canvas(ly, cell, t)
    draw_frame(ly, cell, sites)
    rt = Router(sites)
    # the frame's shapes as obstacles
    H = fr.height
    for y, net in ((0, "VGND"), (H, "VPWR")):
        rt.stores["met1"].add(kdb.Box(0, y - fr.rail_half, sites * 2 * fr.col_pitch, y + fr.rail_half), net, True)
        rt.stores["li1"].add(kdb.Box(0, y - fr.li_rail_half, sites * 2 * fr.col_pitch, y + fr.li_rail_half), net, True)
        for k in range(sites):
            rt.stores["mcon"].add(rt.sq(2 * k + 1, y // fr.row_pitch, t.r("ct.1")), net, True)
    endcap = t.r("poly.8")
    stripes: dict[tuple[str, int], tuple[str, kdb.Box]] = {}
    gates: dict[int, dict[str, tuple[Finger, int, int]]] = {}
    for row, fs in rows.items():
        for f in fs:
            W, L = t.dbu(f.mos.w_finger, "w"), t.dbu(f.mos.l, "l")
            if row == "n":
                y0 = fr.ndiff_bottom
                if y0 + W > fr.ndiff_top_max:
                    raise ValueError(f"{spec.name}: {f.mos.name} w/nf={f.mos.w_finger:g} um is wider than the "
                                     f"n row allows ({t.um(fr.ndiff_top_max - y0):g} um); use more fingers")
            else:
                y0 = fr.pdiff_top - W
                if y0 < fr.pdiff_bottom_min:
                    raise ValueError(f"{spec.name}: {f.mos.name} w/nf={f.mos.w_finger:g} um is wider than the "
                                     f"p row allows ({t.um(fr.pdiff_top - fr.pdiff_bottom_min):g} um); use more fingers")
            P = 2 * f.hp
            ox = f.x - L // 2 - fet_end(t, L, 2 * f.hp_left)
            g = draw_fet(ly, cell, device=f.mos.device, w=f.mos.w_finger, l=f.mos.l, nf=1, gate="none",
                         strap=False, areaid=False, origin=(ox, y0), pitch=t.um(P),
                         pitch_left=t.um(2 * f.hp_left), pitch_right=t.um(2 * f.hp_right),
                         align="bottom" if row == "n" else "top")
            for side, net, li in (("l", f.left, g.stripes[0]), ("r", f.right, g.stripes[1])):
                key = (row, li.center().x)
                if key in stripes:
                    old_net, old = stripes[key]
                    if old_net != net:
                        raise ValueError(f"{spec.name}: stripe at x={t.um(key[1])} in row {row} joins {old_net} and {net}")
                    stripes[key] = (net, old + li)
                else:
                    stripes[key] = (net, li)
            gates.setdefault(f.col, {})[row] = (f, y0 - endcap, y0 + W + endcap)
    # supply stripes down/up to their rails
    for (row, x), (net, li) in list(stripes.items()):
        if net == POWER[row]:
            ext = kdb.Box(li.left, 0, li.right, li.bottom) if row == "n" else kdb.Box(li.left, li.top, li.right, H)
            cv.rect("li1", ext)
            stripes[(row, x)] = (net, li + ext)
    for (row, x), (net, li) in stripes.items():
        rt.stores["li1"].add(li, net, True)
    rt.band_li_cols = {x // fr.col_pitch for (row, x) in stripes}
    # gates: one poly per net per column; runs of adjacent columns of one gate net (the fingers
    # of one device, or devices sharing an input) are joined by a poly strap on the band's middle
    # row so that one contact serves them all
    cols: list[tuple[str, str, GateCol]] = []          # (net, kind n/p/np, column)
    for c, d in sorted(gates.items()):
        n, p = d.get("n"), d.get("p")
        if n and p and n[0].mos.g == p[0].mos.g:
            f = n[0]
            L = min(t.dbu(n[0].mos.l, "l"), t.dbu(p[0].mos.l, "l"))
            cv.rect("poly", kdb.Box(f.x - L // 2, n[2], f.x - L // 2 + L, p[1]))
            cols.append((f.mos.g, "np", GateCol(f.x // fr.col_pitch, f.x, L, n[1], p[2])))
        else:
            for row, v in d.items():
                f, lo, hi = v
                L = t.dbu(f.mos.l, "l")
                cols.append((f.mos.g, row, GateCol(f.x // fr.col_pitch, f.x, L, lo, hi)))
    rows_band = list(range(fr.gate_rows[0], fr.gate_rows[1] + 1))
    mid = (fr.gate_rows[0] + fr.gate_rows[1]) // 2 * fr.row_pitch
    pw = t.r("poly.1a")
    groups: list[list[tuple[str, str, GateCol]]] = []
    for item in cols:
        g = groups[-1] if groups else None
        if (g and g[-1][0] == item[0] and
                item[2].x - g[-1][2].x == 2 * fr.col_pitch and item[1] in ("np", "n", "p")):
            g.append(item)
        else:
            groups.append([item])
    gate_objs: list[Gate] = []
    for k, g in enumerate(groups):
        gid = f"g{k}"
        net = g[0][0]
        if len(g) > 1:
            for _, kind, gc in g:
                # carry single-row poly to the strap
                if kind == "n":
                    cv.rect("poly", kdb.Box(gc.x - gc.l // 2, gc.poly_hi, gc.x - gc.l // 2 + gc.l, mid + pw // 2))
                    gc.poly_hi = mid + pw // 2
                elif kind == "p":
                    cv.rect("poly", kdb.Box(gc.x - gc.l // 2, mid - pw // 2, gc.x - gc.l // 2 + gc.l, gc.poly_lo))
                    gc.poly_lo = mid - pw // 2
            strap = kdb.Box(g[0][2].x - g[0][2].l // 2, mid - pw // 2, g[-1][2].x - g[-1][2].l // 2 + g[-1][2].l, mid + pw - pw // 2)
            cv.rect("poly", strap)
            rt.stores["poly"].add(strap, gid, True)
        for _, _, gc in g:
            rt.stores["poly"].add(kdb.Box(gc.x - gc.l // 2, gc.poly_lo, gc.x - gc.l // 2 + gc.l, gc.poly_hi), gid, True)
        gate_objs.append(Gate(gid, net, [gc for _, _, gc in g], rows_band))
    # terminals per net
    terms: dict[str, list[Term]] = {}
    for (row, x), (net, li) in stripes.items():
        i = x // fr.col_pitch
        nodes = {(0, i, j) for j in range(0, fr.height // fr.row_pitch + 1) if li.contains(kdb.Point(*rt.xy(i, j)))}
        if net in POWER.values() and net == POWER[row]:
            continue            # joined to its rail already
        terms.setdefault(net, []).append(Term("stripe", nodes))
    for g in gate_objs:
        terms.setdefault(g.net, []).append(Term("gate", gate=g))
    for net in list(terms):
        if net in POWER.values():
            rail_j = 0 if net == "VGND" else fr.height // fr.row_pitch
            nodes = {(k, i, j) for k in (0, 1) for i in range(rt.cols[0], rt.cols[1] + 1)
                     for j in (rail_j,)}
            terms[net].append(Term("rail", nodes))
    io = set(spec.inputs) | set(spec.outputs)
    for p in io:
        if p not in terms:
            raise ValueError(f"{spec.name}: pin {p} connects to no device")
    order = [n for n in first_nets if n in terms]
    # nets with many gates first: their contacts need the band's room most
    rest = sorted((n for n in terms if n not in order),
                  key=lambda n: (-sum(tm.kind == "gate" for tm in terms[n]), -len(terms[n]), n))
    todo = []
    for net in order + rest:
        ts = terms[net]
        if len(ts) < 2 and net not in io:
            if ts and ts[0].kind == "gate":
                raise ValueError(f"{spec.name}: gate net {net} has no driver")
            continue
        todo.append((net, ts, net in io))
    rt.route_all(todo)
    # draw the routing
    res = rt.result
    for net, shapes in res.wires.items():
        for L, b in shapes:
            cv.rect(L, b)
    for v in res.vias:
        draw_via_stack(ly, cell, LAYERS[v.layer], LAYERS[v.layer + 1], centre=rt.xy(v.i, v.j),
                       square=True, min_area=False)
    for gc in res.contacts:
        cw = t.r("licon.1")
        x, y = rt.xy(gc.col, gc.j)
        draw_poly_contact(ly, cell, origin=(x - cw // 2, y - cw // 2), orient="v")
        cv.rect("poly", gc.poly[1])
    _close_notches(ly, cell, rt)
    labelled: set[str] = set()
    pins = {}
    for net in sorted(io):
        i, j, pad = res.pins[net]
        cv.pin("li1", pad, net)
        pins[net] = pad
    # internal nets keep their schematic names in the extraction (text only, no pin shape): the
    # SEU tools strike storage nodes by name, and reports read better
    for (row, x), (net, li) in sorted(stripes.items(), key=lambda kv: (kv[0][0], kv[0][1])):
        if net in io or net in POWER.values() or net in sch.ports or net in labelled:
            continue
        cv.label("li1", net, li.center())
        labelled.add(net)
    for net in sorted(set(sch.nets) - set(sch.ports) - labelled):
        shapes = [b for L, b in res.wires.get(net, []) if L == "li1"]
        shapes += [gc.li for gc in res.contacts if gc.gate.net == net]
        if not shapes:
            raise ValueError(f"{spec.name}: internal net {net} has no li1 to label")
        cv.label("li1", net, shapes[0].center())
    return pins


CLOSE_MODE = 5


def _close_notches(ly: kdb.Layout, cell: kdb.Cell, rt: Router) -> None:
    """Fill gaps narrower than the spacing rule between shapes of one net (a notch between two
    wires of the same net is a spacing error too); the fill stays inside the gap."""
    t = tech()
    for L in ("li1", "met1", "met2"):
        s = rt.s[L]
        li = ly.layer(*t.layer(L))
        by_net: dict[str, kdb.Region] = {}
        for b, o, _ in rt.stores[L].live():
            if o.startswith("__") or (L, b, o) in rt.reserved:
                continue
            by_net.setdefault(o, kdb.Region()).insert(b)
        for net, reg in by_net.items():
            reg.merge()
            closed = reg.sized(s // 2, s // 2, CLOSE_MODE).sized(-(s // 2), -(s // 2), CLOSE_MODE)
            extra = closed - reg
            if not extra.is_empty():
                cell.shapes(li).insert(extra)
