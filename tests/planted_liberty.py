"""Planted Liberty defects: a copy of the build's Liberty with one cell's entries made by a
deliberately defective copy of the characteriser.

Test code, not product code. tests/test_liberty_bench.py applies a patch of tests/patches/ (each a
deliberate test bug, tests/patched.py) to a copy of src/ and runs this module's main() in a process
of its own against that copy: the entries the defect touches are characterised for one cell at one
corner by the copy's own benches, called as the build calls them, and written into a copy of the
build's Liberty in place of that cell's; every other byte is the build's. The Liberty bench must
catch each:
  non_unate_one_edge    ERR arcs benched with D rising alone; replaces the ERR timing and
                        internal-power tables.
  energy_window_short   ERR edges over the plain 20 ns window with no supply-current settle check
                        (at ss ERR's weak pull-up is still charging 0.2 pF when it ends); replaces
                        the ERR internal-power tables.
  leakage_default_gmin  leakage at ngspice's default gmin and abstol (1e-12 S, 1e-12 A);
                        replaces cell_leakage_power and every leakage_power value.
  criterion_push_out_*  setup/hold searched with another delay push-out than the stated 10 %
                        (11 %, 9 %, and 30 %: case c-constraint-criterion); replaces the
                        setup tables of a latch, the setup and hold tables of a flop.
  criterion_held_q_*    latch hold searched with another held-Q move than the stated 10 % of VDD
                        (11 %, 9 %); replaces the latch's hold tables.
Run against src/ itself, the same calls give the build's own entries: what the bench catches is the
patch, not this module. ngspice CPU per call, measured: edff_1 non_unate_one_edge at tt 11 s,
energy_window_short at ss 17.5 s; inv_1 leakage_default_gmin 0.2 s; the searches, with the committed
views' entries as hints (as the build): dlat_1 tt setup 7.7 s, hold 3.8 s; edff_1 ss setup 27.6 s,
hold 24.6 s (criterion 11 %, 2026-12-19).
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from ebpcell.build import CORNERS as BUILT, VIEWS
from ebpcell.cells.library import cells
from ebpcell.char import seqchar
from ebpcell.char.characterize import LOGIC_KINDS, is_sequential
from ebpcell.char.corners import CORNERS, corner as get_corner
from ebpcell.char.dc import dc_deck, judge
from ebpcell.char.seqcells import describe
from ebpcell.char.spice import run_decks
from ebpcell.files import atomic_write
from ebpcell.views.liberty import constraint_hints, fmt, library_path

# defect (the patch of tests/patches/ of that name) -> the entries it touches
ENTRIES = {"non_unate_one_edge": "err", "energy_window_short": "err_power", "leakage_default_gmin": "leakage",
           "criterion_push_out_11pct": "push_out", "criterion_push_out_9pct": "push_out",
           "criterion_push_out_30pct": "push_out", "criterion_held_q_11pct": "held_q",
           "criterion_held_q_9pct": "held_q"}
DEFECTS = tuple(ENTRIES)
_HEAD = re.compile(r'(\w+)\s*\(\s*"?([^()"]*)"?\s*\)\s*\{')


def _corner(name: str):
    """A corner by full name, or by its models name (tt, ss) among the build's corners."""
    if name in CORNERS:
        return get_corner(name)
    hits = [c for c in BUILT if get_corner(c).models == name]
    if len(hits) == 1:
        return get_corner(hits[0])
    return get_corner(name)          # the error names the known corners


def _err_cells() -> list[str]:
    return sorted(b for b, c in cells().items() if is_sequential(c) and describe(c).err_window in ("after", "before"))


def _leak_cells() -> list[str]:
    return sorted(b for b, c in cells().items() if is_sequential(c) or c.kind in LOGIC_KINDS)


def _constrained_cells(kinds: tuple[str, ...]) -> list[str]:
    return sorted(b for b, c in cells().items() if is_sequential(c) and describe(c).type in kinds)


# the searches a criterion term decides, by cell type: the push-out every flop search and a latch's
# setup; the held-Q move a latch's hold
CRITERION_CHECKS = {"push_out": {"latch": ("setup",), "ff": ("setup", "hold")}, "held_q": {"latch": ("hold",)}}


def known_cells(defect: str) -> list[str]:
    """The cells a defect can be planted in (a ValueError names the known defects)."""
    if defect not in DEFECTS:
        raise ValueError(f"unknown defect {defect!r}; known defects: {', '.join(DEFECTS)}")
    if ENTRIES[defect] in CRITERION_CHECKS:
        return _constrained_cells(tuple(CRITERION_CHECKS[ENTRIES[defect]]))
    return _leak_cells() if ENTRIES[defect] == "leakage" else _err_cells()


# ------------------------------------------------------------------------------ Liberty text edits

def _close(text: str, brace: int) -> int:
    """Index just past the '}' matching the '{' at `brace`."""
    depth = 0
    for i in range(brace, len(text)):
        depth += (text[i] == "{") - (text[i] == "}")
        if depth == 0:
            return i + 1
    raise ValueError("Liberty: unbalanced braces")


