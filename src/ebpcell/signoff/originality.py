"""Originality: no ebpcell cell may be a copy of a kit sky130_fd_sc_hd cell.

A copy keeps the kit cell's devices, whatever frame it is put in: our cells are 4.08 um tall with
our own rails and wells, no kit cell is, so a comparison of whole cells at a common origin can never
find one. The check therefore aligns the two cells on their devices:

- Each cell is read on the compared layers (`LAYERS`): diffusion (diff and tap drawing, the kit's
  difftap), poly, li1 and met1, merged and cut into disjoint boxes.
- The kit cell is turned into each of the eight orientations of the square (`ORIENTS`: the four a
  placer uses and their transposes) and moved to the offset where its judged layers best coincide
  with ours. Offsets are tried where many vertices of the two cells coincide (the offset an exact or
  near copy sits at), where their bounding boxes line up (corners, edge centres, centre), and then
  improved by descent on the manufacturing grid (a budget counted in evaluations, never in time).
- At that offset each layer's XOR area is taken as a share of the layers' union (exact areas, from
  the boxes). The judged layers are the device layers, diffusion and poly; a pair of cells with
  neither (fill cells, the kit's conb) is judged on li1.
- The cell is a copy of the kit cell when every judged layer's share is at most `LIMIT`.

A pair whose judged layer areas alone rule it out (a share can never be below 1 - smaller/larger
area of a layer) is not aligned. The kit's GDS is read by path from PDK_ROOT.

What this does not find: a kit cell whose devices are only a part of a larger cell of ours (the
share is of the union of the two cells' layers), and an alignment that none of the starting offsets
leads to by descent (the search is not exhaustive over every offset).
"""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import klayout.db as kdb
import numpy as np

from ..tech import tech
from . import tools

KIT_GDS = "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
KIT_PREFIX = "sky130_fd_sc_hd__"

# The compared layers, by the rule table's names: diffusion is diff and tap together (one mask).
LAYERS = {"diffusion": ("diff", "tap"), "poly": ("poly",), "li1": ("li1",), "met1": ("met1",)}
DEVICE_LAYERS = ("diffusion", "poly")
# A cell with no devices (fill, and the kit's conb) is judged on its first metal: li1 carries all of
# such a cell's own drawing, met1 only the rails, which are the frame's.
FIRST_METAL = ("li1",)

# A judged layer coincides with the kit cell's when its XOR, at the best alignment found, is at most
# this share of the union of the two cells' shapes on that layer: three quarters of the union (or
# more) in common. An exact copy gives 0; the library's own cells score 0.54 or more against every
# kit cell (README, "Sign-off facts": the run that measured it).
LIMIT = 0.25

# The eight orientations of a square, as klayout.db names them: R0, R180 and the mirrors M0 (about
# the x axis) and M90 (about the y axis) are a placer's N, S, FS and FN; R90, R270, M45 and M135
# are their transposes.
ORIENTS = {"R0": ((1, 0), (0, 1)), "R90": ((0, -1), (1, 0)), "R180": ((-1, 0), (0, -1)),
           "R270": ((0, 1), (-1, 0)), "M0": ((1, 0), (0, -1)), "M45": ((0, 1), (1, 0)),
           "M90": ((-1, 0), (0, 1)), "M135": ((0, -1), (-1, 0))}

# The offset search: offsets with the most coinciding vertices, descents from the best starts, steps
# in manufacturing-grid units, and at most this many evaluations per descent.
VOTED_OFFSETS = 4
DESCENT_STARTS = 3
DESCENT_STEPS = (16, 8, 4, 2, 1)
DESCENT_EVALUATIONS = 400


@dataclass(frozen=True)
class Geometry:
    """One cell's compared layers in one orientation: disjoint boxes (x1, y1, x2, y2) in dbu, their
    exact areas, the merged outlines' vertices and the bounding box of all of them."""
    boxes: dict
    area: dict
    vertices: dict

    def judged(self, other: "Geometry") -> tuple[str, ...]:
        for group in (DEVICE_LAYERS, FIRST_METAL):
            layers = tuple(n for n in group if self.area[n] or other.area[n])
            if layers:
                return layers
        return ()

    def bbox(self, layers) -> tuple[int, int, int, int]:
        b = np.concatenate([self.boxes[n] for n in layers])
        return int(b[:, 0].min()), int(b[:, 1].min()), int(b[:, 2].max()), int(b[:, 3].max())

    def oriented(self, orient: str) -> "Geometry":
        (a, b), (c, d) = ORIENTS[orient]
        boxes, vertices = {}, {}
        for n, bx in self.boxes.items():
            xs = (a * bx[:, [0, 2]] + b * bx[:, [1, 3]])
            ys = (c * bx[:, [0, 2]] + d * bx[:, [1, 3]])
            boxes[n] = np.stack([xs.min(1), ys.min(1), xs.max(1), ys.max(1)], axis=1)
            v = self.vertices[n]
            vertices[n] = np.stack([a * v[:, 0] + b * v[:, 1], c * v[:, 0] + d * v[:, 1]], axis=1)
        return Geometry(boxes, dict(self.area), vertices)


