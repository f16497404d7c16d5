"""Characterisation benches of the sequential cells (latch, ff, C-element) for the Liberty view.

Conventions are those of nldm.py (50 % delays, 20-80 % transitions, linear input ramps whose
20-80 % time is the index value, energies less static current and less C_load*VDD^2 on an output
rise). What is sequential here:

Edge arcs (6x6 NLDM, slew of the related pin x output load), one copy per point, two measured
edges per copy. Each edge is preceded by a PREP stretch in which the other pins (and the
related pin's own set-up edges) move with fast ramps (PREP_SLEW) at fixed slots, so that the
measured edge meets a known stored state:
  latch  GATE->Q rising_edge: D set while GATE = 0, then GATE rises and Q follows (Q rise, then
         Q fall).  D->Q (combinational, positive_unate): nldm's comb bench with GATE held at 1.
  ff     CLK->Q rising_edge: Q first set by a capture edge, D changed in the low phase, then the
         measured CLK rise (Q rise, then Q fall).
  celem  A->Y and B->Y: the other input is moved first so that the measured edge makes the
         inputs agree (Y falls, then Y rises for the inverting cell).
Pin power (1-D over slew, output load CAP_POINT[1]): the clock (GATE/CLK) toggling and the data
pin toggling while Q does not change. Their copies also give the input capacitances (charge of
the input source over the edge window / VDD at slew CAP_POINT[0]; rise and fall).

Constraints (setup/hold against GATE falling or CLK rising; 3x3 related slew x data slew; D rise
and D fall): the passing end of a leaf of a fixed bisection of the offset between the 50 %
crossings of D and of the clock, searched in ONE ngspice process per (cell, corner, check) in pipe
mode (the models load once; each probe is one small transient; the driver decides the next). The
bisection is over [-SEARCH, +SEARCH] ns (for a table point after the first row, over +-NARROW
around the neighbours' guess when that bracket's ends pass and fail) down to a leaf of at most
BRACKET = RESOLUTION/2 ns; the search (leafsearch.find_leaf) reaches the same leaf from a hint
(the committed view's entry, else the neighbouring point's result) in about 3 transients where
the bisection took 14: the safe end must pass (it sets the reference delay), the leaf's failing
end fail and its passing end pass, each simulated. The table holds the passing end plus GUARD =
RESOLUTION/4 (the smaller margin is never reported). So the entry passes with GUARD to spare and
one RESOLUTION step past it, toward violation, fails with GUARD to spare: the Liberty bench's gate
holds although its numerics put a boundary up to GUARD elsewhere (where Q's delay moves 0.1 ps per
ps of D offset, a 0.1 ps difference in a delay is 1 ps of boundary: edff_1 ss setup, edff_2 ss
hold, canarydff_1 ss setup read 0.05-0.1 ps over the delay limit at the bare passing end). Every run ends TAIL ns after the later of the two edges with Q within SETTLE_FRAC of
a rail, else it runs again with the tail doubled (TAIL_DOUBLINGS times at most; settled_tran) and a
Q still between the rails fails the point. Numerics: spice.CONSTRAINT_OPTIONS. Pass criteria:
  setup (latch and ff), hold (ff): Q ends settled at the intended value and its delay (latch setup:
      D 50 % -> Q 50 %; ff: CLK 50 % -> Q 50 %) is at most (1 + DEGRADE) times the delay at the
      safe end (the kit's violation_delay_degrade_pct, 10 %);
  hold (latch): Q, which already holds the old value, never moves more than GLITCH*VDD toward
      the new one after GATE falls, and ends settled at the old value.
ERR arcs (non_unate): benched with D rising and, mirrored, with D falling (err_programs); the
tables hold the worse of the two per output edge (nldm.merge_worst). Their windows are ERR_WINDOW
long: ERR's weak pull-up charging ERR_LOADS' 0.2 pF at ss is not settled after nldm.WINDOW.
Every window must end settled (output and supply current, nldm.check_settled), else the deck runs
again with longer windows (characterize.settle_windows) and, still unsettled, is an error.
Leakage: VDD x the VPWR current in every stored state (latch: D, GATE, Q; ff: CLK, D, Q; celem:
inputs and Y), each state written by a transient and held with constant inputs; the VPWR current is
read after LEAK_T (see there), with gmin spice.LEAKAGE_GMIN.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from .corners import Corner, check_load, check_slew
from .logic import ArcCond
from .netlist import instance, subckt_ports
from .nldm import (CAP_POINT, DELAY_TH, LOADS, SETTLE_FRAC, SLEW_HI, SLEW_LO, SLEWS, TSTEP, WINDOW,
                   ArcTables, Unsettled, UnsettledCopies, bench_instance, merge_worst, ramp, tables_from, timing_deck,
                   window_energy, window_measures, window_of)
from .leafsearch import Grid, Outcome, find_leaf
from .seqcells import Seq
from .spice import (CONSTRAINT_OPTIONS, FINE_OPTIONS, LEAKAGE_OPTIONS, Deck, Run, SimulationError, at,
                    drive_runs)

PREP_SLEW = 0.1                   # ns, set-up edges before a measured edge
SLOTS = (0.1, 2.0, 4.0)           # ns after the previous window: clock set-up edges A, B; data edge C
PREP = 7.0                        # ns from the previous window's end to the measured edge (3 ns
                                  # after the data edge: tpdicelat_1's slow input stage settles)
CONSTRAINT_SLEWS = (0.01, 0.3, 1.5)   # ns, index_1 (related pin) and index_2 (constrained pin)
# ERR arcs of the error-detecting cells: a monitor output, read once per cycle, not on a data
# path, so 3x3 tables (slew of the related pin x load on ERR) span the same range as Q's 6x6
ERR_SLEWS = (0.01, 0.3, 1.5)          # ns
ERR_LOADS = (0.0015, 0.015, 0.2)      # pF
# ns per ERR edge (nldm.WINDOW elsewhere). Measured, edff_1 ERR rise at ss into 0.2 pF: after 20 ns
# the supply current still fell from 0.25 to 0.11 uA over the last 4 ns (half the energy lost to
# "static"); after 40 ns from 2.87 to 2.69 nA, a drift of 0.05 % of the energy (nldm.check_settled).
ERR_WINDOW = 40.0
SEARCH = 3.0                      # ns, offset bracket [-SEARCH, +SEARCH]
RESOLUTION = 0.001                # ns, the stated resolution of a constraint entry (the bench's step)
BRACKET = RESOLUTION / 2          # ns, final bisection bracket
GUARD = RESOLUTION / 4            # ns added to the passing end (see the docstring)
NARROW = 0.125                    # ns, half-width of the bracket around the previous search's result
                                  # (8 bisection steps instead of 13 when the guess holds)
# The setup/hold criterion (with SEARCH, the reference's offset, and RESOLUTION) as the README and
# the Liberty header state it. The Liberty bench holds its own copy (signoff/libcheck.py PUSH_OUT,
# HELD_MOVE, SAFE_SIDE, STEP) and tests/test_constraint_criterion.py both to the stated values.
DEGRADE = 0.10                    # delay push-out that fails setup/hold
GLITCH = 0.10                     # fraction of VDD the held Q may move (latch hold)
CONSTRAINT_LOAD = CAP_POINT[1]    # pF on Q during the searches
T_CLOSE = 7.5                     # ns, 50 % time of the clock edge in a constraint run
CAPTURE_END = 2.5                 # ns, end of the ff's capture pulse (from 0.5 ns) before the searched edge
TAIL = 10.0                       # ns simulated after the later of the clock and D edges; Q must then
TAIL_DOUBLINGS = 3                # sit within SETTLE_FRAC of a rail, else the tail doubles (this often
                                  # at most) and a Q still between the rails fails the point. (3 ns was
                                  # too short: cgclat_1's Q, written near its setup limit, flipped back
                                  # 3-10 ns after GATE closed; quiet tail steps are TSTEP long and cheap)
LEAK_READ = 12.0                  # ns, where Q is read (the state is written by then)
LEAK_T = (5e-3, 1e-2)             # s: the VPWR current is read at both; they must agree within
LEAK_AGREE = 0.01                 # this fraction (else the state has not settled: an error).
# Why so long: nodes between two off devices settle through leakage alone (fF / pA: time
# constants of ~0.1 ms, ~1 ms at gmin 1e-18). Measured on dlat_1 in hold at tt (default gmin):
# 69 pW at 1 us, 38.8 at 0.1 ms, 38.87 at 1 ms and 10 ms; cgclat_1 D&!GATE&!Q at tt, gmin 1e-18:
# 9.19 pA at 1 ms, 9.09 at 2 ms (not settled). Gear integration: trapezoidal ringing put nA of
# noise on single readings. The step is LEAK_T[1]/20 at most, so the longer hold costs few steps.


@dataclass
class Program:
    """One copy's stimulus: start levels and per measured edge (prep events, measured pin, its
    new level, the output edge expected: +1 rise, -1 fall, 0 none). A prep event's slot is an
    index into SLOTS (ns after the previous window), or a float: ns from the measured edge's 50 %
    point to the prep edge's 50 % point (negative: before)."""
    start: dict[str, int]
    edges: list[tuple[list[tuple[int, str, int]], str, int, int]]


