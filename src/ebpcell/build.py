"""Build the library and its views from source into a build folder.

    build/gds/<cell>.gds, build/gds/ebpcell.gds   layout (every cell; the library file holds all)
    build/lef/ebpcell.lef                          LEF (our SITE and every cell, from the layout)
    build/spice/<cell>.spice                       Magic extraction with parasitic capacitance
    build/kit/<kit cell>.spice                     the compared kit cells extracted the same way (ebpcell.kit)
    build/lib/ebpcell__<corner>.lib                Liberty per corner, from ngspice on build/spice
    build/cost.md, build/cost.json                 CPU seconds of every characterisation deck (wait4),
                                                   by cell, corner and deck kind
    build/verilog/ebpcell.v                        behavioural Verilog with specify blocks
    build/klayout/ebpcell.lyt                      KLayout technology (the kit's .lyp by path)

Every file is written whole or not at all (temporary file + rename).
"""
from __future__ import annotations

import shutil
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from . import costs
from .cells.library import cells as all_cells, get
from .tech import tech

STEPS = ("gds", "lef", "spice", "liberty", "verilog", "klayout", "kit")
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
# The committed Liberty views: their setup/hold entries are where the constraint searches look
# first (views.liberty.constraint_hints; a hint never decides a result, tests/test_constraint_search.py)
VIEWS = Path(__file__).resolve().parents[2] / "views"


@dataclass
class Built:
    out: Path
    cells: dict                      # base -> Cell
    drawn: dict                      # base -> drawn object (.layout, .cell, .schematic)
    layout: kdb.Layout
    files: dict[str, Path] = field(default_factory=dict)
    seconds: dict[str, float] = field(default_factory=dict)


def select(names: list[str] | None) -> dict:
    if not names:
        return all_cells()
    return {get(n).base: get(n) for n in names}


@dataclass
class Drawn:
    """A cell as the build holds it after drawing: its layout cell and its schematic."""
    layout: kdb.Layout
    cell: kdb.Cell
    sites: int
    schematic: object


def _draw_one(base: str, path: str) -> tuple[str, int]:
    """Draw one cell in a worker process and write it to `path` (cells are independent; the
    generator's routing of the big ones takes seconds to a minute each)."""
    from .cells.library import get
    ly = kdb.Layout()
    ly.dbu = tech().dbu_um
    d = get(base).draw(ly)
    one = kdb.Layout()
    one.dbu = ly.dbu
    c = one.create_cell(d.cell.name)
    c.copy_tree(d.cell)
    one.write(path)
    return base, d.sites


def draw_all(selected: dict, workdir: Path | None = None, jobs: int | None = None,
             log=lambda line: None) -> tuple[kdb.Layout, dict]:
    """Draw every selected cell (in parallel processes) into one layout; log one line per cell as
    it is drawn. The scratch folder (in workdir) is removed however it ends."""
    import tempfile
    from concurrent.futures import ProcessPoolExecutor, as_completed
    from .cells.schematic import read_schematic
    from .signoff.tools import nproc
    ly = kdb.Layout()
    ly.dbu = tech().dbu_um
    tmp = Path(tempfile.mkdtemp(prefix="draw_", dir=workdir)) if workdir else Path(tempfile.mkdtemp(prefix="ebpcell_draw_"))
    try:
        paths = {b: str(tmp / f"{b}.gds") for b in selected}
        # biggest first so the pool stays busy
        order = sorted(selected, key=lambda b: -len(getattr(selected[b], "base", "")))
        sites = {}
        with ProcessPoolExecutor(max_workers=jobs or nproc()) as ex:
            futs = [ex.submit(_draw_one, b, paths[b]) for b in order]
            for k, f in enumerate(as_completed(futs), 1):
                b, sites[b] = f.result()
                log(f"[{k}/{len(order)}] draw {b}")
        drawn = {}
        for b, c in selected.items():
            part = kdb.Layout()
            part.read(paths[b])
            src = part.cell(c.name)
            dst = ly.create_cell(c.name)
            dst.copy_tree(src)
            drawn[b] = Drawn(ly, dst, sites[b], read_schematic(c.name, allow_empty=c.kind in ("tap", "fill")))
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    return ly, drawn


def write_gds(built: Built, log=lambda line: None) -> None:
    from .files import atomic_write
    gdir = built.out / "gds"
    for k, (b, d) in enumerate(built.drawn.items(), 1):
        one = kdb.Layout()
        one.dbu = built.layout.dbu
        c = one.create_cell(d.cell.name)
        c.copy_tree(d.cell)
        atomic_write(gdir / f"{d.cell.name}.gds", lambda p, one=one: one.write(str(p)))
        log(f"[{k}/{len(built.drawn)}] gds {b}")
    atomic_write(gdir / "ebpcell.gds", lambda p: built.layout.write(str(p)))
    built.files["gds"] = gdir / "ebpcell.gds"
    log(f"gds: {built.files['gds']} ({len(built.drawn)} cells)")


KLAYOUT_LYP = "libs.tech/klayout/tech/sky130A.lyp"


def preflight(steps) -> None:
    """Every tool and kit file that `steps` will use, checked before the build writes anything
    (raises ToolMissing naming the first one missing). Drawing, LEF and Verilog need neither."""
    from .signoff import tools
    if "spice" in steps or "liberty" in steps:
        tools.require("magic")
        tools.magicrc()
    if "liberty" in steps:
        tools.require("ngspice")
        tools.spice_lib()
    if "klayout" in steps:
        tools.kit(KLAYOUT_LYP)
    if "kit" in steps:
        from .kit import GDS
        tools.require("magic")
        tools.magicrc()
        tools.kit(GDS)


