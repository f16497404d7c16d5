"""A small grid maze router for the inside of a cell (li1, met1, met2), legal by construction.

The grid has a column every half site and a row every half track. Every candidate wire piece,
via pad, gate contact and pin access is tested against the shapes already placed, with the real
spacing rules of the rule table (Euclidean distance between rectangles), before the search may
use it. Nets are routed one at a time as trees (Dijkstra from the tree to the nearest terminal).

When a net cannot be completed, a trial search that may cross other nets' wiring at a penalty
names the nets in its way; they are ripped up, the net is routed, and they go back in the queue
(rip-up and reroute, with a history cost on the places fought over so it does not loop).

Terminals:
  stripe  - li1 over a source/drain contact column (fixed shape)
  gate    - a poly gate (one or more strapped columns) that needs a contact in the gate-contact
            band; the router picks column and row and commits the licon, poly pad, poly extension
            and li1 pad
  pin     - a cell pin: a li1 pad on a track crossing (odd column, odd row) whose access stack
            (an mcon landing from met1, a via from met2 above it) keeps its met1 and met2
            pads free of other nets' metal
  rail    - VPWR/VGND rails (already drawn)
"""
from __future__ import annotations

import heapq
import math
from collections import defaultdict, deque
from dataclasses import dataclass, field

import klayout.db as kdb

from ..tech import tech

LAYERS = ("li1", "met1", "met2")
CUTS = ("mcon", "via")          # cut between LAYERS[k] and LAYERS[k+1]


class RouteError(RuntimeError):
    pass


def rect_dist(a: kdb.Box, b: kdb.Box) -> float:
    dx = max(0, a.left - b.right, b.left - a.right)
    dy = max(0, a.bottom - b.top, b.bottom - a.top)
    return math.hypot(dx, dy)


def _dist(a: tuple, b: tuple) -> float:
    """rect_dist of two boxes given as (left, bottom, right, top): the search's inner loops
    measure on plain tuples (a klayout Box costs a call per coordinate)."""
    dx = max(0, a[0] - b[2], b[0] - a[2])
    dy = max(0, a[1] - b[3], b[1] - a[3])
    return math.hypot(dx, dy)


def _facing(a: tuple, b: tuple, min_run: int) -> bool:
    """Do two boxes, (left, bottom, right, top), face each other along a run of at least min_run
    (so that the gap between them can be filled without leaving a neck)?"""
    return min(a[3], b[3]) - max(a[1], b[1]) >= min_run or min(a[2], b[2]) - max(a[0], b[0]) >= min_run