def latch_programs(s: Seq) -> dict[str, Program]:
    g, d = s.clock, s.data
    return {
        "arc": Program({g: 1, d: 0}, [([(0, g, 0), (2, d, 1)], g, 1, +1),
                                      ([(0, g, 0), (2, d, 0)], g, 1, -1)]),
        "clock": Program({g: 1, d: 0}, [([], g, 0, 0), ([], g, 1, 0)]),
        "data": Program({g: 1, d: 0}, [([(0, g, 0)], d, 1, 0), ([], d, 0, 0)]),
    }


def ff_programs(s: Seq) -> dict[str, Program]:
    c, d = s.clock, s.data
    return {
        "arc": Program({c: 0, d: 0}, [([(0, c, 1), (1, c, 0), (2, d, 1)], c, 1, +1),
                                      ([(0, c, 0), (2, d, 0)], c, 1, -1)]),
        "clock": Program({c: 0, d: 0}, [([(0, c, 1), (1, c, 0)], c, 1, 0), ([], c, 0, 0)]),
        "data": Program({c: 0, d: 0}, [([(0, c, 1), (1, c, 0)], d, 1, 0), ([], d, 0, 0)]),
    }


def celem_programs(s: Seq, related: str) -> Program:
    other = [i for i in s.inputs if i != related][0]
    e = -1 if s.inverting else +1
    return Program({related: 0, other: 0}, [([(2, other, 1)], related, 1, e), ([(2, other, 0)], related, 0, -e)])


def err_program(s: Seq, d_rise: bool = True) -> Program:
    """The ERR arcs of an error-detecting cell, two measured edges per copy:
    after  (edff, tdlat): the clock opens, D rises late in the open phase -> ERR rises (D->ERR);
           the clock closes and opens again -> ERR clears (CLK/GATE->ERR, ERR falls);
    before (canarydff): D rises err_late ns before the clock edge, inside the canary's window ->
           ERR rises at the edge; the next edge with D steady -> ERR falls (CLK->ERR both ways).
    d_rise=False: the same with D falling (D starts at 1)."""
    c, d = s.clock, s.data
    d0, d1 = (0, 1) if d_rise else (1, 0)
    if s.err_window == "after":
        return Program({c: 0, d: d0}, [([(0, c, 1)], d, d1, +1), ([(0, c, 0)], c, 1, -1)])
    if s.err_window == "before":
        return Program({c: 0, d: d0}, [([(0, c, 1), (1, c, 0), (float(s.err_late), d, d1)], c, 1, +1),
                                      ([(0, c, 0)], c, 1, -1)])
    raise ValueError(f"cell {s.base}: ERR arcs need err_window after or before, not {s.err_window!r}")


def err_programs(s: Seq) -> list[Program]:
    """The ERR programs to bench: D rising and D falling (the non_unate tables hold the worse)."""
    return [err_program(s, True), err_program(s, False)]


@dataclass
class EdgeCopy:
    seq: Seq
    role: str                 # arc | clock | data | err (the measured output is then s.err)
    related: str
    slew: float
    load: float
    program: Program
    k: int = 0
    variant: int = 0          # which of the role's programs (err: 0 D rising, 1 D falling)


def _times(n_edges: int, rmax: float, window: float) -> list[tuple[float, float, float]]:
    """(window start of the previous stretch, measured edge start, window end) per edge."""
    out, t = [], 0.0
    for _ in range(n_edges):
        te = t + PREP
        end = te + rmax + window
        out.append((t, te, end))
        t = end
    return out


def _pwl(start: int, events: list[tuple[float, int, float]], v: float) -> str:
    return "PWL(" + " ".join(f"{t:.6g}n {x:g}" for t, x in _pwl_points(start, events, v)) + ")"


def edge_window(copies: list[EdgeCopy]) -> float:
    """ns after each measured edge's ramp: ERR_WINDOW if the deck holds ERR copies, else WINDOW."""
    return ERR_WINDOW if any(c.role == "err" for c in copies) else WINDOW


