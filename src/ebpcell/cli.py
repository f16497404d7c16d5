"""The `ebpcell` command: draw a PCell, run DRC or LVS, build cells, without writing Python.

Exit codes: 0 success, 1 a check failed (DRC errors, LVS mismatch), 2 bad input or missing tool.
"""
from __future__ import annotations

import argparse
import os
import re
import sys
import tempfile
from pathlib import Path

import klayout.db as kdb


class UsageError(Exception):
    pass


def atomic_write(path: Path, writer) -> None:
    """Write through a temporary file in the same folder and rename, so a failure never leaves a
    half-written file at `path` (and an existing good file stays until the new one is whole)."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", suffix=path.suffix, dir=path.parent)
    os.close(fd)
    try:
        writer(Path(tmp))
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise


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
    params = coerce(a.name, parse_kv(a.params))
    if a.netlist and a.name != "fet":
        raise UsageError("--netlist is only for the fet PCell")
    if a.name == "fet" and "labels" not in parse_kv(a.params):
        params["labels"] = True            # a lone device needs its pins for LVS
    ly = kdb.Layout()
    ly.dbu = tech().dbu_um
    name = cell_name(a.name, params)
    top = ly.create_cell(name)
    draw_pcell(a.name, ly, top, params)     # raises ValueError naming the parameter and rule
    atomic_write(Path(a.output), lambda p: ly.write(str(p)))
    if a.netlist:
        text = fet_netlist(name, params["device"], params["w"], params["l"], params["nf"])
        atomic_write(Path(a.netlist), lambda p: p.write_text(text))
    print(f"wrote {a.output} (top cell {name})" + (f" and {a.netlist}" if a.netlist else ""))
    return 0


def _read_top(path: str, top: str | None) -> tuple[kdb.Layout, kdb.Cell]:
    p = Path(path)
    if not p.is_file():
        raise UsageError(f"layout file {path!r} does not exist")
    ly = kdb.Layout()
    ly.read(str(p))
    if top:
        c = ly.cell(top)
        if c is None:
            raise UsageError(f"{path} has no cell {top!r}; top cells: {', '.join(x.name for x in ly.top_cells())}")
        return ly, c
    tops = ly.top_cells()
    if len(tops) != 1:
        raise UsageError(f"{path} has {len(tops)} top cells ({', '.join(x.name for x in tops)}); name one with --top")
    return ly, tops[0]


def _workdir(a) -> Path:
    if a.workdir:
        d = Path(a.workdir)
        d.mkdir(parents=True, exist_ok=True)
        return d
    return Path(tempfile.mkdtemp(prefix="ebpcell_"))


def cmd_drc(a) -> int:
    from .signoff.drc import run_drc
    ly, cell = _read_top(a.gds, a.top)
    res = run_drc({cell.name: (ly, cell)}, _workdir(a))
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
    from .signoff.lvs import run_lvs
    ly, cell = _read_top(a.gds, a.top)
    net = Path(a.netlist)
    if not net.is_file():
        raise UsageError(f"netlist {a.netlist!r} does not exist")
    subckts = re.findall(r"^\s*\.subckt\s+(\S+)", net.read_text(), re.M | re.I)
    if not subckts:
        raise UsageError(f"{a.netlist} has no .subckt")
    ref = cell.name if cell.name in subckts else (subckts[0] if len(subckts) == 1 else None)
    if ref is None:
        raise UsageError(f"{a.netlist} has no subckt {cell.name!r} (it has {', '.join(subckts)})")
    res = run_lvs({cell.name: (ly, cell, net.resolve(), ref)}, _workdir(a))[cell.name]
    print(f"LVS {cell.name} vs {ref}: {'match' if res.ok else 'FAILED: ' + res.reason} (report {res.report})")
    return 0 if res.ok else 1


def cmd_build(a) -> int:
    from .build import STEPS, build_library
    steps = tuple(a.steps.split(",")) if a.steps else STEPS
    b = build_library(a.cells or None, Path(a.out), steps=steps)
    print(f"built {len(b.cells)} cells into {a.out}/: " + ", ".join(str(p) for p in b.files.values()))
    return 0


RELEASE_VIEWS = ("views/ebpcell.lef", "views/ebpcell__*.lib")     # committed, reviewed views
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
    out = Path(a.out) / f"{name}.tar.gz"

    def write(p: Path):
        with tarfile.open(p, "w:gz") as tar:
            for f in files:
                tar.add(f, arcname=f"{name}/{f.relative_to(root)}")
            for rel in RELEASE_BUILT:
                tar.add(build / rel, arcname=f"{name}/{rel}")
    atomic_write(out, write)
    print(f"wrote {out} ({len(files) + len(RELEASE_BUILT)} files)")
    return 0


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "qcrit":
        # `ebpcell qcrit CELL [--node NET] [--state 0|1] [--tau PS] [--corner tt]`: its own parser
        from .char.seu import qcrit_main
        return qcrit_main(argv[1:])
    ap = argparse.ArgumentParser(prog="ebpcell", description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)

    p = sub.add_parser("pcell", help="draw one PCell instance into a GDS file",
                       description="Draw one PCell (fet, tap, guard_ring, poly_contact, via_stack) with "
                                   "key=value parameters. Example: ebpcell pcell fet device=pfet_01v8_hvt "
                                   "w=1.0 l=0.15 nf=3 dummy=1 contacts=max guard=1 -o fet.gds --netlist fet.spice")
    p.add_argument("name")
    p.add_argument("params", nargs="*", metavar="key=value")
    p.add_argument("-o", "--output", required=True, help="GDS file to write")
    p.add_argument("--netlist", help="(fet) SPICE file to write with the device the PCell draws")
    p.set_defaults(func=cmd_pcell)

    p = sub.add_parser("drc", help="Magic (full) and KLayout-deck DRC of a layout; exit 1 on any error")
    p.add_argument("gds")
    p.add_argument("--top", help="cell to check (default: the only top cell)")
    p.add_argument("--workdir", help="keep the tool files here (default: a temporary folder)")
    p.add_argument("--show", type=int, default=20, help="how many violations to print")
    p.set_defaults(func=cmd_drc)

    p = sub.add_parser("lvs", help="Magic extraction + netgen LVS against a SPICE netlist; exit 1 on mismatch")
    p.add_argument("gds")
    p.add_argument("netlist")
    p.add_argument("--top", help="cell to check (default: the only top cell)")
    p.add_argument("--workdir", help="keep the tool files here (default: a temporary folder)")
    p.set_defaults(func=cmd_lvs)

    sub.add_parser("qcrit", help="critical charge per storage node by bisection (ebpcell qcrit --help)")

    p = sub.add_parser("build", help="build library cells and their views into a build folder")
    p.add_argument("cells", nargs="*", help="cell names (default: all)")
    p.add_argument("--out", default="build", help="build folder (default: build)")
    p.add_argument("--steps", help="comma-separated subset of gds,lef,spice,liberty,verilog,klayout,kit")
    p.set_defaults(func=cmd_build)

    p = sub.add_parser("release", help="a versioned tarball of the views (refused while targets are unmet)")
    p.add_argument("--out", default="dist", help="folder for the tarball (default: dist)")
    p.add_argument("--build", default="build", help="build folder with the Verilog and GDS (default: build)")
    p.set_defaults(func=cmd_release)

    a = ap.parse_args(argv)
    from .signoff.tools import ToolMissing
    try:
        return a.func(a)
    except (UsageError, ValueError, ToolMissing) as e:
        print(f"ebpcell {a.cmd}: error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
