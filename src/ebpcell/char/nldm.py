"""NLDM timing and internal-power tables of combinational arcs, from transient benches.

Table axes (one template for the whole library, chosen for a 12-track SKY130 library whose
drives span inv_1 .. buf_4; they bracket the kit's hd tables, 0.01-1.5 ns and 0.5 fF-0.18 pF):
  index_1 input_net_transition (ns, 20-80 %):   SLEWS
  index_2 total_output_net_capacitance (pF):     LOADS
Thresholds: delays from the input's 50 % to the output's 50 % crossing; transitions between the
output's 20 % and 80 % crossings; slew_derate_from_library 1.0 (tables hold 20-80 times). The
input is a linear ramp 0 -> VDD lasting slew/0.6 (so its 20-80 time is the table slew), as the
kit's "ramp" driver waveform.

Bench: for every arc, one copy of the extracted cell per (slew, load) point, each with its own
VPWR source, input source and load capacitor; many cells share one ngspice process (their edges
coincide in time, so a shared deck needs about the time points of one cell); the input
rises at T1 and falls at T2, each edge followed by a window of WINDOW ns that must end settled:
the output within SETTLE_FRAC*VDD of its rail and the supply current steady (see check_settled).
A deck whose windows have not settled runs again with windows twice as long, WINDOW_DOUBLINGS
times at most (characterize.settle_windows); still unsettled is an error naming the point: a
window is never silently integrated.
Internal energy (Liberty rise_power/fall_power, pJ): energy from the copy's VPWR source over the
edge's window, less the static part (the supply current at the window's end times its length),
less C_load*VDD^2 when the output rises (the energy the load takes from the supply; STA adds the
load's switching power itself).
Non-unate arcs: one table per output edge serves both input edges, so it holds the worse of the
two (per output edge the larger delay, transition and energy): a non_unate arc is benched under
a side condition of each sense (opposite_arc) and the tables are merged (merge_worst).
Input pin capacitance (pF): charge delivered by the input source over an edge's window / VDD, at
the stated point CAP_POINT (slew, load); rise from the rising input edge, fall from the falling.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from .corners import Corner, check_load, check_slew
from .logic import ArcCond, evaluate, states
from .netlist import instance, subckt_ports
from .spice import FINE_OPTIONS, Deck, Run, SimulationError, at, loop_body

SLEWS = (0.01, 0.03, 0.1, 0.3, 0.75, 1.5)            # ns
LOADS = (0.0005, 0.0015, 0.005, 0.015, 0.05, 0.2)     # pF
CAP_POINT = (0.1, 0.005)                             # (ns, pF) where input capacitance is taken
DELAY_TH = 0.5
SLEW_LO, SLEW_HI = 0.2, 0.8
RAMP_FRAC = SLEW_HI - SLEW_LO                        # 20-80 time / full ramp time
T1 = 0.2                                             # ns, first edge
WINDOW = 20.0                                        # ns per edge
SETTLE_FRAC = 0.01
# .tran step (and so the largest internal step): 0.2 ns; the step control follows the edges
# (spice.FINE_OPTIONS, whose comment gives the accuracy measured against a 5 fs step; a 0.5 ns
# largest step saved only 8 % of the time on tpdicelat_1's edge copies).
TSTEP = 0.2
# One copy per transient: every copy's edges force small steps on the whole matrix, so a deck of
# several copies costs as copies^2 (tpdicelat_1's 48 edge copies took 189 CPU-s in one deck, 70 in
# six, 48-49 in decks of 1 or 4; tt, KLU). Each table point is therefore a transient of its own, the
# points of one cell and bench run one after the other in one ngspice process (spice.loop_body), so
# the models load once. Alone in its transient a copy takes the steps its own edges need, so the
# table decks use FINE_OPTIONS (spice.py).
STATIC_AVG = 2.0      # ns: the static supply current is the mean over the last STATIC_AVG of a window
# A window has settled when its last STATIC_AVG and the STATIC_AVG before it draw the same mean
# supply current to within CURRENT_SETTLE of the edge's energy spread over the window
# (|i_prev - i_end| * VDD * window <= CURRENT_SETTLE * |energy| + ENERGY_FLOOR): else "static"
# would hold the tail of the edge's own charge. Unsettled is an error. Measured at ss: edff_1's
# ERR rise into 0.2 pF after 20 ns drifts 22-61 % of its energy (the weak pull-up still charging:
# 16.7 fJ written, 35.5 fJ with a settled window); after seqchar.ERR_WINDOW 0.05 % (a slow tail that
# moves the energy 0.4 % per doubling of the window); the closest Q/Y window of inv_1, dlat_1 and
# edff_1 (inv_1 rising into 0.2 pF at slew 1.5 ns: a 1.2 ns tail, its true error 0.05 %) 0.19 %.
CURRENT_SETTLE = 0.01
ENERGY_FLOOR = 1e-18  # J: the Liberty's last energy decimal (1e-6 pJ)
# Unsettled decks run again with doubled windows at most this many times (20 -> 40 -> 80 ns).
# Measured at ss into 0.2 pF: tpdicelat_1's Q (8.1 ns delay) still drew 0.77 uA after 20 ns
# (drift 59x the limit), celem2_1's Y 11x; after 40 ns both within 0.012 of the limit.
WINDOW_DOUBLINGS = 2
QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


@dataclass
class ArcTables:
    related: str
    pin: str
    sense: str
    side: tuple
    slews: tuple
    loads: tuple
    tables: dict[str, list[list[float]]] = field(default_factory=dict)   # quantity -> [slew][load]
    in_cap: tuple[float, float] = (0.0, 0.0)                            # (rise, fall) pF of `related`
    # combinational here; sequential arcs will use rising_edge / falling_edge (GATE/CLK->Q),
    # and setup_*/hold_* constraint arcs carry rise_constraint/fall_constraint tables instead
    timing_type: str = "combinational"


def ramp(slew_ns: float) -> float:
    return check_slew(slew_ns) / RAMP_FRAC


def opposite_arc(arc: ArcCond, inputs: list[str], functions: dict[str, str]) -> ArcCond | None:
    """For a non_unate arc, the same arc under the first side condition (counting order) in which
    the output moves the other way; None for a unate arc."""
    if arc.sense != "non_unate":
        return None
    others = [i for i in inputs if i != arc.related]
    for st in states(others):
        lo, hi = (evaluate(functions[arc.pin], {**st, arc.related: x}) for x in (0, 1))
        if lo != hi and (not hi) != arc.inverting:
            return ArcCond(arc.related, arc.pin, arc.sense, tuple(st.items()), not hi)
    raise ValueError(f"arc {arc.related}->{arc.pin} is non_unate but has no side condition of the other sense")


def bench_arcs(inputs: list[str], functions: dict[str, str], arcs: list[ArcCond]) -> list[ArcCond]:
    """The arc conditions to bench: each arc, and for a non_unate one its opposite_arc too."""
    out = []
    for a in arcs:
        out.append(a)
        opp = opposite_arc(a, inputs, functions)
        if opp:
            out.append(opp)
    return out


def merge_worst(tabs: list[ArcTables]) -> list[ArcTables]:
    """One ArcTables per (related, pin, timing_type): tables of the same arc benched under
    several conditions merged entry by entry to the larger value (delay, transition, energy:
    the worse), and the larger input capacitance."""
    merged: dict[tuple, ArcTables] = {}
    for t in tabs:
        key = (t.related, t.pin, t.timing_type)
        m = merged.get(key)
        if m is None:
            merged[key] = ArcTables(t.related, t.pin, t.sense, t.side, t.slews, t.loads,
                                    {q: [list(r) for r in v] for q, v in t.tables.items()}, t.in_cap, t.timing_type)
            continue
        if (m.slews, m.loads, m.sense) != (t.slews, t.loads, t.sense):
            raise ValueError(f"arc {t.related}->{t.pin}: tables to merge differ in index or sense")
        for q, v in t.tables.items():
            if q not in m.tables:
                m.tables[q] = [list(r) for r in v]
            else:
                m.tables[q] = [[max(a, b) for a, b in zip(ra, rb)] for ra, rb in zip(m.tables[q], v)]
        m.in_cap = (max(m.in_cap[0], t.in_cap[0]), max(m.in_cap[1], t.in_cap[1]))
    return list(merged.values())


class Unsettled(SimulationError):
    """A window ended before the output or the supply current settled. copies: the deck's copies
    (k) whose windows did not settle (None: the deck as a whole)."""

    def __init__(self, message: str, copies: set[int] | None = None):
        super().__init__(message)
        self.copies = copies


def window_of(deck: Deck, k: int) -> float:
    """The window (ns) copy k of a table deck ran with: the deck's, or its own once the copy was
    run again longer (characterize.settle_windows)."""
    return getattr(deck, "copy_windows", {}).get(k, deck.window)


class UnsettledCopies:
    """Collects the copies of one deck whose windows have not settled; `raise_any` raises one
    Unsettled naming the first and carrying them all (so that only they run again)."""

    def __init__(self):
        self.first: Unsettled | None = None
        self.copies: set[int] = set()

    def add(self, k: int, e: Unsettled) -> None:
        self.first = self.first or e
        self.copies.add(k)

    def raise_any(self) -> None:
        if self.first is not None:
            more = f" (and {len(self.copies) - 1} other point(s) of the deck)" if len(self.copies) > 1 else ""
            raise Unsettled(f"{self.first}{more}", self.copies)


def check_settled(i_prev: float, i_end: float, energy: float, window_ns: float, v: float, where: str) -> None:
    """The window's supply current must be steady at its end (see CURRENT_SETTLE): i_prev, i_end
    are the mean VPWR currents (A) over the STATIC_AVG before the last and the last; energy in J."""
    drift = abs(i_prev - i_end) * v * window_ns * 1e-9
    limit = CURRENT_SETTLE * abs(energy) + ENERGY_FLOOR
    if drift > limit:
        raise Unsettled(f"{where}: supply current not settled at the end of the {window_ns:g} ns window "
                              f"({i_prev:.4g} A then {i_end:.4g} A: {drift * 1e15:.4g} fJ over the window, "
                              f"limit {CURRENT_SETTLE:g} x {abs(energy) * 1e15:.4g} fJ + {ENERGY_FLOOR * 1e15:g} fJ)")


def window_energy(values: dict[str, float], e: int, k: int, window_ns: float, v: float, load_pf: float,
                  out_rise: bool, where: str) -> float:
    """Internal energy (J) of edge e of copy k: VPWR energy over the window less the static part
    (end current x window) less C_load*VDD^2 on an output rise; the window must have settled
    (check_settled: Unsettled if not)."""
    i_end = values[f"i{e}_{k}"]
    energy = -values[f"e{e}_{k}"] * v + i_end * v * window_ns * 1e-9
    if out_rise:
        energy -= load_pf * 1e-12 * v * v
    check_settled(values[f"j{e}_{k}"], i_end, energy, window_ns, v, where)
    return energy


def window_measures(vd: str, k: int, e: int, t_end: float) -> list[tuple[str, str]]:
    """The supply current means over the last STATIC_AVG ns before t_end (i) and the STATIC_AVG
    before that (j), for copy k's edge e (times as spice.at writes them)."""
    return [(f"{n}{e}_{k}", f"AVG i({vd}) FROM={at(t_end - (m + 1) * STATIC_AVG)} TO={at(t_end - m * STATIC_AVG)}")
            for m, n in enumerate("ij")]


