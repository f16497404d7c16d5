"""Setup/hold searches that start where the answer is and end on the bisection's own leaf.

A constraint entry is the passing end of a leaf of a fixed bisection tree on the D-to-clock
offset: the tree of seqchar's constraint bench (Grid: a bracket and a depth; its midpoints are
the numbers ngspice holds, six significant digits, so the tree is walked by ngspice itself,
`leaf_of`). A bisection from the bracket's ends visits log2 of the leaves; this search reaches the
same leaf with fewer transients:

  1. probe the hint's leaf first (the committed Liberty's value, or the neighbouring table
     point's result): its passing end, then its failing end;
  2. else gallop from the hint, the step doubling, until a failing and a passing offset bracket
     the boundary;
  3. narrow the bracket by regula falsi on the continuous criterion (the delay push-out or the
     glitch height) while both ends have one, else by halving; every probe is a node of the tree;
  4. stop when the failing and the passing offsets are the two ends of one leaf, both simulated.

If pass and fail are monotone in the offset (every offset past the boundary passes, every one
before it fails), the leaf is the one the plain bisection ends on, whatever the hint: the hint
only decides which offsets are simulated first, never the result. A Grid that is valid only
while its ends pass and fail (the narrow bracket of the plain search) is used only once both
ends are simulated and do (as the plain search did), and left for the next one as soon as a
simulation shows its low end passing or its high end failing.

Where pass and fail are not monotone (a cell that passes again in a window closer to the clock:
seen in tpdicelat_1's setup with D falling), the plain bisection silently followed whichever
side its midpoints fell on. This search never does: the boundary it finds lies above the highest
failing offset it has simulated (the leaf's failing end is that offset or above it), and every
passing offset seen below that is returned as an island (Leaf.islands), which the Liberty and
the build's log report beside the entry.
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import Callable

from .spice import SimulationError

# Probes of one search at most (a count, never seconds): a bisection of the whole bracket needs 16
# (its two ends and 14 midpoints), a gallop from a hint 100 leaves off about 2 x 7 more.
MAX_PROBES = 60
# The first gallop step, in leaves of the active grid (a hint from a neighbouring table point is
# typically a few leaves off; from the committed view it is inside the right leaf)
GALLOP_LEAVES = 2


class Undecided(SimulationError):
    """The search used MAX_PROBES probes without reaching a leaf."""


@dataclass(frozen=True)
class Grid:
    lo: str          # bracket ends as ngspice holds them (the search's offsets are these strings)
    hi: str
    steps: int       # bisection depth: the leaves are (hi - lo) / 2**steps wide

    @property
    def leaf(self) -> float:
        return (float(self.hi) - float(self.lo)) / 2 ** self.steps


@dataclass(frozen=True)
class Outcome:
    ok: bool                         # the point passes
    crit: float | None = None        # continuous criterion, <= 0 passing, > 0 failing; None: none


@dataclass
class Leaf:
    lo: str                          # the leaf's failing end
    hi: str                          # the leaf's passing end
    grid: Grid
    probes: int                      # simulations this search made (the known ones not counted)
    observed: dict[str, Outcome]
    islands: list[str]               # passing offsets seen below the highest failing one (not monotone)


def find_leaf(probe: Callable[[str], Outcome], leaf_of: Callable[[Grid, float], tuple[str, str]],
              grids: list[Grid], known: dict[str, Outcome], hint: float | None = None,
              where: str = "", max_probes: int = MAX_PROBES) -> Leaf:
    """The leaf holding the boundary above the highest failing offset. probe(offset) simulates
    one offset; leaf_of(grid, x) gives the leaf (lo, hi) of grid with lo < x <= hi (the
    bisection's walk toward x); grids: the grids to use, each valid while its ends pass and fail
    as required, the last always; known: offsets already simulated, at least one passing (the
    safe end, above every other)."""
    obs: dict[str, Outcome] = dict(known)
    if not any(o.ok for o in obs.values()):
        raise ValueError("find_leaf needs a passing offset to start from (the safe end)")
    count = 0
    sides: list[bool] = []               # ok of each probe made, in order

    def fail_max() -> str | None:
        fails = [s for s, o in obs.items() if not o.ok]
        return max(fails, key=float) if fails else None

    def pass_min() -> str:
        """The lowest passing offset above every failing one (the safe end at the latest)."""
        f = fail_max()
        above = [s for s, o in obs.items() if o.ok and (f is None or float(s) > float(f))]
        if not above:
            raise Undecided(f"{where}: no passing offset above the failing {f} ns (observed: {_listing(obs)})")
        return min(above, key=float)

    def run(s: str) -> None:
        nonlocal count
        count += 1
        if count > max_probes:
            raise Undecided(f"{where}: no leaf after {max_probes} probes (observed: {_listing(obs)})")
        obs[s] = probe(s)
        sides.append(obs[s].ok)

    def active() -> Grid:
        for g in grids[:-1]:
            if not any((o.ok and float(s) <= float(g.lo)) or (not o.ok and float(s) >= float(g.hi))
                       for s, o in obs.items()):
                return g
        return grids[-1]

    if hint is not None:
        # the hint's leaf: its passing end, then (that end passing) its failing end; on the first
        # grid still valid whose bracket holds the hint (a hint outside the narrow bracket says
        # that its ends will rule it out, and the leaf is the whole bracket's)
        g = next((g for g in grids[grids.index(active()):] if float(g.lo) < hint <= float(g.hi)), grids[-1])
        a, c = leaf_of(g, hint)
        for end in (c, a):
            f, p = fail_max(), pass_min()
            if end not in obs and (f is None or float(end) > float(f)) and float(end) < float(p):
                run(end)
            if not obs.get(c, Outcome(True)).ok:
                break
    while True:
        g = active()
        f, p = fail_max(), pass_min()
        if f is None and g is grids[-1] and g.lo in obs:
            raise SimulationError(f"{where}: passes even at {g.lo} ns, the far end of the bracket (the wrong side "
                                  "of the edge): no boundary to find")
        wl, wh = leaf_of(g, float(p))
        if f is not None and float(f) >= float(wl) and float(p) <= float(wh):
            # the boundary lies in (f, p], inside the leaf (wl, wh]: simulate its two ends, and
            # a grid valid only while its ends pass and fail: those too (as the bisection did)
            missing = [s for s in (wh, wl) + (() if g is grids[-1] else (g.hi, g.lo)) if s not in obs]
            if not missing:
                islands = sorted((s for s, o in obs.items() if o.ok and float(s) < float(f)), key=float)
                return Leaf(wl, wh, g, count, obs, islands)
            run(missing[0])
            continue
        x = _next_target(g, f, p, obs, sides, hint is not None)
        a, c = leaf_of(g, x)
        inside = [s for s in sorted((c, a), key=lambda s: (abs(float(s) - x), -float(s)))
                  if s not in obs and (f is None or float(s) > float(f)) and float(s) < float(p)]
        if inside:
            run(inside[0])
        else:
            # a node strictly between the failing and the passing offsets: the low end of the
            # passing offset's leaf, or (the passing offset beyond this grid) the grid's high end
            run(wl if (f is None or float(f) < float(wl)) and wl not in obs else wh)


def _next_target(g: Grid, f: str | None, p: str, obs: dict[str, Outcome], sides: list[bool], hinted: bool) -> float:
    """Where to probe next. From a hint: gallop while only one side has been seen (the step
    doubling from GALLOP_LEAVES leaves). Without one: the grid's low end first (it must fail).
    Then regula falsi on the criterion, halving instead when an end lacks one or the last two
    probes fell on the same side (the Illinois guard against a one-sided crawl)."""
    leaf = g.leaf
    if f is None:
        if not hinted:
            return float(g.lo)
        return max(float(g.lo), float(p) - GALLOP_LEAVES * leaf * 2 ** _run_length(sides, True))
    if hinted and sides and not any(sides):       # only failures so far: gallop up
        return min(float(p), float(f) + GALLOP_LEAVES * leaf * 2 ** _run_length(sides, False))
    cf, cp = obs[f].crit, obs[p].crit
    lo, hi = float(f), float(p)
    if cf is not None and cp is not None and cf > 0 >= cp and not (len(sides) >= 2 and sides[-1] == sides[-2]):
        return lo + (hi - lo) * cf / (cf - cp)
    return (lo + hi) / 2


def _run_length(sides: list[bool], side: bool) -> int:
    n = 0
    for s in reversed(sides):
        if s != side:
            break
        n += 1
    return max(0, n - 1)


def _listing(obs: dict[str, Outcome]) -> str:
    return ", ".join(f"{s}:{'pass' if o.ok else 'fail'}" for s, o in sorted(obs.items(), key=lambda kv: float(kv[0])))


def bisect_leaf(ok: Callable[[str], bool], g: Grid, fmt: Callable[[float], str]) -> tuple[str, str]:
    """The plain bisection over g (what the search must agree with): midpoints as fmt writes
    them, the passing half kept as hi. For tests and for comparing the two searches."""
    lo, hi = g.lo, g.hi
    for _ in range(g.steps):
        m = fmt((float(lo) + float(hi)) / 2)
        if ok(m):
            hi = m
        else:
            lo = m
    return lo, hi
