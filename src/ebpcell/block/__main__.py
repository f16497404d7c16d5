"""Steps of the block flow written in Python (block/Makefile calls them).

    python -m ebpcell.block config  --out OUT
    python -m ebpcell.block spec    --out OUT [--spec block/spec.toml]
    python -m ebpcell.block merge   --out OUT --def DEF --lef TLEF LEF --gds CELLS.gds --output block.gds
    python -m ebpcell.block census  --out OUT --verilog block.v --def block.def
    python -m ebpcell.block drc     --out OUT --gds block.gds
    python -m ebpcell.block lvs     --out OUT --gds block.gds --verilog block.v --schematics DIR
    python -m ebpcell.block sta     --out OUT --verilog block.v --libdir LIBDIR [--spec SPEC] [--script sta.tcl]
    python -m ebpcell.block report  --out OUT --report reports/block.md
    python -m ebpcell.block gate    --out OUT

Checks write OUT/<check>.json and exit 1 when the check fails (0 with --no-fail: the flow writes
the report first, then `gate` exits 1 if any check failed); bad input exits 2.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from .spec import SPEC

STA_SCRIPT = Path(__file__).resolve().parents[3] / "block" / "scripts" / "sta.tcl"


CHECKS = ("census", "drc", "lvs", "sta")
_NO_FAIL = False


def _write_json(out: Path, name: str, data: dict) -> int:
    from ..files import atomic_write
    text = json.dumps(data, indent=1, sort_keys=True) + "\n"
    atomic_write(out / f"{name}.json", lambda p: p.write_text(text))
    if not data["ok"]:
        print(f"block check {name} FAILED (details in {out / (name + '.json')})", file=sys.stderr)
    return 0 if data["ok"] or _NO_FAIL else 1


def gate(out: Path) -> int:
    failed = []
    for c in CHECKS:
        p = out / f"{c}.json"
        if not p.is_file():
            raise ValueError(f"{p} is missing: the {c} check did not run")
        if not json.loads(p.read_text())["ok"]:
            failed.append(c)
    if failed:
        print(f"block sign-off FAILED: {', '.join(failed)} (see {out}/<check>.json and the report)", file=sys.stderr)
        return 1
    print("block sign-off: every check passed")
    return 0


def _need(*paths: str) -> None:
    for p in paths:
        if not Path(p).exists():
            raise ValueError(f"input {p} does not exist")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ebpcell.block", description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    for name in ("config", "spec", "merge", *CHECKS, "report", "gate"):
        p = sub.add_parser(name)
        p.add_argument("--out", required=True, type=Path, help="the block's build folder")
        if name in CHECKS:
            p.add_argument("--no-fail", action="store_true", help="exit 0 when the check ran but failed")
    sub.choices["merge"].add_argument("--def", dest="def_", required=True)
    sub.choices["merge"].add_argument("--lef", nargs="+", required=True)
    sub.choices["merge"].add_argument("--gds", required=True)
    sub.choices["merge"].add_argument("--output", required=True)
    sub.choices["census"].add_argument("--verilog", required=True)
    sub.choices["census"].add_argument("--def", dest="def_", required=True)
    sub.choices["drc"].add_argument("--gds", required=True)
    sub.choices["lvs"].add_argument("--gds", required=True)
    sub.choices["lvs"].add_argument("--verilog", required=True)
    sub.choices["lvs"].add_argument("--schematics", required=True)
    sub.choices["sta"].add_argument("--verilog", required=True)
    sub.choices["sta"].add_argument("--libdir", required=True, help="the library build (lib/ebpcell__<corner>.lib)")
    sub.choices["sta"].add_argument("--script", default=str(STA_SCRIPT))
    for name in ("spec", "sta"):
        sub.choices[name].add_argument("--spec", type=Path, default=SPEC, help="the timing spec")
    sub.choices["report"].add_argument("--report", required=True)
    a = ap.parse_args(argv)
    from ..signoff.tools import ToolMissing
    try:
        return run(a)
    except (ValueError, ToolMissing) as e:
        print(f"ebpcell.block {a.cmd}: error: {e}", file=sys.stderr)
        return 2


def run(a) -> int:
    global _NO_FAIL
    from . import signoff
    out = a.out.resolve()
    _NO_FAIL = bool(getattr(a, "no_fail", False))
    if a.cmd == "gate":
        return gate(out)
    if a.cmd == "config":
        from .config import write_config
        write_config(out)
        return 0
    if a.cmd == "spec":
        from .spec import load, write
        for p in write(load(a.spec), out).values():
            print(f"  {p}")
        return 0
    if a.cmd == "merge":
        from .merge import merge
        _need(a.def_, a.gds, *a.lef)
        merge(Path(a.def_), [Path(p) for p in a.lef], Path(a.gds), Path(a.output))
        print(f"wrote {a.output}")
        return 0
    if a.cmd == "census":
        _need(a.verilog, a.def_)
        res = signoff.census(Path(a.verilog), Path(a.def_))
        for n, c in res["cells"].items():
            print(f"  {n:<24s} {c}")
        if not res["ok"]:
            print(f"census FAILED: missing {res['missing']}, foreign {res['foreign']}, "
                  f"Verilog/DEF differ {res['verilog_def_differ']}", file=sys.stderr)
        return _write_json(out, "census", res)
    if a.cmd == "drc":
        _need(a.gds)
        res = signoff.drc(Path(a.gds), out / "drc")
        print(f"DRC: magic {res['magic']}, klayout {res['klayout']} errors")
        for v in res["first"][:20]:
            print(f"  {v}")
        return _write_json(out, "drc", res)
    if a.cmd == "lvs":
        _need(a.gds, a.verilog, a.schematics)
        res = signoff.lvs(Path(a.gds), Path(a.verilog), Path(a.schematics), out / "lvs")
        print(f"LVS: {'match' if res['ok'] else 'FAILED: ' + res['reason']} ({res['report']})")
        return _write_json(out, "lvs", res)
    if a.cmd == "sta":
        from .spec import load
        _need(a.verilog, a.script)
        spec = load(a.spec)
        res = signoff.sta(Path(a.verilog), spec, signoff.sta_inputs(spec, Path(a.libdir), out), out / "sta",
                          Path(a.script))
        for c, v in res["corners"].items():
            print(f"STA {c}: {v}")
        return _write_json(out, "sta", res)
    if a.cmd == "report":
        from .report import write_report
        print(f"wrote {write_report(out, Path(a.report))}")
        return 0
    raise ValueError(f"unknown command {a.cmd}")


if __name__ == "__main__":
    sys.exit(main())
