"""DRC with both engines, batched: Magic (drc(full) style, the kit's magicrc) and the kit's KLayout
deck sky130A_mr.drc with every rule group switched on (feol, beol, offgrid, floating_met).

Many targets (cells) are flattened side by side into one layout, spaced farther apart than the
latch-up distance so no target borrows another's taps, and each engine runs once on the lot.
Every violation box is mapped back to the target it lies in; one outside every target is kept
under "<unplaced>" so it can never vanish.

The deck's rule groups are switches, and a group that is off checks nothing and says nothing (the
floating-metal rules m1.x ... m5.x run inside the BEOL section and log no section of their own). So
KLayout runs on the batch with one probe beside it per group the sign-off claims (deck_group_probes):
a shape that only that group reports. A probe that goes unreported, or is reported by another rule,
fails the run: the group did not run as switched on.
"""
from __future__ import annotations

import math
import re
import time
import xml.etree.ElementTree as ET
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ..tech import tech
from . import tools
from .target import check_target

# KLayout deck switches: the deck checks nothing without them (see ../shared/notes/toolchain.md)
KLAYOUT_SWITCHES = {"feol": "1", "beol": "1", "offgrid": "1", "floating_met": "1"}
# what the deck logs on entering each group's section (floating_met logs nothing of its own)
DECK_LOG_SECTIONS = ("FEOL section", "BEOL section", "OFFGRID-ANGLES section")


@dataclass(frozen=True)
class GroupProbe:
    """A shape that one rule group of the kit's KLayout deck reports and no other rule does."""
    layer: str                                  # rule-table layer name (drawing purpose)
    points: tuple[tuple[int, int], ...]         # polygon, dbu, from the probe's own origin
    rules: frozenset[str]                       # the deck's categories it raises, all and only these
    what: str


def _box_points(w: int, h: int) -> tuple[tuple[int, int], ...]:
    return ((0, 0), (w, 0), (w, h), (0, h))


def deck_group_probes() -> dict[str, GroupProbe]:
    """The probe of every rule group the sign-off claims to run. A fixed list: it does not follow
    KLAYOUT_SWITCHES, so a group switched off there goes unreported here and fails the run. Each probe
    is reported by its group alone: tests/test_drc_groups.py runs the deck with each group off in turn
    (the floating-metal rules sit inside the BEOL section, so beol off silences that probe too)."""
    t = tech()
    half = lambda rule: t.snap_up(t.r(rule) / 2)
    g, one = t.grid_dbu, 1                      # one dbu: off the manufacturing grid
    side = t.dbu(0.6, "floating met1 probe")    # well above m1.1 width and m1.6 area
    return {
        "feol": GroupProbe("nwell", _box_points(half("nwell.1"), t.dbu(2.0)), frozenset({"nwell.1"}),
                           "nwell half as wide as nwell.1"),
        "beol": GroupProbe("li1", _box_points(half("li.1"), t.dbu(1.0)), frozenset({"li.1"}),
                           "li1 half as wide as li.1"),
        # an L of li1 whose inner corner lies one dbu off the grid; its outline (and so where the batch
        # places it) stays on the grid, its widths and area pass li.1 and li.6
        "offgrid": GroupProbe("li1", ((0, 0), (200 * g, 0), (200 * g, 200 * g), (100 * g, 200 * g),
                                      (100 * g, 100 * g + one), (0, 100 * g + one)),
                              frozenset({"li_OFFGRID"}), "li1 with a vertex one dbu off the grid"),
        "floating_met": GroupProbe("met1", _box_points(side, side), frozenset({"m1.x"}),
                                   "met1 square touching no mcon and no via"),
    }


@dataclass
class Violation:
    engine: str
    rule: str
    box: tuple[float, float, float, float]    # um, in the target's own coordinates

    def __str__(self) -> str:
        return f"{self.engine}: {self.rule} at ({self.box[0]:.3f}, {self.box[1]:.3f})"