def timing_decks(groups: list[tuple[object, Path, list[ArcCond]]], corner: Corner, name: str,
                 slews=SLEWS, loads=LOADS, includes: tuple[Path, ...] = (),
                 window: float = WINDOW) -> list[tuple[Deck, list]]:
    """timing_deck per group (cell): one deck, one ngspice process, per cell (name_<base>); the
    first deck also carries `includes`. tables_from(..., out=) merges them."""
    return [timing_deck([grp], corner, f"{name}_{grp[0].base}", slews, loads, includes if n == 0 else (),
                        window=window) for n, grp in enumerate(groups)]


def timing_deck(groups: list[tuple[object, Path, list[ArcCond]]], corner: Corner, name: str,
                slews=SLEWS, loads=LOADS, includes: tuple[Path, ...] = (), points: set | None = None,
                window: float = WINDOW, copy_windows: dict[int, float] | None = None) -> tuple[Deck, list]:
    """One deck, one ngspice process: a transient per (cell, arc, slew, load) of every (cell,
    extracted spice, arcs) group (only the (group, arc, slew index, load index) in `points` if
    given), each on one instance of its cell whose input sources and load are altered per run
    (spice.loop_body); each edge is followed by a window of `window` ns; other netlists to
    include in `includes`. Returns the deck and the copy index list (k: the run). copy_windows:
    {k: ns} runs only those copies, each with its own window (deck.remake, settle_windows)."""
    for s in slews:
        check_slew(s)
    for c in loads:
        check_load(c)
    v = corner.vdd
    circuit, runs, index, rest = [f"* {name}: NLDM bench, one transient per table point"], [], [], {}
    used = [g for g in range(len(groups)) if points is None or any(p[0] == g for p in points)]
    for g in used:
        cell, spice, _ = groups[g]
        lines, rest[g] = bench_instance(g, cell.name, spice, cell.inputs, cell.outputs, v, 0.0)
        circuit += lines
    for g in used:
        cell, spice, arcs = groups[g]
        for a_i, arc in enumerate(arcs):
            held = {n: val for n, val in arc.side}
            loose = [i for i in cell.inputs if i != arc.related and i not in held]
            if loose:
                raise ValueError(f"{cell.base} {arc.related}->{arc.pin}: input(s) {', '.join(loose)} have no side value")
            for i, s in enumerate(slews):
                for j, c in enumerate(loads):
                    if points is not None and (g, a_i, i, j) not in points:
                        continue
                    k = len(index)
                    index.append((g, a_i, i, j))
                    if copy_windows is not None and k not in copy_windows:
                        continue
                    _, t2, t3 = edge_times(slews, window if copy_windows is None else copy_windows[k])
                    r = ramp(s)
                    a, y, vd = f"in{g}_{arc.related}", f"o{g}_{arc.pin}", f"Vd{g}"
                    pwl = {src: pts for h in rest if h != g for src, pts in rest[h].items()}
                    pwl[f"Vin{g}_{arc.related}"] = [(0.0, 0.0), (T1, 0.0), (T1 + r, v), (t2, v), (t2 + r, 0.0)]
                    pwl.update({f"Vin{g}_{n}": [(0.0, v * val), (1.0, v * val)] for n, val in held.items()})
                    caps = [f"alter Cl{g}_{o} {(c if o == arc.pin else 0.0) * 1e-12:g}" for o in cell.outputs]
                    meas = []
                    for e, (t0, t1, in_dir) in enumerate(((T1, t2, "RISE"), (t2, t3, "FALL")), 1):
                        out_rise = (in_dir == "RISE") != arc.inverting
                        od = "RISE" if out_rise else "FALL"
                        lo, hi = (SLEW_LO, SLEW_HI) if out_rise else (SLEW_HI, SLEW_LO)
                        td = f"TD={at(t0)}"
                        meas += [
                            (f"d{e}_{k}", f"TRIG v({a}) VAL={DELAY_TH * v:g} {td} {in_dir}=1 TARG v({y}) VAL={DELAY_TH * v:g} {td} {od}=1"),
                            (f"s{e}_{k}", f"TRIG v({y}) VAL={lo * v:g} {td} {od}=1 TARG v({y}) VAL={hi * v:g} {td} {od}=1"),
                            (f"e{e}_{k}", f"INTEG i({vd}) FROM={at(t0)} TO={at(t1)}"),
                            (f"q{e}_{k}", f"INTEG i(Vin{g}_{arc.related}) FROM={at(t0)} TO={at(t1)}"),
                            (f"v{e}_{k}", f"FIND v({y}) AT={at(t1)}"),
                        ] + window_measures(vd, k, e, t1)
                    # a little past the last window
                    runs.append(Run(f"copy {k}: {cell.base} {arc.related}->{arc.pin} slew {s:g} ns load {c:g} pF",
                                    pwl, caps, t3 + 0.1, TSTEP, meas))
    includes = tuple(sorted({Path(groups[g][1]) for g in used} | {Path(p) for p in includes}))
    deck = Deck(name, loop_body(circuit, runs), [n for r in runs for n, _ in r.measures], corner, includes,
                options=FINE_OPTIONS, kind="NLDM", cell=groups[used[0]][0].base if len(used) == 1 else "")
    deck.window = window
    deck.copy_windows = dict(copy_windows or {})
    deck.copy_ids = list(range(len(index)))
    deck.groups = groups
    # some copies again with windows of their own (characterize.settle_windows)
    deck.remake = lambda ws: timing_deck(groups, corner, f"{name}_w{max(ws.values()):g}", slews, loads, includes,
                                         points, window, ws)[0]
    return deck, index


