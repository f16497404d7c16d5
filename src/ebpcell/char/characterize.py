"""Characterise a set of cells at one or more corners: everything the Liberty view needs.

Per corner: DC copies of all logic and tie cells (functional check + leakage per state) in one
deck (run with the leakage gmin, dc.py) and timing copies of every combinational cell in small
decks (a non_unate arc benched under a side condition of each sense, its tables merged to the
worse: nldm.merge_worst); the decks of ALL requested corners run in one pool of ngspice
processes, and a deck whose energy windows have not settled runs again with longer windows
(settle_windows). A cell that fails its functional check stops the run (no library is written for a
cell that does not work).

Kinds: comb (timing arcs from the function), tie (constant function, DC test), tap/fill (area
only). A cell whose Cell.seq has a "type" (latch, ff, celem; see seqcells.py) is sequential,
whatever its kind: its transient functional check (seqbench.py), edge arcs, pin power, leakage per
stored state and setup/hold searches (seqchar.py), and an error cell's ERR window (errwindow.py)
join the same pool; a latch's D->Q arc runs on the combinational bench with the enable held at 1.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from ..tech import tech
from .corners import Corner, corner as get_corner
from .dc import DcResult, dc_deck, judge
from .logic import comb_arcs
from .nldm import (WINDOW_DOUBLINGS, ArcTables, Unsettled, bench_arcs, merge_worst, tables_from, timing_decks,
                   window_of)
from .spice import Deck, run_decks
from . import errwindow, seqbench, seqchar
from .seqcells import Seq, describe

LOGIC_KINDS = ("comb", "tie")
# Timing points run one transient each, one ngspice process per cell, corner and bench (nldm,
# seqchar), so the tables do not depend on the machine or on which other points ran beside them.
PHYSICAL_KINDS = ("tap", "fill")


class CharacterizationError(RuntimeError):
    """A cell cannot be characterised (fails its function, or its kind has no bench yet)."""


@dataclass
class CellChar:
    base: str
    name: str
    kind: str
    area: float                                   # um^2
    inputs: list[str]
    outputs: list[str]
    functions: dict[str, str]
    description: str = ""
    pin_caps: dict[str, tuple[float, float]] = field(default_factory=dict)   # input -> (rise, fall) pF
    arcs: list[ArcTables] = field(default_factory=list)
    leakage: list[tuple[str, float]] = field(default_factory=list)        # (when, nW)
    function_check: str = ""
    seq: Seq | None = None                                               # sequential cells
    constraints: list = field(default_factory=list)                      # [seqchar.Constraint]
    pin_power: list = field(default_factory=list)                        # [seqchar.PinPower]
    err_windows: list = field(default_factory=list)                      # [errwindow.Window]: D rise, D fall

    @property
    def cell_leakage(self) -> float:
        return sum(v for _, v in self.leakage) / len(self.leakage) if self.leakage else 0.0


def cell_area(cell) -> float:
    """Area (um^2) from the drawn layout: sites * site width * template height."""
    import klayout.db as kdb
    t = tech()
    ly = kdb.Layout()
    ly.dbu = 0.001
    sites = cell.draw(ly).sites
    return round(sites * t.template.site_width * t.template.height, 6)


def _spice_for(spice: dict, cell) -> Path:
    for key in (cell.base, cell.name):
        if key in spice:
            return Path(spice[key])
    raise ValueError(f"no extracted netlist given for cell {cell.base} (keys: {', '.join(sorted(spice))})")


@dataclass
class Plan:
    decks: list[Deck]
    finish: Callable[[dict[str, dict[str, float]]], dict[str, CellChar]]
    # the decks with energy windows, each with a reader of its values that raises nldm.Unsettled
    windowed: list[tuple[Deck, Callable[[dict[str, float]], object]]] = field(default_factory=list)


def is_sequential(cell) -> bool:
    return bool(getattr(cell, "seq", None) and cell.seq.get("type"))


def plan(cells: dict, spice: dict, corner: str | Corner, areas: dict[str, float], hints: dict | None = None) -> Plan:
    """The decks to run for `cells` at one corner (a timing deck per cell, nldm.timing_decks;
    the DC copies in a deck of their own) and how to turn their results into CellChars."""
    c = get_corner(corner)
    out: dict[str, CellChar] = {}
    dc_items, groups, seq_items = [], [], []
    for base in sorted(cells):
        cell = cells[base]
        if is_sequential(cell):
            s = describe(cell)
            sp = _spice_for(spice, cell)
            seq_items.append((s, sp))
            out[base] = CellChar(base, cell.name, s.kind, areas[base], list(cell.inputs), list(cell.outputs),
                                 dict(cell.functions), cell.description, seq=s)
            arc = seqchar.transparent_arc(s)
            if arc:
                groups.append((s, sp, [arc]))
            continue
        if cell.kind not in LOGIC_KINDS + PHYSICAL_KINDS:
            raise CharacterizationError(f"cell {base}: kind {cell.kind!r} has no characterisation bench yet "
                                        f"(have: {', '.join(LOGIC_KINDS + PHYSICAL_KINDS)})")
        out[base] = CellChar(base, cell.name, cell.kind, areas[base], list(cell.inputs), list(cell.outputs),
                             dict(cell.functions), cell.description)
        if cell.kind in LOGIC_KINDS:
            sp = _spice_for(spice, cell)
            dc_items.append((cell, sp))
            if cell.kind == "comb":
                groups.append((cell, sp, bench_arcs(cell.inputs, cell.functions, comb_arcs(cell.inputs, cell.functions))))
    dc = dc_deck(dc_items, c, f"char_{c.name}_dc") if dc_items else None
    decks: list[tuple[Deck, list]] = timing_decks(groups, c, f"char_{c.name}") if groups else []
    seq_plan = _seq_plan(seq_items, c, hints or {})

    def finish(values: dict[str, dict[str, float]]) -> dict[str, CellChar]:
        seq_plan.finish(values, out)
        if dc:
            res: dict[str, DcResult] = judge(cells, dc[1], values[dc[0].name], c)
            bad = {b: r.detail for b, r in res.items() if not r.ok}
            if bad:
                raise CharacterizationError(f"functional check failed at {c.name}: "
                                            + "; ".join(f"{b}: {d}" for b, d in sorted(bad.items())))
            for b, r in res.items():
                out[b].leakage = r.leakage
                out[b].function_check = r.detail
        tabs_by: dict = {}
        for deck, index in decks:
            if index:
                tables_from(values[deck.name], deck, index, c, out=tabs_by)
        for base, tabs in tabs_by.items():
            tabs = merge_worst(tabs)
            out[base].arcs = sorted(out[base].arcs + tabs, key=lambda t: (t.pin, t.related))
            for t in tabs:
                if out[base].seq is None or out[base].seq.type == "celem":
                    out[base].pin_caps.setdefault(t.related, t.in_cap)
        return out

    windowed = [(d, lambda vals, d=d, ix=ix: tables_from(vals, d, ix, c)) for d, ix in decks if ix]
    return Plan(([dc[0]] if dc else []) + [d for d, _ in decks] + seq_plan.decks, finish,
                windowed + seq_plan.windowed)


@dataclass
class _SeqPlan:
    decks: list[Deck]
    finish: Callable
    windowed: list = field(default_factory=list)


def _seq_plan(items: list[tuple[Seq, Path]], c: Corner, hints: dict) -> _SeqPlan:
    """Decks of the sequential cells at one corner: per cell a functional deck, a leakage deck,
    its edge decks, one constraint deck per check (latch/ff), its searches hinted by
    hints[cell name][(check, d_rise, i, j)] (views.liberty.constraint_hints) where given, and an
    error cell's ERR window deck, hinted by hints[cell name][("window", d_rise, side)]."""
    if not items:
        return _SeqPlan([], lambda values, out: None)
    fdecks = seqbench.seq_decks(items, c, f"seqfunc_{c.name}")
    ldecks = seqchar.leak_decks(items, c, f"seqleak_{c.name}")
    edges, cons, wins = [], [], []
    for s, sp in items:
        edges += seqchar.edge_decks(s, sp, c, f"seqedge_{s.base}_{c.name}")
        if s.err_window in errwindow.OUTER:
            mine = {k[1:]: v for k, v in hints.get(s.name, {}).items() if k[0] == "window"}
            wins.append((s, *errwindow.window_deck(s, sp, c, f"seqwin_{s.base}_{c.name}", hints=mine)))
        if s.type in ("latch", "ff"):
            for chk in ("setup", "hold"):
                mine = {k[1:]: v for k, v in hints.get(s.name, {}).items() if k[0] == chk}
                d, todo = seqchar.constraint_deck(s, sp, c, chk, f"seq{chk}_{s.base}_{c.name}", hints=mine)
                cons.append((s, chk, d, todo))

    def finish(values: dict[str, dict[str, float]], out: dict[str, CellChar]):
        res = seqbench.judge_decks(fdecks, values, c)
        bad = {b: r.detail for b, r in res.items() if not r.ok}
        if bad:
            raise CharacterizationError(f"functional check failed at {c.name}: "
                                        + "; ".join(f"{b}: {d}" for b, d in sorted(bad.items())))
        for b, r in res.items():
            out[b].function_check = r.detail
        for ldeck, lindex in ldecks:
            for b, lk in seqchar.leak_results(values[ldeck.name], lindex, c).items():
                out[b].leakage = lk
        if edges:
            arcs, power = seqchar.edge_results([(values[d.name], d, cs) for d, cs in edges], c)
            for b, tabs in arcs.items():
                out[b].arcs = sorted(out[b].arcs + tabs, key=lambda t: (t.pin, t.related))
            for b, pins in power.items():
                out[b].pin_power = pins
                for pp in pins:
                    out[b].pin_caps[pp.pin] = pp.cap
        for s, chk, d, todo in cons:
            out[s.base].constraints.append(seqchar.constraint_results(s, values[d.name], todo, chk, d.name))
        for s, d, index in wins:
            out[s.base].err_windows = errwindow.window_results(s, values[d.name], index, c, d.name)
        for s, _ in items:
            out[s.base].constraints.sort(key=lambda k: k.timing_type)
            if s.type == "celem":
                for a in out[s.base].arcs:
                    out[s.base].pin_caps.setdefault(a.related, a.in_cap)

    return _SeqPlan([d for d, _ in fdecks + ldecks] + [d for d, _ in edges] + [d for *_, d, _ in cons]
                    + [d for _, d, _ in wins], finish,
                    [(d, lambda vals, d=d, cs=cs: seqchar.edge_results([(vals, d, cs)], c)) for d, cs in edges])


