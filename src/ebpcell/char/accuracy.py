"""The characterisation's accuracy spec, written once, and the check of a Liberty against it.

A table entry is accurate when it agrees with a converged reference: the same bench (the same
deck builders, windows and measurements as the build's own decks) run with REFERENCE_OPTIONS,
reltol 1e-6 and Gear integration, otherwise the deck's own options. The spec says how close:
  delays and transitions: within REL_TIME of the reference (relative), plus half the Liberty's
      last time decimal (the file rounds to 1e-5 ns);
  energies (internal power, pJ): within REL_ENERGY of the energy the supply delivered over the
      window (the entry, plus C_load*VDD^2 for an output's rise_power) plus ENERGY_FLOOR pJ (an
      internal energy is a small difference of large charges and can sit near 0);
  constraints (setup/hold, ns): within CONSTRAINT_TOL of the reference, one bisection leaf
      (seqchar.BRACKET, RESOLUTION/2), plus the build's own leaf where its search walked another
      bisection tree than the reference's (limit()).
It is checked on a fixed sample of entries per deck kind (sample(): NLDM arcs, sequential edge
arcs, ERR arcs, pin energy, constraints), simulated by one deck per kind and cell (per check for
the constraints) holding only the sampled points (plan(), simulate()), and compared with the
Liberty's entries (check_liberty(), judge()). Any cheaper simulator setting of the build's decks
that keeps the sample within the spec may be used; measure() gives the evidence for one.

The reference never enters the product: it is a copy of the build's deck with its `.options`
line replaced, nothing else.
"""
from __future__ import annotations

import argparse
import copy
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from ..build import CORNERS
from ..cells.library import cells, get
from ..signoff.library import build_dir, require
from ..tech import tech
from ..views.liberty import Group, floats, read_library
from . import seqchar
from . import spice as sp
from .characterize import is_sequential, settle_windows
from .corners import Corner, corner as get_corner
from .logic import comb_arcs
from .nldm import LOADS, SLEWS, bench_arcs, tables_from, timing_deck
from .seqcells import describe
from .seqchar import BRACKET, CONSTRAINT_SLEWS, ERR_LOADS, ERR_SLEWS
from .spice import CONSTRAINT_OPTIONS, FINE_OPTIONS, Deck, run_decks

# ------------------------------------------------------------------------------------ the spec

REFERENCE_RELTOL = 1e-6


def with_options(options: str, **kw) -> str:
    """`options` (an `.option ...` line) with the given keys set (reltol=1e-6, method="gear", ...):
    a key already there is replaced, a new one appended; the rest is kept as it is."""
    out = options
    for k, v in kw.items():
        val = f"{v:g}" if isinstance(v, float) else str(v)
        pat = re.compile(rf"(\s){re.escape(k)}=\S+")
        out = pat.sub(rf"\g<1>{k}={val}", out) if pat.search(out) else f"{out} {k}={val}"
    return out


def reference_options(options: str) -> str:
    """The deck's options at reltol REFERENCE_RELTOL with Gear integration, the rest unchanged."""
    return with_options(options, reltol=REFERENCE_RELTOL, method="gear")


REFERENCE_OPTIONS = reference_options(FINE_OPTIONS)                  # table decks (NLDM, edges, ERR, energy)
REFERENCE_CONSTRAINT_OPTIONS = reference_options(CONSTRAINT_OPTIONS)  # setup/hold searches

