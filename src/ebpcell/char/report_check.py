"""Compare the tables of a committed report with a regeneration of it, figure by figure.

A report's tables are its markdown tables; a table is named by the heading above it and its columns
(and its place under that heading), a row by its first cells (as few as make the rows unique), a figure by its
column and its place in the cell. The words of a cell ('-', '>1000', node names, 'PASS', 'yes') must
be the same; each number must agree within its resolution, which the report states in one sentence
(Resolution.sentence(), written by the report's writer from the same object the check uses):
- by default the printed precision: each printed value lies within half a unit of its last digit of
  what was measured, so two printings of one measurement differ by at most one unit;
- counts (sites, transistors, runs, ...): equal;
- figures found by a bisection to hi/lo <= r: within the ratio r (or one printed unit, if larger).
A number written right after '=' (T=10, Q=0) is a label, compared as text.
"""
from __future__ import annotations

import datetime
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

NUMBER = re.compile(r"(?<![\w.#=])-?\d+(?:\.\d+)?(?![\w.#])")


@dataclass(frozen=True)
class Resolution:
    """Which columns (header, a regular expression matched in full) are counts and which are
    bisection results; every other number is resolved by its printed precision."""
    exact: tuple[tuple[str, str], ...] = ()            # (header pattern, what it is, for the sentence)
    ratio: tuple[tuple[str, float, str], ...] = ()     # (header pattern, r, what it is)
    note: str = ""                                     # why a regeneration repeats (seeds, ...)

    def rule(self, header: str) -> tuple[str, float]:
        for pat, _ in self.exact:
            if re.fullmatch(pat, header):
                return "exact", 0.0
        for pat, r, _ in self.ratio:
            if re.fullmatch(pat, header):
                return "ratio", r
        return "printed", 0.0

    def sentence(self) -> str:
        s = ("Resolution: every figure in the tables is given to its last printed digit, and a regeneration "
             "from the same build must agree with it within one unit of that digit (each printed value is within "
             "half a unit of what was measured)")
        for _, r, what in self.ratio:
            s += (f"; {what}: found by bisection to hi/lo <= {r:g}, so within that ratio (or one printed unit, "
                  "if larger)")
        if self.exact:
            s += "; " + ", ".join(w for _, w in self.exact) + ": exact, must be equal"
        return s + "." + (f" {self.note}" if self.note else "")


@dataclass
class Table:
    heading: str                 # the nearest heading above, '' at the top
    index: int                   # 0, 1, ... among the tables under that heading
    header: list[str]
    rows: list[list[str]]
    lines: list[int]             # line number of each row in the text

    @property
    def name(self) -> str:
        return f"'{self.heading or '(top)'}'" + (f" table {self.index + 1}" if self.index else "")


def _cells(line: str) -> list[str]:
    return [c.strip() for c in line.strip().strip("|").split("|")]


def tables(text: str) -> list[Table]:
    out: list[Table] = []
    lines = text.splitlines()
    heading, under = "", 0
    i = 0
    while i < len(lines):
        ln = lines[i]
        if ln.startswith("#"):
            heading, under = ln.lstrip("#").strip(), 0
        elif ln.startswith("|") and i + 1 < len(lines) and re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", lines[i + 1].strip()):
            t = Table(heading, under, _cells(ln), [], [])
            i += 2
            while i < len(lines) and lines[i].startswith("|"):
                t.rows.append(_cells(lines[i]))
                t.lines.append(i)
                i += 1
            out.append(t)
            under += 1
            continue
        i += 1
    return out


def split_figures(cell: str) -> tuple[str, list[str]]:
    """(the cell's words with each number replaced by '<#>', the numbers as printed)."""
    return NUMBER.sub("<#>", cell), NUMBER.findall(cell)


def decimals(printed: str) -> int:
    return len(printed.split(".")[1]) if "." in printed else 0


def within(committed: str, fresh: str, rule: tuple[str, float]) -> tuple[bool, float]:
    """Does a committed figure agree with the regenerated one? Also returns the resolution used
    (one unit of the regenerated figure's last printed digit, or the ratio's reach)."""
    c, f = float(committed), float(fresh)
    kind, r = rule
    if kind == "exact":
        return c == f, 0.0
    unit = 10.0 ** -decimals(fresh)
    ok = abs(c - f) <= unit * (1 + 1e-9)
    if kind == "ratio":
        reach = max(unit, abs(f) * (r - 1))
        if c * f > 0:
            ok = ok or max(abs(c), abs(f)) / min(abs(c), abs(f)) <= r * (1 + 1e-12)
        return ok, reach
    return ok, unit


