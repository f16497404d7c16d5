"""The command line every report script shares: --out, --build, --jobs; build() then render()."""
from __future__ import annotations

import argparse
from pathlib import Path
from typing import Callable


def report_main(module: str, doc: str, build: Callable, render: Callable, default_build: str, build_help: str,
                argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog=f"python -m {module}", description=doc.splitlines()[0])
    ap.add_argument("--out", required=True, help="markdown file to write")
    ap.add_argument("--build", default=default_build, help=build_help)
    ap.add_argument("--jobs", type=int, default=None, help="parallel ngspice processes (default: the cores)")
    a = ap.parse_args(argv)
    if a.jobs is not None and a.jobs < 1:
        ap.error(f"--jobs={a.jobs} must be at least 1")
    from ..files import atomic_write
    text = render(build(Path(a.build), a.jobs))
    atomic_write(Path(a.out), lambda p: p.write_text(text))
    print(f"wrote {a.out}")
    return 0