def settle_windows(windowed: list[tuple[Deck, Callable]], values: dict[str, dict[str, float]],
                   run: Callable[[list[Deck]], dict[str, dict[str, float]]]) -> dict[str, dict[str, float]]:
    """Run again, each with its window twice as long, the copies whose windows have not settled
    (the deck's reader raises nldm.Unsettled naming them), nldm.WINDOW_DOUBLINGS times at most;
    a copy still unsettled then is left for its reader in finish to raise. A re-run is a deck of
    its own (deck.remake({k: window}): <name>_w<ns>, so the first run's files stay); its values
    replace those copies' values under the deck's name, and the deck records the copies' windows
    (copy_windows) for its reader."""
    for _ in range(WINDOW_DOUBLINGS):
        redo = []
        for deck, read in windowed:
            try:
                read(values[deck.name])
            except Unsettled as e:
                ks = e.copies if e.copies is not None else deck.copy_ids
                redo.append((deck, deck.remake({k: 2 * window_of(deck, k) for k in sorted(ks)})))
        if not redo:
            break
        got = run([again for _, again in redo])
        for deck, again in redo:
            values[deck.name] = {**values[deck.name], **got[again.name]}
            deck.copy_windows.update(again.copy_windows)
    return values


def characterize_corners(cells: dict, spice: dict, corners: list[str], workdir: Path,
                         areas: dict[str, float] | None = None, jobs: int | None = None,
                         log: Callable[[str], None] | None = None,
                         hints: dict | None = None) -> dict[str, dict[str, CellChar]]:
    """cells: base -> Cell; spice: base or full name -> extracted (mode="c") netlist.
    Returns corner name -> base -> CellChar; all decks of all corners share one process pool.
    log: one line per deck as it finishes ("[12/240 decks] liberty seqhold_edff_1_tt_025C_1v80"),
    one per cell and corner when its last deck has run ("[7/21] liberty tt_025C_1v80 dicelat_1"),
    and one per round of decks run again with longer windows. hints: corner -> cell name ->
    constraint hints (views.liberty.constraint_hints): where the searches look first."""
    names = [get_corner(c).name for c in corners]
    if len(set(names)) != len(names):
        raise ValueError(f"corners repeat: {names}")
    areas = dict(areas or {})
    for b, cell in cells.items():
        if b not in areas:
            areas[b] = cell_area(cell)
    plans = {n: plan(cells, spice, n, areas, (hints or {}).get(n)) for n in names}
    done = _progress(cells, spice, plans, log) if log else None
    rounds = []

    def run(decks):
        if rounds and log:
            log(f"liberty: {len(decks)} deck(s) again with their energy windows doubled (not settled)")
        rounds.append(len(decks))
        finished = []

        def each(deck: Deck) -> None:
            # a line per deck too: the big constraint decks of the flops run first and take most
            # of the step, so a cell's own line comes late
            finished.append(deck.name)
            log(f"[{len(finished)}/{len(decks)} decks] liberty {deck.name}")
            done(deck)
        return run_decks(decks, Path(workdir), jobs, done=each if log else None)
    values = settle_windows([w for p in plans.values() for w in p.windowed],
                            run([d for p in plans.values() for d in p.decks]), run)
    out = {n: p.finish(values) for n, p in plans.items()}
    for n, chars in out.items():
        for b in sorted(chars):
            for con in chars[b].constraints:
                for note in con.notes:
                    (log or print)(f"liberty: {n} {b}: {note}")
    return out