# The limits, set from measurement (measure(), below), 2026-12-17:
#   EBPCELL_BUILD=<build> python -m ebpcell.char.accuracy WORK \
#     --variant "reltol 3e-5 gear=reltol=3e-5,method=gear" --variant "trtol 7=trtol=7" \
#     --variant "reltol 1e-4 gear=reltol=1e-4,method=gear"
# on the sample at tt_025C_1v80 and ss_100C_1v60 and the extraction of the baseline build
# (a build of baa8ca2). Largest |error| against the reference, as a fraction of the
# limit below (and as measured):
#                     delays          transitions     energies             constraints
#   decks as built    0.06 (0.032 %)  0.31 (0.159 %)  0.27 (0.064 % supply) 0.72 (one 0.366 ps leaf, 1 of 32)
#   (FINE_OPTIONS, CONSTRAINT_OPTIONS, one transient per point: what the build writes)
#   old Liberty       0.04 (0.022 %)  0.19 (0.107 %)  0.24 (0.054 % supply) 0.36 (0.363 ps)
#   (views/ at baa8ca2: 3 copies per transient, FINE_OPTIONS)
#   reltol 3e-5 gear  0.09 (0.047 %)  0.58 (0.295 %)  0.60                  0.73 (one leaf)
#   trtol 7           0.10 (0.049 %)  0.33 (0.167 %)  0.51                  0.72 (one leaf)
#   reltol 1e-4 gear  0.22 (0.109 %)  1.69 (0.86 %)   1.62                  2.18 (three leaves): fails
# The worst transitions are inv_1 fall at ss (0.1 ns, 5 fF) and edff_1 CLK->Q fall at ss (1.5 ns,
# 0.2 pF); the worst energies are the pin energies and inv_1's near-zero ones (|E| ~ 0.2-0.7 fJ,
# errors ~1 aJ: the floor decides there); an output's rise_power is what is left of the supply's
# energy after C_load*VDD^2 (dlat_1 D->Q into 0.2 pF: 0.025 of 0.67 pJ), so its error is set
# against the supply's energy (0.12 fJ = 0.47 % of the entry, 0.018 % of the supply's).
# Constraint searches one leaf off the reference, of 32: 1 as built, 2 at trtol 7, 5 at reltol
# 3e-5 Gear, 16 at reltol 1e-4 Gear (one of them three leaves off: ss edff_1 setup at 0.3/0.3 ns).
# CPU-s of the sample's decks (both corners, median of 3 runs on a loaded machine, +-15 %), edge
# arcs / ERR arcs / constraints: as built 4.2 / 3.2 / 30.5, reltol 3e-5 Gear 3.8 / 3.2 / 30.6,
# trtol 7 4.0 / 2.8 / 31.2, reltol 1e-4 Gear 2.5 / 2.2 / 27.2; the reference 8.7 / 5.7 / 68.
# The settings that meet the spec save at most ~10 % (within the noise) and nothing on the
# searches (their cost is the number of transients, mostly before the data edge); the one that
# saves a third on the edge decks fails it.
REL_TIME = 0.005          # delays, transitions: relative to the reference ...
TIME_ROUND = 0.5e-5       # ... plus half the Liberty's last time decimal (ns; views.liberty.ROUNDING)
REL_ENERGY = 0.002        # energies: relative to the supply's energy over the window (supply_energy) ...
ENERGY_FLOOR = 5e-6       # ... plus this (pJ: 5 aJ, 5x the Liberty's last energy decimal)
# Constraints: one leaf, BRACKET = seqchar.RESOLUTION/2 = 0.5 ps (the bound on any leaf of the
# build's searches; the full-bracket tree's leaves are 6 ns / 2^14 = 0.366 ps, the narrow
# bracket's 0.25 ns / 2^9 = 0.488 ps), plus half the Liberty's last time decimal. The reference
# walks the full-bracket tree (its 1x1 deck has no neighbours to narrow from), as the build does on
# its table's first row (related slew index 0): there the two entries are passing ends of leaves
# of the same tree, and the limit allows one leaf between them. Past the first row the build walks
# the narrow bracket's tree, whose leaf ends are not the reference's, and its own leaf (at most
# BRACKET) is allowed on top (limit()). Measured: the sample's 1x1 decks at CONSTRAINT_OPTIONS
# landed on the reference's leaf in 31 of 32 searches (one leaf off once, ss edff_1 setup D fall at
# 0.3/0.3 ns); the build's own 3x3 decks (dlat_1, edff_1, setup and hold, both corners, hints from
# views/) gave the reference's value to the digit at 0.01/0.01 ns in 16 of 16, and at 0.3/0.3 ns
# 0.00-0.37 ps from it (0.12, 0.24, 0.37 ps: not whole leaves, the narrow tree's ends).
CONSTRAINT_TOL = BRACKET + TIME_ROUND   # ns

