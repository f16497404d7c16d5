"""The one list of targets the library has not met yet: unmet_targets.toml at the top of the repo.

Each row names a target figure (with its limit and unit), the value last measured, the issue that set
it and the test that measures it. That test records its measurement with the `target` fixture of
tests/conftest.py: it passes while the row is listed and the target is not met, and fails once the
target is met (the row must then go); a test whose target has no row must meet it. CI prints the list
with this run's measurements at the end of every run, and `ebpcell release` refuses while it holds a row.
EBPCELL_TARGETS names another file (tests of the release command use it).
"""
from __future__ import annotations

import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

FILE = Path(__file__).resolve().parents[2] / "unmet_targets.toml"
FIELDS = {"id": str, "issue": int, "target": str, "limit": (int, float), "unit": str,
          "measured": (int, float, str), "test": str}


@dataclass(frozen=True)
class Target:
    id: str
    issue: int
    target: str          # what is wanted, in words
    limit: float
    unit: str
    measured: object     # the value last measured (a number, or words where a count needs naming)
    test: str            # pytest node id of the test that measures it


def path() -> Path:
    return Path(os.environ.get("EBPCELL_TARGETS") or FILE)


def load(p: Path | None = None) -> dict[str, Target]:
    """id -> Target; a malformed file is a ValueError naming the file, the row and the field."""
    p = Path(p or path())
    if not p.is_file():
        raise ValueError(f"unmet-target list {p} does not exist")
    try:
        data = tomllib.loads(p.read_text())
    except tomllib.TOMLDecodeError as e:
        raise ValueError(f"unmet-target list {p} is not TOML: {e}") from None
    rows = data.get("target", [])
    if set(data) - {"target"} or not isinstance(rows, list):
        raise ValueError(f"unmet-target list {p}: only [[target]] rows are allowed, found {sorted(data)}")
    out: dict[str, Target] = {}
    for k, r in enumerate(rows, 1):
        missing = [f for f in FIELDS if f not in r]
        extra = sorted(set(r) - set(FIELDS))
        bad = [f for f, ty in FIELDS.items() if f in r and (not isinstance(r[f], ty) or isinstance(r[f], bool))]
        if missing or extra or bad:
            raise ValueError(f"unmet-target list {p}, row {k}: missing {missing}, unknown {extra}, "
                             f"wrong type {bad} (fields: {', '.join(FIELDS)})")
        if r["id"] in out:
            raise ValueError(f"unmet-target list {p}, row {k}: id {r['id']!r} repeats")
        out[r["id"]] = Target(**{f: r[f] for f in FIELDS})
    return out


def table(rows: dict[str, Target], now: dict[str, object] | None = None) -> str:
    """The list as a Markdown table; `now`: id -> the value measured in this run."""
    now = now or {}
    head = ["| id | issue | target | limit | measured (list) | measured (this run) | test |",
            "|---|---:|---|---:|---|---|---|"]
    body = [f"| {t.id} | {t.issue} | {t.target} | {t.limit:g} {t.unit} | {t.measured} | "
            f"{now.get(t.id, 'not measured in this run')} | {t.test} |" for t in rows.values()]
    return "\n".join([f"Unmet targets ({len(rows)} rows, {path().name}):", ""] + head + body) + "\n"


def main(argv: list[str] | None = None) -> int:
    """Print the list (CI calls this at the end of every run), with the measurements of the last
    `make check` when their file (written by tests/conftest.py) is given."""
    import argparse
    import json
    ap = argparse.ArgumentParser(prog="python -m ebpcell.targets", description=main.__doc__.splitlines()[0])
    ap.add_argument("--measured", help="JSON file of id -> value measured in the last run")
    ap.add_argument("--require-measured", action="store_true",
                    help="exit 1 when a row was not measured in that run (a stale row: its test is gone)")
    a = ap.parse_args(argv)
    try:
        now = {}
        if a.measured:
            m = Path(a.measured)
            if m.is_file():
                now = json.loads(m.read_text())
        rows = load()
        print(table(rows, now))
    except (ValueError, json.JSONDecodeError) as e:
        print(f"ebpcell targets: error: {e}", file=sys.stderr)
        return 2
    stale = [i for i in rows if i not in now]
    if a.require_measured and stale:
        print(f"ebpcell targets: {len(stale)} row(s) not measured in this run: {', '.join(stale)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