def edge_deck(items: list[tuple[Seq, Path, list[EdgeCopy]]], corner: Corner, name: str,
              copy_windows: dict[int, float] | None = None) -> tuple[Deck, list[EdgeCopy]]:
    """One deck, one ngspice process, holding every EdgeCopy of every item, each copy a transient
    of its own (one instance per item, its input sources and loads altered per run), started from
    the state its program's set-up edges leave EDGE_LEAD ns before its first measured edge
    (spice.drive_runs); measures per copy k and edge e (1, 2): d (delay, arcs only), s (transition, arcs only),
    e (VPWR charge), q (input charge), v (output at the window end), b (output at the edge), i and
    j (VPWR current over the window's last STATIC_AVG and the one before). Each copy's edges
    follow its own ramp (_times), each edge a window of edge_window ns. copy_windows: {k: ns}
    runs only those copies, each with its own window (deck.remake, characterize.settle_windows)."""
    v = corner.vdd
    window = edge_window([c for _, _, cs in items for c in cs])
    rp = ramp(PREP_SLEW)
    circuit, runs, copies = [f"* {name}: sequential edge bench, one transient per copy"], [], []
    rest = {}                                       # item -> PWL points that hold its inputs still
    for g, (s, sp, cs) in enumerate(items):
        lines, rest[g] = bench_instance(g, s.name, sp, s.inputs, s.outputs, v, CONSTRAINT_LOAD)
        circuit += lines
    for g, (s, sp, cs) in enumerate(items):
        for c in cs:
            check_slew(c.slew)
            check_load(c.load)
            k = c.k = len(copies)
            copies.append(c)
            if copy_windows is not None and k not in copy_windows:
                continue
            r = ramp(c.slew)
            times = _times(len(c.program.edges), r, window if copy_windows is None else copy_windows[k])
            ev: dict[str, list] = {p: [] for p in s.inputs}
            for (prep, pin, lvl, _), (t0, te, _) in zip(c.program.edges, times):
                for slot, p, x in prep:
                    when = t0 + SLOTS[slot] if isinstance(slot, int) else te + r / 2 + slot - rp / 2
                    ev[p].append((when, x, rp))
                ev[pin].append((te, lvl, r))
            out = s.err if c.role == "err" else s.q
            pwl = {src: pts for h in rest if h != g for src, pts in rest[h].items()}
            pwl.update({f"Vin{g}_{p}": _pwl_points(c.program.start[p], ev[p], v) for p in s.inputs})
            caps = [f"alter Cl{g}_{o} {(c.load if o == out else CONSTRAINT_LOAD) * 1e-12:g}" for o in s.outputs]
            y = f"o{g}_{out}"
            meas = []
            for e, ((_, pin, lvl, oe), (_, te, tw)) in enumerate(zip(c.program.edges, times), 1):
                a = f"in{g}_{pin}"            # the delay runs from the measured pin's edge
                td = f"TD={at(te)}"
                in_dir = "RISE" if lvl else "FALL"
                if oe:
                    od = "RISE" if oe > 0 else "FALL"
                    lo, hi = (SLEW_LO, SLEW_HI) if oe > 0 else (SLEW_HI, SLEW_LO)
                    meas += [(f"d{e}_{k}", f"TRIG v({a}) VAL={DELAY_TH * v:g} {td} {in_dir}=1 TARG v({y}) VAL={DELAY_TH * v:g} {td} {od}=1"),
                             (f"s{e}_{k}", f"TRIG v({y}) VAL={lo * v:g} {td} {od}=1 TARG v({y}) VAL={hi * v:g} {td} {od}=1")]
                meas += [(f"e{e}_{k}", f"INTEG i(Vd{g}) FROM={at(te)} TO={at(tw)}"),
                         (f"q{e}_{k}", f"INTEG i(Vin{g}_{pin}) FROM={at(te)} TO={at(tw)}"),
                         (f"v{e}_{k}", f"FIND v({y}) AT={at(tw)}"),
                         (f"b{e}_{k}", f"FIND v({y}) AT={at(te)}")] + window_measures(f"Vd{g}", k, e, tw)
            runs.append(Run(f"copy {k}: {s.base} {c.role} {c.related} slew {c.slew:g} ns load {c.load:g} pF",
                            pwl, caps, times[-1][2] + 0.1, TSTEP, meas))
    roles = sorted({c.role for c in copies})
    measures = [n for r in runs for n, _ in r.measures]
    deck = Deck(name, circuit, measures, corner,
                tuple(sorted({sp for _, sp, _ in items})), options=FINE_OPTIONS,
                driver=lambda sess: drive_runs(sess, runs, PREP - EDGE_LEAD, name, measures),
                kind=EDGE_KINDS.get(tuple(roles), "edge " + "+".join(roles)),
                cell=items[0][0].base if len(items) == 1 else "")
    deck.window = window
    deck.copy_windows = dict(copy_windows or {})
    deck.copy_ids = [c.k for c in copies]
    # some copies again with windows of their own (characterize.settle_windows)
    deck.remake = lambda ws: edge_deck(items, corner, f"{name}_w{max(ws.values()):g}", ws)[0]
    return deck, copies


# Every copy's first measured edge starts PREP ns into its run, after the same set-up edges as
# every other copy of its program (slots, fixed ramps): its runs start from the state EDGE_LEAD ns
# before that edge, simulated once per bench and program (spice.drive_runs). Measured on edff_1's
# 36 clocked-arc copies at tt (2026-12-17): 40.1 CPU-s whole, 25.3 from the shared state; delays
# within 3.3e-4, transitions 2.8e-4, supply charge 1.9e-5, input charge 1.1e-4 of the whole runs'
# (the accuracy spec, char/accuracy.py, holds the entries to 0.5 % of a converged reference).
EDGE_LEAD = 0.1                   # ns

# the cost table's name for an edge deck by the roles of its copies
EDGE_KINDS = {("arc",): "edge arcs", ("clock", "data"): "pin energy", ("err",): "ERR arcs"}
# a cell's edge copies by bench: its clocked arcs, its pin energies, its ERR arcs (each one deck)
BENCHES = {"arc": "arcs", "clock": "energy", "data": "energy", "err": "err"}


def edge_decks(s: Seq, spice: Path, corner: Corner, name: str,
               copies: list[EdgeCopy] | None = None) -> list[tuple[Deck, list[EdgeCopy]]]:
    """A cell's edge copies (default: all of edge_copies) in one deck per bench (name_arcs,
    name_energy, name_err: BENCHES); edge_results takes the list."""
    cs = edge_copies(s) if copies is None else copies
    benches: dict[str, list[EdgeCopy]] = {}
    for c in cs:
        benches.setdefault(BENCHES[c.role], []).append(c)
    return [edge_deck([(s, spice, b)], corner, f"{name}_{n}") for n, b in benches.items()]


def _pwl_points(start: int, events: list[tuple[float, int, float]], v: float) -> list[tuple[float, float]]:
    """PWL points (ns, V): from level `start`, each event (ns, new level, ramp ns) a ramp."""
    lv, pts = start, [(0.0, start * v)]
    for t, new, r in sorted(events):
        if new == lv:
            continue
        pts += [(t, lv * v), (t + r, new * v)]
        lv = new
    return pts


@dataclass
class PinPower:
    pin: str
    slews: tuple
    rise: list[float]         # pJ per input rise, Q unchanged
    fall: list[float]
    cap: tuple[float, float] = (0.0, 0.0)     # (rise, fall) pF at CAP_POINT slew


def edge_results(parts: list[tuple[dict[str, float], Deck, list[EdgeCopy]]], corner: Corner,
                 slews=SLEWS, loads=LOADS) -> tuple[dict[str, list[ArcTables]], dict[str, list[PinPower]]]:
    """Arc tables (base -> [ArcTables]) and pin power (base -> [PinPower]) from the values of
    edge decks: [(values, deck, its copies)]; Unsettled names the copies whose windows had not
    settled."""
    v = corner.vdd
    arcs: dict[str, dict[tuple, ArcTables]] = {}
    power: dict[str, dict[str, PinPower]] = {}
    bad = {}
    for values, deck, c in [(vals, d, c) for vals, d, cs in parts for c in cs]:
        try:
            _edge_point(values, deck, c, v, slews, loads, arcs, power)
        except Unsettled as e:
            bad.setdefault(deck.name, UnsettledCopies()).add(c.k, e)
    for b in bad.values():
        b.raise_any()
    return ({b: sorted(merge_worst([a[k] for k in sorted(a, key=str)]), key=lambda t: (t.related, t.pin))
             for b, a in arcs.items()},
            {b: [p[k] for k in sorted(p)] for b, p in power.items()})