# ----------------------------------------------------------------------------------- the sample

# (cell, related, pin, (slew index, load index) into nldm.SLEWS x nldm.LOADS): combinational arcs
# on nldm's bench (a latch's D->Q with its enable held, seqchar.transparent_arc)
NLDM_POINTS = (("inv_1", "A", "Y", (0, 0)), ("inv_1", "A", "Y", (2, 2)),
               ("dlat_1", "D", "Q", (2, 2)), ("dlat_1", "D", "Q", (5, 5)))
# (cell, (slew, load) index): the clocked arc CLK/GATE->Q (seqchar edge bench)
EDGE_POINTS = (("edff_1", (0, 0)), ("edff_1", (5, 5)))
# (cell, (slew, load) index into ERR_SLEWS x ERR_LOADS): D->ERR (ERR rises) and CLK->ERR (ERR
# falls) from the same copies, D rising and D falling (the tables hold the worse)
ERR_POINTS = (("edff_1", (1, 1)),)
# (cell, pin, slew index): input pin energy, Q unchanged
ENERGY_POINTS = (("dlat_1", "GATE", 2), ("dlat_1", "D", 5))
# (cell, check, slew index): the diagonal entry (related slew = constrained slew) of
# CONSTRAINT_SLEWS, D rise and D fall: 0.01/0.01 ns, where the build's search walks the
# reference's bisection tree (the table's first row), and 0.3/0.3 ns, where it walks the narrow
# bracket's and the boundary is more sensitive to the integration (reltol 1e-4 Gear: 1.1 ps off
# there, at most one leaf at 0.01/0.01)
CONSTRAINT_POINTS = tuple((cell, check, i) for i in (0, 1) for cell in ("dlat_1", "edff_1") for check in ("setup", "hold"))

KINDS = ("NLDM", "edge arcs", "ERR arcs", "pin energy", "constraints")


@dataclass(frozen=True)
class Entry:
    """One Liberty table entry: cell (base), the pin holding the table, the related pin ("" for
    an input pin's own energy), the group (timing / internal_power; timing_type for a
    constraint), the table and its index."""
    kind: str
    cell: str
    pin: str
    related: str
    table: str                 # cell_rise, rise_transition, rise_power, rise_constraint, ...
    index: tuple               # (i, j) or (i,)
    axes: tuple                # the index values (ns, pF) the entry must sit at
    timing_type: str = ""      # constraints: setup_falling, hold_rising, ...

    @property
    def quantity(self) -> str:
        if self.table.startswith("cell_"):
            return "delay"
        if self.table.endswith("_transition"):
            return "transition"
        if self.table.endswith("_power"):
            return "energy"
        if self.table.endswith("_constraint"):
            return "constraint"
        raise ValueError(f"table {self.table}: no quantity")

    @property
    def name(self) -> str:
        arc = f"{self.related}->{self.pin}" if self.related else f"pin {self.pin}"
        what = f"{self.timing_type} {self.table}" if self.timing_type else self.table
        ax = ", ".join(f"{x:g} {'pF' if k == 1 and self.quantity != 'constraint' else 'ns'}"
                       for k, x in enumerate(self.axes))
        return f"{self.cell} {arc} {what}[{ax}]"


