"""The `ebpcell` command: draw a PCell, run DRC or LVS, list and build cells, find Qcrit, without writing Python.

Exit codes: 0 success, 1 a check failed (DRC errors, LVS mismatch), 2 bad input or missing tool or
kit (one line naming the parameter, the value and the limit; nothing written).
"""
from __future__ import annotations

import argparse
import contextlib
import re
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as kdb

from .build import VIEWS
from .files import atomic_write, atomic_write_all, check_output
from .limits import Limit
from .signoff.target import check_target
from .signoff.tools import ToolMissing


class UsageError(Exception):
    pass


# what a command raises on bad input (a parameter, file or path; a missing tool or kit): one line, exit 2
BAD_INPUT = (UsageError, ValueError, ToolMissing)
SHOW = Limit("--show", 0, None, whole=True)


def parse_kv(items: list[str]) -> dict[str, str]:
    out = {}
    for it in items:
        if "=" not in it:
            raise UsageError(f"parameter {it!r} must be written key=value")
        k, v = it.split("=", 1)
        out[k.strip()] = v.strip()
    return out


def cmd_pcell(a) -> int:
    from .pcells import PCELLS, cell_name, coerce, draw_pcell, fet_netlist
    from .tech import tech
    if a.name not in PCELLS:
        raise UsageError(f"unknown PCell {a.name!r}; known: {', '.join(PCELLS)}")
    raw = parse_kv(a.params)
    params = coerce(a.name, raw)
    if a.netlist and a.name != "fet":
        raise UsageError("--netlist is only for the fet PCell")
    # every output path is checked before anything is drawn or written
    out = check_output(a.output, "-o")
    try:
        kdb.SaveLayoutOptions().set_format_from_filename(out.name)
    except RuntimeError:
        raise UsageError(f"-o={a.output}: klayout cannot tell a layout format from the name "
                         f"(end it in .gds, .gds.gz or .oas)") from None
    net = check_output(a.netlist, "--netlist") if a.netlist else None
    if net is not None and net.resolve() == out.resolve():
        raise UsageError(f"-o and --netlist name the same file {a.output}")
    if a.name == "fet" and "labels" not in raw:
        params["labels"] = True            # a lone device needs its pins for LVS
    ly = kdb.Layout()
    ly.dbu = tech().dbu_um
    name = cell_name(a.name, params)
    top = ly.create_cell(name)
    draw_pcell(a.name, ly, top, params)     # raises ValueError naming the parameter and rule
    files = [(out, lambda p: ly.write(str(p)))]
    if net is not None:
        text = fet_netlist(name, params["device"], params["w"], params["l"], params["nf"])
        files.append((net, lambda p: p.write_text(text)))
    atomic_write_all(files)                 # both or neither
    print(f"wrote {a.output} (top cell {name})" + (f" and {a.netlist}" if a.netlist else ""))
    return 0


def _read_top(path: str, top: str | None) -> tuple[kdb.Layout, kdb.Cell]:
    p = Path(path)
    if not p.is_file():
        raise UsageError(f"layout file {path!r} " + ("is a folder" if p.is_dir() else "does not exist"))
    ly = kdb.Layout()
    try:
        ly.read(str(p))
    except RuntimeError as e:               # not a layout: klayout names the reason
        why = str(e).split(" in Layout.read")[0].splitlines()[0]
        raise UsageError(f"{path} is not a layout file klayout can read (GDS, OASIS, ...): {why}") from None
    if top:
        c = ly.cell(top)
        if c is None:
            raise UsageError(f"{path} has no cell {top!r}; top cells: {', '.join(x.name for x in ly.top_cells())}")
        return ly, c
    tops = ly.top_cells()
    if not tops:
        raise UsageError(f"{path} holds no cell")
    if len(tops) != 1:
        raise UsageError(f"{path} has {len(tops)} top cells ({', '.join(x.name for x in tops)}); name one with --top")
    return ly, tops[0]


@contextlib.contextmanager
def _workdir(a):
    """--workdir (kept), else a temporary folder that is removed however the run ends. A --workdir
    this run made is removed again when the run stops on bad input (nothing written)."""
    if a.workdir:
        d = check_output(a.workdir, "--workdir", folder=True)
        made = d.absolute()
        while not made.parent.exists():     # the outermost folder this run creates
            made = made.parent
        fresh = not made.exists()
        d.mkdir(parents=True, exist_ok=True)
        try:
            yield d
        except BAD_INPUT:
            if fresh:
                shutil.rmtree(made, ignore_errors=True)
            raise
        return
    d = Path(tempfile.mkdtemp(prefix="ebpcell_"))
    try:
        yield d
    finally:
        shutil.rmtree(d, ignore_errors=True)