@dataclass
class DrcResult:
    targets: list[str]
    violations: dict[str, list[Violation]] = field(default_factory=dict)
    seconds: dict[str, float] = field(default_factory=dict)

    def errors(self, target: str, engine: str | None = None) -> list[Violation]:
        return [v for v in self.violations.get(target, []) if engine is None or v.engine == engine]

    def clean(self, target: str) -> bool:
        return not self.errors(target)

    def count(self, engine: str) -> int:
        return sum(1 for vs in self.violations.values() for v in vs if v.engine == engine)


def _flat_copy(src: kdb.Layout, cell: kdb.Cell, into: kdb.Layout, name: str) -> kdb.Cell:
    """Copy `cell` with its hierarchy into `into` and flatten it there (as `name`)."""
    new = into.create_cell(name)
    new.copy_tree(cell)
    new.flatten(True)
    return new


def _batch_gap() -> int:
    """Space between the batch's targets and probes (dbu): past the latch-up distance, so none
    borrows another's taps or meets another's shapes."""
    t = tech()
    return t.dbu(round(t.latchup["max_distance"] + 1.0, 3), "gap")


def build_batch(targets: dict[str, tuple[kdb.Layout, kdb.Cell]]) -> tuple[kdb.Layout, dict[str, kdb.Box]]:
    """Place flattened copies of the targets in a grid in one top cell BATCH; return the layout and
    each target's placed box (dbu). Targets are flattened into BATCH itself, so both engines see one
    flat cell."""
    t = tech()
    gap = _batch_gap()
    ly = kdb.Layout()
    ly.dbu = t.dbu_um
    top = ly.create_cell("BATCH")
    placed: dict[str, kdb.Box] = {}
    n = len(targets)
    cols = max(1, math.ceil(math.sqrt(n)))
    x = y = 0
    row_h = 0
    for i, (name, (src, cell)) in enumerate(targets.items()):
        tmp = _flat_copy(src, cell, ly, f"T{i}")
        bb = tmp.bbox()
        if i and i % cols == 0:
            x = 0
            y += row_h + gap
            row_h = 0
        tr = kdb.Trans(x - bb.left, y - bb.bottom)
        top.insert(kdb.CellInstArray(tmp.cell_index(), tr))
        placed[name] = bb.transformed(tr)
        x += bb.width() + gap
        row_h = max(row_h, bb.height())
    top.flatten(True)
    return ly, placed


def place_group_probes(ly: kdb.Layout) -> dict[str, kdb.Box]:
    """Add every group's probe to BATCH, in a row right of what it holds, each a latch-up distance
    from the rest (on the grid, whatever the targets are); return each probe's placed box (dbu)."""
    t = tech()
    top = ly.cell("BATCH")
    gap = _batch_gap()
    bb = top.bbox()
    x, y = t.snap_up(bb.right + gap), t.snap_up(bb.bottom)
    placed = {}
    for group, probe in deck_group_probes().items():
        poly = kdb.Polygon([kdb.Point(x + px, y + py) for px, py in probe.points])
        top.shapes(ly.layer(*t.layer(probe.layer))).insert(poly)
        placed[group] = poly.bbox()
        x = t.snap_up(poly.bbox().right + gap)
    return placed


MAGIC_DRC_TCL = r"""
gds read {gds}
load BATCH
select top cell
expand
drc style drc(full)
drc check
drc catchup
set f [open {out} w]
foreach {{why boxes}} [drc listall why] {{
  foreach b $boxes {{
    puts $f "[join $b {{ }}]\t$why"
  }}
}}
close $f
quit -noprompt
"""