def sample() -> list[Entry]:
    """Every Entry of the sample (at each corner)."""
    out = []
    for cell, rel, pin, (i, j) in NLDM_POINTS:
        for q in ("cell_rise", "rise_transition", "rise_power", "cell_fall", "fall_transition", "fall_power"):
            out.append(Entry("NLDM", cell, pin, rel, q, (i, j), (SLEWS[i], LOADS[j])))
    for cell, (i, j) in EDGE_POINTS:
        s = _seq(cell)
        for q in ("cell_rise", "rise_transition", "rise_power", "cell_fall", "fall_transition", "fall_power"):
            out.append(Entry("edge arcs", cell, s.q, s.clock, q, (i, j), (SLEWS[i], LOADS[j])))
    for cell, (i, j) in ERR_POINTS:
        s = _seq(cell)
        ax = (ERR_SLEWS[i], ERR_LOADS[j])
        for q in ("cell_rise", "rise_transition", "rise_power"):
            out.append(Entry("ERR arcs", cell, s.err, s.data, q, (i, j), ax))
        for q in ("cell_fall", "fall_transition", "fall_power"):
            out.append(Entry("ERR arcs", cell, s.err, s.clock, q, (i, j), ax))
    for cell, pin, i in ENERGY_POINTS:
        for q in ("rise_power", "fall_power"):
            out.append(Entry("pin energy", cell, pin, "", q, (i,), (SLEWS[i],)))
    for cell, check, i in CONSTRAINT_POINTS:
        s = _seq(cell)
        tt = f"{check}_{'falling' if s.type == 'latch' else 'rising'}"
        for q in ("rise_constraint", "fall_constraint"):
            out.append(Entry("constraints", cell, s.data, s.clock, q, (i, i),
                             (CONSTRAINT_SLEWS[i], CONSTRAINT_SLEWS[i]), tt))
    return out


def _seq(base: str):
    return describe(get(base))


# --------------------------------------------------------------------------------- the gate

@dataclass
class Row:
    corner: str
    entry: Entry
    build: float
    reference: float
    error: float               # build - reference (ns or pJ)
    limit: float               # |error| must not exceed it
    ok: bool

    def line(self) -> str:
        unit = "pJ" if self.entry.quantity == "energy" else "ns"
        rel = f" ({self.error / self.reference * 100:+.3f} %)" if self.reference else ""
        return (f"{self.corner} {self.entry.name}: build {self.build:.6g} {unit}, reference {self.reference:.6g} "
                f"{unit}, error {self.error:+.3g}{rel}, limit {self.limit:.3g} {unit}: "
                f"{'ok' if self.ok else 'OUT OF SPEC'}")


def limit(entry: Entry, reference: float, vdd: float, same_tree: bool = False) -> float:
    """How far the build's entry may sit from the reference (ns or pJ) at supply vdd (V).
    same_tree: a constraint found on the reference's own bisection tree (a setting run on the
    sample's 1x1 deck, as measure() does), so no leaf is allowed for unaligned leaf ends."""
    q = entry.quantity
    if q in ("delay", "transition"):
        return REL_TIME * abs(reference) + TIME_ROUND
    if q == "energy":
        return REL_ENERGY * supply_energy(entry, reference, vdd) + ENERGY_FLOOR
    return CONSTRAINT_TOL + (0.0 if same_tree or entry.index[0] == 0 else BRACKET)


def supply_energy(entry: Entry, reference: float, vdd: float) -> float:
    """The energy (pJ) the supply delivered over the edge's window, of which the entry is what is
    left: an output arc's rise_power is that less C_load*VDD^2 (nldm.window_energy)."""
    gross = abs(reference)
    if entry.table == "rise_power" and entry.related and len(entry.axes) == 2:
        gross += entry.axes[1] * vdd * vdd
    return gross


def judge(corner: str, entry: Entry, build: float, reference: float, same_tree: bool = False) -> Row:
    lim = limit(entry, reference, get_corner(corner).vdd, same_tree)
    err = build - reference
    return Row(corner, entry, build, reference, err, lim, abs(err) <= lim)


class MissingEntry(ValueError):
    """The Liberty has no table entry where the sample has one."""