def _edge_point(values, deck, c: EdgeCopy, v: float, slews, loads, arcs: dict, power: dict) -> None:
    """Copy c's edges into its cell's arc tables or pin power (Unsettled if a window had not settled)."""
    times = _times(2, ramp(c.slew), window_of(deck, c.k))
    s, k = c.seq, c.k
    out = s.err if c.role == "err" else s.q
    for e, ((_, pin, lvl, oe), (_, te, tw)) in enumerate(zip(c.program.edges, times), 1):
        start, settled = values[f"b{e}_{k}"], values[f"v{e}_{k}"]
        want = {1: v, -1: 0.0, 0: None}[oe]
        held = v if start > v / 2 else 0.0
        rail = held if want is None else want
        if abs(settled - rail) > SETTLE_FRAC * v or (want is None and abs(start - held) > SETTLE_FRAC * v):
            raise Unsettled(f"{deck.name}: {s.base} {c.role} {c.related} edge {e} (slew {c.slew} ns, load "
                                  f"{c.load} pF): {out} went {start:.3f} -> {settled:.3f} V, expected "
                                  f"{'to stay at' if want is None else 'to end at'} {rail:g} V")
        energy = window_energy(values, e, k, tw - te, v, c.load, oe > 0,
                               f"{deck.name}: {s.base} {c.role} {c.related} edge {e} (slew {c.slew} ns, "
                               f"load {c.load} pF)")
        if c.role == "err":
            key = (pin, out, c.variant)
            edge = "rise" if oe > 0 else "fall"
            if key not in arcs.setdefault(s.base, {}):
                typ = "rising_edge" if pin == s.clock else "combinational"
                arcs[s.base][key] = ArcTables(pin, out, "non_unate", (), tuple(ERR_SLEWS), tuple(ERR_LOADS), {},
                                              timing_type=typ)
            t = arcs[s.base][key]
            n = (len(ERR_SLEWS), len(ERR_LOADS))
            for q in (f"cell_{edge}", f"{edge}_transition", f"{edge}_power"):
                t.tables.setdefault(q, [[0.0] * n[1] for _ in range(n[0])])
            i, j = ERR_SLEWS.index(c.slew), ERR_LOADS.index(c.load)
            t.tables[f"cell_{edge}"][i][j] = values[f"d{e}_{k}"] * 1e9
            t.tables[f"{edge}_transition"][i][j] = values[f"s{e}_{k}"] * 1e9
            t.tables[f"{edge}_power"][i][j] = energy * 1e12
        elif c.role == "arc":
            key = c.related
            if key not in arcs.setdefault(s.base, {}):
                typ = "rising_edge" if s.type in ("latch", "ff") else "combinational"
                sense = "non_unate" if s.type in ("latch", "ff") else ("negative_unate" if s.inverting else "positive_unate")
                arcs[s.base][key] = ArcTables(c.related, s.q, sense, (), tuple(slews), tuple(loads),
                                              {q: [[0.0] * len(loads) for _ in slews] for q in
                                               ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                                "rise_power", "fall_power")}, timing_type=typ)
            t = arcs[s.base][key]
            i, j = slews.index(c.slew), loads.index(c.load)
            edge = "rise" if oe > 0 else "fall"
            t.tables[f"cell_{edge}"][i][j] = values[f"d{e}_{k}"] * 1e9
            t.tables[f"{edge}_transition"][i][j] = values[f"s{e}_{k}"] * 1e9
            t.tables[f"{edge}_power"][i][j] = energy * 1e12
            if (c.slew, c.load) == CAP_POINT:
                q = values[f"q{e}_{k}"]
                cap = (-q if lvl else q) / v * 1e12
                t.in_cap = (cap, t.in_cap[1]) if lvl else (t.in_cap[0], cap)
        else:
            pp = power.setdefault(s.base, {}).setdefault(pin, PinPower(pin, tuple(slews), [0.0] * len(slews),
                                                                       [0.0] * len(slews)))
            i = slews.index(c.slew)
            (pp.rise if lvl else pp.fall)[i] = energy * 1e12
            if c.slew == CAP_POINT[0]:
                q = values[f"q{e}_{k}"]
                cap = (-q if lvl else q) / v * 1e12
                pp.cap = (cap, pp.cap[1]) if lvl else (pp.cap[0], cap)


def edge_copies(s: Seq, slews=SLEWS, loads=LOADS, err: bool = True,
                err_slews=ERR_SLEWS, err_loads=ERR_LOADS) -> list[EdgeCopy]:
    """Every EdgeCopy of a cell: the clocked arc (or each C-element input) over slews x loads,
    the clock / data pin power over slews, and (err) the ERR arcs over err_slews x err_loads, for
    each of err_programs(s)."""
    out = []
    if s.type == "celem":
        for rel in s.inputs:
            out += [EdgeCopy(s, "arc", rel, sl, ld, celem_programs(s, rel)) for sl in slews for ld in loads]
        return out
    progs = latch_programs(s) if s.type == "latch" else ff_programs(s)
    out += [EdgeCopy(s, "arc", s.clock, sl, ld, progs["arc"]) for sl in slews for ld in loads]
    out += [EdgeCopy(s, "clock", s.clock, sl, CAP_POINT[1], progs["clock"]) for sl in slews]
    out += [EdgeCopy(s, "data", s.data, sl, CAP_POINT[1], progs["data"]) for sl in slews]
    if err and s.err and s.err_window in ("after", "before"):
        for n, ep in enumerate(err_programs(s)):
            out += [EdgeCopy(s, "err", s.clock, sl, ld, ep, variant=n) for sl in err_slews for ld in err_loads]
    return out


def transparent_arc(s: Seq) -> ArcCond | None:
    """The latch's D->Q arc, run on nldm's combinational bench with the enable held at 1."""
    if s.type != "latch":
        return None
    return ArcCond(s.data, s.q, "positive_unate", ((s.clock, 1),), False)


# ------------------------------------------------------------------------------ constraints

@dataclass(frozen=True)
class Search:
    check: str                # setup | hold
    d_rise: bool              # the constrained pin's edge
    i: int                    # related slew index
    j: int                    # constrained slew index


def searches(slews=CONSTRAINT_SLEWS) -> list[Search]:
    return [Search(chk, dr, i, j) for chk in ("setup", "hold") for dr in (True, False)
            for i in range(len(slews)) for j in range(len(slews))]


def bisection_steps(search: float = SEARCH, resolution: float = BRACKET) -> int:
    return max(1, math.ceil(math.log2(2 * search / resolution)))


