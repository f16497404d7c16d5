"""DRC with both engines, batched: Magic (drc(full) style, the kit's magicrc) and the kit's KLayout
deck sky130A_mr.drc with every rule group switched on (feol, beol, offgrid, floating_met).

Many targets (cells) are flattened side by side into one layout, spaced farther apart than the
latch-up distance so no target borrows another's taps, and each engine runs once on the lot.
Every violation box is mapped back to the target it lies in; one outside every target is kept
under "<unplaced>" so it can never vanish.
"""
from __future__ import annotations

import math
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


def build_batch(targets: dict[str, tuple[kdb.Layout, kdb.Cell]], gds: Path) -> dict[str, kdb.Box]:
    """Place flattened copies of the targets in a grid in one top cell BATCH; return each target's
    placed box (dbu). Targets are flattened into BATCH itself, so both engines see one flat cell."""
    t = tech()
    gap = t.dbu(round(t.latchup["max_distance"] + 1.0, 3), "gap")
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
    ly.write(str(gds))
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


def klayout_drc(gds: Path, workdir: Path, threads: int | None = None) -> list[tuple[str, tuple[float, float, float, float]]]:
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
    # the deck must really have run its groups: its log names each section it entered
    for section in ("FEOL section", "BEOL section", "OFFGRID-ANGLES section"):
        if section not in r.stdout:
            raise RuntimeError(f"KLayout deck did not run its {section!r}; switches not taken?")
    return parse_lyrdb(report)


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
    import re
    nums = [float(v) for v in re.findall(r"-?\d+(?:\.\d+)?(?:e-?\d+)?", text.split(":", 1)[-1])]
    if len(nums) < 2:
        return (math.nan,) * 4
    xs, ys = nums[0::2], nums[1::2]
    return (min(xs), min(ys), max(xs), max(ys))


def run_drc(targets: dict[str, tuple[kdb.Layout, kdb.Cell]], workdir: Path,
            engines: tuple[str, ...] = ("magic", "klayout")) -> DrcResult:
    """Both engines on a batch of targets; violations mapped back to targets."""
    import time
    t = tech()
    for name, (src, cell) in targets.items():     # before anything is written
        check_target(src, cell, f"DRC target {name}")
    workdir = workdir.resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    gds = workdir / "batch.gds"
    placed = build_batch(targets, gds)
    result = DrcResult(targets=list(targets))
    raw: dict[str, list] = {}
    def timed(fn):
        t0 = time.monotonic()
        r = fn()
        return r, time.monotonic() - t0

    jobs = {"magic": lambda: magic_drc(gds, workdir), "klayout": lambda: klayout_drc(gds, workdir)}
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