def _timing(cell, entry: Entry):
    pin = cell.find("pin", entry.pin)
    if len(pin) != 1:
        raise MissingEntry(f"{entry.name}: the Liberty's cell {cell.args[0]} has no pin {entry.pin}")
    if entry.quantity == "energy":
        groups = [g for g in pin[0].find("internal_power")
                  if g.attrs.get("related_pin", "") == entry.related]
    else:
        groups = [g for g in pin[0].find("timing") if g.attrs.get("related_pin") == entry.related
                  and (not entry.timing_type or g.attrs.get("timing_type") == entry.timing_type)]
    tabs = [t for g in groups for t in g.find(entry.table)]
    if len(tabs) != 1:
        raise MissingEntry(f"{entry.name}: the Liberty's cell {cell.args[0]} has {len(tabs)} {entry.table} "
                           f"tables for it (wants one)")
    return tabs[0]


def liberty_value(lib, entry: Entry, prefix: str | None = None) -> float:
    """The entry's value in a Liberty library group (views.liberty.read_library); MissingEntry
    names the entry when the cell, the arc, the table or the index point is not there."""
    if prefix is None:
        prefix = tech().template.prefix
    name = prefix + entry.cell
    cells = lib.find("cell", name)
    if len(cells) != 1:
        raise MissingEntry(f"{entry.name}: the Liberty has no cell {name}")
    t = _timing(cells[0], entry)
    axes = [floats(t.one(f"index_{k + 1}").args) if t.find(f"index_{k + 1}") else None for k in range(len(entry.index))]
    for k, (ix, want) in enumerate(zip(entry.index, entry.axes)):
        if axes[k] is None or ix >= len(axes[k]) or abs(axes[k][ix] - want) > 1e-9 * max(1.0, want):
            raise MissingEntry(f"{entry.name}: the Liberty's {entry.table} index_{k + 1} "
                               f"{axes[k]} has no {want:g} at position {ix}")
    vals = t.one("values").args
    rows = [floats(r) for r in vals] if len(entry.index) == 2 else [floats(vals)]
    i, j = (entry.index if len(entry.index) == 2 else (0, entry.index[0]))
    try:
        return rows[i][j]
    except IndexError:
        raise MissingEntry(f"{entry.name}: the Liberty's {entry.table} values have no [{i}][{j}]") from None


def read_sampled(path: Path):
    """The cell groups of the sampled cells in a Liberty file (views.liberty.read_library); a cell
    the file lacks is left out (liberty_value then names the entry)."""
    lib = Group("library", [])
    for b in sorted({e.cell for e in sample()}):
        try:
            lib.groups += read_library(path, [tech().template.prefix + b]).groups
        except ValueError:
            pass
    return lib


def rows(corner: str, entries: list[Entry], build: Callable[[Entry], float], ref: dict[Entry, float]) -> list[Row]:
    """The sample's rows: build(entry) reads the build's value (liberty_value), ref the reference's."""
    return [judge(corner, e, build(e), ref[e]) for e in entries]


# -------------------------------------------------------------------------------- the reference

@dataclass
class Plan:
    decks: list[Deck]
    read: Callable[[dict[str, dict[str, float]]], dict[Entry, float]]
    windowed: list