def geometry(ly: kdb.Layout, cell: kdb.Cell, dbu: float | None = None) -> Geometry:
    """`cell`'s compared layers as boxes in units of `dbu` um (the layout's own by default)."""
    t = tech()
    dbu = dbu or ly.dbu
    scale = ly.dbu / dbu
    boxes, area, vertices = {}, {}, {}
    for name, kit_layers in LAYERS.items():
        r = kdb.Region()
        for k in kit_layers:
            li = ly.find_layer(*t.layer(k))
            if li is not None:
                r += kdb.Region(cell.begin_shapes_rec(li))
        r.merge()
        if abs(scale - 1) > 1e-12:
            r = r.transformed(kdb.ICplxTrans(scale))
        pieces = []
        for p in r.decompose_trapezoids_to_region().each():
            if not p.is_box():
                raise ValueError(f"{cell.name}: a {name} shape that is not a rectangle piece "
                                 f"({p}); the originality check compares Manhattan layouts")
            b = p.bbox()
            pieces.append((b.left, b.bottom, b.right, b.top))
        boxes[name] = np.array(pieces, dtype=np.int64).reshape(-1, 4)
        area[name] = int(r.area())
        if area[name] != int(((boxes[name][:, 2] - boxes[name][:, 0]) * (boxes[name][:, 3] - boxes[name][:, 1])).sum()):
            raise RuntimeError(f"{cell.name}: the {name} boxes do not tile its area")
        pts = []
        for p in r.each():
            pts += [(q.x, q.y) for q in p.each_point_hull()]
            for h in range(p.holes()):
                pts += [(q.x, q.y) for q in p.each_point_hole(h)]
        vertices[name] = np.array(pts, dtype=np.int64).reshape(-1, 2)
    return Geometry(boxes, area, vertices)


def _overlaps(a: np.ndarray, b: np.ndarray, offsets: np.ndarray) -> np.ndarray:
    """Exact common area of box sets `a` and `b` (each disjoint) with `b` moved by each offset."""
    if not len(a) or not len(b):
        return np.zeros(len(offsets), dtype=np.int64)
    dx = offsets[:, 0][:, None, None]
    dy = offsets[:, 1][:, None, None]
    ox = np.minimum(a[None, :, None, 2], b[None, None, :, 2] + dx) - np.maximum(a[None, :, None, 0], b[None, None, :, 0] + dx)
    oy = np.minimum(a[None, :, None, 3], b[None, None, :, 3] + dy) - np.maximum(a[None, :, None, 1], b[None, None, :, 1] + dy)
    np.maximum(ox, 0, out=ox)
    np.maximum(oy, 0, out=oy)
    return (ox * oy).sum(axis=(1, 2))


def xor_share(area_a: int, area_b: int, common: int) -> float:
    """XOR area over union area of two shapes with these areas and this much in common (two empty
    shapes coincide: 0)."""
    union = area_a + area_b - common
    return (union - common) / union if union else 0.0


def area_bound(ours: Geometry, kit: Geometry, layers) -> float:
    """The least score any alignment can give: a layer's XOR share is at least 1 - smaller/larger."""
    worst = 0.0
    for n in layers:
        a, b = ours.area[n], kit.area[n]
        if a or b:
            worst = max(worst, 1 - min(a, b) / max(a, b))
    return worst


@dataclass(frozen=True)
class Comparison:
    """One of our cells against one kit cell at the best alignment found."""
    ours: str
    kit: str
    orientation: str
    offset_um: tuple[float, float]     # where the kit cell's oriented origin lands in our cell
    shares: dict                        # layer -> XOR area / union area (None: neither cell has it)
    judged: tuple[str, ...]             # the layers the verdict reads

    @property
    def score(self) -> float:
        """The worst judged layer's share: a copy when at most LIMIT."""
        return max(self.shares[n] for n in self.judged)

    @property
    def copy(self) -> bool:
        return self.score <= LIMIT