def _key_width(rows: list[list[str]]) -> int:
    n = max((len(r) for r in rows), default=1)
    for k in range(1, n + 1):
        if len({tuple(r[:k]) for r in rows}) == len(rows):
            return k
    return n


def _by_header(ts: list[Table]) -> dict[tuple, Table]:
    """Tables keyed by (heading, columns, how many such tables came before under that heading)."""
    out, seen = {}, {}
    for t in ts:
        k = (t.heading, tuple(t.header))
        out[(*k, seen.get(k, 0))] = t
        seen[k] = seen.get(k, 0) + 1
    return out


def compare(committed: str, fresh: str, res: Resolution, report: str) -> list[str]:
    """Every difference between the committed report's tables and the regeneration's, one line each
    naming the figure; [] when every figure agrees within its resolution."""
    bad = []
    if res.sentence() not in committed:
        bad.append(f"{report}: does not state its resolution (expected the sentence '{res.sentence()}')")
    ct, ft = _by_header(tables(committed)), _by_header(tables(fresh))
    if not ft:
        bad.append(f"{report}: the regeneration has no tables")
    for key in ct.keys() - ft.keys():
        bad.append(f"{report}: extra table {ct[key].name} with columns {ct[key].header} (not in the regeneration)")
    for key, f in ft.items():
        c = ct.get(key)
        if c is None:
            bad.append(f"{report}: table {f.name} missing (columns {f.header})")
            continue
        k = _key_width(f.rows)
        crow = {}
        for r in c.rows:
            if tuple(r[:k]) in crow:
                bad.append(f"{report}: table {f.name} row {' / '.join(r[:k])} twice")
            crow[tuple(r[:k])] = r
        fkeys = {tuple(r[:k]) for r in f.rows}
        for r in c.rows:
            if tuple(r[:k]) not in fkeys:
                bad.append(f"{report}: table {f.name} extra row {' / '.join(r[:k])} (not in the regeneration)")
        for fr in f.rows:
            row = " / ".join(fr[:k])
            cr = crow.get(tuple(fr[:k]))
            if cr is None:
                bad.append(f"{report}: table {f.name} row {row} missing")
                continue
            if len(cr) != len(fr):
                bad.append(f"{report}: table {f.name} row {row} has {len(cr)} cells, regenerated {len(fr)}")
                continue
            for col, cc, fc in zip(f.header, cr, fr):
                (cw, cn), (fw, fn) = split_figures(cc), split_figures(fc)
                where = f"{report}: table {f.name} row {row} column '{col}'"
                if cw != fw or len(cn) != len(fn):
                    bad.append(f"{where}: committed '{cc}', regenerated '{fc}'")
                    continue
                rule = res.rule(col)
                for i, (a, b) in enumerate(zip(cn, fn)):
                    ok, reach = within(a, b, rule)
                    if not ok:
                        what = "must be equal" if rule[0] == "exact" else f"resolution {reach:g}"
                        bad.append(f"{where} figure {i + 1}: committed {a}, regenerated {b} "
                                   f"(differ by {abs(float(a) - float(b)):g}; {what})")
    return bad


def move_figure(text: str, table: Table, row: int, col: int, figure: int, value: str) -> str:
    """A copy of `text` with one figure of one table cell replaced by `value` (as printed)."""
    lines = text.splitlines(keepends=True)
    cells = list(table.rows[row])
    spans = [m.span() for m in NUMBER.finditer(cells[col])]
    if figure >= len(spans):
        raise ValueError(f"cell '{cells[col]}' has {len(spans)} figures, no figure {figure + 1}")
    a, b = spans[figure]
    cells[col] = cells[col][:a] + value + cells[col][b:]
    n = table.lines[row]
    end = "\n" if lines[n].endswith("\n") else ""
    lines[n] = "| " + " | ".join(cells) + " |" + end
    return "".join(lines)


def run_stamp() -> str:
    """The run a report comes from: the checkout's commit (with '+' when it has uncommitted
    changes) and today's date (UTC), for the report's header; 'commit unknown' outside a checkout."""
    root = Path(__file__).resolve().parents[3]
    try:
        sha = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True,
                             text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
        commit = f"commit {sha}{'+' if dirty else ''}"
    except (OSError, subprocess.CalledProcessError):
        commit = "commit unknown"
    return f"Run: {commit}, {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d}."