def cmd_drc(a) -> int:
    from .signoff import tools
    from .signoff.drc import run_drc
    ly, cell = _read_top(a.gds, a.top)
    for t in ("magic", "klayout"):          # before any scratch folder is made
        tools.require(t)
    tools.magicrc()
    tools.klayout_deck()
    check_target(ly, cell, f"in {a.gds}")
    with _workdir(a) as wd:
        res = run_drc({cell.name: (ly, cell)}, wd)
    n = 0
    for name in [cell.name, "<unplaced>"]:
        for v in res.errors(name):
            n += 1
            if n <= a.show:
                print(f"{name}: {v}")
    for e in ("magic", "klayout"):
        print(f"{e}: {res.count(e)} errors ({res.seconds.get(e, 0):.1f} s)")
    print("DRC " + ("clean" if n == 0 else f"FAILED: {n} errors in {cell.name}"))
    return 0 if n == 0 else 1


def cmd_lvs(a) -> int:
    from .signoff import tools
    from .signoff.lvs import run_lvs
    ly, cell = _read_top(a.gds, a.top)
    net = Path(a.netlist)
    if not net.is_file():
        raise UsageError(f"netlist {a.netlist!r} " + ("is a folder" if net.is_dir() else "does not exist"))
    try:
        text = net.read_text()
    except UnicodeDecodeError:
        raise UsageError(f"netlist {a.netlist} is not a text (SPICE) file") from None
    subckts = re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)
    if not subckts:
        raise UsageError(f"{a.netlist} has no .subckt")
    ref = cell.name if cell.name in subckts else (subckts[0] if len(subckts) == 1 else None)
    if ref is None:
        raise UsageError(f"{a.netlist} has no subckt {cell.name!r} (it has {', '.join(subckts)})")
    for t in ("magic", "netgen"):           # before any scratch folder is made
        tools.require(t)
    tools.magicrc()
    check_target(ly, cell, f"in {a.gds}")
    with _workdir(a) as wd:
        res = run_lvs({cell.name: (ly, cell, net.resolve(), ref)}, wd)[cell.name]
    where = f"report {res.report}" if a.workdir else "--workdir DIR keeps netgen's report"
    print(f"LVS {cell.name} vs {ref}: {'match' if res.ok else 'FAILED: ' + res.reason} ({where})")
    return 0 if res.ok else 1


def cmd_sdf(a) -> int:
    from .views.sdf import write_sdf
    out = check_output(a.output, "-o")
    instances = []
    for item in a.instances:
        path, _, name = item.rpartition("=")
        if not name or (path and not re.fullmatch(r"[A-Za-z_][\w$]*(\.[A-Za-z_][\w$]*)*", path)):
            raise UsageError(f"instance {item!r} must be CELL or PATH=CELL (PATH: dot-separated Verilog names)")
        instances.append((path, name))
    write_sdf(Path(a.liberty), instances, out, a.slew, a.load)
    print(f"sdf: {out} ({len(instances)} instance(s), slew {a.slew:g} ns, load {a.load:g} pF, from {a.liberty})")
    return 0


def cmd_build(a) -> int:
    from .build import STEPS, build_library
    steps = tuple(a.steps.split(",")) if a.steps else STEPS
    out = check_output(a.out, "--out", folder=True)
    # progress to stdout, flushed line by line (make and CI pipe it)
    hints = Path(a.hints) if a.hints else None
    if hints is not None and not hints.is_dir():
        raise UsageError(f"--hints={a.hints}: not a folder (of Liberty files; '' for none)")
    b = build_library(a.cells or None, out, steps=steps, log=lambda line: print(line, flush=True), hints=hints)
    print(f"built {len(b.cells)} cells into {a.out}/: " + ", ".join(str(p) for p in b.files.values()))
    return 0


def cmd_cells(a) -> int:
    """The registry's cells: name, kind, pins (from the cell and its schematic) and what it does."""
    from .cells.library import cells
    from .cells.schematic import read_schematic
    from .tech import tech
    rows = []
    for b, c in cells().items():
        ports = read_schematic(c.name, allow_empty=c.kind in ("tap", "fill")).ports
        supplies = [p for p in ports if p not in c.inputs and p not in c.outputs]
        rows.append((b, c.kind, " ".join(c.inputs) or "-", " ".join(c.outputs) or "-", " ".join(supplies),
                     c.description))
    head = ("cell", "kind", "inputs", "outputs", "supplies", "description")
    w = [max(len(r[k]) for r in rows + [head]) for k in range(len(head) - 1)]
    for r in [head] + rows:
        print("  ".join(f"{v:<{w[k]}}" for k, v in enumerate(r[:-1])) + "  " + r[-1])
    print(f"{len(rows)} cells; in the layout, LEF, Liberty and Verilog each is named {tech().template.prefix}<cell>")
    return 0