def settled_tran(v: float, judge: list[str], node: str = "q", tstep: float = TSTEP, shift: float = 0.0) -> list[str]:
    """Control lines: a transient to TAIL ns after `tlast` (a vector, ns), run again with the tail
    doubled (TAIL_DOUBLINGS times at most) while v(node) at the end is not within SETTLE_FRAC*v of
    a rail and the point can still pass. After each run `judge` (control lines) reads the run and
    sets cand: 1 if the point passes should Q settle where it is, 0 if it fails whatever follows
    (the criteria only get worse with a longer run: a delay is to Q's last crossing, an excursion
    is a maximum). Leaves ve (v(node) 50 ps before the end), settled and cand in the last plot and
    $tve (that time, s). shift (ns): the run starts from the state saved at that time (its .ic,
    `tran ... uic`, every time shifted by -shift)."""
    lo, hi = SETTLE_FRAC * v, (1 - SETTLE_FRAC) * v
    return [f"set tail = {TAIL:g}", "set more = 1", f"repeat {TAIL_DOUBLINGS + 1}", "  if $more",
            # shell variables: a `let` after the first transient lands in that transient's plot
            f"    let tstop = (tlast + $tail{f' - {shift:g}' if shift else ''})*1e-9", "    set tstop = \"$&tstop\"",
            "    let tve = tstop - 50e-12", "    set tve = \"$&tve\"",
            f"    tran {tstep * 1e-9:.6g} $tstop{' uic' if shift else ''}",
            f"    meas tran ve find v({node}) at=$tve"] + ["    " + l for l in judge] + [
            f"    let settled = (ve le {lo:.6g}) or (ve ge {hi:.6g})",
            "    if settled or (cand eq 0)", "      set more = 0", "    else", "      let tnext = 2*$tail",
            "      set tail = \"$&tnext\"", "    end", "  end", "end"]


def _run_block(s: Seq, srch: Search, corner: Corner, slews, tag: str, shift: float = 0.0) -> list[str]:
    """Control lines: one transient at offset $off (ns, a shell variable); sets $ok (1 pass) and
    vector-valued results dl (delay, s) into shell variables dl_<tag>. shift (ns, a flop's
    PREFIX_END): the run starts from the state the circuit's .ic holds at that time (the capture
    pulse and D's pre-change behind it), every time of the run less shift, from the same
    six-digit times the full run uses (prefix_state)."""
    v = corner.vdd
    rc, rd = ramp(slews[srch.i]), ramp(slews[srch.j])
    tc = T_CLOSE
    old = 0 if srch.d_rise else 1
    new = 1 - old
    latch = s.type == "latch"
    # the clock: latch GATE=1 closing (falling) at tc; ff: a capture edge at 0.5 ns writes Q
    if latch:
        clk = [(0, v), (tc - rc / 2, v), (tc + rc / 2, 0)]
    else:
        rp = ramp(PREP_SLEW)
        # the capture pulse is 2 ns high: 1 ns did not write Q in the extracted edff_2 at ss
        clk = [(0, 0), (0.5, 0), (0.5 + rp, v), (CAPTURE_END, v), (CAPTURE_END + rp, 0), (tc - rc / 2, 0), (tc + rc / 2, v)]
    # D: the value before the searched edge; ff hold starts from the opposite value (so that the
    # capture moves Q) and changes to `old` in the low phase, well before the edge
    if srch.check == "setup":
        d0 = old
        pre = []
        q_want = new
    else:
        if latch:
            d0, pre, q_want = old, [], old
        else:
            d0 = new
            rp = ramp(PREP_SLEW)
            pre = [(CAPTURE_END + 0.5, new), (CAPTURE_END + 0.5 + rp, old)]
            q_want = old
    # tdn: 50 % time of the D edge, from $off: setup -> tc - off, hold -> tc + off
    sign = "-" if srch.check == "setup" else "+"
    lines = [f"let tdn = {tc:g} {sign} ($off)",
             f"let ta = (tdn - {rd / 2:.6g})*1e-9", f"let tb = (tdn + {rd / 2:.6g})*1e-9"]
    if not shift:
        lines += ["alter @vclk[pwl] = [ " + " ".join(f"{t * 1e-9:.6g} {x:g}" for t, x in clk) + " ]",
                  "alter @vdat[pwl] = [ 0 " + f"{d0 * v:g} " + " ".join(f"{t * 1e-9:.6g} {x * v:g}" for t, x in pre)
                  + f" $&ta {old * v:g} $&tb {new * v:g} ]"]
        t_ref = f"{tc * 1e-9:.6g}"
    else:
        # from the prefix state: the clock low (capture pulse behind), D at `old` (its pre-change
        # behind): only the searched edges remain, at their full run's six-digit times less shift
        sh = f"{shift * 1e-9:.12g}"
        late = [(float(f"{t * 1e-9:.6g}"), x) for t, x in clk if t > shift]
        if s.type != "ff" or len(late) != 2 or max(t for t, _ in clk if t <= shift) >= shift or any(t >= shift for t, _ in pre):
            raise ValueError(f"{s.base}: a run from the prefix state needs a flop whose capture and D pre-change end before {shift:g} ns")
        lines += ['set tas = "$&ta"', 'set tbs = "$&tb"', f"let tas2 = $tas - {sh}", f"let tbs2 = $tbs - {sh}",
                  "alter @vclk[pwl] = [ 0 0 " + " ".join(f"{t - shift * 1e-9:.12g} {x:g}" for t, x in late) + " ]",
                  f"alter @vdat[pwl] = [ 0 {old * v:g} $&tas2 {old * v:g} $&tbs2 {new * v:g} ]"]
        lines += [f"let tcs = {tc * 1e-9:.6g} - {sh}", 'set tcs = "$&tcs"']
        t_ref = "$tcs"
    # the later of the two edges' ends (ns): the tail is counted from there
    lines += [f"let tlast = tdn + {rd / 2:.6g}", f"if tlast lt {tc + rc / 2:.6g}", f"  let tlast = {tc + rc / 2:.6g}", "end"]
    judge = ["let tq = -1",
             f"meas tran tq when v(q)={DELAY_TH * v:g} cross=last",
             f"meas tran vmax max v(q) from={t_ref} to=$tve",
             f"meas tran vmin min v(q) from={t_ref} to=$tve"]
    # Q on the intended side at the end (settled: see settled_tran). A Q on the wrong side that
    # turns later crosses more than TAIL after the edges: a delay over its limit (constraint_results
    # checks that the limit is under TAIL), a latch's held Q past GLITCH.
    right = f"(ve gt {0.5 * v:g})" if q_want else f"(ve lt {0.5 * v:g})"
    if latch and srch.check == "hold":
        # Q holds `old` throughout: its excursion toward the new value is the criterion
        judge += [f"let dl = {'vmax' if old == 0 else f'{v:g} - vmin'}",
                  f"let cand = {right} and (dl lt {GLITCH * v:g})"]
    else:
        ref = "tdn*1e-9" if (latch and srch.check == "setup") else t_ref
        judge += [f"let dl = tq - {ref}",
                  f"let cand = {right} and (tq gt 0) and (dl le (1 + {DEGRADE:g})*$ref)"]
    # largest step TSTEP as in the tables (was TSTEP/5: tpdicelat_1's setup searches at tt
    # took 58 CPU-s, now 38, every result within one 0.73 ps bisection step)
    lines += settled_tran(v, judge, shift=shift)
    lines += ["let okv = settled and cand"]
    # ve and tq too: the search steers by the criterion (leafsearch), never judges by it
    lines += ["set ok = \"$&okv\"", f"set dl_{tag} = \"$&dl\"", f"set ve_{tag} = \"$&ve\"", f"set tq_{tag} = \"$&tq\"",
              "destroy all"]
    return lines