def plan(corner: str | Corner, spice: dict[str, Path], options: Callable[[str], str] | None = reference_options,
         hints: Callable[[Entry], float] | None = None, kinds=KINDS, tag: str = "ref") -> Plan:
    """The decks of the sample at one corner: per kind and cell one deck (per check for the
    constraints) holding only the sampled points, its options passed through `options` (default
    reference_options; None: the build's own). spice: base -> extracted netlist. hints(entry):
    the build's constraint entry (where the searches look first; it never decides the result).
    Returns the decks and a reader of their values (entry -> value)."""
    c = get_corner(corner)
    opt = options or (lambda o: o)
    entries = [e for e in sample() if e.kind in kinds]
    decks, readers, windowed = [], [], []

    def add(deck: Deck, read, has_windows: bool = True):
        d = _reopt(deck, opt)
        if hasattr(deck, "remake"):
            # copies run again with longer windows (characterize.settle_windows) keep the options
            d.remake = lambda ws, remake=deck.remake: _reopt(remake(ws), opt)
        decks.append(d)
        readers.append((d, read))
        if has_windows:                    # energy windows that may need to run again longer
            windowed.append((d, lambda vals, d=d, read=read: read(vals, d)))

    # NLDM: one deck per cell, the sampled (slew, load) points only
    by_cell: dict[str, list] = {}
    for cell, rel, pin, ij in NLDM_POINTS:
        by_cell.setdefault(cell, []).append((rel, pin, ij))
    if "NLDM" in kinds:
        for cell, pts in by_cell.items():
            obj, arcs = _comb(cell)
            a_of = {(a.related, a.pin): n for n, a in enumerate(arcs)}
            points = {(0, a_of[(rel, pin)], i, j) for rel, pin, (i, j) in pts}
            deck, index = timing_deck([(obj, spice[cell], arcs)], c, f"acc_{tag}_nldm_{cell}_{c.name}", points=points)

            def read(vals, d, index=index, cell=cell, pts=pts, arcs=arcs):
                tabs = tables_from(vals, d, index, c)[cell]
                out = {}
                for e in entries:
                    if e.kind == "NLDM" and e.cell == cell:
                        t = [t for t in tabs if (t.related, t.pin) == (e.related, e.pin)]
                        out[e] = max(x.tables[e.table][e.index[0]][e.index[1]] for x in t)
                return out
            add(deck, read)

    def edge_kind(kind: str, cells: dict[str, list], role: set, name: str):
        for cell, keep in cells.items():
            s = _seq(cell)
            cps = [x for x in seqchar.edge_copies(s) if x.role in role and keep(x)]
            deck, copies = seqchar.edge_deck([(s, spice[cell], cps)], c, f"acc_{tag}_{name}_{cell}_{c.name}")

            def read(vals, d, copies=copies, cell=cell, s=s):
                arcs, power = seqchar.edge_results([(vals, d, copies)], c)
                out = {}
                for e in entries:
                    if e.kind != kind or e.cell != cell:
                        continue
                    if kind == "pin energy":
                        pp = [p for p in power[cell] if p.pin == e.pin][0]
                        out[e] = (pp.rise if e.table == "rise_power" else pp.fall)[e.index[0]]
                    else:
                        t = [t for t in arcs[cell] if (t.related, t.pin) == (e.related, e.pin)][0]
                        out[e] = t.tables[e.table][e.index[0]][e.index[1]]
                return out
            add(deck, read)

    if "edge arcs" in kinds:
        pts: dict[str, set] = {}
        for cell, (i, j) in EDGE_POINTS:
            pts.setdefault(cell, set()).add((SLEWS[i], LOADS[j]))
        edge_kind("edge arcs", {b: (lambda x, p=p: (x.slew, x.load) in p) for b, p in pts.items()}, {"arc"}, "edge")
    if "ERR arcs" in kinds:
        pts = {}
        for cell, (i, j) in ERR_POINTS:
            pts.setdefault(cell, set()).add((ERR_SLEWS[i], ERR_LOADS[j]))
        edge_kind("ERR arcs", {b: (lambda x, p=p: (x.slew, x.load) in p) for b, p in pts.items()}, {"err"}, "err")
    if "pin energy" in kinds:
        pts = {}
        for cell, pin, i in ENERGY_POINTS:
            pts.setdefault(cell, set()).add((pin, SLEWS[i]))
        edge_kind("pin energy", {b: (lambda x, p=p: (x.related, x.slew) in p) for b, p in pts.items()},
                  {"clock", "data"}, "energy")
    if "constraints" in kinds:
        for cell, check, i in CONSTRAINT_POINTS:
            s = _seq(cell)
            sl = (CONSTRAINT_SLEWS[i],)
            mine = [e for e in entries if e.kind == "constraints" and e.cell == cell
                    and e.timing_type.startswith(check + "_") and e.index == (i, i)]
            h = {(e.table == "rise_constraint", 0, 0): hints(e) for e in mine} if hints else {}
            deck, todo = seqchar.constraint_deck(s, spice[cell], c, check, f"acc_{tag}_{check}_{cell}_{c.name}_{i}",
                                                 slews=sl, hints=h)

            def read(vals, d, s=s, todo=todo, check=check, sl=sl, mine=mine):
                con = seqchar.constraint_results(s, vals, todo, check, d.name, slews=sl)
                return {e: (con.rise if e.table == "rise_constraint" else con.fall)[0][0] for e in mine}
            add(deck, read, has_windows=False)

    def read_all(values: dict[str, dict[str, float]]) -> dict[Entry, float]:
        out = {}
        for d, r in readers:
            out.update(r(values[d.name], d))
        return out
    return Plan(decks, read_all, windowed)


