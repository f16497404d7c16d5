"""The characterisation's cost: every deck's ngspice CPU seconds (user + system, from wait4, as
char.spice records them), written by the build as build/cost.md and build/cost.json, and two
builds' costs compared by deck kind (`python -m ebpcell.costs BEFORE.json AFTER.json`, the table
reports/signoff.md carries)."""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from .files import atomic_write

FIELDS = {"deck", "kind", "cell", "corner", "cpu"}


def _summed(rows: list[dict], key) -> list[tuple[tuple, int, float]]:
    acc: dict[tuple, list] = {}
    for r in rows:
        a = acc.setdefault(key(r), [0, 0.0])
        a[0] += 1
        a[1] += r["cpu"]
    return sorted(((k, n, t) for k, (n, t) in acc.items()), key=lambda x: -x[2])


def table(rows: list[dict]) -> str:
    """Markdown: the sum, the CPU-s by deck kind, and by cell, corner and kind."""
    total = sum(r["cpu"] for r in rows)
    lines = ["# Characterisation cost", "",
             f"CPU seconds of the ngspice processes of this build's Liberty step (user + system, wait4): "
             f"{total:.1f} s in {len(rows)} decks.", "", "| deck kind | decks | CPU-s | share |", "|---|---:|---:|---:|"]
    lines += [f"| {k[0]} | {n} | {t:.1f} | {100 * t / total if total else 0:.0f} % |"
              for k, n, t in _summed(rows, lambda r: (r["kind"],))]
    lines += ["", "| cell | corner | deck kind | decks | CPU-s |", "|---|---|---|---:|---:|"]
    lines += [f"| {k[0] or '(several)'} | {k[1]} | {k[2]} | {n} | {t:.1f} |"
              for k, n, t in sorted(_summed(rows, lambda r: (r["cell"], r["corner"], r["kind"])), key=lambda x: x[0])]
    return "\n".join(lines) + "\n"


def write(costs: list, out: Path) -> tuple[Path, float]:
    """build/cost.md and build/cost.json from char.spice.Cost records; returns the table's path
    and the sum of CPU seconds."""
    rows = sorted((vars(c) for c in costs), key=lambda r: (r["kind"], r["cell"], r["corner"], r["deck"]))
    md = Path(out) / "cost.md"
    atomic_write(md, lambda p: p.write_text(table(rows)))
    atomic_write(Path(out) / "cost.json", lambda p: p.write_text(json.dumps(rows, indent=1) + "\n"))
    return md, sum(r["cpu"] for r in rows)


def compare(before: list[dict], after: list[dict]) -> str:
    """Markdown: decks and CPU-s by deck kind of two builds, and the ratio after/before."""
    b = {k[0]: (n, t) for k, n, t in _summed(before, lambda r: (r["kind"],))}
    a = {k[0]: (n, t) for k, n, t in _summed(after, lambda r: (r["kind"],))}
    kinds = sorted(set(a) | set(b), key=lambda k: -b.get(k, (0, 0.0))[1])
    lines = ["| deck kind | decks before | CPU-s before | decks after | CPU-s after | after / before |",
             "|---|---:|---:|---:|---:|---:|"]
    for k in kinds + ["all"]:
        nb, tb = b.get(k, (0, 0.0)) if k != "all" else (len(before), sum(r["cpu"] for r in before))
        na, ta = a.get(k, (0, 0.0)) if k != "all" else (len(after), sum(r["cpu"] for r in after))
        ratio = f"{ta / tb:.2f}" if tb else "-"
        lines.append(f"| {'**all**' if k == 'all' else k} | {nb} | {tb:.0f} | {na} | {ta:.0f} | {ratio} |")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ebpcell.costs",
                                 description="Compare two builds' characterisation cost (their cost.json) by deck kind.")
    ap.add_argument("before", type=Path)
    ap.add_argument("after", type=Path)
    a = ap.parse_args(argv)
    rows = []
    for p in (a.before, a.after):
        try:
            got = json.loads(p.read_text())
            if not isinstance(got, list) or not all(isinstance(r, dict) and FIELDS <= set(r) and isinstance(r["cpu"], (int, float))
                                                    for r in got):
                raise ValueError(f"each row must hold {', '.join(sorted(FIELDS))} with a number for cpu")
        except (OSError, ValueError) as e:
            print(f"python -m ebpcell.costs: {p}: not a cost.json ({e})", file=sys.stderr)
            return 2
        rows.append(got)
    sys.stdout.write(compare(*rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
