"""Functional transient benches of the sequential cells, on any netlist of the cell (extracted).

Every input is a linear ramp of FUNC_SLEW (20-80 %) between rails; every output carries
FUNC_LOAD. A check is a window [t0, t1] (ns) on one output that must stay at or above
HIGH_FRAC*VDD (expect 1) or at or below LOW_FRAC*VDD (expect 0) for the WHOLE window (ngspice
MIN/MAX over the window), or a single reading (t0 == t1). The windows start WAIT ns after the
edge that sets them, so a slow corner's delay does not fail a good cell, and end at the next edge.

latch (positive level: enable = GATE): transparent 1 and 0 (Q follows D while GATE = 1), hold 1
and hold 0 (D toggles three times while GATE = 0, Q must not move), re-open with D opposite to Q
(GATE rising writes it).
ff (positive edge: CLK): capture 1, 0, 1 on three edges, hold between edges while D toggles in the
low phase and (cells without an "after" ERR window) in the high phase, and across an edge with
an unchanged D.
celem: every transition of a 2-input C-element: the inputs agree (output = !A inverting, A
otherwise) and disagree (output holds), from both held values.
ERR (cells with seq err): one copy whose D changes ERR_EARLY ns before the active edge (in time:
ERR must stay low through the cycle) and two whose D rises / falls err_late ns from the edge
(inside the window: ERR must read high ERR_SAMPLE ns before the next active edge). ERR is judged between
WAIT after an active edge and ERR_SAMPLE before the next: a cell may glitch ERR at the edge itself.

Each cell gets a deck (and an ngspice process) of its own: every copy's edges force small steps on
the whole matrix, so one deck for all ten latches and flops of a corner took 50-100 s, and ten
decks, one per cell, 41 s in all (tt, extracted).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from .corners import Corner, corner as get_corner
from .netlist import instance, subckt_ports
from .nldm import ramp
from .seqcells import Seq, describe
from .spice import Deck, run_decks

HIGH_FRAC, LOW_FRAC = 0.9, 0.1
FUNC_SLEW = 0.1           # ns, 20-80 %
FUNC_LOAD = 0.005         # pF on every output
WAIT = 3.0                # ns from an edge to the start of the window it sets (tpdicelat_1's
                          # extracted D->Q fall is 2.05 ns at ss: its Schmitt input and 3-stack
                          # C-element are slow by design)
UNIT = 2.0                # ns per step of the latch / ff / C-element stimuli (edges 2-6 units apart)
TSTEP = 0.05              # ns, .tran step (the step control follows the edges)
ERR_EARLY = 2.0           # ns before the active edge: data in time (1.0 was inside the extracted
                          # canarydff_1's canary window at ss: its delay line is slow by design)
ERR_SAMPLE = 0.5          # ns before the next active edge: where ERR is read
PERIOD = 10.0             # ns, ff and ERR benches (50 % duty)


@dataclass
class Stimulus:
    """Input events (ns, level) per pin and the checks on the outputs."""
    start: dict[str, int]
    events: dict[str, list[tuple[float, int]]]
    checks: list[tuple[str, str, float, float, int]]     # (what, pin, t0, t1, expected level)
    end: float

    def pwl(self, pin: str, vdd: float, r: float) -> str:
        lv = self.start[pin]
        pts = [(0.0, lv)]
        for t, new in sorted(self.events.get(pin, [])):
            if new == lv:
                continue
            pts += [(t, lv), (t + r, new)]
            lv = new
        return "PWL(" + " ".join(f"{t:g}n {v * vdd:g}" for t, v in pts) + ")"


def latch_stimulus(s: Seq) -> Stimulus:
    g, d, q = s.clock, s.data, s.q
    u = UNIT
    ev = {g: [(10 * u, 0), (20 * u, 1), (26 * u, 0), (34 * u, 1)],
          d: [(x * u, v) for x, v in ((2, 1), (5, 0), (8, 1), (12, 0), (14, 1), (16, 0), (28, 1), (30, 0), (32, 1))]}
    checks = [("transparent 1", q, 2 * u + WAIT, 5 * u, 1), ("transparent 0", q, 5 * u + WAIT, 8 * u, 0),
              ("transparent 1", q, 8 * u + WAIT, 10 * u, 1),
              ("hold 1 (D toggles while GATE=0)", q, 10 * u + 0.5, 20 * u, 1),
              ("re-open writes 0", q, 20 * u + WAIT, 26 * u, 0),
              ("hold 0 (D toggles while GATE=0)", q, 26 * u + 0.5, 34 * u, 0),
              ("re-open writes 1", q, 34 * u + WAIT, 38 * u, 1)]
    return Stimulus({g: 1, d: 0}, ev, checks, 38.0 * u)


def ff_stimulus(s: Seq) -> Stimulus:
    c, d, q = s.clock, s.data, s.q
    u = UNIT
    high_phase = s.err_window != "after"          # D changes in the high phase raise ERR there
    ev = {c: [(x * u, v) for x, v in ((5, 1), (10, 0), (15, 1), (20, 0), (25, 1), (30, 0), (35, 1), (40, 0))],
          d: [(x * u, v) for x, v in ((2, 1), (11, 0), (12.5, 1), (13.5, 0), (21, 1), (22.5, 0), (27, 1))
              + (((6.5, 0), (8, 1), (16.5, 1), (18, 0)) if high_phase else ())]}
    checks = [("capture 1", q, 5 * u + WAIT, 15 * u, 1), ("capture 0", q, 15 * u + WAIT, 25 * u, 0),
              ("hold 0 across an edge with D = 0", q, 25 * u + WAIT, 35 * u, 0),
              ("capture 1", q, 35 * u + WAIT, 42 * u, 1)]
    return Stimulus({c: 0, d: 0}, ev, checks, 42.0 * u)


def celem_stimulus(s: Seq) -> Stimulus:
    if len(s.inputs) != 2:
        raise ValueError(f"cell {s.base}: the C-element bench handles 2 inputs, it has {len(s.inputs)}")
    a, b = s.inputs
    u = UNIT
    steps = [(x * u, p, v) for x, p, v in
             ((3, a, 1), (6, b, 1), (9, a, 0), (12, b, 0), (15, b, 1), (18, a, 1), (21, b, 0), (24, a, 0))]
    ev = {a: [(t, v) for t, p, v in steps if p == a], b: [(t, v) for t, p, v in steps if p == b]}
    va, vb = 0, 0
    agree = lambda v: 1 - v if s.inverting else v
    y = agree(0)
    checks = [("inputs agree (0, 0)", s.q, WAIT / 2, 3 * u, y)]
    for k, (t, p, v) in enumerate(steps):
        va, vb = (v, vb) if p == a else (va, v)
        if va == vb:
            y = agree(va)
            what = f"inputs agree ({va}, {vb})"
        else:
            what = f"inputs disagree ({va}, {vb}): hold"
        t_next = steps[k + 1][0] if k + 1 < len(steps) else 27.0 * u
        checks.append((what, s.q, t + WAIT, t_next, y))
    return Stimulus({a: 0, b: 0}, ev, checks, 27.0 * u)


def err_stimuli(s: Seq) -> list[tuple[str, Stimulus]]:
    """The in-time copy and the late copies (D rising, D falling) of an error cell (active edges
    at 5, 15, 25 ns); an "upset" ERR (no timing window) gets the in-time copy only."""
    c, d = s.clock, s.data
    clk = [(5, 1), (10, 0), (15, 1), (20, 0), (25, 1), (30, 0)]
    out = []
    cases = [("in time", 15 - ERR_EARLY, 1)]
    if s.err_window != "upset":
        cases += [("late, D rises", 15 + s.err_late, 1), ("late, D falls", 15 + s.err_late, 0)]
    for tag, t_d, new in cases:
        checks = [(f"D changes {t_d - 15:+g} ns from the edge: Q", s.q, 25 + WAIT, 30, new)]
        if tag == "in time":
            checks += [("D in time: ERR stays low", s.err, e + WAIT, e + PERIOD - ERR_SAMPLE, 0) for e in (5, 15)]
        else:
            checks.append((f"D {t_d - 15:+g} ns from the edge (inside the window): ERR",
                           s.err, 25 - ERR_SAMPLE, 25 - ERR_SAMPLE, 1))
        out.append((tag, Stimulus({c: 0, d: 1 - new}, {c: clk, d: [(t_d, new)]}, checks, 32.0)))
    return out


def stimuli(s: Seq) -> list[tuple[str, Stimulus]]:
    main = {"latch": latch_stimulus, "ff": ff_stimulus, "celem": celem_stimulus}[s.type](s)
    return [("function", main)] + (err_stimuli(s) if s.err else [])


@dataclass
class SeqResult:
    base: str
    ok: bool
    detail: str
    failures: list[str] = field(default_factory=list)


def seq_parts(items: list[tuple[Seq, Path]], corner: Corner, p: str = "sq") -> tuple[list[str], list, list]:
    """Circuit lines, [(name, .meas)] and [(seq, tag, check, meas names)] for all items."""
    v = corner.vdd
    r = ramp(FUNC_SLEW)
    body, meas, index = [], [], []
    for s, sp in items:
        ports = subckt_ports(sp, s.name)
        for tag, st in stimuli(s):
            k = len(index)
            vd = f"{p}vd{k}"
            nets = {"VGND": "0", "VNB": "0", "VPWR": vd, "VPB": vd}
            nets.update({i: f"{p}i{k}_{i}" for i in s.inputs})
            nets.update({o: f"{p}o{k}_{o}" for o in s.outputs})
            body += [f"* {p} copy {k}: {s.base} {tag}", f"V{p}d{k} {vd} 0 {v:g}",
                     instance(f"{p}{k}", s.name, ports, nets)]
            body += [f"V{p}{k}_{i} {p}i{k}_{i} 0 {st.pwl(i, v, r)}" for i in s.inputs]
            body += [f"C{p}{k}_{o} {p}o{k}_{o} 0 {FUNC_LOAD:g}p" for o in s.outputs]
            for c, (what, pin, t0, t1, want) in enumerate(st.checks):
                n = f"{p}{k}c{c}"
                node = f"v({p}o{k}_{pin})"
                if t0 == t1:
                    meas.append((n, f"FIND {node} AT={t0:g}n"))
                else:
                    meas.append((n, f"{'MIN' if want else 'MAX'} {node} FROM={t0:g}n TO={t1:g}n"))
                index.append((s, tag, (what, pin, t0, t1, want), n))
    return body, meas, index


def seq_deck(items: list[tuple[Seq, Path]], corner: Corner, name: str, includes=()) -> tuple[Deck, list]:
    """`includes`: further netlists the items' subckts need (e.g. kit cells a test netlist uses)."""
    body, meas, index = seq_parts(items, corner)
    end = max(st.end for s, _ in items for _, st in stimuli(s))
    body = body + [f".tran {TSTEP:g}n {end:g}n"] + [f".meas tran {n} {m}" for n, m in meas]
    inc = tuple(Path(p) for p in includes) + tuple(sorted({sp for _, sp in items} - {Path(p) for p in includes}))
    return Deck(name, body, [n for n, _ in meas], corner, inc, kind="sequential function",
                cell=items[0][0].base if len(items) == 1 else ""), index