def write_lyt(out: Path) -> Path:
    from .files import atomic_write
    from .signoff.tools import kit
    lyp = kit(KLAYOUT_LYP)
    t = tech()
    text = f"""<?xml version="1.0" encoding="utf-8"?>
<technology>
 <name>ebpcell</name>
 <description>ebpcell on SKY130 (layer properties are the kit's, by path)</description>
 <dbu>{t.dbu_um}</dbu>
 <base-path>{out.parent.resolve()}</base-path>
 <layer-properties_file>{lyp}</layer-properties_file>
 <add-other-layers>true</add-other-layers>
 <reader-options><gds2><box-mode>1</box-mode></gds2></reader-options>
</technology>
"""
    atomic_write(out, lambda p: p.write_text(text))
    return out


def build_library(names: list[str] | None = None, out: Path = Path("build"), steps=STEPS,
                  corners=CORNERS, log=print, hints: Path | None = VIEWS) -> Built:
    """Build `names` (default: every cell) into `out`. Cell names, steps, tools and the kit are
    checked before any folder is made; `log` gets one line per cell and step as each finishes
    ("[3/21] draw dicelat_1"), then the seconds per step and the characterisation's CPU seconds.
    hints: a folder of Liberty files whose setup/hold entries the searches probe first (None:
    none, every search from its neighbours)."""
    unknown = [s for s in steps if s not in STEPS]
    if unknown:
        raise ValueError(f"unknown build step(s) {', '.join(unknown)}; steps: {', '.join(STEPS)}")
    selected = select(names)          # raises ValueError naming the known cells
    preflight(steps)                  # raises ToolMissing naming the tool or kit file
    if "liberty" in steps:
        from .views.liberty import constraint_hints
        hinted = constraint_hints(hints, list(corners))   # raises ValueError naming an unreadable file
    out = Path(out)
    t0 = time.monotonic()
    (out / "work").mkdir(parents=True, exist_ok=True)
    ly, drawn = draw_all(selected, out / "work", log=log)
    built = Built(out, selected, drawn, ly)
    built.seconds["draw"] = time.monotonic() - t0
    if "gds" in steps:
        t0 = time.monotonic()
        write_gds(built, log)
        built.seconds["gds"] = time.monotonic() - t0
    if "lef" in steps:
        from .views.lef import write_lef
        t0 = time.monotonic()
        built.files["lef"] = write_lef([(selected[b], drawn[b]) for b in selected], out / "lef" / "ebpcell.lef")
        built.seconds["lef"] = time.monotonic() - t0
        log(f"lef: {built.files['lef']} ({len(selected)} cells)")
    spice = {}
    if "spice" in steps or "liberty" in steps:
        from .signoff.lvs import extract
        t0 = time.monotonic()
        work = out / "work" / "extract"
        gds = out / "gds" / "ebpcell.gds"
        if not gds.exists():
            write_gds(built)
        log(f"spice: Magic extraction with C of {len(drawn)} cells (one run)")
        got = extract(gds, [d.cell.name for d in drawn.values()], work, mode="c")
        from .files import atomic_write
        for k, (b, d) in enumerate(drawn.items(), 1):
            dst = out / "spice" / f"{d.cell.name}.spice"
            atomic_write(dst, lambda p, src=got[d.cell.name]: shutil.copyfile(src, p))
            spice[b] = dst
            log(f"[{k}/{len(drawn)}] spice {b}")
        built.seconds["spice"] = time.monotonic() - t0
    cpu = None
    if "liberty" in steps:
        from .char.spice import COSTS
        from .views.liberty import build_libraries
        t0 = time.monotonic()
        first = len(COSTS)
        # the areas from the cells as drawn above (characterize would draw each again)
        t = tech()
        areas = {b: round(d.sites * t.template.site_width * t.template.height, 6) for b, d in drawn.items()}
        libs = build_libraries(selected, spice, list(corners), out / "lib", workdir=out / "work" / "char", log=log,
                               hints=hinted, areas=areas)
        for corner, path in libs.items():
            built.files[f"lib:{corner}"] = path
            log(f"liberty: {path}")
        built.seconds["liberty " + ", ".join(corners)] = time.monotonic() - t0
        built.files["cost"], cpu = costs.write(COSTS[first:], out)
        log(f"cost: {built.files['cost']} (CPU seconds per cell, corner and deck kind)")
    if "verilog" in steps:
        from .views.verilog import write_verilog
        t0 = time.monotonic()
        built.files["verilog"] = write_verilog(list(selected.values()), out / "verilog" / "ebpcell.v")
        built.seconds["verilog"] = time.monotonic() - t0
        log(f"verilog: {built.files['verilog']} ({len(selected)} cells)")
    if "klayout" in steps:
        built.files["lyt"] = write_lyt(out / "klayout" / "ebpcell.lyt")
        log(f"klayout: {built.files['lyt']}")
    if "kit" in steps:
        from .kit import write_build
        t0 = time.monotonic()
        built.files["kit"] = write_build(out)
        log(f"kit: {built.files['kit']} (Magic extraction with C of the compared sky130_fd_sc_hd cells, one run)")
        built.seconds["kit (extraction)"] = time.monotonic() - t0
    for k, v in built.seconds.items():
        log(f"  {k:<24s} {v:7.1f} s")
    if cpu is not None:
        log(f"  {'characterisation (CPU)':<24s} {cpu:7.1f} s of ngspice in {len(COSTS[first:])} decks (build/cost.md)")
    return built