class _Placement:
    """`kit` in one orientation against `ours`: the (worst share, sum of shares) of the judged
    layers at each offset tried (dbu), kept so that no offset is evaluated twice."""

    def __init__(self, ours: Geometry, kit: Geometry, layers, grid: int):
        self.ours, self.kit, self.layers, self.grid = ours, kit, layers, grid
        self.scores: dict[tuple[int, int], tuple[float, float]] = {}

    def evaluate(self, offsets) -> None:
        new = [o for o in dict.fromkeys(offsets) if o not in self.scores]
        if not new:
            return
        arr = np.array(new, dtype=np.int64)
        shares = [[xor_share(self.ours.area[n], self.kit.area[n], int(c))
                   for c in _overlaps(self.ours.boxes[n], self.kit.boxes[n], arr)] for n in self.layers]
        for k, o in enumerate(new):
            s = [sh[k] for sh in shares]
            self.scores[o] = (max(s), sum(s))

    def starts(self) -> list[tuple[int, int]]:
        """Offsets where the two cells' bounding boxes line up (corners, edge centres, centre) and
        the VOTED_OFFSETS offsets at which the most vertices of the judged layers coincide."""
        ours, kit, layers, g = self.ours, self.kit, self.layers, self.grid
        out = []
        ob, kb = ours.bbox(layers), kit.bbox(layers)
        for fx in (0.0, 0.5, 1.0):
            for fy in (0.0, 0.5, 1.0):
                out.append((int(round((ob[0] + fx * (ob[2] - ob[0]) - kb[0] - fx * (kb[2] - kb[0])) / g)) * g,
                            int(round((ob[1] + fy * (ob[3] - ob[1]) - kb[1] - fy * (kb[3] - kb[1])) / g)) * g))
        # an offset (dx, dy) as one integer, so that the votes are counted by a 1-D sort
        keys = [((ours.vertices[n][:, None, 0] - kit.vertices[n][None, :, 0]) << 32)
                + (ours.vertices[n][:, None, 1] - kit.vertices[n][None, :, 1])
                for n in layers if len(ours.vertices[n]) and len(kit.vertices[n])]
        if keys:
            values, counts = np.unique(np.concatenate([k.ravel() for k in keys]), return_counts=True)
            for k in np.argsort(-counts, kind="stable")[:VOTED_OFFSETS]:
                dy = int((values[k] + (1 << 31)) % (1 << 32)) - (1 << 31)
                out.append((int((values[k] - dy) >> 32), dy))
        out = list(dict.fromkeys(out))
        self.evaluate(out)
        return out

    def descend(self, at: tuple[int, int]) -> tuple[int, int]:
        """From `at`, move to the best of the eight neighbours while that improves, with steps of
        DESCENT_STEPS grid units, at most DESCENT_EVALUATIONS new offsets."""
        budget = DESCENT_EVALUATIONS
        for step in DESCENT_STEPS:
            s = step * self.grid
            while budget > 0:
                around = [(at[0] + i * s, at[1] + j * s) for i in (-1, 0, 1) for j in (-1, 0, 1) if i or j]
                budget -= sum(o not in self.scores for o in around)
                self.evaluate(around)
                nxt = min(around, key=lambda o: (self.scores[o], o))
                if self.scores[nxt] >= self.scores[at]:
                    break
                at = nxt
        return at


def compare(ours: Geometry, kit: Geometry, ours_name: str, kit_name: str, dbu: float) -> Comparison:
    """`ours` against `kit` at the best alignment found over the eight orientations: the starting
    offsets of every orientation are scored, the DESCENT_STARTS best of them (over all
    orientations) improved by descent, and the least (worst share, sum of shares) kept."""
    layers = ours.judged(kit)
    if not layers:
        raise ValueError(f"{ours_name} and {kit_name}: neither has a shape on any compared layer")
    grid = max(1, round(tech().grid / dbu))
    placements = {o: _Placement(ours, kit.oriented(o), layers, grid) for o in ORIENTS}
    pool = sorted((p.scores[s], o, s) for o, p in placements.items() for s in p.starts())
    best = None
    for _, o, start in pool[:DESCENT_STARTS]:
        p = placements[o]
        at = p.descend(start)
        if best is None or (p.scores[at], o, at) < best:
            best = (p.scores[at], o, at)
    _, orient, offset = best
    k = placements[orient].kit
    arr = np.array([offset], dtype=np.int64)
    shares = {n: xor_share(ours.area[n], k.area[n], int(_overlaps(ours.boxes[n], k.boxes[n], arr)[0]))
              if ours.area[n] or k.area[n] else None for n in LAYERS}
    return Comparison(ours_name, kit_name, orient, (offset[0] * dbu, offset[1] * dbu), shares, layers)


@dataclass
class Verdict:
    """One of our cells against every kit cell."""
    cell: str
    aligned: int = 0                     # kit cells aligned with it (the rest ruled out by area)
    ruled_out: int = 0
    least_bound: float = 1.0             # the least area bound among the kit cells ruled out
    nearest: Comparison | None = None    # the least score among the kit cells aligned
    copies: list = field(default_factory=list)


