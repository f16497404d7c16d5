"""Planted Liberty defects: the build's Liberty with one cell's entries made by an old bench.

planted_cell_library characterises only what a defect touches, with the old (defective)
behaviour, and writes a copy of the build's Liberty in which those entries of that cell are
replaced; every other byte is the build's. An independent Liberty check must catch each:
  non_unate_one_edge    ERR arcs (non_unate) benched with D rising only (seqchar.err_programs
                        both_edges=False); replaces the ERR timing and internal-power tables.
  energy_window_short   ERR arcs with the old fixed window (nldm.WINDOW) and no supply-current
                        settle check (at ss ERR's weak pull-up is still charging 0.2 pF when
                        it ends); replaces the ERR internal-power tables.
  leakage_default_gmin  leakage at ngspice's default gmin and abstol (1e-12 S, 1e-12 A), not
                        spice.LEAKAGE_GMIN / LEAKAGE_ABSTOL; replaces cell_leakage_power and
                        every leakage_power value.
ngspice CPU per call, measured: edff_1 non_unate_one_edge at tt 11 s, energy_window_short at ss
17.5 s; inv_1 leakage_default_gmin 0.2 s.
"""
from __future__ import annotations

import re
from pathlib import Path

from ..views.liberty import fmt, library_path
from .corners import CORNERS, corner as get_corner
from .nldm import WINDOW
from .spice import run_decks

DEFECTS = ("non_unate_one_edge", "energy_window_short", "leakage_default_gmin")
_HEAD = re.compile(r'(\w+)\s*\(\s*"?([^()"]*)"?\s*\)\s*\{')


def _corner(name: str):
    """A corner by full name, or by its models name (tt, ss) among the build's corners."""
    from ..build import CORNERS as BUILT
    if name in CORNERS:
        return get_corner(name)
    hits = [c for c in BUILT if get_corner(c).models == name]
    if len(hits) == 1:
        return get_corner(hits[0])
    return get_corner(name)          # the error names the known corners


def _err_cells() -> list[str]:
    from .characterize import is_sequential
    from .seqcells import describe
    from ..cells.library import cells
    return sorted(b for b, c in cells().items() if is_sequential(c) and describe(c).err_window in ("after", "before"))


def _leak_cells() -> list[str]:
    from .characterize import LOGIC_KINDS, is_sequential
    from ..cells.library import cells
    return sorted(b for b, c in cells().items() if is_sequential(c) or c.kind in LOGIC_KINDS)


def known_cells(defect: str) -> list[str]:
    """The cells a defect can be planted in (a ValueError names the known defects)."""
    if defect not in DEFECTS:
        raise ValueError(f"unknown defect {defect!r}; known defects: {', '.join(DEFECTS)}")
    return _leak_cells() if defect == "leakage_default_gmin" else _err_cells()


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


# ------------------------------------------------------------------------------ the old benches

def _err_arcs(seq, spice: Path, corner, work: Path, both_edges: bool, window, settle: bool):
    """The ERR arcs of `seq` from its ERR copies alone, in the decks the build makes of them."""
    from . import seqchar
    copies = [c for c in seqchar.edge_copies(seq, err_both_edges=both_edges) if c.role == "err"]
    decks = seqchar.edge_decks(seq, spice, corner, f"planted_err_{seq.base}_{corner.name}", copies=copies, window=window)
    values = run_decks([d for d, _ in decks], work)
    arcs, _ = seqchar.edge_results([(values[d.name], d, cs) for d, cs in decks], corner, settle=settle)
    return arcs[seq.base]


def _old_leakage(cell, spice: Path, corner, work: Path) -> list[tuple[str, float]]:
    from .characterize import is_sequential
    if is_sequential(cell):
        from .seqcells import describe
        from .seqchar import leak_decks, leak_results
        s = describe(cell)
        deck, index = leak_decks([(s, spice)], corner, f"planted_leak_{corner.name}", gmin=None)[0]
        return leak_results(run_decks([deck], work)[deck.name], index, corner)[s.base]
    from .dc import dc_deck, judge
    deck, copies = dc_deck([(cell, spice)], corner, f"planted_dc_{cell.base}_{corner.name}", gmin=None)
    return judge({cell.base: cell}, copies, run_decks([deck], work)[deck.name], corner)[cell.base].leakage


def planted_cell_library(defect: str, base: str, corner: str, spice: Path, library: Path, out: Path) -> Path:
    """Characterise what `defect` touches of cell `base` at `corner` (full name, or tt / ss for the
    build's corners) from its extracted netlist `spice` with the old behaviour, and write a copy
    of the Liberty file `library` into folder `out` with those entries of that cell replaced.
    Returns the new file's path (same file name as `library`). Unknown defect or cell: ValueError
    naming the known ones; nothing is written before the inputs are checked."""
    from ..cells.library import cells
    from ..files import atomic_write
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
    if defect == "leakage_default_gmin":
        leak = _old_leakage(cell, spice, c, work)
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
    else:
        from .seqcells import describe
        s = describe(cell)
        if defect == "non_unate_one_edge":
            arcs = _err_arcs(s, spice, c, work, False, None, True)
        else:
            arcs = _err_arcs(s, spice, c, work, True, WINDOW, False)
            for a in arcs:
                a.tables = {q: v for q, v in a.tables.items() if q.endswith("_power")}
        n = _replace_arcs(ed, span, arcs)
        if not n:
            raise ValueError(f"{library}: cell {cell.name} has no ERR tables to replace")
    new = ed.apply()
    out.mkdir(parents=True, exist_ok=True)
    atomic_write(dest, lambda p: p.write_text(new))
    return dest