def judge(index: list, values: dict[str, float], corner: Corner) -> dict[str, SeqResult]:
    v = corner.vdd
    res: dict[str, SeqResult] = {}
    for s, tag, (what, pin, t0, t1, want), n in index:
        r = res.setdefault(s.base, SeqResult(s.base, True, ""))
        got = values[n]
        lim = HIGH_FRAC * v if want else LOW_FRAC * v
        if (want and got < lim) or (not want and got > lim):
            span = f"at {t0:g} ns" if t0 == t1 else f"over {t0:g}..{t1:g} ns"
            r.failures.append(f"{tag}: {what}: {pin} {'min' if want and t0 != t1 else 'max' if t0 != t1 else '='} "
                              f"{got:.3f} V {span} (expected {want}: {'>=' if want else '<='} {lim:.3f} V)")
    for base, r in res.items():
        n = sum(1 for s, *_ in index if s.base == base)
        r.ok = not r.failures
        r.detail = (f"{n} transient checks pass at {corner.name}" if r.ok
                    else f"{len(r.failures)} of {n} checks fail at {corner.name}: " + "; ".join(r.failures))
    return res


def seq_decks(items: list[tuple[Seq, Path]], corner: Corner, prefix: str, includes=()) -> list[tuple[Deck, list]]:
    """One functional deck per cell (named prefix_base)."""
    return [seq_deck([(s, sp)], corner, f"{prefix}_{s.base}", includes) for s, sp in items]