class Store:
    """Shapes on one layer, each with an owner (net or gate id) and a fixed flag (drawn before
    routing: never ripped up), with a bucket index.

    For the routing layers a probe index is kept too: for each kind of grid object (a wire node,
    a wire step to the right or up, a via pad) and each grid node, the owners whose shapes would
    be too close to that object there. The search then asks a dictionary instead of measuring."""

    B = 500

    def __init__(self, spacing: int, probes: dict[str, tuple[int, int, int, int]] | None = None,
                 pitch: tuple[int, int] = (1, 1)):
        self.spacing = spacing
        self.items: list[tuple[kdb.Box, str, bool]] = []
        self.coords: list[tuple[int, int, int, int]] = []     # items' boxes as (left, bottom, right, top)
        self.dead: set[int] = set()
        self.buckets: dict[tuple[int, int], list[int]] = defaultdict(list)
        self.probes = probes or {}        # name -> (x0, y0, x1, y1) around the node centre
        self.pitch = pitch
        self.index: dict[str, dict[tuple[int, int], dict[str, list]]] = {p: defaultdict(dict) for p in self.probes}

    def add(self, box: kdb.Box, owner: str, fixed: bool = False) -> None:
        k = len(self.items)
        self.items.append((box, owner, fixed))
        self.coords.append((box.left, box.bottom, box.right, box.top))
        for bx in range(box.left // self.B, box.right // self.B + 1):
            for by in range(box.bottom // self.B, box.top // self.B + 1):
                self.buckets[(bx, by)].append(k)
        self._reindex(box, owner, fixed)

    def remove_owner(self, owner: str) -> None:
        gone = [k for k, (_, o, fixed) in enumerate(self.items) if o == owner and not fixed and k not in self.dead]
        if not gone:
            return
        self.dead.update(gone)
        if self.probes:
            # rebuild the owner's probe entries from its remaining (fixed) shapes
            for idx in self.index.values():
                for d in idx.values():
                    d.pop(owner, None)
            keep = [(b, o, f) for k, (b, o, f) in enumerate(self.items) if o == owner and k not in self.dead]
            for b, o, f in keep:
                self._reindex(b, o, f)

    def _reindex(self, box, owner, fixed):
        """Enter `box` in the probe index: every grid node whose probe object would come closer
        than the spacing to it (rect_dist of the box and the probe object, written out on the
        coordinates: this loop runs for every shape placed)."""
        cx, cy = self.pitch
        s = self.spacing
        left, bottom, right, top = box.left, box.bottom, box.right, box.top
        hypot = math.hypot
        for name, (x0, y0, x1, y1) in self.probes.items():
            idx = self.index[name]
            js = [(j, max(0, bottom - (j * cy + y1), j * cy + y0 - top))
                  for j in range((bottom - s - y1) // cy, (top + s - y0) // cy + 2)]
            for i in range((left - s - x1) // cx, (right + s - x0) // cx + 2):
                px = i * cx
                dx = max(0, left - (px + x1), px + x0 - right)
                for j, dy in js:
                    if hypot(dx, dy) < s:
                        e = idx[(i, j)].setdefault(owner, [0, False])
                        e[0] += 1
                        e[1] = e[1] or fixed

    def probe(self, name: str, i: int, j: int, owner: str, soft: bool = False,
              kin: frozenset = frozenset()) -> tuple[bool, set[str]]:
        """check() for a probe object at grid node (i, j), from the index."""
        blockers: set[str] = set()
        for o, (n, fixed) in self.index[name].get((i, j), {}).items():
            if n <= 0 or o == owner or o in kin:
                continue
            if soft and not fixed:
                blockers.add(o)
            else:
                return False, set()
        return True, blockers

    def live(self):
        return (it for k, it in enumerate(self.items) if k not in self.dead)

    def near(self, box: kdb.Box, reach: int):
        for k in self.near_keys((box.left, box.bottom, box.right, box.top), reach):
            yield self.items[k]

    def near_keys(self, a: tuple[int, int, int, int], reach: int) -> list[int]:
        """The live items whose buckets lie within `reach` of the box a = (left, bottom, right,
        top), each once, in bucket order."""
        seen: set[int] = set()
        out = []
        dead, buckets, B = self.dead, self.buckets, self.B
        for bx in range((a[0] - reach) // B, (a[2] + reach) // B + 1):
            for by in range((a[1] - reach) // B, (a[3] + reach) // B + 1):
                for k in buckets.get((bx, by), ()):
                    if k not in seen and k not in dead:
                        seen.add(k)
                        out.append(k)
        return out

    def check(self, box: kdb.Box, owner: str, spacing: int | None = None, same_ok: bool = True,
              same_touch: bool = False, soft: bool = False, kin: frozenset = frozenset()) -> tuple[bool, set[str]]:
        """(legal, owners in the way). Too close to another owner's shape is illegal; with soft,
        another owner's routed (not fixed) shape is allowed and reported instead. same_ok=False:
        the owner's own shapes count too. same_touch: the owner's own shapes must touch (then they
        merge) or keep the spacing. kin: other owners treated as the owner (other gates of the same
        net)."""
        s = self.spacing if spacing is None else spacing
        blockers: set[str] = set()
        a = (box.left, box.bottom, box.right, box.top)
        for k in self.near_keys(a, s):
            _, o, fixed = self.items[k]
            d = _dist(a, self.coords[k])
            if o == owner or o in kin:
                if same_touch and 0 < d < s:
                    return False, set()
                if same_ok:
                    continue
            if d < s:
                if soft and not fixed and o != owner:
                    blockers.add(o)
                else:
                    return False, set()
        return True, blockers

    def clash(self, box: kdb.Box, owner: str, **kw) -> bool:
        return not self.check(box, owner, **kw)[0]


@dataclass
class GateCol:
    col: int
    x: int
    l: int
    poly_lo: int          # the poly already drawn in this column spans poly_lo..poly_hi
    poly_hi: int


@dataclass
class Gate:
    """One gate net's poly in one or more adjacent columns (joined by a poly strap when more than
    one): its contact may go in any of those columns, at any of `rows`."""
    gid: str
    net: str
    cols: list[GateCol]
    rows: list[int]

    def candidates(self):
        for gcol in self.cols:
            for j in self.rows:
                yield gcol, j


@dataclass
class Term:
    kind: str                     # stripe / gate / pin / rail
    nodes: set = field(default_factory=set)      # (layer, i, j)
    gate: Gate | None = None


@dataclass
class Via:
    layer: int      # lower layer index
    i: int
    j: int
    net: str


@dataclass
class GateContact:
    gate: Gate
    col: int
    j: int
    poly: list[kdb.Box]
    li: kdb.Box
    licon: kdb.Box


@dataclass
class Routed:
    wires: dict[str, list[tuple[str, kdb.Box]]] = field(default_factory=lambda: defaultdict(list))   # net -> (layer, box)
    vias: list[Via] = field(default_factory=list)
    contacts: list[GateContact] = field(default_factory=list)
    pins: dict[str, tuple[int, int, kdb.Box]] = field(default_factory=dict)   # net -> (i, j, li pad)

    def drop(self, net: str) -> None:
        self.wires.pop(net, None)
        self.vias = [v for v in self.vias if v.net != net]
        self.contacts = [c for c in self.contacts if c.gate.net != net]
        self.pins.pop(net, None)


class Router:
    def __init__(self, sites: int):
        t = tech()
        f = t.frame
        self.t, self.f = t, f
        self.ni = 2 * sites            # columns 0..ni
        self.nj = f.height // f.row_pitch
        self.w = {"li1": t.r("li.1"), "met1": t.r("m1.1"), "met2": t.r("m2.1")}
        self.s = {"li1": t.r("li.3"), "met1": t.r("m1.2"), "met2": t.r("m2.2")}
        # square via pads: the one-direction enclosure on every side
        cw, vw = t.r("ct.1"), t.r("via.1a")
        self.pad = {("mcon", "li1"): cw + 2 * t.r("ct.4"), ("mcon", "met1"): cw + 2 * t.r("m1.5"),
                    ("via", "met1"): vw + 2 * t.r("via.5a"), ("via", "met2"): vw + 2 * t.r("m2.5")}
        self.cut = {"mcon": (cw, t.r("ct.2")), "via": (vw, t.r("via.2"))}
        pitch = (f.col_pitch, f.row_pitch)
        self.stores = {}
        for L in LAYERS:
            w = self.w[L]
            h = w // 2
            probes = {"node": (-h, -h, w - h, w - h),
                      "right": (-h, -h, f.col_pitch + w - h, w - h),      # step to (i+1, j)
                      "up": (-h, -h, w - h, f.row_pitch + w - h)}         # step to (i, j+1)
            for (cut, lay), size in self.pad.items():
                if lay == L:
                    probes[cut] = (-(size // 2), -(size // 2), size - size // 2, size - size // 2)
            self.stores[L] = Store(self.s[L], probes, pitch)
        self.stores["mcon"] = Store(t.r("ct.2"))
        self.stores["via"] = Store(t.r("via.2"))
        self.stores["poly"] = Store(t.r("poly.2"))
        self.stores["licon"] = Store(t.r("licon.2"))
        # cost per um by layer and direction (0: along x, 1: along y), and per via: li1 runs up and
        # down the stripes, met1 across the cell, met2 up and down over everything
        self.cost = {"li1": (4.0, 1.4), "met1": (1.0, 2.5), "met2": (4.0, 1.6), "mcon": 0.8, "via": 1.2}
        # li1 in the gate-contact band is dear: it takes the room that gate contacts need
        # (along x, along y): a li1 run along the band shuts out every gate contact beside it
        self.band_cost = (8.0, 2.0)
        self.soft_cost = 6.0                 # per step through another net's wiring (trial search)
        self.history: dict[tuple, float] = defaultdict(float)
        self.cols = (1, self.ni - 1)
        self.result = Routed()
        self.own: dict[tuple[str, str], dict] = {}    # routed metal of each net by layer, bucketed
        self.gate_net: dict[str, str] = {}
        # pin access pads kept for the block router: in the stores, never drawn (L, box, net)
        self.reserved: set[tuple[str, kdb.Box, str]] = set()
        # columns where li1 may run inside the gate-contact band (the stripe columns); elsewhere
        # the band's li1 is kept for gate contacts. None: anywhere.
        self.band_li_cols: set[int] | None = None

    def in_band(self, j: int) -> bool:
        return self.f.gate_rows[0] <= j <= self.f.gate_rows[1]

    # -- geometry of grid objects ---------------------------------------------------------------
    def xy(self, i: int, j: int) -> tuple[int, int]:
        return i * self.f.col_pitch, j * self.f.row_pitch

    def sq(self, i: int, j: int, size: int) -> kdb.Box:
        x, y = self.xy(i, j)
        h = size // 2
        return kdb.Box(x - h, y - h, x + size - h, y + size - h)

    def sq_t(self, i: int, j: int, size: int) -> tuple[int, int, int, int]:
        """sq as (left, bottom, right, top)."""
        x, y = i * self.f.col_pitch, j * self.f.row_pitch
        h = size // 2
        return x - h, y - h, x + size - h, y + size - h

    def seg(self, L: str, a: tuple[int, int], b: tuple[int, int]) -> kdb.Box:
        return self.sq(*a, self.w[L]) + self.sq(*b, self.w[L])

    def in_range(self, L: str, i: int, j: int) -> bool:
        """Inside the cell, clear of its left/right edges. Clearance to the rails (and every other
        shape) is left to the spacing checks, so supply nets may reach their own rails. met2 keeps
        off the edge tracks: over a rail it would meet the met2 of the abutting (flipped) row's
        cell, which no cell-level check sees (measured: met2.2 in the abutment array)."""
        if L == "met2" and not 1 <= j <= self.nj - 1:
            return False
        return self.cols[0] <= i <= self.cols[1] and 0 <= j <= self.nj

    def clear_of_row_edges(self, L: str, box: kdb.Box) -> bool:
        """met2 keeps half its spacing from the cell's top and bottom edges: the abutting row is
        flipped, so the cell above or below holds the mirror image of this shape (measured: a via
        pad on the first met2 row came 0.01 um from the edge, met2.2 against its own mirror)."""
        if L != "met2":
            return True
        half = -(-self.s[L] // 2)
        return box.bottom >= half and box.top <= self.f.height - half

    # -- legality: (legal, nets in the way) ------------------------------------------------------
    def _owners_to_nets(self, owners: set[str]) -> set[str]:
        return {self.gate_net.get(o, o) for o in owners}

    def ok_seg(self, L: str, a, b, net: str, soft: bool = False) -> tuple[bool, set]:
        (i, j), (i2, j2) = a, b
        if j == j2:
            return self.stores[L].probe("right", min(i, i2), j, net, soft)
        return self.stores[L].probe("up", i, min(j, j2), net, soft)

    def ok_via(self, k: int, i: int, j: int, net: str, soft: bool = False) -> tuple[bool, set]:
        cut = CUTS[k]
        lo, hi = LAYERS[k], LAYERS[k + 1]
        blk: set[str] = set()
        for L in (lo, hi):
            if L == "met2" and not self.clear_of_row_edges(L, self.sq(i, j, self.pad[(cut, L)])):
                return False, set()
            ok, b = self.stores[L].probe(cut, i, j, net, soft)
            if not ok:
                return False, set()
            blk |= b
        size, space = self.cut[cut]
        c = self.sq_t(i, j, size)
        st = self.stores[cut]
        for k in st.near_keys(c, space):
            bb = st.coords[k]
            _, o, fixed = st.items[k]
            if bb == c and o == net:
                continue                      # the same cut of the same net
            if _dist(c, bb) < space:
                if soft and not fixed and o != net:
                    blk.add(o)
                else:
                    return False, set()
        return True, blk

    def gate_contact(self, g: Gate, gcol: GateCol, j: int, soft: bool = False) -> tuple[GateContact | None, set]:
        """The shapes of a contact for gate g in column gcol at row j (or None if they would break
        a rule), and the nets in the way (soft)."""
        t = self.t
        x, y = self.xy(gcol.col, j)
        cw = t.r("licon.1")
        h = cw // 2
        licon = kdb.Box(x - h, y - h, x - h + cw, y - h + cw)
        pad = licon.enlarged(t.r("licon.8"), t.r("licon.8a"))
        ext = kdb.Box(gcol.x - gcol.l // 2, min(gcol.poly_lo, pad.bottom), gcol.x - gcol.l // 2 + gcol.l,
                      max(gcol.poly_hi, pad.top))
        blk: set[str] = set()
        kin = frozenset(gid for gid, n in self.gate_net.items() if n == g.net)
        for p in (pad, ext):
            ok, b = self.stores["poly"].check(p, g.gid, same_touch=True, soft=soft, kin=kin)
            if not ok:
                return None, set()
            blk |= b
        li = licon.enlarged(0, t.r("li.5"))
        ok, b = self.stores["li1"].check(li, g.net, soft=soft)
        if not ok:
            return None, set()
        blk |= b
        ok, b = self.stores["licon"].check(licon, g.gid, soft=soft, kin=kin)
        if not ok:
            return None, set()
        blk |= b
        return GateContact(g, gcol.col, j, [pad, ext], li, licon), self._owners_to_nets(blk)

    def pin_ok(self, net: str, i: int, j: int, soft: bool = False) -> tuple[kdb.Box | None, set]:
        """A li1 pin pad at a track crossing whose mcon access from met1 is clear of other nets."""
        if i % 2 == 0 or j % 2 == 0 or not self.in_range("li1", i, j):
            return None, set()
        t = self.t
        li = self.sq(i, j, self.w["li1"]).enlarged(0, t.r("li.5"))
        ok, blk = self.stores["li1"].check(li, net, soft=soft)
        if not ok:
            return None, set()
        # the block router lands an mcon here from met1 (or uses the net's own met1, which the
        # LEF then carries as part of the pin): no other net's met1 may come near
        ok, b = self.stores["met1"].probe("mcon", i, j, net, soft)
        if not ok:
            return None, set()
        ok2, b2 = self.stores["mcon"].check(self.sq(i, j, t.r("ct.1")), net, same_ok=False, soft=soft)
        if not ok2:
            return None, set()
        # and it may go on up: a via (met1 -> met2) on that pad, its met2 pad clear of other nets'
        # met2 (an mcon pad alone left the block router hemmed in by the cell's met1 and met2:
        # spacing violations at edff_1's CLK in the block)
        if not self.in_range("met2", i, j):
            return None, set()
        ok3, b3 = self.ok_via(1, i, j, net, soft)
        if not ok3:
            return None, set()
        return li, blk | b | b2 | b3

    # -- committing and ripping up ----------------------------------------------------------------
    def add_shape(self, L: str, box: kdb.Box, net: str) -> None:
        self.stores[L].add(box, net)
        self.result.wires[net].append((L, box))
        own = self.own.setdefault((net, L), defaultdict(list))
        B = Store.B
        tup = (box.left, box.bottom, box.right, box.top)
        for bx in range(box.left // B, box.right // B + 1):
            for by in range(box.bottom // B, box.top // B + 1):
                own[(bx, by)].append(tup)

    def commit_contact(self, gc: GateContact) -> None:
        for p in gc.poly:
            self.stores["poly"].add(p, gc.gate.gid)
        self.stores["li1"].add(gc.li, gc.gate.net)
        self.stores["licon"].add(gc.licon, gc.gate.gid)
        self.result.contacts.append(gc)

    def commit_path(self, path: list[tuple[int, int, int]], net: str) -> None:
        for a, b in zip(path, path[1:]):
            if a[0] == b[0]:
                L = LAYERS[a[0]]
                self.add_shape(L, self.seg(L, a[1:], b[1:]), net)
            else:
                k = min(a[0], b[0])
                cut = CUTS[k]
                lo, hi = LAYERS[k], LAYERS[k + 1]
                self.add_shape(lo, self.sq(a[1], a[2], self.pad[(cut, lo)]), net)
                self.add_shape(hi, self.sq(a[1], a[2], self.pad[(cut, hi)]), net)
                self.stores[cut].add(self.sq(a[1], a[2], self.cut[cut][0]), net)
                self.result.vias.append(Via(k, a[1], a[2], net))

    def rip(self, net: str) -> None:
        for key in (*LAYERS, *CUTS):
            self.stores[key].remove_owner(net)
        for gid, n in self.gate_net.items():
            if n == net:
                self.stores["poly"].remove_owner(gid)
                self.stores["licon"].remove_owner(gid)
        self.result.drop(net)
        self.reserved = {r for r in self.reserved if r[2] != net}
        for L in LAYERS:
            self.own.pop((net, L), None)

    # -- search ---------------------------------------------------------------------------------
    def search(self, net: str, sources: dict, targets: dict, novia: set = frozenset(),
               soft: bool = False, tcost: dict | None = None) -> tuple[list | None, set]:
        """Dijkstra from `sources` (node -> start cost) to any node of `targets` (node -> tag).
        Returns the path and (soft) the nets it runs through."""
        dist = {}
        prev = {}
        blk_on = {}
        heap = []
        for n, c in sources.items():
            dist[n] = c
            heapq.heappush(heap, (c, n))
        pitch = {0: self.f.col_pitch / 1000, 1: self.f.row_pitch / 1000}
        # in_range, in_band and the step costs, read once (this loop runs millions of times)
        c0, c1 = self.cols
        rows = [(1, self.nj - 1) if L == "met2" else (0, self.nj) for L in LAYERS]
        g0, g1 = self.f.gate_rows
        wire = [(self.cost[L][0] * pitch[0], self.cost[L][1] * pitch[1]) for L in LAYERS]
        band_li_cols, band_cost, history = self.band_li_cols, self.band_cost, self.history
        while heap:
            c, n = heapq.heappop(heap)
            if c > dist.get(n, math.inf):
                continue
            if tcost and n in tcost and (n, "t") not in dist:
                # pay the target's own conflict cost once before accepting it
                dist[(n, "t")] = 0
                dist[n] = c + tcost[n]
                heapq.heappush(heap, (c + tcost[n], n))
                continue
            if n in targets:
                path = [n]
                blockers: set[str] = set()
                while path[-1] in prev:
                    blockers |= blk_on.get(path[-1], set())
                    path.append(prev[path[-1]])
                return path[::-1], blockers
            k, i, j = n
            L = LAYERS[k]
            jlo, jhi = rows[k]
            moves = []
            for di, dj, ax in ((1, 0, 0), (-1, 0, 0), (0, 1, 1), (0, -1, 1)):
                mi, mj = i + di, j + dj
                m = (k, mi, mj)
                if not ((c0 <= mi <= c1 and jlo <= mj <= jhi) or m in targets or m in sources):
                    continue
                in_band = g0 <= mj <= g1
                if (k == 0 and band_li_cols is not None and in_band
                        and mi not in band_li_cols and m not in targets and m not in sources):
                    continue
                step = wire[k][ax]
                if k == 0 and in_band:
                    step *= band_cost[ax]
                moves.append((m, step, None))
            for dk in (1, -1):
                kk = k + dk
                if not 0 <= kk < len(LAYERS) or (0, i, j) in novia:
                    continue
                lo = min(k, kk)
                moves.append(((kk, i, j), self.cost[CUTS[lo]], lo))
            recent = None
            for m, step, lo in moves:
                nc = c + step + history.get(m, 0.0)
                if nc >= dist.get(m, math.inf):
                    continue
                # a move's legality is asked only when it would improve m (it has no side effects)
                if lo is None:
                    ok, blk = self.ok_seg(L, (i, j), (m[1], m[2]), net, soft)
                else:
                    if recent is None:
                        # cuts on this path so far (the settled chain to n), to keep a new cut
                        # clear of them
                        recent = []
                        q, steps = n, 0
                        while q in prev and steps < 8:
                            p_ = prev[q]
                            if p_[0] != q[0]:
                                recent.append((min(p_[0], q[0]), q[1], q[2]))
                            q, steps = p_, steps + 1
                    size, space = self.cut[CUTS[lo]]
                    c_new = self.sq_t(i, j, size)
                    if any(rk == lo and (ri, rj) != (i, j) and _dist(c_new, self.sq_t(ri, rj, size)) < space
                           for rk, ri, rj in recent):
                        continue
                    if self._near_miss(net, lo, i, j, recent):
                        continue
                    if not ((c0 <= i <= c1 and rows[m[0]][0] <= j <= rows[m[0]][1]) or m in targets or m in sources):
                        continue
                    ok, blk = self.ok_via(lo, i, j, net, soft)
                if not ok:
                    continue
                if blk:
                    blk = self._owners_to_nets(blk)
                    nc += self.soft_cost * len(blk)
                    if nc >= dist.get(m, math.inf):
                        continue
                dist[m] = nc
                prev[m] = n
                blk_on[m] = blk
                heapq.heappush(heap, (nc, m))
        return None, set()

    def _near_miss(self, net: str, k: int, i: int, j: int, recent) -> bool:
        """Would a via here put one of its pads next to (not on) another shape of the same net?
        Such a gap is a spacing error, and filling it can leave a neck below the width rule."""
        cut = CUTS[k]
        for L in (LAYERS[k], LAYERS[k + 1]):
            pad = self.sq_t(i, j, self.pad[(cut, L)])
            s = self.s[L]
            w = self.w[L]
            own = self.own.get((net, L))
            if own:
                B = Store.B
                for bx in range((pad[0] - s) // B, (pad[2] + s) // B + 1):
                    for by in range((pad[1] - s) // B, (pad[3] + s) // B + 1):
                        for b in own.get((bx, by), ()):
                            if 0 < _dist(pad, b) < s and not _facing(pad, b, w):
                                return True
            for rk, ri, rj in recent:
                for L2 in (LAYERS[rk], LAYERS[rk + 1]):
                    if L2 == L and (ri, rj) != (i, j):
                        b = self.sq_t(ri, rj, self.pad[(CUTS[rk], L2)])
                        if 0 < _dist(pad, b) < s and not _facing(pad, b, w):
                            return True
        return False

    def gate_targets(self, tm: Term, tree: set, soft: bool = False) -> dict:
        out = {}
        for gcol, j in tm.gate.candidates():
            node = (0, gcol.col, j)
            if node not in tree:
                gc, blk = self.gate_contact(tm.gate, gcol, j, soft)
                if gc:
                    out[node] = (gc, blk)
        return out

    def route_net(self, net: str, terms: list[Term], needs_pin: bool, soft: bool = False) -> None:
        """Route one net and commit it. soft: other nets' routed shapes may be crossed at a cost
        (the negotiation in route_all resolves such overlaps); fixed shapes never are. Raises
        RouteError when even that is impossible."""
        for tm in terms:
            if tm.gate is not None:
                self.gate_net[tm.gate.gid] = net
        tree: set = set()
        pending = list(terms)
        pending.sort(key=lambda tm: tm.kind == "gate")      # start from a fixed shape if there is one
        first = pending.pop(0)
        first_cands = None
        if first.kind == "gate":
            first_cands = self.gate_targets(first, tree, soft)
            if not first_cands:
                raise RouteError(f"net {net}: no room for a contact on gate {first.gate.gid}")
            if not pending and not needs_pin:
                node, (gc, blk) = min(first_cands.items(), key=lambda kv: (len(kv[1][1]), kv[0]))
                self.commit_contact(gc)
                return
        else:
            tree |= first.nodes
        banned: set = set()
        for _ in range(200):
            if not (pending or needs_pin):
                return
            targets = {}
            extra = {}
            for idx, tm in enumerate(pending):
                if tm.kind == "gate":
                    for node, (gc, blk) in self.gate_targets(tm, tree, soft).items():
                        if node not in targets:
                            targets[node] = idx
                            extra[node] = blk
                else:
                    for node in tm.nodes:
                        targets.setdefault(node, idx)
            if not pending:
                for i in range(self.cols[0], self.cols[1] + 1):
                    for j in range(0, self.nj + 1):
                        pad, blk = self.pin_ok(net, i, j, soft)
                        if pad is not None:
                            targets[(0, i, j)] = "pin"
                            extra[(0, i, j)] = blk
            for b in banned:
                targets.pop(b, None)
            if first_cands is not None:
                sources = {n: len(v[1]) * self.soft_cost for n, v in first_cands.items() if n not in banned}
            else:
                sources = {n: 0.0 for n in tree}
            if not targets or not sources:
                what = "pin" if not pending else ", ".join(tm.kind + (f" {tm.gate.gid}" if tm.gate else "") for tm in pending)
                raise RouteError(f"net {net}: no legal place left for {what}")
            # a target's own conflicts (gate contact, pin access) cost like a crossing
            tcost = {n: self.soft_cost * len(b) for n, b in extra.items() if b}
            novia = {n for n, tag in targets.items() if tag == "pin"}
            path, _ = self.search(net, sources, targets, novia, soft, tcost)
            if path is None:
                what = "pin" if not pending else ", ".join(tm.kind + (f" {tm.gate.gid}" if tm.gate else "") for tm in pending)
                raise RouteError(f"net {net}: cannot reach {what}")
            end = path[-1]
            tag = targets[end]
            start_gc = first_cands[path[0]][0] if first_cands is not None else None
            # the start contact first, then re-check the end against it
            if start_gc is not None and tag != "pin" and pending[tag].kind == "gate":
                gcol = next(c for c in pending[tag].gate.cols if c.col == end[1])
                probe = self._with_contact(start_gc, lambda: self.gate_contact(pending[tag].gate, gcol, end[2], soft)[0])
                if probe is None:
                    banned.add(end)
                    continue
            pad = None
            if tag == "pin":
                pad, _ = self.pin_ok(net, end[1], end[2], soft)
            if start_gc is not None:
                self.commit_contact(start_gc)
                tree.add(path[0])
                first_cands = None
            if tag == "pin":
                self.commit_path(path, net)
                self.add_shape("li1", pad, net)
                # the access stack's pads stay the net's (kept free of other nets' metal)
                for L, cut in (("met1", "mcon"), ("met1", "via"), ("met2", "via")):
                    box = self.sq(end[1], end[2], self.pad[(cut, L)])
                    self.stores[L].add(box, net)
                    self.reserved.add((L, box, net))
                self.result.pins[net] = (end[1], end[2], pad)
                needs_pin = False
            else:
                tm = pending.pop(tag)
                if tm.kind == "gate":
                    gcol = next(c for c in tm.gate.cols if c.col == end[1])
                    gc, _ = self.gate_contact(tm.gate, gcol, end[2], soft)
                    if gc is None:
                        pending.insert(tag, tm)
                        banned.add(end)
                        continue
                    self.commit_path(path, net)
                    self.commit_contact(gc)
                else:
                    self.commit_path(path, net)
                    tree |= tm.nodes
            tree |= set(path)
        raise RouteError(f"net {net}: no legal completion after many tries")

    def _with_contact(self, gc: GateContact, fn):
        """Evaluate fn() as if gc were committed (then take it back)."""
        saved = {k: len(self.stores[k].items) for k in ("poly", "li1", "licon")}
        bk = {k: {b: list(v) for b, v in self.stores[k].buckets.items()} for k in saved}
        # the li1 probe index, copied to the depth commit_contact changes (its [count, fixed] lists)
        idx = {name: defaultdict(dict, {node: {o: list(e) for o, e in owners.items()} for node, owners in nodes.items()})
               for name, nodes in self.stores["li1"].index.items()}
        self.commit_contact(gc)
        self.result.contacts.pop()
        try:
            return fn()
        finally:
            for k, n in saved.items():
                self.stores[k].items = self.stores[k].items[:n]
                self.stores[k].coords = self.stores[k].coords[:n]
                self.stores[k].buckets = defaultdict(list, bk[k])
            self.stores["li1"].index = idx

    # -- negotiation ----------------------------------------------------------------------------
    def conflicts(self) -> dict[str, set[tuple[int, int, int]]]:
        """Routed shapes that break a rule against another net: net -> grid places involved."""
        out: dict[str, set] = defaultdict(set)
        keys = [(L, LAYERS.index(L)) for L in LAYERS] + [("mcon", 0), ("via", 1), ("poly", 0), ("licon", 0)]
        for key, k in keys:
            st = self.stores[key]
            same_touch = key in ("poly", "licon", "mcon", "via")
            for b, o, fixed in st.live():
                if fixed:
                    continue
                net = self.gate_net.get(o, o)
                for b2, o2, f2 in st.near(b, st.spacing):
                    net2 = self.gate_net.get(o2, o2)
                    d = rect_dist(b, b2)
                    if net2 == net:
                        if same_touch and key in ("mcon", "via") and b2 != b and d < st.spacing:
                            pass                 # two cuts of one net too close
                        elif same_touch and key in ("poly", "licon") and o2 != o and 0 < d < st.spacing:
                            pass                 # pads of two gates of one net too close
                        else:
                            continue
                    elif d >= st.spacing:
                        continue
                    c = b.center()
                    out[net].add((k, round(c.x / self.f.col_pitch), round(c.y / self.f.row_pitch)))
                    if not f2:
                        out[net2]
        return out

    def route_all(self, nets: list[tuple[str, list[Term], bool]], iterations: int = 40) -> None:
        """Negotiated routing: every net is routed allowing overlaps with other nets' wiring at a
        cost that grows each round, and places that stay contested get a history cost, until no
        two nets clash (PathFinder). A net that cannot be routed even so raises RouteError."""
        spec = {n: (ts, pin) for n, ts, pin in nets}
        order = [n for n, _, _ in nets]
        todo = list(order)
        for it in range(iterations):
            self.soft_cost = 2.0 * (1.5 ** it)
            for net in todo:
                self.rip(net)
                ts, pin = spec[net]
                self.route_net(net, ts, pin, soft=True)
            bad = self.conflicts()
            if not bad:
                return
            for net, places in bad.items():
                for p in places:
                    self.history[p] += 1.0
            # reroute the nets in conflict, in the original order
            todo = [n for n in order if n in bad]
        raise RouteError(f"net {sorted(bad)[0]}: still clashing with {', '.join(sorted(bad)[1:4])} "
                         f"after {iterations} rounds of negotiation")