def constraint_deck(s: Seq, spice: Path, corner: Corner, check: str, name: str,
                    slews=CONSTRAINT_SLEWS, includes=(), hints: dict | None = None) -> tuple[Deck, list[Search]]:
    """One ngspice process: every search of `check` (setup|hold) of one cell at one corner, each
    a leafsearch from a hint: hints[(d_rise, i, j)] (ns, a table entry as the Liberty holds it,
    the committed view's) where given, else the neighbouring table point's result. The process
    runs in pipe mode (spice.Session): the driver sends each run's control lines (_run_block)
    and reads its outcome."""
    if s.type not in ("latch", "ff"):
        raise ValueError(f"cell {s.base}: constraints are for latch and ff cells, not {s.type}")
    for sl in slews:
        check_slew(sl)
    v = corner.vdd
    ports = subckt_ports(spice, s.name)
    nets = {"VGND": "0", "VNB": "0", "VPWR": "vdd", "VPB": "vdd", s.clock: "clk", s.data: "dat"}
    nets.update({o: ("q" if o == s.q else f"x_{o}") for o in s.outputs})
    body = [f"* {name}: {check} searches of {s.base} (leafsearch, driven through ngspice's pipe mode)",
            f"Vdd vdd 0 {v:g}", "Vclk clk 0 PWL(0 0 1n 0)", "Vdat dat 0 PWL(0 0 1n 0)",
            instance("0", s.name, ports, nets)]
    body += [f"C_{o} {'q' if o == s.q else f'x_{o}'} 0 {CONSTRAINT_LOAD:g}p" for o in s.outputs]
    todo = [x for x in searches(slews) if x.check == check]
    names = [f"c{k}_{f}" for k in range(len(todo)) for f in ("hi", "lo", "safe", "unsafe", "ref", "probes", "islands", "island")]
    deck = Deck(name, body, names, corner, tuple(includes) + (Path(spice),), options=CONSTRAINT_OPTIONS,
                driver=lambda sess: _drive_searches(sess, s, corner, slews, todo, dict(hints or {}), name),
                kind=f"{check} search", cell=s.base)
    return deck, todo


FULL_GRID = Grid(f"{-SEARCH:g}", f"{SEARCH:g}", bisection_steps())
# A flop's search run repeats, up to PREFIX_END ns, what every run of its deck with the same D edge
# does: the operating point, the capture pulse (to CAPTURE_END + a ramp) and D's hold pre-change
# (3.2 ns); the searched edges start after it but for a few far probes (the clock's at 7.5 ns less
# half its ramp, 6.25 ns at the slowest; D's at the offset). So the prefix is run once per deck and
# D edge, its node voltages taken as .ic of a copy of the circuit, and every run whose D edge starts
# at or after PREFIX_END + PREFIX_MARGIN starts there (_run_block's shift; the others run in full).
# Measured on the bisection decks of edff_1 tt setup and hold and dicedff_1 tt setup (issue 25, run
# 2026-12-17): every pass/fail of the 732 runs and all 54 entries the same, reference delays within
# 0.03 ps (the leaves are 366-488 ps), CPU 0.41-0.64 times the full runs'; the prefix to 4.4 ns is
# ~40 % of a flop's search transient. Device-internal nodes ('#') take no .ic: they start at 0 V
# under `uic` and settle through their body resistors within the first steps.
PREFIX_END = 4.4                  # ns
PREFIX_MARGIN = 0.01              # ns
# A hint from a table entry: less GUARD (the entry is the passing end plus GUARD), less half a
# step of the Liberty's last time decimal (1e-5 ns: the entry was rounded to it), so that it falls
# inside the leaf whose passing end the entry was written from
HINT_NUDGE = 1e-5


def _drive_searches(sess, s: Seq, corner: Corner, slews, todo: list[Search], hints: dict, deck_name: str) -> dict[str, float]:
    """constraint_deck's driver: the searches in table order, each the safe end first (it sets the
    reference delay), then find_leaf over the bisection's grids (the narrow bracket around the
    neighbours' guess first, past the first row) from its hint; the values constraint_results
    reads (c<k>_hi, _lo, _safe, _unsafe, _ref) and the probes made and islands seen."""
    v = corner.vdd
    values: dict[str, float] = {}
    found: dict[tuple, str] = {}                       # (d_rise, i, j) -> passing end, as ngspice holds it
    leaves: dict[tuple, tuple[str, str]] = {}

    def leaf_of(g: Grid, x: float) -> tuple[str, str]:
        key = (g, x)
        if key not in leaves:
            out = sess.send([f'set wl = "{g.lo}"', f'set wh = "{g.hi}"', f"let lfx = {x!r}", f"repeat {g.steps}",
                             "  let m = ($wl + $wh)/2", '  set wm = "$&m"', "  let up = $wm ge lfx", "  if up",
                             '    set wh = "$wm"', "  else", '    set wl = "$wm"', "  end", "end", "echo LEAF $wl $wh"])
            leaves[key] = tuple(_answer(out, "LEAF", 2, sess.src))
        return leaves[key]

    # a flop's circuits: the deck's own (full runs) and one per D edge from the prefix state
    circuits = _prefix_states(sess, s, corner, todo[0].check, deck_name) if s.type == "ff" and todo else {}

    for k, x in enumerate(todo):
        where = (f"{deck_name}: {s.base} {x.check} D {'rise' if x.d_rise else 'fall'} at {s.clock} slew "
                 f"{slews[x.i]} ns, D slew {slews[x.j]} ns")
        latch_hold = s.type == "latch" and x.check == "hold"
        want = _q_want(s, x)

        def run(off: str, tag: str) -> tuple[bool, float, float, float]:
            lines = [f'set off = "{off}"']
            if circuits:
                rd = ramp(slews[x.j])
                t_a = T_CLOSE + (-float(off) if x.check == "setup" else float(off)) - rd / 2
                shifted = t_a >= PREFIX_END + PREFIX_MARGIN
                lines += [f"setcirc {circuits[x.d_rise if shifted else None]}"]
                lines += _run_block(s, x, corner, slews, tag, PREFIX_END if shifted else 0.0)
            else:
                lines += _run_block(s, x, corner, slews, tag)
            out = sess.send(lines + [f"echo RES $ok $dl_{tag} $ve_{tag} $tq_{tag}"])
            ok, dl, ve, tq = (float(a) for a in _answer(out, "RES", 4, sess.src))
            return ok == 1, dl, ve, tq

        sess.send(["set ref = 1"])
        safe = f"{SEARCH:g}"
        ok, dl, ve, tq = run(safe, "safe")
        if not ok:
            raise SimulationError(f"{where}: fails even with D {SEARCH} ns on the safe side (reference delay {dl * 1e9:.4g} ns)")
        ref = _answer(sess.send(['set ref = "$dl_safe"', "echo REF $ref"]), "REF", 1, sess.src)[0]
        if float(ref) <= 0 and not latch_hold:
            raise SimulationError(f"{where}: Q does not cross after the edge at the safe end (reference delay "
                                  f"{float(ref) * 1e9:.4g} ns): the bench did not write the old state")

        def criterion(dl: float, ve: float, tq: float) -> float | None:
            if (ve > v / 2) != bool(want):
                return None
            if latch_hold:
                return dl / (GLITCH * v) - 1
            return dl / float(ref) - (1 + DEGRADE) if tq > 0 else None

        def probe(off: str) -> Outcome:
            ok, dl, ve, tq = run(off, "p")
            return Outcome(ok, criterion(dl, ve, tq))

        grids, hint = [FULL_GRID], None
        r = lambda i, j: found[(x.d_rise, i, j)]
        if x.i > 0:
            # today's narrow bracket: +-NARROW around the neighbours' guess (the neighbour above
            # plus the step the row before took from j-1 to j; the first column the one above)
            guess = r(x.i - 1, 0) if x.j == 0 else f"{r(x.i - 1, x.j)} + {r(x.i, x.j - 1)} - {r(x.i - 1, x.j - 1)}"
            lo, hi = _answer(sess.send([f"let g = {guess}", f"let glo = g - {NARROW:g}", f"let ghi = g + {NARROW:g}",
                                        "echo GRID $&glo $&ghi"]), "GRID", 2, sess.src)
            grids.insert(0, Grid(lo, hi, bisection_steps(NARROW)))
            hint = float(lo) + NARROW
        elif x.j > 0:
            hint = float(r(0, x.j - 1))
        elif (not x.d_rise, 0, 0) in found:
            hint = float(found[(not x.d_rise, 0, 0)])
        if (x.d_rise, x.i, x.j) in hints:
            hint = hints[(x.d_rise, x.i, x.j)] - GUARD - HINT_NUDGE
        leaf = find_leaf(probe, leaf_of, grids, {safe: Outcome(True, criterion(dl, ve, tq))}, hint, where)
        found[(x.d_rise, x.i, x.j)] = leaf.hi
        values.update({f"c{k}_hi": float(leaf.hi), f"c{k}_lo": float(leaf.lo), f"c{k}_safe": 1.0,
                       f"c{k}_unsafe": 0.0 if any(not o.ok for o in leaf.observed.values()) else 1.0, f"c{k}_ref": float(ref),
                       f"c{k}_probes": float(leaf.probes + 1), f"c{k}_islands": float(len(leaf.islands)),
                       f"c{k}_island": float(leaf.islands[-1]) if leaf.islands else 0.0})
    return values