def judge_decks(decks: list[tuple[Deck, list]], values: dict[str, dict[str, float]], corner: Corner) -> dict[str, SeqResult]:
    """judge() over the per-cell decks of seq_decks: base -> result."""
    out: dict[str, SeqResult] = {}
    for d, index in decks:
        out.update(judge(index, values[d.name], corner))
    return out


def run_seq(items: list[tuple[Seq | str, Path]], corner, workdir: Path, includes=()) -> dict[str, SeqResult]:
    """Functional transient check of all (cell, netlist) items at one corner (a deck per cell)."""
    return run_seq_corners(items, [corner], workdir, includes)[get_corner(corner).name]


def check_sequential(cell_base: str, spice_path: Path, corner: str, workdir: Path | None = None) -> tuple[bool, str]:
    """Functional check of one sequential cell's netlist at one corner -> (ok, detail)."""
    s = describe(cell_base)
    spice_path = Path(spice_path)
    wd = Path(workdir) if workdir else spice_path.parent / "char_function"
    r = run_seq([(s, spice_path)], corner, wd)[s.base]
    return r.ok, r.detail


def run_seq_corners(items: list[tuple[Seq | str, Path]], corners: list[str], workdir: Path, includes=(),
                    jobs: int | None = None) -> dict[str, dict[str, SeqResult]]:
    """run_seq at several corners with one pool of ngspice processes: corner -> base -> result."""
    cs = [get_corner(c) for c in corners]
    its = [(s if isinstance(s, Seq) else describe(s), Path(sp)) for s, sp in items]
    decks = {c.name: seq_decks(its, c, f"seqfunc_{c.name}", includes) for c in cs}
    values = run_decks([d for ds in decks.values() for d, _ in ds], workdir, jobs)
    return {c.name: judge_decks(decks[c.name], values, c) for c in cs}