@lru_cache(maxsize=2)
def _kit_geometries(gds: str, dbu: float) -> tuple[tuple[str, Geometry], ...]:
    ly = kdb.Layout()
    try:
        ly.read(gds)
    except RuntimeError as e:
        raise ValueError(f"{gds}: not a layout the kit's cells can be read from ({str(e).splitlines()[0]})") from None
    cells = [c for c in ly.each_cell() if c.name.startswith(KIT_PREFIX)]
    if not cells:
        raise ValueError(f"{gds}: no {KIT_PREFIX}* cell in it")
    return tuple((c.name, geometry(ly, c, dbu)) for c in sorted(cells, key=lambda c: c.name))


def kit_geometries(dbu: float, gds: Path | None = None) -> tuple[tuple[str, Geometry], ...]:
    """Every top cell of the kit's GDS (by path from PDK_ROOT unless `gds` is given)."""
    path = Path(gds) if gds is not None else tools.kit(KIT_GDS)
    if not path.is_file():
        raise tools.ToolMissing(f"missing PDK file: {path}")
    return _kit_geometries(str(path.resolve()), dbu)


def judge(ly: kdb.Layout, cell: kdb.Cell, kit: tuple[tuple[str, Geometry], ...] | None = None) -> Verdict:
    """`cell` against every kit cell (`kit`: name and geometry pairs, the kit's GDS by default)."""
    ours = geometry(ly, cell)
    judged = DEVICE_LAYERS + FIRST_METAL
    if not any(ours.area[n] for n in judged):
        raise ValueError(f"{cell.name}: nothing on {', '.join(k for n in judged for k in LAYERS[n])} "
                         "to compare with the kit")
    kit = kit_geometries(ly.dbu) if kit is None else kit
    v = Verdict(cell.name)
    for name, kg in kit:
        layers = ours.judged(kg)
        bound = area_bound(ours, kg, layers)
        if bound > LIMIT:
            v.ruled_out += 1
            v.least_bound = min(v.least_bound, bound)
            continue
        c = compare(ours, kg, cell.name, name, ly.dbu)
        v.aligned += 1
        if v.nearest is None or (c.score, c.kit) < (v.nearest.score, v.nearest.kit):
            v.nearest = c
        if c.copy:
            v.copies.append(c)
    return v


def equal_kit_cells(ly: kdb.Layout, cell: kdb.Cell, width_um: float | None = None,
                    height_um: float | None = None) -> list[Comparison]:
    """The kit cells `cell` is a copy of. `width_um` and `height_um` (the frame) are accepted for
    the callers of the whole-cell check this replaced and not used: the cells are aligned on their
    devices, not on their frames."""
    for what, v in (("width_um", width_um), ("height_um", height_um)):
        if v is not None and not (math.isfinite(v) and v > 0):
            raise ValueError(f"{what} = {v}: must be a positive finite number")
    return judge(ly, cell).copies


def table(ly: kdb.Layout, names: list[str]) -> str:
    """Each cell's nearest kit cell and its shares, as a Markdown table."""
    lines = ["| cell | nearest kit cell | orientation | diffusion | poly | li1 | kit cells aligned | "
             "least area bound of the rest | copy of |", "|---|---|---|---:|---:|---:|---:|---:|---|"]
    for name in names:
        cell = ly.cell(name)
        if cell is None:
            raise ValueError(f"cell {name}: not in the layout")
        v = judge(ly, cell)
        n = v.nearest
        near = " | ".join([n.kit, n.orientation] + ["-" if n.shares[k] is None else f"{n.shares[k]:.3f}"
                                                    for k in ("diffusion", "poly", "li1")]) \
            if n else "none within the area bound | | | | "
        lines.append(f"| {name} | {near} | {v.aligned} | {v.least_bound:.3f} | "
                     f"{', '.join(c.kit for c in v.copies) or 'none'} |")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ebpcell.signoff.originality",
                                 description="Each cell of a layout against every kit sky130_fd_sc_hd cell, "
                                             "aligned on its devices: its nearest kit cell and the XOR shares.")
    ap.add_argument("gds", type=Path, help="layout (e.g. build/gds/ebpcell.gds)")
    ap.add_argument("cells", nargs="*", help="cell names (default: every cell named ebpcell__*)")
    a = ap.parse_args(argv)
    try:
        if not a.gds.is_file():
            raise ValueError(f"gds {a.gds}: no such file")
        ly = kdb.Layout()
        try:
            ly.read(str(a.gds))
        except RuntimeError as e:
            raise ValueError(f"gds {a.gds}: not a layout ({str(e).splitlines()[0]})") from None
        names = a.cells or sorted(c.name for c in ly.each_cell() if c.name.startswith(tech().template.prefix))
        if not names:
            raise ValueError(f"gds {a.gds}: no cell named {tech().template.prefix}*")
        sys.stdout.write(table(ly, names))
    except (ValueError, tools.ToolMissing) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