def magic_drc(gds: Path, workdir: Path) -> list[tuple[str, tuple[float, float, float, float]]]:
    tools.require("magic")
    out = workdir / "magic_drc.txt"
    if out.exists():
        out.unlink()
    script = workdir / "magic_drc.tcl"
    script.write_text(MAGIC_DRC_TCL.format(gds=gds.resolve(), out=out.resolve()))
    r = tools.run(["magic", "-dnull", "-noconsole", "-rcfile", str(tools.magicrc()), str(script.resolve())], cwd=workdir)
    if not out.exists():
        raise RuntimeError(f"Magic DRC did not finish on {gds}:\n{r.stdout[-2000:]}\n{r.stderr[-2000:]}")
    # drc listall why boxes are in Magic internal units; the sky130A magicrc sets 0.005 um each
    # (checked: '2 Magic internal units = 1 Lambda', lambda 0.01 um)
    unit = 0.005
    tiles: dict[str, kdb.Region] = {}
    for line in out.read_text().splitlines():
        if not line.strip():
            continue
        coords, why = line.split("\t", 1)
        tiles.setdefault(why, kdb.Region()).insert(kdb.Box(*(int(v) for v in coords.split())))
    # Magic lists the tiles of its error plane, which other layers' edges cut up (measured: one
    # met1 spacing error came as 6 tiles); one error is one connected area of tiles of one rule.
    # (A spacing error is two areas, the part of each shape too near the other, as Magic counts it.)
    res = []
    for why, region in tiles.items():
        for area in region.merged().each():
            b = area.bbox()
            res.append((why, (b.left * unit, b.bottom * unit, b.right * unit, b.top * unit)))
    return res


def klayout_drc(gds: Path, workdir: Path, probes: dict[str, tuple[float, float, float, float]],
                threads: int | None = None) -> list[tuple[str, tuple[float, float, float, float]]]:
    """The kit's deck on `gds`, which holds the group probes at `probes` (um boxes, as
    place_group_probes placed them); the violations off the probes. RuntimeError when the deck did not
    finish, or a probe shows that its group did not run as switched on."""
    tools.require("klayout")
    report = (workdir / "klayout_drc.lyrdb").resolve()
    if report.exists():
        report.unlink()
    cmd = ["klayout", "-b", "-r", str(tools.klayout_deck()), "-rd", f"input={gds.resolve()}",
           "-rd", f"report={report}", "-rd", "top_cell=BATCH", "-rd", f"thr={threads or tools.nproc()}"]
    for k, v in KLAYOUT_SWITCHES.items():
        cmd += ["-rd", f"{k}={v}"]
    r = tools.run(cmd, cwd=workdir)
    if not report.exists():
        raise RuntimeError(f"KLayout DRC did not finish on {gds}:\n{r.stdout[-2000:]}\n{r.stderr[-2000:]}")
    # the deck must really have run its groups: its log names each section it entered (floating_met
    # has none), and each group's probe raised its rules
    problems = [f"its log names no {section!r}" for section in DECK_LOG_SECTIONS if section not in r.stdout]
    rest, probe_problems = check_group_probes(parse_lyrdb(report), probes)
    problems += probe_problems
    if problems:
        switches = " ".join(f"{k}={v}" for k, v in KLAYOUT_SWITCHES.items())
        raise RuntimeError(f"KLayout deck rule groups not run as the sign-off claims ({switches}): " + "; ".join(problems))
    return rest


def check_group_probes(items: list[tuple[str, tuple[float, float, float, float]]],
                       probes: dict[str, tuple[float, float, float, float]]
                       ) -> tuple[list[tuple[str, tuple[float, float, float, float]]], list[str]]:
    """Hold each probe's findings to its group's rules: the items off the probes, and one line per
    problem. Every group of deck_group_probes() must have its probe placed, every group switched on
    must have a probe, and each probe must raise all of its rules and nothing else: a rule missing
    means its group did not run (switched off, or the deck changed), a rule more means the probe no
    longer tells one group from the rest."""
    expected = deck_group_probes()
    problems = [f"{g}: switched on ({g}={KLAYOUT_SWITCHES[g]}) but has no probe"
                for g in KLAYOUT_SWITCHES if KLAYOUT_SWITCHES[g] in ("1", "true") and g not in expected]
    problems += [f"{g}: its probe was not placed" for g in expected if g not in probes]
    found: dict[str, set[str]] = {g: set() for g in probes}
    rest = []
    for rule, box in items:
        cx, cy = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
        home = next((g for g, (x1, y1, x2, y2) in probes.items()
                     if x1 - 1 <= cx <= x2 + 1 and y1 - 1 <= cy <= y2 + 1), None)
        if home is None:
            rest.append((rule, box))
        else:
            found[home].add(rule)
    for g, probe in expected.items():
        if g not in found:
            continue
        missing, more = sorted(probe.rules - found[g]), sorted(found[g] - probe.rules)
        if missing:
            problems.append(f"{g}: its probe ({probe.what}) raised no {', '.join(missing)}: the group did not run")
        if more:
            problems.append(f"{g}: its probe ({probe.what}) also raised {', '.join(more)}")
    return rest, problems