def cmd_qcrit(a) -> int:
    from .char.seu import run_qcrit
    return run_qcrit(a)


RELEASE_VIEWS = ("views/ebpcell.lef", "views/ebpcell__*.lib")     # committed views
RELEASE_BUILT = ("verilog/ebpcell.v", "gds/ebpcell.gds")             # from the build folder


def cmd_release(a) -> int:
    """A versioned tarball of the views; refused (exit 2, nothing written) while the unmet-target
    list holds a row."""
    import tarfile
    from . import __version__
    from .targets import load, path
    rows = load()
    if rows:
        raise UsageError(f"release refused: the unmet-target list {path()} holds {len(rows)} row(s): "
                         + ", ".join(rows))
    root = Path(__file__).resolve().parents[2]
    files = [f for pat in RELEASE_VIEWS for f in sorted(root.glob(pat))]
    if len(files) < len(RELEASE_VIEWS):
        raise UsageError(f"views missing: {root / 'views'} must hold {', '.join(RELEASE_VIEWS)}")
    build = Path(a.build)
    for rel in RELEASE_BUILT:
        if not (build / rel).is_file():
            raise UsageError(f"{build / rel} is missing: run `make` first")
    name = f"ebpcell-{__version__}"
    out = check_output(Path(a.out) / f"{name}.tar.gz", "--out")

    def write(p: Path):
        with tarfile.open(p, "w:gz") as tar:
            for f in files:
                tar.add(f, arcname=f"{name}/{f.relative_to(root)}")
            for rel in RELEASE_BUILT:
                tar.add(build / rel, arcname=f"{name}/{rel}")
    atomic_write(out, write)
    print(f"wrote {out} ({len(files) + len(RELEASE_BUILT)} files)")
    return 0


class OneLineParser(argparse.ArgumentParser):
    """argparse's own usage errors (a missing argument, an unknown command) as every other bad
    input: one line naming the problem, exit 2 (argparse prints the usage too)."""

    def error(self, message: str):
        # a Limit names its option itself: "argument --tau: --tau='nan': ..." says it once
        m = re.fullmatch(r"argument (\S+): (.*)", message, re.S)
        if m and m.group(2).startswith(m.group(1).split("/")[-1] + "="):
            message = m.group(2)
        self.exit(2, f"{self.prog}: error: {message} (see {self.prog} --help)\n")