def _prefix_states(sess, s: Seq, corner: Corner, check: str, deck_name: str) -> dict:
    """A flop's prefix (0..PREFIX_END ns) run once per D edge in the deck's circuit, a copy of the
    circuit per edge from its state then (spice.Session.states). Returns the circuits' numbers for
    setcirc: {True: D rise, False: D fall, None: the deck's own}."""
    v = corner.vdd
    rp = ramp(PREP_SLEW)
    end = f"{PREFIX_END * 1e-9:.12g}"
    prefixes = {}
    for d_rise in (True, False):
        old = 0 if d_rise else 1
        d0, pre = (old, []) if check == "setup" else (1 - old, [(CAPTURE_END + 0.5, 1 - old), (CAPTURE_END + 0.5 + rp, old)])
        clk = [(0, 0), (0.5, 0), (0.5 + rp, v), (CAPTURE_END, v), (CAPTURE_END + rp, 0)]
        # the run a search run starts with (a point of D's source at PREFIX_END: a breakpoint)
        prefixes[d_rise] = (["alter @vclk[pwl] = [ " + " ".join(f"{t * 1e-9:.6g} {x:g}" for t, x in clk) + " ]",
                             "alter @vdat[pwl] = [ 0 " + f"{d0 * v:g} "
                             + " ".join(f"{t * 1e-9:.6g} {x * v:g}" for t, x in pre) + f" {end} {old * v:g} ]"],
                            f"tran {TSTEP * 1e-9:.6g} {(T_CLOSE + TAIL) * 1e-9:.6g}", PREFIX_END)
    numbers, own = sess.states(prefixes, Path(sess.src).parent, deck_name)
    return {**numbers, None: own}


def _answer(out: str, tag: str, n: int, src) -> list[str]:
    """The n words after `tag` on the line ngspice echoed for it; a missing or short line (a
    failed transient or measurement) is an error quoting what ngspice said."""
    for line in out.splitlines():
        words = line.split()
        if words[:1] == [tag] and len(words) == n + 1 and all(_is_number(w) for w in words[1:]):
            return words[1:]
    raise SimulationError(f"{src}: no {tag} line with {n} numbers; ngspice said:\n" + out[-2000:])


def _is_number(w: str) -> bool:
    try:
        float(w)
        return True
    except ValueError:
        return False


def _q_want(s: Seq, srch: Search) -> int:
    """The value Q must end at in a passing run (as _run_block judges it)."""
    old = 0 if srch.d_rise else 1
    return 1 - old if srch.check == "setup" else old


@dataclass
class Constraint:
    related: str
    pin: str
    timing_type: str                      # setup_falling | hold_falling | setup_rising | hold_rising
    slews: tuple
    rise: list[list[float]] = field(default_factory=list)   # [related][constrained], ns
    fall: list[list[float]] = field(default_factory=list)
    notes: list[str] = field(default_factory=list)           # searches that were not monotone


def constraint_results(s: Seq, values: dict[str, float], todo: list[Search], check: str, deck_name: str,
                       slews=CONSTRAINT_SLEWS) -> Constraint:
    edge = "falling" if s.type == "latch" else "rising"
    n = len(slews)
    con = Constraint(s.clock, s.data, f"{check}_{edge}", tuple(slews),
                     [[0.0] * n for _ in range(n)], [[0.0] * n for _ in range(n)])
    for k, x in enumerate(todo):
        where = (f"{deck_name}: {s.base} {check} D {'rise' if x.d_rise else 'fall'} at {s.clock} slew "
                 f"{slews[x.i]} ns, D slew {slews[x.j]} ns")
        if values[f"c{k}_safe"] != 1:
            raise SimulationError(f"{where}: fails even with D {SEARCH} ns on the safe side "
                                  f"(reference delay {values[f'c{k}_ref'] * 1e9:.4g} ns)")
        if values[f"c{k}_ref"] <= 0 and not (s.type == "latch" and check == "hold"):
            raise SimulationError(f"{where}: Q does not cross after the edge at the safe end (reference delay "
                                  f"{values[f'c{k}_ref'] * 1e9:.4g} ns): the bench did not write the old state")
        if not (s.type == "latch" and check == "hold") and (1 + DEGRADE) * values[f"c{k}_ref"] >= TAIL * 1e-9:
            raise SimulationError(f"{where}: delay limit {(1 + DEGRADE) * values[f'c{k}_ref'] * 1e9:.4g} ns is not under "
                                  f"the {TAIL:g} ns tail (settled_tran stops a run whose Q is on the wrong side)")
        if values[f"c{k}_unsafe"] != 0:
            raise SimulationError(f"{where}: passes even with D {SEARCH} ns on the wrong side of the edge")
        hi, lo = values[f"c{k}_hi"], values[f"c{k}_lo"]
        if hi - lo > BRACKET * (1 + 1e-6):
            raise SimulationError(f"{where}: bisection ended at a bracket of {(hi - lo) * 1e3:.3f} ps")
        (con.rise if x.d_rise else con.fall)[x.i][x.j] = hi + GUARD
        if values.get(f"c{k}_islands", 0) > 0:
            con.notes.append(f"{check} D {'rise' if x.d_rise else 'fall'} at {s.clock} slew {slews[x.i]:g} ns, "
                             f"D slew {slews[x.j]:g} ns: not monotone: passes at {values[f'c{k}_island']:g} ns below "
                             f"a failure at {lo:g} ns; the entry lies above the failure")
    return con