def parse_lyrdb(path: Path) -> list[tuple[str, tuple[float, float, float, float]]]:
    root = ET.parse(path).getroot()
    res = []
    for item in root.find("items") or []:
        cat = (item.findtext("category") or "").strip("'")
        vals = item.find("values")
        text = "" if vals is None or not len(vals) else (vals[0].text or "")
        res.append((cat, _bbox_of_value(text)))
    return res


def _bbox_of_value(text: str) -> tuple[float, float, float, float]:
    """The bounding box of a KLayout marker value: 'polygon: (x,y;x,y;...)', 'edge-pair: (..)/(..)',
    'box: (x,y;x,y)' etc. All numbers in the value are coordinates in um."""
    nums = [float(v) for v in re.findall(r"-?\d+(?:\.\d+)?(?:e-?\d+)?", text.split(":", 1)[-1])]
    if len(nums) < 2:
        return (math.nan,) * 4
    xs, ys = nums[0::2], nums[1::2]
    return (min(xs), min(ys), max(xs), max(ys))


def run_drc(targets: dict[str, tuple[kdb.Layout, kdb.Cell]], workdir: Path,
            engines: tuple[str, ...] = ("magic", "klayout")) -> DrcResult:
    """Both engines on a batch of targets; violations mapped back to targets."""
    t = tech()
    for name, (src, cell) in targets.items():     # before anything is written
        check_target(src, cell, f"DRC target {name}")
    workdir = workdir.resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    gds = workdir / "batch.gds"
    ly, placed = build_batch(targets)
    ly.write(str(gds))
    # KLayout's copy of the batch carries the group probes; Magic's does not: the offgrid probe's
    # vertex is finer than Magic's grid, and Magic then rescales the whole batch (measured: "units
    # rescaled by factor of 5 / 1"), which magic_drc's 0.005 um unit does not allow for
    probe_gds = workdir / "batch_probed.gds"
    probes = {}
    if "klayout" in engines:
        probes = {g: (t.um(b.left), t.um(b.bottom), t.um(b.right), t.um(b.top)) for g, b in place_group_probes(ly).items()}
        ly.write(str(probe_gds))
    result = DrcResult(targets=list(targets))
    raw: dict[str, list] = {}
    def timed(fn):
        t0 = time.monotonic()
        r = fn()
        return r, time.monotonic() - t0

    jobs = {"magic": lambda: magic_drc(gds, workdir), "klayout": lambda: klayout_drc(probe_gds, workdir, probes)}
    with ThreadPoolExecutor(max_workers=len(engines)) as ex:
        futs = {e: ex.submit(timed, jobs[e]) for e in engines}
        for e, f in futs.items():
            raw[e], result.seconds[e] = f.result()
    um = lambda b: (t.um(b.left), t.um(b.bottom), t.um(b.right), t.um(b.top))
    boxes = {name: um(b) for name, b in placed.items()}
    for e, items in raw.items():
        for rule, (x1, y1, x2, y2) in items:
            home = "<unplaced>"
            cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
            for name, (bx1, by1, bx2, by2) in boxes.items():
                if bx1 - 1 <= cx <= bx2 + 1 and by1 - 1 <= cy <= by2 + 1:
                    home = name
                    break
            ox, oy = (boxes[home][0], boxes[home][1]) if home in boxes else (0.0, 0.0)
            orig = _origin(targets, home)
            v = Violation(e, rule, (x1 - ox + orig[0], y1 - oy + orig[1], x2 - ox + orig[0], y2 - oy + orig[1]))
            result.violations.setdefault(home, []).append(v)
    return result


def _origin(targets, name) -> tuple[float, float]:
    """Lower-left of a target's own bounding box (um), to report violations in its coordinates."""
    if name not in targets:
        return (0.0, 0.0)
    ly, cell = targets[name]
    bb = cell.bbox()
    return (bb.left * ly.dbu, bb.bottom * ly.dbu)