def parser() -> OneLineParser:
    """The `ebpcell` command line: every subcommand and its options."""
    ap = OneLineParser(prog="ebpcell", description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)

    p = sub.add_parser("pcell", help="draw one PCell instance into a GDS file",
                       description="Draw one PCell (fet, tap, guard_ring, poly_contact, via_stack) with "
                                   "key=value parameters into a layout file, and for a fet its SPICE netlist "
                                   "(both or neither). A parameter outside its rule stops with one line naming "
                                   "it. Example: ebpcell pcell fet device=pfet_01v8_hvt w=1.0 l=0.15 nf=3 "
                                   "dummy=1 contacts=max guard=1 -o fet.gds --netlist fet.spice")
    p.add_argument("name")
    p.add_argument("params", nargs="*", metavar="key=value")
    p.add_argument("-o", "--output", required=True, help="layout file to write (.gds, .gds.gz or .oas)")
    p.add_argument("--netlist", help="(fet) SPICE file to write with the device the PCell draws")
    p.set_defaults(func=cmd_pcell)

    p = sub.add_parser("drc", help="Magic (full) and KLayout-deck DRC of a layout; exit 1 on any error",
                       description="Design-rule check of a layout's top cell with Magic (style drc(full), which "
                                   "has the latch-up and well-tap rules) and the kit's KLayout deck with every "
                                   "rule group switched on, each seen to run by a probe shape that only it "
                                   "reports. Prints the violations and a count per engine; exit 1 "
                                   "on any error.")
    p.add_argument("gds")
    p.add_argument("--top", help="cell to check (default: the only top cell)")
    p.add_argument("--workdir", help="keep the tool files here (default: a temporary folder, removed after)")
    p.add_argument("--show", type=SHOW, default=20, help=f"how many violations to print, {SHOW.range_text()}")
    p.set_defaults(func=cmd_drc)

    p = sub.add_parser("lvs", help="Magic extraction + netgen LVS against a SPICE netlist; exit 1 on mismatch",
                       description="Layout versus schematic: Magic extracts the layout's top cell, netgen compares "
                                   "it with the subckt of the same name (or the only one) in the SPICE netlist, "
                                   "W, L and finger count included. Exit 1 on a mismatch or a property error.")
    p.add_argument("gds")
    p.add_argument("netlist")
    p.add_argument("--top", help="cell to check (default: the only top cell)")
    p.add_argument("--workdir", help="keep the tool files and netgen's report here (default: a temporary "
                                     "folder, removed after)")
    p.set_defaults(func=cmd_lvs)

    from .char.seu import QCRIT_DESCRIPTION, add_qcrit_args
    p = sub.add_parser("qcrit", help="critical charge per storage node by bisection", description=QCRIT_DESCRIPTION)
    add_qcrit_args(p)
    p.set_defaults(func=cmd_qcrit)

    p = sub.add_parser("cells", help="list the library's cells with their kind, pins and what they do",
                       description="List every cell of the library (the names `ebpcell build` takes) with its "
                                   "kind, input, output and supply pins and a one-line description.")
    p.set_defaults(func=cmd_cells)

    p = sub.add_parser("build", help="build library cells and their views into a build folder",
                       description="Draw library cells and build their views into a build folder: GDS, LEF, "
                                   "Magic extraction with C, Liberty at each corner (ngspice), Verilog and the "
                                   "KLayout technology. Prints one line per cell and step as each finishes, and "
                                   "the seconds per step at the end. Tools and the kit are checked before "
                                   "anything is written. `ebpcell cells` lists the cell names.")
    p.add_argument("cells", nargs="*", help="cell names (default: all; `ebpcell cells` lists them)")
    p.add_argument("--out", default="build", help="build folder (default: build)")
    p.add_argument("--steps", help="comma-separated subset of gds,lef,spice,liberty,verilog,klayout,kit")
    p.add_argument("--hints", default=str(VIEWS),
                   help="folder of Liberty files whose setup/hold entries the constraint searches probe first; "
                        "they decide only where a search starts, never its result (default: the committed "
                        "views/; '' for none)")
    p.set_defaults(func=cmd_build)

    from .char.seqbench import FUNC_LOAD, FUNC_SLEW
    from .views.sdf import LOAD_LIMIT, SLEW_LIMIT
    p = sub.add_parser("sdf", help="an SDF from a corner's Liberty for the Verilog models of given cells",
                       description="Write an SDF that gives the library's Verilog models (build/verilog/ebpcell.v) "
                                   "one corner: every specify path its Liberty delay at one input slew and output "
                                   "load, and each error cell its ERR window from the Liberty. Annotate it in "
                                   "the bench: $sdf_annotate(\"cell.sdf\", tb.dut) for `ebpcell sdf LIB CELL -o "
                                   "cell.sdf`; PATH=CELL names an instance below the annotated scope. Example: "
                                   "ebpcell sdf build/lib/ebpcell__ss_100C_1v60.lib ebpcell__canarydff_1 -o dut.sdf")
    p.add_argument("liberty", help="the corner's Liberty file (build/lib/ebpcell__<corner>.lib)")
    p.add_argument("instances", nargs="+", metavar="CELL|PATH=CELL",
                   help="a cell name (the annotated scope is its instance) or PATH=CELL for an instance below it")
    p.add_argument("-o", "--output", required=True, help="SDF file to write")
    p.add_argument("--slew", type=SLEW_LIMIT, default=FUNC_SLEW,
                   help=f"input slew, ns, 20-80 %%, {SLEW_LIMIT.range_text()} and within the Liberty's table "
                        f"index (default {FUNC_SLEW:g})")
    p.add_argument("--load", type=LOAD_LIMIT, default=FUNC_LOAD,
                   help=f"output load, pF, {LOAD_LIMIT.range_text()} and within the Liberty's table index "
                        f"(default {FUNC_LOAD:g})")
    p.set_defaults(func=cmd_sdf)

    p = sub.add_parser("release", help="a versioned tarball of the views (refused while targets are unmet)",
                       description="Write dist/ebpcell-<version>.tar.gz with the committed LEF and Liberty views "
                                   "and the build's Verilog and GDS; refused, naming the rows, while the "
                                   "unmet-target list (unmet_targets.toml) holds one.")
    p.add_argument("--out", default="dist", help="folder for the tarball (default: dist)")
    p.add_argument("--build", default="build", help="build folder with the Verilog and GDS (default: build)")
    p.set_defaults(func=cmd_release)

    return ap


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    a = parser().parse_args(argv)
    try:
        return a.func(a)
    except BAD_INPUT as e:
        # one line, whatever the message holds
        print(f"ebpcell {a.cmd}: error: " + " / ".join(l for l in str(e).splitlines() if l.strip()), file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