def bench_instance(g: int, cell: str, spice: Path, inputs, outputs, vdd: float, load_pf: float) -> tuple[list[str], dict]:
    """Instance g of `cell` for a loop deck: its own supply Vd<g>, a PWL source Vin<g>_<pin> on
    every input (net in<g>_<pin>), a load Cl<g>_<pin> of load_pf on every output (net o<g>_<pin>),
    each altered per run. Returns the lines and the PWL points that hold its inputs at 0 (for the
    runs of other instances of the deck)."""
    ports = subckt_ports(spice, cell)
    nets = {"VGND": "0", "VNB": "0", "VPWR": f"vd{g}", "VPB": f"vd{g}"}
    nets.update({i: f"in{g}_{i}" for i in inputs})
    nets.update({o: f"o{g}_{o}" for o in outputs})
    lines = [f"Vd{g} vd{g} 0 {vdd:g}", instance(str(g), cell, ports, nets)]
    lines += [f"Vin{g}_{i} in{g}_{i} 0 PWL(0 0 1n 0)" for i in inputs]
    lines += [f"Cl{g}_{o} o{g}_{o} 0 {f'{load_pf:g}p' if load_pf else '0'}" for o in outputs]
    return lines, {f"Vin{g}_{i}": [(0.0, 0.0), (1.0, 0.0)] for i in inputs}