# ---------------------------------------------------------------------------------- leakage

def leak_states(s: Seq) -> list[tuple[dict[str, int], dict[str, list[tuple[float, int]]], dict[str, int]]]:
    """(start levels, events (ns, level), state as read) per stored state."""
    out = []
    if s.type == "latch":
        # every state opens the latch with a rising GATE first: a node that only an edge sets (tdlat_1's
        # error flag FB/E, reset after each rising edge) is otherwise left where the initial operating
        # point put it. Measured: tdlat_1 D&GATE&Q held from t=0 at ss, gmin 1e-15, kept its keeper
        # loop at 0.76/0.59 V and drew 4.1 uA; written through a GATE edge it draws tens of pA.
        g, d, q = s.clock, s.data, s.q
        for dv in (0, 1):
            out.append(({g: 0, d: dv}, {g: [(2, 1)]}, {d: dv, g: 1, q: dv}))
        for qv in (0, 1):
            for dv in (0, 1):
                out.append(({g: 0, d: qv}, {g: [(2, 1), (4, 0)], d: [(6, dv)]}, {d: dv, g: 0, q: qv}))
    elif s.type == "ff":
        c, d, q = s.clock, s.data, s.q
        for qv in (0, 1):
            for cv in (0, 1):
                for dv in (0, 1):
                    ev = {c: [(2, 1), (4, 0)] + ([(6, 1)] if cv else []), d: [(8, dv)]}
                    out.append(({c: 0, d: qv}, ev, {c: cv, d: dv, q: qv}))
    else:
        a, b = s.inputs
        agree = lambda x: 1 - x if s.inverting else x
        for x in (0, 1):
            out.append(({a: x, b: x}, {}, {a: x, b: x, s.q: agree(x)}))
        for x in (0, 1):            # Y written with both at x, then one input moved
            for mover in (a, b):
                st = {a: x, b: x}
                st[mover] = 1 - x
                out.append(({a: x, b: x}, {mover: [(2, 1 - x)]}, {**st, s.q: agree(x)}))
    return out


def leak_parts(items: list[tuple[Seq, Path]], corner: Corner, p: str = "lk") -> tuple[list[str], list, list]:
    v = corner.vdd
    rp = ramp(PREP_SLEW)
    body, meas, index = [], [], []
    for s, sp in items:
        ports = subckt_ports(sp, s.name)
        for start, ev, state in leak_states(s):
            k = len(index)
            nets = {"VGND": "0", "VNB": "0", "VPWR": f"{p}vd{k}", "VPB": f"{p}vd{k}"}
            nets.update({i: f"{p}i{k}_{i}" for i in s.inputs})
            nets.update({o: f"{p}o{k}_{o}" for o in s.outputs})
            body += [f"V{p}d{k} {p}vd{k} 0 {v:g}", instance(f"{p}{k}", s.name, ports, nets)]
            body += [f"V{p}{k}_{i} {p}i{k}_{i} 0 {_pwl(start[i], [(t, x, rp) for t, x in ev.get(i, [])], v)}"
                     for i in s.inputs]
            meas += [(f"{p}i{k}", f"FIND i(V{p}d{k}) AT={LEAK_T[1]:g}"),
                     (f"{p}j{k}", f"FIND i(V{p}d{k}) AT={LEAK_T[0]:g}"),
                     (f"{p}q{k}", f"FIND v({p}o{k}_{s.q}) AT={LEAK_READ:g}n")]
            index.append((s, state, k))
    return body, meas, index


def leak_results(values: dict[str, float], index: list, corner: Corner, p: str = "lk") -> dict[str, list[tuple[str, float]]]:
    """base -> [(when, nW)]; a state whose Q does not read as written is an error."""
    from .logic import when
    v = corner.vdd
    out: dict[str, list] = {}
    for s, state, k in index:
        qv = values[f"{p}q{k}"]
        if (qv > v / 2) != bool(state[s.q]) or min(qv, v - qv) > SETTLE_FRAC * v:
            raise SimulationError(f"leakage bench: {s.base} state {when(state)}: {s.q} reads {qv:.3f} V")
        i1, i0 = values[f"{p}i{k}"], values[f"{p}j{k}"]
        if abs(i1 - i0) > LEAK_AGREE * abs(i1) + 1e-15:
            raise SimulationError(f"leakage bench: {s.base} state {when(state)}: VPWR current {i0:.4g} A at "
                                  f"{LEAK_T[0]:g} s, {i1:.4g} A at {LEAK_T[1]:g} s: not settled")
        out.setdefault(s.base, []).append((when(state), -values[f"{p}i{k}"] * v * 1e9))
    return out


def leak_decks(items: list[tuple[Seq, Path]], corner: Corner, prefix: str) -> list[tuple[Deck, list]]:
    """One leakage deck per cell (named prefix_base). One deck for all ten latches and flops of a
    corner took 210 s; a deck per cell, 36 s in all (tt, extracted): every copy's edges force
    small steps on the whole matrix."""
    return [leak_deck([(s, sp)], corner, f"{prefix}_{s.base}") for s, sp in items]


def leak_deck(items: list[tuple[Seq, Path]], corner: Corner, name: str) -> tuple[Deck, list]:
    """The leakage states of `items` in one deck, run with the leakage options
    (spice.LEAKAGE_OPTIONS: gmin and abstol far below the leakage read)."""
    body, meas, index = leak_parts(items, corner)
    body = body + [".option method=gear", f".tran {TSTEP:g}n {LEAK_T[1] * 1.02:g} 0 {LEAK_T[1] / 20:g}"]
    body += [f".meas tran {n} {m}" for n, m in meas]
    return Deck(name, body, [n for n, _ in meas], corner, tuple(sorted({sp for _, sp in items})),
                options=LEAKAGE_OPTIONS, kind="leakage", cell=items[0][0].base if len(items) == 1 else ""), index


__all__ = ["edge_deck", "edge_decks", "edge_copies", "edge_results", "constraint_deck", "constraint_results", "leak_deck", "leak_decks",
           "leak_results", "transparent_arc", "timing_deck", "tables_from", "PinPower", "Constraint"]