def _progress(cells: dict, spice: dict, plans: dict[str, Plan], log: Callable[[str], None]) -> Callable[[Deck], None]:
    """A run_decks `done` callback that logs each (corner, cell) once every deck that includes the
    cell's netlist has run; a cell without decks (tap, fill: area only) is logged at once."""
    count = dict.fromkeys(plans, 0)

    def report(n, b):
        count[n] += 1
        log(f"[{count[n]}/{len(cells)}] liberty {n} {b}")
    pending: dict[tuple[str, str], set[str]] = {}
    for n, p in plans.items():
        for b in sorted(cells):
            try:
                sp = _spice_for(spice, cells[b]).resolve()
            except ValueError:                    # no netlist: nothing simulated
                sp = None
            decks = {d.name for d in p.decks if sp is not None and sp in {Path(i).resolve() for i in d.includes}}
            if decks:
                pending[(n, b)] = decks
            else:
                report(n, b)

    def done(deck: Deck) -> None:
        for key in [k for k, v in pending.items() if deck.name in v]:
            pending[key].discard(deck.name)
            if not pending[key]:
                del pending[key]
                report(*key)
    return done


def characterize(cells: dict, spice: dict, corner: str | Corner, workdir: Path,
                 areas: dict[str, float] | None = None) -> dict[str, CellChar]:
    c = get_corner(corner)
    return characterize_corners(cells, spice, [c.name], workdir, areas)[c.name]