def _children(text: str, lo: int, hi: int) -> list[tuple[str, str, int, int]]:
    """Direct child groups of the span [lo, hi): (kind, first argument, body start, body end),
    the body being the text between the group's braces."""
    out, i = [], lo
    while True:
        m = _HEAD.search(text, i, hi)
        if not m:
            return out
        end = _close(text, m.end() - 1)
        out.append((m.group(1), m.group(2).strip(), m.end(), end - 1))
        i = end


def _cell_span(text: str, name: str) -> tuple[int, int]:
    """The body (between the braces) of cell `name`."""
    m = re.search(r'\bcell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{', text)
    if not m:
        raise ValueError(f"the Liberty file has no cell {name}")
    return m.end(), _close(text, m.end() - 1) - 1


def _related(text: str, lo: int, hi: int) -> str:
    m = re.search(r'related_pin\s*:\s*"?([^";]+)"?\s*;', text[lo:hi])
    return m.group(1).strip() if m else ""


class _Edits:
    """Replacements (start, end, new text) on the original text, applied at once."""

    def __init__(self, text: str):
        self.text, self.subs = text, []

    def values(self, lo: int, hi: int, rows: list[list[float]], kind: str):
        """Replace the values(...) of the table group [lo, hi) by `rows`, in the writer's layout."""
        m = re.search(r'^([ \t]*)values\s*\((.*?)\)\s*;', self.text[lo:hi], re.S | re.M)
        if not m:
            raise ValueError("Liberty: table without values")
        ind = m.group(1)
        cells = [_q(", ".join(fmt(x, kind) for x in r)) for r in rows]
        new = [f"{ind}values ( \\"] + [f"{ind}  {c}" + (", \\" if i < len(cells) - 1 else " \\")
                                        for i, c in enumerate(cells)] + [f"{ind});"]
        self.subs.append((lo + m.start(), lo + m.end(), "\n".join(new)))

    def attr(self, lo: int, hi: int, key: str, value: str):
        m = re.search(r'\b' + key + r'\s*:\s*[^;]*;', self.text[lo:hi])
        if not m:
            raise ValueError(f"Liberty: no {key} to replace")
        self.subs.append((lo + m.start(), lo + m.end(), f"{key} : {value};"))

    def apply(self) -> str:
        t = self.text
        for a, b, s in sorted(self.subs, reverse=True):
            t = t[:a] + s + t[b:]
        return t


def _q(s: str) -> str:
    return f'"{s}"'


def _replace_arcs(ed: _Edits, cell: tuple[int, int], arcs) -> int:
    """Put the tables of `arcs` (ArcTables) into the cell's timing and internal_power groups of
    the same output pin and related pin. Returns how many tables were replaced."""
    text, n = ed.text, 0
    pins = {arg: (a, b) for kind, arg, a, b in _children(text, *cell) if kind == "pin"}
    for arc in arcs:
        if arc.pin not in pins:
            raise ValueError(f"the Liberty cell has no pin {arc.pin}")
        for kind, _, a, b in _children(text, *pins[arc.pin]):
            if kind not in ("timing", "internal_power") or _related(text, a, b) != arc.related:
                continue
            for q, _, ta, tb in _children(text, a, b):
                if q not in arc.tables:
                    continue
                ed.values(ta, tb, arc.tables[q], "energy" if q.endswith("_power") else "time")
                n += 1
    return n


# ------------------------------------------------------------------------------ the benches, as the build calls them

def _err_arcs(seq, spice: Path, corner, work: Path):
    """The ERR arcs of `seq` from its ERR copies alone, in the decks the build makes of them."""
    copies = [c for c in seqchar.edge_copies(seq) if c.role == "err"]
    decks = seqchar.edge_decks(seq, spice, corner, f"planted_err_{seq.base}_{corner.name}", copies=copies)
    values = run_decks([d for d, _ in decks], work)
    arcs, _ = seqchar.edge_results([(values[d.name], d, cs) for d, cs in decks], corner)
    return arcs[seq.base]


def _leakage(cell, spice: Path, corner, work: Path) -> list[tuple[str, float]]:
    """(when, nW) of every leakage state of `cell`, from the bench the build reads leakage with."""
    if is_sequential(cell):
        s = describe(cell)
        deck, index = seqchar.leak_decks([(s, spice)], corner, f"planted_leak_{corner.name}")[0]
        return seqchar.leak_results(run_decks([deck], work)[deck.name], index, corner)[s.base]
    deck, copies = dc_deck([(cell, spice)], corner, f"planted_dc_{cell.base}_{corner.name}")
    return judge({cell.base: cell}, copies, run_decks([deck], work)[deck.name], corner)[cell.base].leakage