def _reopt(deck: Deck, opt) -> Deck:
    """A copy of the build's deck (every attribute the deck builders set: window, copy_ids,
    remake, ...) with its options passed through opt: nothing else of the bench changes."""
    d = copy.copy(deck)
    d.options = opt(deck.options)
    if hasattr(deck, "copy_windows"):
        d.copy_windows = dict(deck.copy_windows)
    return d


def _comb(base: str):
    """(the object nldm's bench takes, its arcs) of a comb cell or a latch's D->Q."""
    cell = get(base)
    if is_sequential(cell):
        s = _seq(base)
        return s, [seqchar.transparent_arc(s)]
    return cell, bench_arcs(cell.inputs, cell.functions, comb_arcs(cell.inputs, cell.functions))


def simulate(corners, spice: dict[str, Path], workdir: Path, options=reference_options, hints=None,
             kinds=KINDS, jobs: int = 2, tag: str = "ref") -> tuple[dict[str, dict[Entry, float]], dict[str, float]]:
    """Run the sample's decks at each corner (one pool); corner -> entry -> value, and the CPU
    seconds per kind (spice.CPU_SECONDS, summed over the decks and their re-runs). hints(corner,
    entry): the build's constraint entry."""
    plans = {get_corner(cn).name: plan(cn, spice, options, (lambda e, cn=cn: hints(cn, e)) if hints else None,
                                       kinds, tag) for cn in corners}
    ran: list[Deck] = []

    def run(decks):
        ran.extend(decks)
        return run_decks(decks, Path(workdir), jobs)
    windowed = [w for p in plans.values() for w in p.windowed]
    values = settle_windows(windowed, run([d for p in plans.values() for d in p.decks]), run)
    cpu: dict[str, float] = {}
    for d in ran:
        k = _kind_of(d.name)
        cpu[k] = cpu.get(k, 0.0) + sp.CPU_SECONDS.get(d.name, 0.0)
    return {n: p.read(values) for n, p in plans.items()}, cpu


def _kind_of(deck_name: str) -> str:
    part = deck_name.split("_")[2]
    return {"nldm": "NLDM", "edge": "edge arcs", "err": "ERR arcs", "energy": "pin energy"}.get(part, "constraints")


def check_liberty(libraries: dict[str, Path], spice: dict[str, Path], workdir: Path, corners=None,
                  jobs: int = 2) -> list[Row]:
    """The reference run on the sample at `corners` (default: those of `libraries`, corner ->
    Liberty file) against the Liberty's entries: every row (Row.ok says whether it is in spec).
    A sampled entry missing from a Liberty raises MissingEntry before anything is simulated."""
    corners = list(corners or libraries)
    libs = {get_corner(cn).name: read_sampled(libraries[cn]) for cn in corners}
    build = {cn: {e: liberty_value(libs[cn], e) for e in sample()} for cn in libs}
    ref, _ = simulate(list(libs), spice, workdir, hints=lambda cn, e: build[cn][e], jobs=jobs)
    return [judge(cn, e, build[cn][e], ref[cn][e]) for cn in libs for e in sample()]


# -------------------------------------------------------------------------------- measurement