def edge_times(slews, window: float) -> tuple[float, float, float]:
    """ns: the input's rising edge (T1), its falling edge, and the end of the falling edge's
    window, each edge followed by the largest ramp of the table and `window`."""
    rmax = ramp(max(slews))
    t2 = T1 + rmax + window
    return T1, t2, t2 + rmax + window


def tables_from(values: dict[str, float], deck: Deck, index: list, corner: Corner,
                slews=SLEWS, loads=LOADS, out: dict | None = None) -> dict[str, list[ArcTables]]:
    """Turn the measurements of `timing_deck` into per-arc tables (ns, pF, pJ): base -> arcs, one
    per arc condition (merge_worst joins the conditions of a non_unate arc).
    `out`: tables of an earlier call to fill further (the decks of one timing_decks call)."""
    v = corner.vdd
    bad = UnsettledCopies()
    if out is None:
        out = {}
    for cell, _, arcs in deck.groups:
        out.setdefault(cell.base, [ArcTables(a.related, a.pin, a.sense, a.side, tuple(slews), tuple(loads),
                                             {q: [[0.0] * len(loads) for _ in slews] for q in QUANTITIES})
                                   for a in arcs])
    for k, (g, a_i, i, j) in enumerate(index):
        try:
            _table_point(values, deck, k, g, a_i, i, j, v, slews, loads, out)
        except Unsettled as e:
            bad.add(k, e)
    bad.raise_any()
    return out