def _constraints(seq, spice: Path, corner, checks: tuple[str, ...], work: Path) -> list:
    """The setup/hold tables (seqchar.Constraint) of `checks` from the searches the build runs,
    hinted by the committed views' entries as the build's are."""
    hints = constraint_hints(VIEWS, [corner.name]).get(corner.name, {}).get(seq.name, {})
    decks = [seqchar.constraint_deck(seq, spice, corner, chk, f"planted_{chk}_{seq.base}_{corner.name}",
                                     hints={k[1:]: v for k, v in hints.items() if k[0] == chk}) + (chk,)
             for chk in checks]
    values = run_decks([d for d, _, _ in decks], work)
    return [seqchar.constraint_results(seq, values[d.name], todo, chk, d.name) for d, todo, chk in decks]


def _replace_constraints(ed: _Edits, cell: tuple[int, int], seq, cons) -> int:
    """Put each Constraint's rise/fall tables into the constrained pin's timing group of the same
    related pin and timing_type. Returns how many tables were replaced."""
    text, n = ed.text, 0
    pins = {arg: (a, b) for kind, arg, a, b in _children(text, *cell) if kind == "pin"}
    if seq.data not in pins:
        raise ValueError(f"the Liberty cell has no pin {seq.data}")
    for con in cons:
        for kind, _, a, b in _children(text, *pins[seq.data]):
            tt = re.search(r'timing_type\s*:\s*"?(\w+)"?\s*;', text[a:b])
            if kind != "timing" or _related(text, a, b) != con.related or not tt or tt.group(1) != con.timing_type:
                continue
            for q, _, ta, tb in _children(text, a, b):
                if q in ("rise_constraint", "fall_constraint"):
                    ed.values(ta, tb, con.rise if q == "rise_constraint" else con.fall, "time")
                    n += 1
    return n


def planted_cell_library(defect: str, base: str, corner: str, spice: Path, library: Path, out: Path) -> Path:
    """Characterise what `defect` touches of cell `base` at `corner` (full name, or tt / ss for the
    build's corners) from its extracted netlist `spice` with the ebpcell this process imported (a
    patched copy: tests/patched.py), and write a copy of the Liberty file `library` into folder
    `out` with those entries of that cell replaced. Returns the new file's path (same file name as
    `library`). Unknown defect or cell: ValueError naming the known ones; nothing is written before
    the inputs are checked."""
    known = known_cells(defect)
    if base not in known:
        raise ValueError(f"cell {base!r} cannot carry defect {defect}; known cells: {', '.join(known)}")
    c = _corner(corner)
    spice, library, out = Path(spice), Path(library), Path(out)
    for p in (spice, library):
        if not p.is_file():
            raise ValueError(f"{p}: no such file")
    dest = library_path(out, c.name)
    if dest.resolve() == library.resolve():
        raise ValueError(f"out={out} is the folder of {library}: the copy must not overwrite the build's library")
    cell = cells()[base]
    text = library.read_text()
    ed = _Edits(text)
    span = _cell_span(text, cell.name)
    work = out / ".planted" / f"{defect}_{base}_{c.name}"
    if ENTRIES[defect] == "leakage":
        leak = _leakage(cell, spice, c, work)
        ed.attr(*span, "cell_leakage_power", fmt(sum(v for _, v in leak) / len(leak), "leakage"))
        groups = {}
        for kind, _, a, b in _children(text, *span):
            if kind == "leakage_power":
                m = re.search(r'when\s*:\s*"([^"]*)"', text[a:b])
                groups[m.group(1) if m else ""] = (a, b)
        for when, val in leak:
            if when not in groups:
                raise ValueError(f"{library}: cell {cell.name} has no leakage_power when \"{when}\"")
            ed.attr(*groups[when], "value", fmt(val, "leakage"))
    elif ENTRIES[defect] in CRITERION_CHECKS:
        seq = describe(cell)
        cons = _constraints(seq, spice, c, CRITERION_CHECKS[ENTRIES[defect]][seq.type], work)
        if not _replace_constraints(ed, span, seq, cons):
            raise ValueError(f"{library}: cell {cell.name} has no setup/hold tables to replace")
    else:
        arcs = _err_arcs(describe(cell), spice, c, work)
        if ENTRIES[defect] == "err_power":
            for a in arcs:
                a.tables = {q: v for q, v in a.tables.items() if q.endswith("_power")}
        if not _replace_arcs(ed, span, arcs):
            raise ValueError(f"{library}: cell {cell.name} has no ERR tables to replace")
    new = ed.apply()
    out.mkdir(parents=True, exist_ok=True)
    atomic_write(dest, lambda p: p.write_text(new))
    return dest


def main(argv: list[str]) -> int:
    """DEFECT CELL CORNER SPICE LIBRARY OUT: prints the written copy's path."""
    ap = argparse.ArgumentParser(prog="planted_liberty")
    for name in ("defect", "cell", "corner", "spice", "library", "out"):
        ap.add_argument(name)
    a = ap.parse_args(argv)
    print(planted_cell_library(a.defect, a.cell, a.corner, Path(a.spice), Path(a.library), Path(a.out)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