def measure(libraries: dict[str, Path], spice: dict[str, Path], workdir: Path,
            variants: dict[str, Callable[[str], str] | None] | None = None, jobs: int = 2) -> str:
    """The evidence behind the limits: the sample at every corner of `libraries` run as the
    reference and as each variant (name -> options transform; None: the decks' own options, the
    build's setting), and the largest error against the reference per kind and quantity, of each
    variant and of the Liberty (relative, absolute, and as a fraction of the spec's limit), with
    the CPU seconds per kind. A markdown table. A variant's constraints come from the
    reference's own bisection tree (the sample's 1x1 decks), so they are judged as such
    (limit(same_tree=True): one leaf), the Liberty's as the build's."""
    variants = {"own options": None} if variants is None else variants
    corners = [get_corner(cn).name for cn in libraries]
    libs = {get_corner(cn).name: read_sampled(p) for cn, p in libraries.items()}
    build = {cn: {e: liberty_value(libs[cn], e) for e in sample()} for cn in libs}
    hints = lambda cn, e: build[cn][e]
    ref, cpu_ref = simulate(corners, spice, workdir, hints=hints, jobs=jobs, tag="ref")
    got = {"Liberty": (build, {})}
    for n, (name, opt) in enumerate(variants.items()):
        got[name] = simulate(corners, spice, workdir, options=opt or (lambda o: o), hints=hints, jobs=jobs,
                             tag=f"v{n}")
    lines = ["| values | kind | quantity | n | max abs error | max rel error | max error/limit | worst entry |",
             "|---|---|---|---:|---:|---:|---:|---|"]
    for name, (vals, _) in got.items():
        for kind in KINDS:
            for q in ("delay", "transition", "energy", "constraint"):
                rs = [judge(cn, e, vals[cn][e], ref[cn][e], same_tree=name != "Liberty")
                      for cn in corners for e in sample()
                      if e.kind == kind and e.quantity == q]
                if not rs:
                    continue
                worst = max(rs, key=lambda r: abs(r.error) / r.limit)
                rel = max(abs(r.error) / abs(r.reference) for r in rs if r.reference) if any(r.reference for r in rs) else 0
                unit = "pJ" if q == "energy" else "ps"
                scale = 1 if q == "energy" else 1e3
                lines.append(f"| {name} | {kind} | {q} | {len(rs)} | {max(abs(r.error) for r in rs) * scale:.3g} {unit} | "
                             f"{rel * 100:.3g} % | {abs(worst.error) / worst.limit:.3f} | {worst.corner} {worst.entry.name} |")
    lines += ["", "| run | " + " | ".join(KINDS) + " |", "|---|" + "---:|" * len(KINDS)]
    for name, cpu in [("reference", cpu_ref)] + [(n, got[n][1]) for n in variants]:
        lines.append(f"| {name} | " + " | ".join(f"{cpu.get(k, 0):.1f}" for k in KINDS) + " |")
    return "\n".join(lines)


def main(argv=None) -> int:
    """`python -m ebpcell.char.accuracy [--variant name=key=value,...] [WORKDIR]`: measure() on the
    build's Liberty and extraction (EBPCELL_BUILD) at every corner; prints the tables."""
    ap = argparse.ArgumentParser(prog="python -m ebpcell.char.accuracy")
    ap.add_argument("workdir", nargs="?", default="acc_work")
    ap.add_argument("--variant", action="append", default=[],
                    help="name=key=value[,key=value]: the decks' options with these keys set")
    ap.add_argument("--corner", action="append", default=None)
    ap.add_argument("-j", "--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    variants: dict = {"own options": None}
    for v in a.variant:
        name, _, kv = v.partition("=")
        keys = dict(x.split("=", 1) for x in kv.split(","))
        variants[name] = lambda o, keys=keys: with_options(o, **keys)
    corners = a.corner or list(CORNERS)
    libs = {cn: require(build_dir() / "lib" / f"ebpcell__{cn}.lib") for cn in corners}
    want = {e.cell for e in sample()}
    spice = {b: require(build_dir() / "spice" / f"{c.name}.spice") for b, c in cells().items() if b in want}
    print(measure(libs, spice, Path(a.workdir), variants, a.jobs))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