def _table_point(values, deck, k, g, a_i, i, j, v, slews, loads, out) -> None:
    """Copy k's two edges into its arc's tables (Unsettled if a window had not settled)."""
    t1, t2, t3 = edge_times(slews, window_of(deck, k))
    cell, _, arcs = deck.groups[g]
    arc, tab = arcs[a_i], out[cell.base][a_i]
    for e, win in ((1, t2 - t1), (2, t3 - t2)):
        out_rise = (e == 1) != arc.inverting
        settled = values[f"v{e}_{k}"]
        rail = v if out_rise else 0.0
        where = (f"{deck.name}: {cell.base} {arc.related}->{arc.pin} ({', '.join(f'{n}={x}' for n, x in arc.side) or 'no side inputs'}) "
                 f"at slew {slews[i]} ns, load {loads[j]} pF, {'rising' if e == 1 else 'falling'} input")
        if abs(settled - rail) > SETTLE_FRAC * v:
            raise Unsettled(f"{where}: output {settled:.4f} V has not settled to {rail:g} V "
                                  f"within the {win - ramp(max(slews)):g} ns window")
        d, s = values[f"d{e}_{k}"] * 1e9, values[f"s{e}_{k}"] * 1e9
        energy = window_energy(values, e, k, win, v, loads[j], out_rise, where)
        edge = "rise" if out_rise else "fall"
        tab.tables[f"cell_{edge}"][i][j] = d
        tab.tables[f"{edge}_transition"][i][j] = s
        tab.tables[f"{edge}_power"][i][j] = energy * 1e12
        if (slews[i], loads[j]) == CAP_POINT:
            q = values[f"q{e}_{k}"]
            cap = (-q if e == 1 else q) / v * 1e12
            tab.in_cap = (cap, tab.in_cap[1]) if e == 1 else (tab.in_cap[0], cap)
