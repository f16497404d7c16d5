"""The independent Liberty bench: every entry type of every cell at every corner, re-measured.

Written apart from the characteriser (char/nldm.py, seqchar.py, dc.py share no deck code with it):
ONE copy of the cell per ngspice deck, the waveforms written with `wrdata`, and every crossing,
integral and settle check done here in Python. It measures what the Liberty says it holds:
  thresholds    read from the file itself (input/output_threshold_pct_*, slew_*_threshold_pct_*,
                slew_derate_from_library); the input is a linear ramp whose lower-upper time is the
                index value (derated);
  delay         input threshold to output threshold; transition: output lower to upper threshold;
  energy        VPWR energy over a window from the measured edge's start to a point where the output
                sits at its rail and the supply current has settled (checked, see _settled), less the
                static current times the window, less C_load*VDD^2 when the output rises;
  capacitance   rise_/fall_capacitance: input-source charge over the edge window / VDD at the stated
                point CAP_POINT; `capacitance`: the mean of the two measurements (the header's definition);
  leakage       VDD x VPWR current in each `when` state (every state is simulated), with gmin GMIN
                (far below the pA a cell leaks; ngspice's default 1e-12 S puts ~1.8 pA through every
                reverse junction); cell_leakage_power: the mean over the states (a tie: its one state);
  limits        max_transition of an input pin / max_capacitance of an output pin: the greatest
                transition / load its tables are indexed by (table_ranges), to the printed digit;
  header        units, the corner's voltage and temperature, default_max_transition, defaults at 0,
                and the setup/hold criterion its comment states: the bench's own (header_checks);
  setup/hold    entry v is right if D placed at v passes the criterion and D placed one STEP past it
                (toward violation: v - STEP) fails, i.e. the boundary the bench finds lies in
                (v - STEP, v]: an entry one STEP too small or too large fails. Criterion (the bench's
                own constants, never the characteriser's: entries searched with another criterion fail
                here): Q ends settled at the intended value (CONSTRAINT_TAIL) and its delay (latch setup: D 50 % ->
                Q 50 %; flop: clock 50 % -> Q 50 %) is at most (1 + PUSH_OUT) x the delay with D SAFE_SIDE
                ns on the safe side; latch hold: the held Q never moves more than HELD_MOVE x VDD from its
                rail after GATE falls. These runs use CONSTRAINT_OPTIONS (reltol 1e-6, gear: the
                reference; 1e-5 gear put knife-edge boundaries up to 0.53 ps off it, where the delay
                moves 0.1-0.2 ps of its limit per ps of offset: cgclat_1 ss setup_rise, tdlat_1 ss
                setup_rise, edff_1 tt hold_fall; 1e-4 trapezoidal moved dlat_1's hold 0.35 ps).
  ERR window    (error cells, pin ERR: err_window_start/end_rise/fall) entry v is right if D changing
                WINDOW_MARGIN inside v raises ERR and WINDOW_MARGIN outside it does not, ERR read
                ERR_SAMPLE before the next active edge at a rail (HIGH / LOW of VDD), on a clock of
                period WINDOW_PERIOD with WINDOW_HIGH high: not the characteriser's 10 ns / 5 ns, so
                that an "after" window's end, which the Liberty states from the closing edge, is
                re-measured at another closing time. Inputs at the functional slew, outputs at its load.
Numeric entries must agree within TOLERANCE (relative) of the measurement.

The input edge of an arc comes from the cell's FUNCTION (Cell.functions through char.logic;
sequential cells from their Seq), never from the Liberty's timing_sense, which is checked against it.
A non_unate arc is measured for every input edge that moves the output; its entry must equal the worse
(larger) measurement per output edge. Which conditions a stimulus sets where the Liberty has no `when`
(the characteriser's, stated in its docstrings): pin energies of a latch/flop with Q = 0 and Q not
moving; an ERR arc's own scenarios (each ERR edge after D rose and after D fell, the worse counts);
an output not measured carries CAP_POINT's load on the sequential benches and none on the
combinational bench (comb cells and a latch's D->Q, as the characteriser's two benches do).

Not every table point is simulated: `pick` chooses points spread over each table, the same ones on
every run (crc32 of the cell, corner and table), and reports them. Every numeric entry of every cell
group (liberty_entries: attributes and tables) must be judged by a check, or be `area` (ELSEWHERE):
inventory_check fails naming each entry no check judged, so an entry the writer adds is never left
unjudged because the bench's own list of types lacks it.
"""
from __future__ import annotations

import hashlib
import re
import threading
import zlib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import kit
from ..cells.library import get
from ..char.corners import Corner, corner as get_corner
from ..char.logic import evaluate, states, variables
from ..char.models import deck_models
from ..char.netlist import instance, subckt_ports
from ..char.nldm import CAP_POINT, ramp
from ..char.seqbench import ERR_SAMPLE, FUNC_LOAD, FUNC_SLEW
from ..char.seqcells import describe
from ..char.spice import SimulationError
from ..views.liberty import ERR_WINDOW_KIND, ROUNDING, Group, floats, read_library, table
from . import tools

TOLERANCE = 0.10            # relative agreement of every numeric entry with its measurement, or
                            # (values too small for it) within half a unit of the printed last decimal
UNITS = {"ns": "time", "pF": "cap", "pJ": "energy", "nW": "leakage"}    # unit -> views.liberty ROUNDING kind
# The setup/hold criterion, as the README and every Liberty header state it. The bench's own: the
# characteriser (char/seqchar.py DEGRADE, GLITCH, SEARCH, RESOLUTION) has its own copy, and
# tests/test_constraint_criterion.py holds both, and the README, to the stated values.
PUSH_OUT = 0.10             # a delay more than this fraction over the reference delay fails
                            # (the kit's violation_delay_degrade_pct, 10)
HELD_MOVE = 0.10            # latch hold: the held Q moving this fraction of VDD toward D fails
SAFE_SIDE = 3.0             # ns: D this far on the safe side of the clock gives the reference delay
STEP = 0.001                # ns: a constraint entry must pass and fail one STEP toward violation
                            # (the entries' stated resolution)
GMIN = 1e-15                # S, leakage decks (1e-15 and 1e-18 agree within 1 %)
ABSTOL = 1e-15              # A, leakage decks: ngspice's default 1e-12 A is the size of the currents read
OPTIONS = ".option reltol=1e-4 trtol=3 chgtol=1e-16 klu method=gear"   # gear: no trapezoidal ringing
CONSTRAINT_OPTIONS = ".option reltol=1e-6 trtol=3 chgtol=1e-16 klu method=gear"
TSTEP = 0.2                 # ns, the largest time step (measured on edff_1: 10 ps gives the same to 1e-5)
PREP_SLEW = 0.1             # ns, the edges that set a state before a measured edge
PREP_STEP = 2.0             # ns between those edges (a flop's capture pulse is one PREP_STEP high)
WINDOW = 10.0               # ns: first window after a measured ramp; half of it precedes the edge
DOUBLINGS = 3               # a window not settled is doubled at most this often, then an error
SETTLE_FRAC = 0.01          # output within this fraction of VDD of its rail at a window's end, and
SETTLE_ENERGY = TOLERANCE / 4   # the supply current's spread over the window's last quarter, times
ENERGY_FLOOR = 1e-5         # the window and VDD, within this fraction of the energy (+ floor, pJ):
                            # what has not settled moves an energy by a quarter of the gate at most
LEAK_T = 1e-3               # s held in a leakage state; the current at LEAK_T/2 and LEAK_T must agree
LEAK_AGREE = 0.01           # within this fraction (else the hold doubles, DOUBLINGS times at most)
T_CLOCK = 8.0               # ns, the clock's 50 % point in a constraint run
CONSTRAINT_TAIL = 10.0      # ns simulated after the later of the clock and D edges; Q must then sit
                            # within SETTLE_FRAC of a rail, else the tail doubles (DOUBLINGS times),
                            # and a Q still between the rails fails. (3 ns, the characteriser's 3.45:
                            # cgclat_1's Q, written near its setup limit, flips back 3-10 ns later)
SAMPLES = {"arc": 2, "pin": 1, "constraint": 1}   # points per table (every leakage state is simulated)
WINDOW_MARGIN = 0.010       # ns: an ERR window end must hold within this of the bench's boundary
WINDOW_PERIOD = 8.0         # ns, the ERR-window runs' clock (the characteriser's: 10 ns)
WINDOW_HIGH = 3.0           # ns high in it (the characteriser's: 5 ns)
WINDOW_EDGE = 1.0 + WINDOW_PERIOD   # ns: the measured active edge (a first one at 1 ns sets the state)
HIGH, LOW = 0.9, 0.1        # fractions of VDD: ERR read at a rail

ARC_QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
CONSTRAINT_TYPES = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")
WINDOW_SIDES = {"after": ("start", "end"), "before": ("start", "end", "start_after_err")}   # by err_window


# ------------------------------------------------------------------------------ conventions

@dataclass(frozen=True)
class Thresholds:
    """What the Liberty file states about its own measurements (fractions of VDD)."""
    input: dict            # "rise"/"fall" -> fraction
    output: dict
    lower: dict
    upper: dict
    derate: float
    axes: dict = field(default_factory=dict)   # table template -> its variables and index lists

    def ramp(self, slew: float, rise: bool) -> float:
        """Full length (ns) of a linear ramp whose lower-upper time is `slew` (the index value)."""
        e = "rise" if rise else "fall"
        return slew * self.derate / (self.upper[e] - self.lower[e])


def thresholds(lib: Group) -> Thresholds:
    a = lib.attrs
    try:
        pct = {k: {e: float(a[f"{k}_pct_{e}"]) / 100 for e in ("rise", "fall")}
               for k in ("input_threshold", "output_threshold", "slew_lower_threshold", "slew_upper_threshold")}
        derate = float(a.get("slew_derate_from_library", 1.0))
    except KeyError as e:
        raise ValueError(f"library {lib.args}: no {e.args[0]} attribute") from None
    axes = {g.args[0]: tuple((g.attrs[f"variable_{k}"], floats(g.one(f"index_{k}").args) if g.find(f"index_{k}") else None)
                             for k in (1, 2) if f"variable_{k}" in g.attrs)
            for g in lib.groups if g.kind in ("lu_table_template", "power_lut_template") and g.args}
    return Thresholds(pct["input_threshold"], pct["output_threshold"], pct["slew_lower_threshold"],
                      pct["slew_upper_threshold"], derate, axes)


# ------------------------------------------------------------------------------ arcs from the function

@dataclass(frozen=True)
class Arc:
    related: str
    pin: str
    sense: str                  # from the function
    timing_type: str            # combinational | rising_edge
    kind: str                   # comb | celem | transparent | clock | err_after | err_before
    conds: tuple = ()           # comb: per input edge scenario, the held side inputs


def arcs_of(cell) -> list[Arc]:
    """Every timing arc the cell's function gives, with the sense the function implies."""
    seq = (cell.seq or {}).get("type")
    if not seq:
        if cell.kind != "comb":
            return []
        out = []
        for out_pin, f in sorted(cell.functions.items()):
            for x in cell.inputs:
                others = [i for i in cell.inputs if i != x]
                conds = {}
                for st in states(others):
                    lo, hi = evaluate(f, {**st, x: 0}), evaluate(f, {**st, x: 1})
                    if lo != hi:
                        conds.setdefault("positive_unate" if hi else "negative_unate", tuple(st.items()))
                if conds:
                    sense = next(iter(conds)) if len(conds) == 1 else "non_unate"
                    out.append(Arc(x, out_pin, sense, "combinational", "comb", tuple(sorted(conds.items()))))
        return out
    s = describe(cell)
    if s.type == "celem":
        sense = "negative_unate" if s.inverting else "positive_unate"
        return [Arc(x, s.q, sense, "combinational", "celem") for x in s.inputs]
    out = []
    if s.type == "latch":      # transparent: Q follows D while GATE = 1
        out.append(Arc(s.data, s.q, "positive_unate", "combinational", "transparent",
                       (("positive_unate", ((s.clock, 1),)),)))
    # the active clock edge can move Q either way: non_unate, the rising edge only
    out.append(Arc(s.clock, s.q, "non_unate", "rising_edge", "clock"))
    if s.err and s.err_window == "after":      # a D change in the open phase raises ERR, either way
        out += [Arc(s.data, s.err, "non_unate", "combinational", "err_after"),
                Arc(s.clock, s.err, "non_unate", "rising_edge", "err_after")]
    elif s.err and s.err_window == "before":   # the edge raises ERR after a late D, clears it after a steady one
        out.append(Arc(s.clock, s.err, "non_unate", "rising_edge", "err_before"))
    return out


# ------------------------------------------------------------------------------ stimulus and deck

@dataclass(frozen=True)
class Phase:
    """Before the measured edge, `prep` edges PREP_STEP apart set the state; `late` edges are
    placed by their 50 % point relative to the measured edge's 50 % point (ns, negative = before).
    The measured input `pin` goes to `level`; output `out` must move `out_dir` (+1, -1, 0 = not)."""
    prep: tuple = ()
    pin: str = ""
    level: int = 1
    out: str = ""
    out_dir: int = 0
    late: tuple = ()
    tag: str = ""              # the scenario (input edge) of a non_unate arc


@dataclass(frozen=True)
class Program:
    start: tuple               # ((pin, level), ...)
    phases: tuple              # (Phase, ...)


@dataclass(frozen=True)
class Run:
    """One single-copy transient: a program at one slew (the measured edges) and output loads."""
    base: str
    corner: str
    spice: str
    program: Program
    slew: float
    loads: tuple               # ((output, pF), ...)


@dataclass
class EdgeResult:
    phase: Phase
    delay: float | None = None          # ns
    transition: float | None = None     # ns
    energy: float = 0.0                 # pJ
    cap: float = 0.0                    # pF (input charge / VDD)


_CACHE: dict[str, object] = {}
_CACHE_LOCK = threading.Lock()
_DECK_LOCKS: dict[str, threading.Lock] = {}    # one per deck: two threads never write one .txt


def bench_cell(name: str):
    """The cell a bench runs: one of ours (base or full name), or a kit cell the reports compare
    with (its full name; pins and function from the kit's own Liberty, ebpcell.kit.cell), so that
    the kit's figures are re-measured on the same single-copy decks as ours."""
    return kit.cell(name) if name.startswith(kit.PREFIX) else get(name)


def _ports_and_name(base: str, spice: str) -> tuple[str, list[str], object]:
    cell = bench_cell(base)
    return cell.name, subckt_ports(Path(spice), cell.name), cell


def _pwl(start: int, events: list[tuple[float, int, float]], vdd: float) -> str:
    lv, pts = start, [(0.0, start)]
    for t, new, r in sorted(events):
        if new == lv:
            continue
        if t < pts[-1][0]:
            raise ValueError(f"stimulus edges overlap at {t:g} ns")
        pts += [(t, lv), (t + r, new)]
        lv = new
    return "PWL(" + " ".join(f"{t:.10g}n {x * vdd:g}" for t, x in pts) + ")"   # exact: windows start there


def simulate(base: str, spice: str, c: Corner, drives: dict, loads: dict, tran: str, options: str,
             workdir: Path, tag: str) -> dict[str, np.ndarray]:
    """One deck, one copy: drives = pin -> (start level, [(ramp start ns, level, ramp ns)]).
    Returns t (s), v(pin) for every pin, i(VPWR) and i(pin source) (A). Cached by deck text."""
    name, ports, cell = _ports_and_name(base, spice)
    nets = {"VGND": "0", "VNB": "0", "VPWR": "vdd", "VPB": "vdd"}
    nets.update({p: f"n_{p}" for p in list(cell.inputs) + list(cell.outputs)})
    lines = [f"Vdd vdd 0 {c.vdd:g}", instance("0", name, ports, nets)]
    lines += [f"V{p} n_{p} 0 {_pwl(s0, ev, c.vdd)}" for p, (s0, ev) in sorted(drives.items())]
    lines += [f"C{o} n_{o} 0 {loads.get(o, CAP_POINT[1]):g}p" for o in cell.outputs if loads.get(o, 0) is not None]
    probes = [f"v(n_{p})" for p in list(cell.inputs) + list(cell.outputs)] + ["i(Vdd)"] + \
             [f"i(V{p})" for p in cell.inputs]
    body = "\n".join([deck_models(c.models, lines, [spice]), f".include {Path(spice).resolve()}",
                      f".temp {c.temp:g}", options, *lines, tran])
    key = hashlib.sha1(body.encode()).hexdigest()[:16]
    with _CACHE_LOCK:
        lock = _DECK_LOCKS.setdefault(key, threading.Lock())
    with lock:
        return _simulate_once(key, body, probes, name, cell, c, workdir, tag)


def _simulate_once(key, body, probes, name, cell, c, workdir, tag) -> dict[str, np.ndarray]:
    with _CACHE_LOCK:
        if key in _CACHE:
            return _CACHE[key]
    stem = f"{tag}_{key}"
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    data = workdir / f"{stem}.txt"
    text = "\n".join([f"* {stem}: libcheck single-copy bench of {name} at {c.name}", body, ".control", "run",
                      f"wrdata {data} " + " ".join(probes), ".endc", ".end", ""])
    src = workdir / f"{stem}.sp"
    src.write_text(text)
    if data.exists():
        data.unlink()
    r = tools.ngspice_batch(src, workdir)
    (workdir / f"{stem}.log").write_text(r.stdout + "\n--- stderr ---\n" + r.stderr)
    if r.returncode != 0 or not data.exists():
        raise SimulationError(f"{src}: ngspice failed (status {r.returncode}): {(r.stdout + r.stderr)[-1500:]}")
    arr = np.loadtxt(data, ndmin=2)
    names = [p for p in list(cell.inputs) + list(cell.outputs)] + ["i:VPWR"] + [f"i:{p}" for p in cell.inputs]
    out = {"t": arr[:, 0]}
    out.update({n: arr[:, 2 * k + 1] for k, n in enumerate(names)})
    with _CACHE_LOCK:
        _CACHE[key] = out
    return out


def crossing(t: np.ndarray, v: np.ndarray, level: float, rising: bool, after: float, last: bool = False) -> float:
    """Time (s) of the first (last) crossing of `level` in the direction after `after` (s),
    interpolated linearly between samples; none is a SimulationError."""
    k = np.searchsorted(t, after, side="right")
    a, b = v[max(k - 1, 0):-1], v[max(k, 1):]
    hit = (a < level) & (b >= level) if rising else (a > level) & (b <= level)
    idx = np.nonzero(hit)[0]
    if not len(idx):
        raise SimulationError(f"no {'rising' if rising else 'falling'} crossing of {level:g} V after {after:g} s")
    n = idx[-1 if last else 0] + max(k - 1, 0)
    return float(t[n] + (level - v[n]) * (t[n + 1] - t[n]) / (v[n + 1] - v[n]))


def _integral(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> float:
    """Trapezoid integral of y over [t0, t1] (s), the ends interpolated."""
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum((tt[1:] - tt[:-1]) * (yy[1:] + yy[:-1]) / 2))


def _timeline(prog: Program, slew: float, th: Thresholds, window: float):
    """Input events per pin and, per phase, (measured ramp start, ramp length, window end, end of
    the quiet stretch before the edge: a `late` edge may start before the measured one) in ns."""
    events: dict[str, list] = {p: [] for p, _ in prog.start}
    rp = th.ramp(PREP_SLEW, True)
    spans, t = [], 0.0
    for ph in prog.phases:
        for k, (p, lvl) in enumerate(ph.prep):
            events[p].append((t + 0.1 + k * PREP_STEP, lvl, rp))
        r = th.ramp(slew, bool(ph.level))
        t0 = t + 0.1 + len(ph.prep) * PREP_STEP + window / 2
        quiet = t0
        for p, lvl, dt in ph.late:
            events[p].append((t0 + r / 2 + dt - rp / 2, lvl, rp))
            quiet = min(quiet, t0 + r / 2 + dt - rp / 2)
        events[ph.pin].append((t0, ph.level, r))
        end = t0 + r + window
        spans.append((t0, r, end, quiet))
        t = end
    return events, spans


class NotSettled(Exception):
    pass


def _settled(t, i_dd, v_out, rail: float, a: float, b: float, e_pj: float, vdd: float, span: float) -> str:
    """'' if over the last quarter of [a, b] (s) the output sits within SETTLE_FRAC*VDD of `rail`
    and the supply current's spread, times `span` (s) and VDD, is within SETTLE_ENERGY of the
    energy (+ ENERGY_FLOOR); else what is not settled. At a window's end the span is the window
    (the static current is subtracted over all of it); before the edge, the quiet stretch (a tail
    of the set-up edges that lasts into the window shows at the window's end as well)."""
    q = (t >= a + 0.75 * (b - a)) & (t <= b)
    vo = float(np.interp(b, t, v_out))
    if abs(vo - rail) > SETTLE_FRAC * vdd:
        return f"output {vo:.4f} V is not within {SETTLE_FRAC * 100:g} % of VDD of {rail:g} V at {b * 1e9:.2f} ns"
    spread = float(np.max(np.abs(i_dd[q] - np.interp(b, t, i_dd)))) if q.any() else 0.0
    tail = spread * vdd * span * 1e12
    if tail > SETTLE_ENERGY * abs(e_pj) + ENERGY_FLOOR:
        return (f"supply current still moves {spread * 1e9:.3g} nA at {b * 1e9:.2f} ns "
                f"({tail:.3g} pJ over the window against {abs(e_pj):.3g} pJ)")
    return ""


def run_program(run: Run, workdir: Path, th: Thresholds) -> list[EdgeResult]:
    """Measure every phase of a program; a window that has not settled is doubled (DOUBLINGS
    times at most), then an error."""
    c = get_corner(run.corner)
    cell = bench_cell(run.base)
    v = c.vdd
    window, why = WINDOW, ""
    for _ in range(DOUBLINGS + 1):
        events, spans = _timeline(run.program, run.slew, th, window)
        start = dict(run.program.start)
        drives = {p: (start[p], events[p]) for p in cell.inputs}
        t_end = spans[-1][2] + 0.05
        w = simulate(run.base, run.spice, c, drives, dict(run.loads), f".tran {TSTEP:g}n {t_end:.6g}n", OPTIONS,
                     workdir, f"lc_{run.base}_{c.name}")
        try:
            return [_edge(w, ph, span, v, th, dict(run.loads)) for ph, span in zip(run.program.phases, spans)]
        except NotSettled as e:
            why = str(e)
            window *= 2
    raise SimulationError(f"{run.base} at {c.name} (slew {run.slew} ns, loads {dict(run.loads)}): not settled "
                          f"with a {window / 2:g} ns window: {why}")


def _edge(w: dict, ph: Phase, span, v: float, th: Thresholds, loads: dict) -> EdgeResult:
    t, i_dd = w["t"], w["i:VPWR"]
    t0, r, end, quiet = (x * 1e-9 for x in span)
    rise = bool(ph.level)
    e = "rise" if rise else "fall"
    res = EdgeResult(ph)
    t_in = crossing(t, w[ph.pin], th.input[e] * v, rise, t0)
    before = float(np.interp(t0, t, w[ph.out]))
    if ph.out_dir:
        orise = ph.out_dir > 0
        oe = "rise" if orise else "fall"
        res.delay = (crossing(t, w[ph.out], th.output[oe] * v, orise, t0) - t_in) * 1e9
        lo, hi = (th.lower[oe], th.upper[oe]) if orise else (th.upper[oe], th.lower[oe])
        ta = crossing(t, w[ph.out], lo * v, orise, t0)
        tb = crossing(t, w[ph.out], hi * v, orise, t0)
        res.transition = (tb - ta) * 1e9 / th.derate
        rail = v if orise else 0.0
    else:
        rail = v if before > v / 2 else 0.0
    win = end - t0
    static = _integral(t, i_dd, end - 0.25 * win, end) / (0.25 * win)
    energy = -v * (_integral(t, i_dd, t0, end) - static * win) * 1e12
    if ph.out_dir > 0:
        energy -= loads.get(ph.out, CAP_POINT[1]) * v * v
    res.energy = energy
    q = _integral(t, w[f"i:{ph.pin}"], t0, end)
    res.cap = (-q if rise else q) / v * 1e12
    pre_rail = v if before > v / 2 else 0.0
    gap = (win - r) / 2          # the stretch before the measured edge, quiet up to `quiet`
    why = (_settled(t, i_dd, w[ph.out], pre_rail, t0 - gap, quiet - 1e-12, energy, v, gap)   # 1 ps before the edge
           or _settled(t, i_dd, w[ph.out], rail, t0, end, energy, v, win))
    if why:
        raise NotSettled(f"{ph.pin} {'rise' if rise else 'fall'} -> {ph.out}: {why}")
    return res


# ------------------------------------------------------------------------------ programs

def arc_program(cell, arc: Arc) -> Program:
    """The stimulus of an arc: per input edge (scenario) a phase with the output edge the
    function says it makes."""
    x, y = arc.related, arc.pin
    if arc.kind in ("comb", "transparent"):
        # per scenario (side inputs that let x move y one way): x rises, then falls
        held = {i: 0 for i in cell.inputs}
        held.update(dict(arc.conds[0][1]))
        start = tuple(sorted(held.items()))
        phases = []
        for sense, side in arc.conds:
            inv = sense == "negative_unate"
            prep = tuple((p, lv) for p, lv in side if held[p] != lv)
            held.update(dict(side))
            phases += [Phase(prep, x, 1, y, -1 if inv else 1, tag=f"{sense} {x} rise"),
                       Phase((), x, 0, y, 1 if inv else -1, tag=f"{sense} {x} fall")]
        return Program(start, tuple(phases))
    s = describe(cell)
    if arc.kind == "celem":       # the other input moves first, so that the measured one makes them agree
        other = [i for i in s.inputs if i != x][0]
        d = -1 if s.inverting else 1
        return Program(((x, 0), (other, 0)), (Phase(((other, 1),), x, 1, y, d, tag=f"{x} rise"),
                                                 Phase(((other, 0),), x, 0, y, -d, tag=f"{x} fall")))
    c, dt = s.clock, s.data
    if arc.kind == "clock":
        if s.type == "latch":      # closed, D set, GATE opens and Q follows
            return Program(((c, 1), (dt, 0)), (Phase(((c, 0), (dt, 1)), c, 1, y, 1, tag="Q rise"),
                                               Phase(((c, 0), (dt, 0)), c, 1, y, -1, tag="Q fall")))
        return Program(((c, 0), (dt, 0)), (Phase(((c, 1), (c, 0), (dt, 1)), c, 1, y, 1, tag="Q rise"),
                                           Phase(((c, 0), (dt, 0)), c, 1, y, -1, tag="Q fall")))
    # ERR arcs are non_unate: every output edge is measured after D rose and after D fell (the
    # state the edge meets differs: Q moves with a clearing edge after D fell), the worse one counts
    if arc.kind == "err_after":    # open; late D rises -> ERR; close, open -> ERR clears; the same with D falling
        return Program(((c, 0), (dt, 0)), (Phase(((c, 1),), dt, 1, y, 1, tag="D rise"),
                                           Phase(((c, 0),), c, 1, y, -1, tag="CLK clears after D rose"),
                                           Phase((), dt, 0, y, 1, tag="D fall"),
                                           Phase(((c, 0),), c, 1, y, -1, tag="CLK clears after D fell")))
    if arc.kind == "err_before":   # D moves err_late before the edge -> ERR; the next edge with D steady clears it
        return Program(((c, 0), (dt, 0)), (Phase(((c, 1), (c, 0)), c, 1, y, 1, late=((dt, 1, s.err_late),), tag="late D rise"),
                                           Phase(((c, 0),), c, 1, y, -1, tag="steady D = 1"),
                                           Phase(((c, 0),), c, 1, y, 1, late=((dt, 0, s.err_late),), tag="late D fall"),
                                           Phase(((c, 0),), c, 1, y, -1, tag="steady D = 0")))
    raise ValueError(f"arc kind {arc.kind!r}")


def pin_program(cell, pin: str) -> Program:
    """A latch/flop input toggling with Q = 0 held (the state of the Liberty's pin energies)."""
    s = describe(cell)
    c, d = s.clock, s.data
    if s.type == "latch":
        prep = () if pin == c else ((c, 0),)
        first = 0 if pin == c else 1
        return Program(((c, 1), (d, 0)), (Phase(prep, pin, first, s.q, 0), Phase((), pin, 1 - first, s.q, 0)))
    return Program(((c, 0), (d, 0)), (Phase(((c, 1), (c, 0)), pin, 1, s.q, 0), Phase((), pin, 0, s.q, 0)))


# ------------------------------------------------------------------------------ leakage

def leak_state(cell, when: str) -> tuple[dict[str, int], list[tuple[str, int]], dict[str, int]]:
    """(start levels, edges in order, expected output levels) that put the cell in the state `when`
    names (a product of its pins; the outputs it names are the stored state)."""
    if not when:              # a cell without inputs (tie): its one state
        if cell.inputs:
            raise ValueError(f"{cell.base}: a leakage entry without `when` but inputs {', '.join(cell.inputs)}")
        return {}, [], {o: evaluate(f, {}) for o, f in cell.functions.items()}
    names = variables(when)
    sols = [st for st in states(names) if evaluate(when, st)]
    if len(sols) != 1:
        raise ValueError(f"{cell.base}: when {when!r} is not one state of {', '.join(names)}")
    st = sols[0]
    unknown = sorted(set(names) - set(cell.inputs) - set(cell.outputs))
    if unknown:
        raise ValueError(f"{cell.base}: when {when!r} names {', '.join(unknown)}, not pins")
    if not (cell.seq or {}).get("type"):
        ins = {i: st.get(i, 0) for i in cell.inputs}
        return ins, [], {o: evaluate(f, ins) for o, f in cell.functions.items() if o in cell.outputs}
    s = describe(cell)
    if s.type == "celem":
        a, b = s.inputs
        agree = (lambda x: 1 - x) if s.inverting else (lambda x: x)
        y = st[s.q]
        x = 0 if agree(0) == y else 1
        moves = [(p, st[p]) for p in (a, b) if st[p] != x]
        return {a: x, b: x}, moves, {s.q: y}
    c, d, q = s.clock, s.data, st[s.q]
    if s.type == "latch":     # closed with D = Q, GATE rises (a node only an edge sets is then set,
        # e.g. tdlat_1's error flag), then GATE and D to the state
        return {c: 0, d: q}, [(c, 1), (c, st[c]), (d, st[d])], {s.q: q}
    # flop: capture Q, then CLK and D to the state
    return {c: 0, d: q}, [(c, 1), (c, 0), (c, st[c]), (d, st[d])], {s.q: q}


def leakage(base: str, spice: str, corner: str, when: str, workdir: Path) -> float:
    """nW drawn from VPWR in state `when` after it has settled (GMIN)."""
    cell = bench_cell(base)
    c = get_corner(corner)
    start, moves, expect = leak_state(cell, when)
    events: dict[str, list] = {p: [] for p in cell.inputs}
    lv = dict(start)
    for k, (p, x) in enumerate(moves):
        if lv[p] != x:
            events[p].append((1.0 + k * PREP_STEP, x, PREP_SLEW))
            lv[p] = x
    hold, why = LEAK_T, ""
    for _ in range(DOUBLINGS + 1):
        w = simulate(base, spice, c, {p: (start[p], events[p]) for p in cell.inputs}, {},
                     f".tran {TSTEP:g}n {hold:g} 0 {hold / 50:g}", OPTIONS + f" gmin={GMIN:g} abstol={ABSTOL:g}", workdir,
                     f"lc_leak_{base}_{c.name}")
        t = w["t"]
        for o, x in expect.items():
            got = float(w[o][-1])
            if abs(got - x * c.vdd) > SETTLE_FRAC * c.vdd:
                raise SimulationError(f"{base} at {c.name}: state {when}: {o} reads {got:.4f} V, expected {x}")
        i1, i0 = -float(np.interp(hold, t, w["i:VPWR"])), -float(np.interp(hold / 2, t, w["i:VPWR"]))
        if abs(i1 - i0) * c.vdd * 1e9 <= max(LEAK_AGREE * abs(i1) * c.vdd * 1e9, _printed("nW")):
            return i1 * c.vdd * 1e9
        why = f"VPWR current {i0:.4g} A at {hold / 2:g} s, {i1:.4g} A at {hold:g} s"
        hold *= 2
    raise SimulationError(f"{base} at {c.name}: state {when}: leakage not settled: {why}")


# ------------------------------------------------------------------------------ constraints

@dataclass(frozen=True)
class ConstraintRun:
    base: str
    corner: str
    spice: str
    check: str                 # setup | hold
    d_rise: bool
    clock_slew: float
    data_slew: float


def constraint_outcome(cr: ConstraintRun, offset: float, ref: dict | None, workdir: Path, th: Thresholds) -> dict:
    """One run with D's 50 % point `offset` ns before (setup) / after (hold) the clock's 50 % point
    (latch: GATE falling; flop: CLK rising). Returns what the criterion reads and, given the
    reference run `ref` (D SAFE_SIDE ns on the safe side), whether it passes."""
    cell = bench_cell(cr.base)
    s = describe(cell)
    c = get_corner(cr.corner)
    v = c.vdd
    old, new = (0, 1) if cr.d_rise else (1, 0)
    latch = s.type == "latch"
    rc = th.ramp(cr.clock_slew, not latch)
    rd = th.ramp(cr.data_slew, cr.d_rise)
    rp = th.ramp(PREP_SLEW, True)
    td = T_CLOCK - offset if cr.check == "setup" else T_CLOCK + offset
    clk_ev, d_ev = [], []
    if latch:                  # open with D = old (Q = old); GATE closes at T_CLOCK
        clk0 = 1
        clk_ev.append((T_CLOCK - rc / 2, 0, rc))
        d0, want = old, (new if cr.check == "setup" else old)
    else:                      # a capture pulse writes Q, then the measured rising edge
        clk0 = 0
        clk_ev += [(0.5, 1, rp), (0.5 + PREP_STEP, 0, rp), (T_CLOCK - rc / 2, 1, rc)]
        if cr.check == "setup":
            d0, want = old, new
        else:                  # Q first holds `new`; D returns to `old` well before the edge
            d0, want = new, old
            d_ev.append((0.5 + PREP_STEP + 0.5, old, rp))
    d_ev.append((td - rd / 2, new, rd))
    tail = CONSTRAINT_TAIL
    for _ in range(DOUBLINGS + 1):
        t_end = max(T_CLOCK + rc / 2, td + rd / 2) + tail
        w = simulate(cr.base, cr.spice, c, {s.clock: (clk0, clk_ev), s.data: (d0, d_ev)}, {},
                     f".tran {TSTEP:g}n {t_end:.6g}n", CONSTRAINT_OPTIONS, workdir, f"lc_{cr.check}_{cr.base}_{c.name}")
        settled = min(abs(w[s.q][-1]), abs(w[s.q][-1] - v)) <= SETTLE_FRAC * v
        if settled:
            break
        tail *= 2
    t, q = w["t"], w[s.q]
    out = {"offset": offset, "final": float(q[-1]), "right": settled and (q[-1] > v / 2) == bool(want)}
    if latch and cr.check == "hold":
        after = t >= T_CLOCK * 1e-9
        out["excursion"] = float(np.max(np.abs(q[after] - old * v)))
        out["passes"] = out["right"] and out["excursion"] < HELD_MOVE * v
        return out
    t_ref = td if (latch and cr.check == "setup") else T_CLOCK
    try:
        tq = crossing(t, q, v / 2, bool(want), 0.0, last=True)
        out["delay"] = tq * 1e9 - t_ref
    except SimulationError:
        out["delay"] = float("inf")
    if ref is None:
        out["passes"] = out["right"]
    else:
        out["passes"] = out["right"] and out["delay"] <= (1 + PUSH_OUT) * ref["delay"]
    return out


def constraint_judge(cr: ConstraintRun, value: float, workdir: Path, th: Thresholds,
                     step: float = STEP) -> tuple[bool, str, dict]:
    """The entry `value` (ns) is right if D at value passes and at value - step fails."""
    ref = constraint_outcome(cr, SAFE_SIDE, None, workdir, th)
    if not ref["right"] or not np.isfinite(ref.get("delay", 0.0)):
        raise SimulationError(f"{cr.base} {cr.check} at {cr.corner}: fails even with D {SAFE_SIDE} ns on the safe side")
    at = constraint_outcome(cr, value, ref, workdir, th)
    past = constraint_outcome(cr, value - step, ref, workdir, th)
    ok = at["passes"] and not past["passes"]

    def say(o):
        what = (f"excursion {o['excursion'] / get_corner(cr.corner).vdd * 100:.1f} % VDD" if "excursion" in o
                else f"delay {o['delay'] * 1e3:.1f} ps (limit {(1 + PUSH_OUT) * ref['delay'] * 1e3:.1f})")
        return f"{'passes' if o['passes'] else 'fails'} ({'Q right' if o['right'] else 'Q WRONG'}, {what})"
    detail = (f"entry {value * 1e3:.2f} ps: D there {say(at)}; one step ({step * 1e3:g} ps) past it {say(past)}"
              f" -> {'right' if ok else 'WRONG'}")
    return ok, detail, {"at": at, "past": past, "ref": ref}


# ------------------------------------------------------------------------------ the Liberty's entries

def library_head(path: Path) -> Group:
    """The library group's own attributes (thresholds, units), without parsing the cells."""
    from ..views.liberty import parse_liberty
    text = Path(path).read_text()
    m = re.search(r"^\s*cell\s*\(", text, re.M)
    return parse_liberty(text[:m.start() if m else len(text)] + ("}" if m else "")).groups[0]


def _one_or_none(g: Group, kind: str, **attrs) -> Group | None:
    hits = [x for x in g.groups if x.kind == kind and all(x.attrs.get(k) == v for k, v in attrs.items())]
    if len(hits) > 1:
        raise ValueError(f"{g.kind}({', '.join(g.args)}): {len(hits)} {kind} groups with {attrs}")
    return hits[0] if hits else None


def arc_groups(cg: Group, arc: Arc) -> tuple[Group | None, Group | None]:
    """(timing group, internal_power group) of `arc` in the Liberty cell group."""
    pins = cg.find("pin", arc.pin)
    if not pins:
        return None, None
    return (_one_or_none(pins[0], "timing", related_pin=arc.related),
            _one_or_none(pins[0], "internal_power", related_pin=arc.related))


def edges_of(arc: Arc) -> tuple[str, ...]:
    """The output edges an arc makes: a late D only raises ERR; CLK only clears it (after-type)."""
    if arc.kind == "err_after":
        return ("rise",) if arc.timing_type == "combinational" else ("fall",)
    return ("rise", "fall")


def entry_type(arc: Arc, quantity: str) -> str:
    """The test's name for an entry: clock->Q delays and ERR arcs are types of their own."""
    if arc.kind.startswith("err"):
        return f"err_{quantity}"
    if arc.kind == "clock" and quantity.startswith("cell_"):
        return f"clock_q_{quantity[5:]}"
    return quantity


def entry_types(cell) -> list[str]:
    """Every entry type the cell's Liberty group holds, from its function and kind."""
    out = []
    for arc in arcs_of(cell):
        for q in ARC_QUANTITIES:
            if any(e in q for e in edges_of(arc)):
                out.append(entry_type(arc, q))
    if cell.inputs:
        out += ["rise_capacitance", "fall_capacitance", "capacitance", "max_transition"]
    if cell.kind in ("comb", "tie", "latch", "flop"):
        out += (["leakage"] if cell.inputs else []) + ["cell_leakage_power"]
    if (cell.seq or {}).get("type") in ("latch", "ff"):
        out += ["rise_power", "fall_power"] + list(CONSTRAINT_TYPES)
    if arcs_of(cell):
        out += ["max_capacitance", "timing_sense"]
    if _windowed(cell):
        out += [f"err_window_{side}_{e}" for side in WINDOW_SIDES[describe(cell).err_window] for e in ("rise", "fall")]
    return sorted(set(out), key=out.index)


def _windowed(cell) -> bool:
    """An error cell whose ERR has a timing window (not dicedff's upset flag)."""
    seq = cell.seq or {}
    return seq.get("type") in ("latch", "ff") and describe(cell).err_window in ("before", "after")


def pick(key: str, n: int, k: int) -> list[int]:
    """k indices of n spread evenly from a start fixed by crc32(key) (the same on every run)."""
    k = min(k, n)
    s = zlib.crc32(key.encode()) % n
    return sorted({(s + m * n // k) % n for m in range(k)})


def _arc_points(key: str, n1: int, n2: int, k: int) -> list[tuple[int, int]]:
    """k (slew, load) points of an n1 x n2 table: the first in the largest-load column (the
    longest settling, where a short energy window shows), the others spread by pick."""
    slews = pick(key + "/slew", n1, k)
    loads = [n2 - 1] + [j for j in pick(key + "/load", n2 - 1, k - 1)]
    return list(zip(slews, loads))


# ------------------------------------------------------------------------------ probes and checks

@dataclass
class Check:
    corner: str
    base: str
    type: str                  # entry type (see entry_type)
    where: str
    liberty: float | None
    measured: float | None
    ok: bool
    detail: str
    scenarios: dict = field(default_factory=dict)   # non_unate: scenario -> measurement
    table: str = ""            # the Liberty table or attribute the entry is in
    probe: "Probe | None" = None
    entry: tuple = ()          # entry_key of the entry judged ((): none of the cell's numbers)


GROUP_KEYS = ("related_pin", "timing_type", "when")   # what tells a cell's timing / power groups apart
EXPRESSIONS = ("function", "next_state", "clocked_on", "data_in", "enable", "clear", "preset", "table")  # logic, not figures


def entry_key(pin: str, group: Group | None, name: str) -> tuple[str, str, str]:
    """(pin, group, attribute or table) naming one numeric entry of a cell group: pin "" for the
    cell's own attributes, group "" for an attribute of the pin (or cell) itself."""
    if group is None:
        return pin, "", name
    return pin, " ".join([group.kind] + [f"{k}={group.attrs[k]}" for k in GROUP_KEYS if k in group.attrs]), name


def _is_number(v) -> bool:
    try:
        float(str(v).strip('"'))
    except ValueError:
        return False
    return True


def liberty_entries(cg: Group) -> list[tuple[str, str, str]]:
    """Every numeric entry of a Liberty cell group, as entry_key: the cell's and each pin's simple
    attributes that hold a number, their complex attributes whose arguments are numbers (e.g. a
    capacitance_range), and every table (a group with values) of the cell, its pins and their
    timing / internal_power / leakage_power groups."""
    out = []

    def walk(pin: str, owner: Group | None, g: Group):
        for k, v in g.attrs.items():
            if isinstance(v, str) and _is_number(v) and k not in GROUP_KEYS + EXPRESSIONS:
                out.append(entry_key(pin, owner, k))
        for sub in g.groups:
            if sub.find("values") or (not sub.groups and not sub.attrs and sub.args
                                      and all(_is_number(x) for a in sub.args for x in str(a).split(",") if x.strip())):
                out.append(entry_key(pin, owner, sub.kind))
            elif sub.kind == "pin":
                walk(sub.args[0], None, sub)
            elif sub.kind not in ("pg_pin",) and owner is None:
                walk(pin, sub, sub)
    walk("", None, cg)
    return out


@dataclass(frozen=True)
class Probe:
    """One unit of work: kind arc (arc, i, j), pin (pin, i), cap (arc or pin at CAP_POINT),
    leak (when), constraint (timing_type, d_rise, i, j), sense (no simulation)."""
    kind: str
    base: str
    corner: str
    spice: str
    arc: Arc | None = None
    pin: str = ""
    i: int = 0
    j: int = 0
    when: str = ""
    timing_type: str = ""
    d_rise: bool = True
    cap: bool = False


def _printed(unit: str) -> float:
    """Half a unit of the last decimal the Liberty prints for values in `unit`."""
    return 0.5 * 10.0 ** -ROUNDING[UNITS[unit]]


def _compare(probe: Probe, typ: str, where: str, lib: float | None, meas: float, unit: str,
             scen: dict | None = None, table: str = "", entry: tuple = ()) -> Check:
    if lib is None:
        return Check(probe.corner, probe.base, typ, where, None, meas, False,
                     f"{probe.base} {where} at {probe.corner}: no entry in the Liberty (measured {meas:.6g} {unit})",
                     table=table, entry=entry)
    err = abs(lib - meas) / abs(meas) if meas else float("inf")
    ok = err <= TOLERANCE or abs(lib - meas) <= _printed(unit)
    verdict = ("within" if err <= TOLERANCE else f"exceeds {TOLERANCE * 100:g} % but within the printed rounding "
               f"{_printed(unit):g} {unit}: passes") if ok else "exceeds"
    extra = "" if not scen or len(scen) < 2 else " (the worse of " + ", ".join(f"{k} {x:.6g}" for k, x in scen.items()) + ")"
    return Check(probe.corner, probe.base, typ, where, lib, meas, ok,
                 f"{probe.base} {where} at {probe.corner}: Liberty {lib:.6g} {unit}, measured {meas:.6g} {unit}{extra}, "
                 f"{err * 100:.1f} % ({verdict} {TOLERANCE * 100:g} %)", dict(scen or {}), table, entry=entry)


def _value(g: Group | None, name: str, i: int, j: int | None = None) -> float | None:
    if g is None or not g.find(name):
        return None
    t = g.one(name)
    if j is None:
        return floats(t.one("values").args)[i]
    return table(t)[2][i][j]


def _axes(g: Group, names=ARC_QUANTITIES) -> tuple[list[float], list[float]]:
    for n in names:
        if g is not None and g.find(n):
            i1, i2, _ = table(g.one(n))
            return i1, i2
    raise ValueError("no table")


def plan(cell, spice: str, corner: str, cg: Group) -> list[Probe]:
    """The probes of one cell at one corner (sampled points: see pick and SAMPLES)."""
    c = get_corner(corner).name
    b = cell.base
    probes = [Probe("sense", b, c, spice)] if arcs_of(cell) else []
    if cell.inputs or arcs_of(cell):
        probes.append(Probe("range", b, c, spice))
    seq = (cell.seq or {}).get("type")
    cap_pins = set()
    for arc in arcs_of(cell):
        tg, _ = arc_groups(cg, arc)
        if tg is None:
            continue           # the sense probe reports the missing arc
        i1, i2 = _axes(tg)
        key = f"{b}/{c}/{arc.related}->{arc.pin}"
        for i, j in _arc_points(key, len(i1), len(i2), SAMPLES["arc"]):
            probes.append(Probe("arc", b, c, spice, arc, i=i, j=j))
        if arc.kind in ("comb", "celem") and arc.related not in cap_pins and CAP_POINT[0] in i1 and CAP_POINT[1] in i2:
            cap_pins.add(arc.related)
            probes.append(Probe("arc", b, c, spice, arc, i=i1.index(CAP_POINT[0]), j=i2.index(CAP_POINT[1]), cap=True))
    if seq in ("latch", "ff"):
        s = describe(cell)
        for p in (s.clock, s.data):
            pg = _one_or_none(cg.one("pin", p), "internal_power")
            if pg is None:
                probes.append(Probe("pin", b, c, spice, pin=p, i=-1))
                continue
            slews = floats(pg.one("rise_power").one("index_1").args)
            for i in pick(f"{b}/{c}/{p}/pin power", len(slews), SAMPLES["pin"]):
                probes.append(Probe("pin", b, c, spice, pin=p, i=i))
            if CAP_POINT[0] in slews:
                probes.append(Probe("pin", b, c, spice, pin=p, i=slews.index(CAP_POINT[0]), cap=True))
        for tt in ("setup", "hold"):
            for d_rise in (True, False):
                edge = "falling" if seq == "latch" else "rising"
                k = SAMPLES["constraint"]
                key = f"{b}/{c}/{tt}/{d_rise}"
                for i, j in zip(pick(key + "/clock", 3, k), pick(key + "/data", 3, k)):
                    probes.append(Probe("constraint", b, c, spice, timing_type=f"{tt}_{edge}", d_rise=d_rise, i=i, j=j))
    if _windowed(cell):
        for side in WINDOW_SIDES[describe(cell).err_window]:
            for d_rise in (True, False):
                probes.append(Probe("window", b, c, spice, timing_type=side, d_rise=d_rise))
    leaks = cg.find("leakage_power")
    if leaks or cell.kind in ("comb", "tie", "latch", "flop"):
        # every state (a deck of ~0.5 CPU-s each), and cell_leakage_power: their mean
        probes += [Probe("leak", b, c, spice, when=x.attrs.get("when", "")) for x in leaks]
        probes.append(Probe("leak", b, c, spice, when=""))
    return probes


def evaluate_probe(probe: Probe, cg: Group, th: Thresholds, workdir: Path) -> list[Check]:
    """Simulate (cached) and judge one probe against the Liberty cell group `cg`."""
    cell = get(probe.base)
    fn = {"sense": _sense_checks, "arc": _arc_checks, "pin": _pin_checks, "leak": _leak_checks,
          "constraint": _constraint_checks, "window": _window_checks, "range": _range_checks}[probe.kind]
    out = fn(probe, cell, cg, th, Path(workdir))
    for ch in out:
        ch.probe = probe
    return out


def _sense_checks(probe, cell, cg, th, workdir) -> list[Check]:
    """Every arc the function gives is in the Liberty with the sense and timing type it implies,
    and the Liberty holds no timing arc the function does not give."""
    out, want = [], arcs_of(cell)
    for arc in want:
        tg, _ = arc_groups(cg, arc)
        where = f"{arc.related}->{arc.pin}"
        if tg is None:
            out.append(Check(probe.corner, probe.base, "timing_sense", where, None, None, False,
                             f"{probe.base} {where} at {probe.corner}: the function gives this arc; the Liberty has none"))
            continue
        got = (tg.attrs.get("timing_sense"), tg.attrs.get("timing_type"))
        ok = got == (arc.sense, arc.timing_type)
        out.append(Check(probe.corner, probe.base, "timing_sense", where, None, None, ok,
                         f"{probe.base} {where} at {probe.corner}: Liberty {got[0]} {got[1]}, the function gives "
                         f"{arc.sense} {arc.timing_type}"))
    known = {(a.related, a.pin) for a in want}
    for p in cg.find("pin"):
        for tg in p.find("timing"):
            if tg.attrs.get("timing_type", "").startswith(("setup", "hold")):
                continue
            if (tg.attrs.get("related_pin"), p.args[0]) not in known:
                out.append(Check(probe.corner, probe.base, "timing_sense", f"{tg.attrs.get('related_pin')}->{p.args[0]}",
                                 None, None, False, f"{probe.base}: the Liberty has an arc "
                                 f"{tg.attrs.get('related_pin')}->{p.args[0]} the function does not give"))
    return out


def _loads(cell, out_pin: str, load: float, others: float | None = CAP_POINT[1]) -> tuple:
    """Output loads: `load` on the measured output; the others carry `others` (None: unloaded)."""
    return tuple((o, load if o == out_pin else others) for o in cell.outputs)


def arc_run(base: str, corner: str, spice: str, cell, arc: Arc, slew: float, load: float) -> Run:
    """The single-copy run of `arc` with the measured output at `load`. The characteriser's
    combinational bench (comb cells, a latch's D->Q) leaves the other outputs unloaded; its
    sequential benches load them with CAP_POINT's load (tdlat_1 D->Q: ERR switches)."""
    others = None if arc.kind in ("comb", "transparent") else CAP_POINT[1]
    return Run(base, corner, spice, arc_program(cell, arc), slew, _loads(cell, arc.pin, load, others))


def _arc_checks(probe, cell, cg, th, workdir) -> list[Check]:
    arc = probe.arc
    tg, pg = arc_groups(cg, arc)
    i1, i2 = _axes(tg)
    slew, load = i1[probe.i], i2[probe.j]
    res = run_program(arc_run(probe.base, probe.corner, probe.spice, cell, arc, slew, load), workdir, th)
    mine = [r for r in res if r.phase.pin == arc.related]
    where = f"{arc.related}->{arc.pin} [{probe.i}][{probe.j}] (slew {slew:g} ns, load {load:g} pF)"
    out = []
    if not probe.cap:
        for edge in ("rise", "fall"):
            rs = [r for r in mine if (r.phase.out_dir > 0) == (edge == "rise")]
            for q, unit, grp, get_ in ((f"cell_{edge}", "ns", tg, lambda r: r.delay),
                                       (f"{edge}_transition", "ns", tg, lambda r: r.transition),
                                       (f"{edge}_power", "pJ", pg, lambda r: r.energy)):
                lib = _value(grp, q, probe.i, probe.j)
                key = entry_key(arc.pin, grp, q) if grp is not None else ()
                if edge not in edges_of(arc):
                    if lib is not None:
                        out.append(Check(probe.corner, probe.base, entry_type(arc, q), f"{where} {q}", lib, None, False,
                                         f"{probe.base} {where}: the Liberty has {q}, but this arc makes no output {edge}",
                                         entry=key))
                    continue
                scen = {r.phase.tag: get_(r) for r in rs}
                out.append(_compare(probe, entry_type(arc, q), f"{where} {q}", lib, max(scen.values()), unit, scen, q, key))
    else:
        # the first scenario's rising and falling input edge
        out += _capacitance_checks(probe, cg.one("pin", arc.related), mine[:2],
                                   f"(slew {slew:g} ns, load {load:g} pF, {mine[0].phase.tag if mine else 'no run'})")
    return out


def _capacitance_checks(probe, pin: Group, runs: list, how: str) -> list[Check]:
    """rise_ and fall_capacitance of an input pin against the charge its source gives on a rising
    and a falling edge, and `capacitance` against their mean (the Liberty's header: capacitance is
    the mean of the two)."""
    name = pin.args[0]
    meas, out = {}, []
    for r in runs:
        q = "rise_capacitance" if r.phase.level else "fall_capacitance"
        meas[q] = r.cap
        lib = float(pin.attrs[q]) if q in pin.attrs else None
        out.append(_compare(probe, q, f"{name} {q} {how}", lib, r.cap, "pF", table=q, entry=entry_key(name, None, q)))
    q = "capacitance"
    lib = float(pin.attrs[q]) if q in pin.attrs else None
    if set(meas) != {"rise_capacitance", "fall_capacitance"}:
        return out + [Check(probe.corner, probe.base, q, f"{name} {q}", lib, None, False,
                            f"{probe.base} {name} {q} at {probe.corner}: the bench measured "
                            f"{', '.join(sorted(meas)) or 'no input edge'}, not a rising and a falling one", table=q,
                            entry=entry_key(name, None, q))]
    mean = (meas["rise_capacitance"] + meas["fall_capacitance"]) / 2
    return out + [_compare(probe, q, f"{name} {q} (the mean of rise and fall) {how}", lib, mean, "pF", table=q,
                           entry=entry_key(name, None, q))]


def _pin_checks(probe, cell, cg, th, workdir) -> list[Check]:
    pin = cg.one("pin", probe.pin)
    pg = _one_or_none(pin, "internal_power")
    if probe.i < 0 or pg is None:
        return [Check(probe.corner, probe.base, q, f"{probe.pin} {q}", None, None, False,
                      f"{probe.base} {probe.pin}: no input-pin {q} in the Liberty") for q in ("rise_power", "fall_power")]
    slews = floats(pg.one("rise_power").one("index_1").args)
    slew = slews[probe.i]
    s = describe(cell)
    run = Run(probe.base, probe.corner, probe.spice, pin_program(cell, probe.pin), slew, _loads(cell, s.q, CAP_POINT[1]))
    res = [r for r in run_program(run, workdir, th) if r.phase.pin == probe.pin]
    if probe.cap:
        return _capacitance_checks(probe, pin, res, f"(slew {slew:g} ns, {s.q} = 0 held)")
    out = []
    for r in res:
        e = "rise" if r.phase.level else "fall"
        out.append(_compare(probe, f"{e}_power", f"{probe.pin} pin {e}_power [{probe.i}] (slew {slew:g} ns, {s.q} = 0 held)",
                            _value(pg, f"{e}_power", probe.i), r.energy, "pJ", table=f"{e}_power",
                            entry=entry_key(probe.pin, pg, f"{e}_power")))
    return out


def _leak_checks(probe, cell, cg, th, workdir) -> list[Check]:
    """One state's `value` (when given), or cell_leakage_power: the one state of a cell without
    inputs, else the mean over every state the Liberty lists (its header's definition), each
    state simulated."""
    if probe.when:
        g = [x for x in cg.find("leakage_power") if x.attrs.get("when") == probe.when]
        lib = float(g[0].attrs["value"]) if g else None
        got = leakage(probe.base, probe.spice, probe.corner, probe.when, workdir)
        return [_compare(probe, "leakage", f"leakage when {probe.when} (gmin {GMIN:g} S)", lib, got, "nW", table="value",
                         entry=entry_key("", g[0], "value") if g else ())]
    q = "cell_leakage_power"
    lib = float(cg.attrs[q]) if q in cg.attrs else None
    key = entry_key("", None, q)
    if not cell.inputs:
        got = leakage(probe.base, probe.spice, probe.corner, "", workdir)
        return [_compare(probe, q, f"{q} (the one state, gmin {GMIN:g} S)", lib, got, "nW", table=q, entry=key)]
    whens = [x.attrs.get("when", "") for x in cg.find("leakage_power")]
    if not whens:
        return [Check(probe.corner, probe.base, q, q, lib, None, False, f"{probe.base} at {probe.corner}: {q} "
                      f"{lib} but no leakage_power states to take its mean over (inputs {', '.join(cell.inputs)})",
                      table=q, entry=key)]
    got = float(np.mean([leakage(probe.base, probe.spice, probe.corner, w, workdir) for w in whens]))
    return [_compare(probe, q, f"{q} (the mean of the {len(whens)} states' leakage, gmin {GMIN:g} S)", lib, got, "nW",
                     table=q, entry=key)]


def constraint_group(cg: Group, cell, timing_type: str) -> Group | None:
    s = describe(cell)
    return _one_or_none(cg.one("pin", s.data), "timing", related_pin=s.clock, timing_type=timing_type)


def _constraint_checks(probe, cell, cg, th, workdir) -> list[Check]:
    tt = probe.timing_type
    check = tt.split("_")[0]
    typ = f"{check}_{'rise' if probe.d_rise else 'fall'}"
    tname = f"{'rise' if probe.d_rise else 'fall'}_constraint"
    g = constraint_group(cg, cell, tt)
    where = f"{tt} {tname} [{probe.i}][{probe.j}]"
    if g is None or not g.find(tname):
        return [Check(probe.corner, probe.base, typ, where, None, None, False, f"{probe.base}: no {where} in the Liberty")]
    i1, i2, vals = table(g.one(tname))
    value = vals[probe.i][probe.j]
    cr = ConstraintRun(probe.base, probe.corner, probe.spice, check, probe.d_rise, i1[probe.i], i2[probe.j])
    ok, detail, runs = constraint_judge(cr, value, workdir, th)
    where += f" (clock slew {i1[probe.i]:g} ns, D slew {i2[probe.j]:g} ns)"
    return [Check(probe.corner, probe.base, typ, where, value, None, ok, f"{probe.base} {where} at {probe.corner}: {detail}",
                  {"delay_at": runs["at"].get("delay"), "delay_past": runs["past"].get("delay")}, tname,
                  entry=entry_key(describe(cell).data, g, tname))]


# ------------------------------------------------------------------------------ limits: the tables' range

TRANSITION_AXES = {"input_net_transition": "related", "input_transition_time": "related",
                   "related_pin_transition": "related", "constrained_pin_transition": "own"}
LOAD_AXES = ("total_output_net_capacitance",)


def table_ranges(cg: Group, th: Thresholds) -> tuple[dict[str, float], dict[str, float], list[str]]:
    """(pin -> the greatest transition of that pin any table of the cell is indexed by, output pin ->
    the greatest load its tables are indexed by, the axes not understood). A table's own index_1/2
    counts, else its template's; which pin an axis is the transition of follows its template's
    variable: the group's related_pin (the pin itself for a pin's own internal_power) or, for a
    constraint's constrained_pin_transition, the pin the group is in."""
    slew: dict[str, float] = {}
    load: dict[str, float] = {}
    unknown = []
    for pin in cg.find("pin"):
        own = pin.args[0]
        for grp in (g for g in pin.groups if g.kind in ("timing", "internal_power")):
            related = grp.attrs.get("related_pin", own)
            for t in (x for x in grp.groups if x.find("values")):
                axes = th.axes.get(t.args[0] if t.args else "")
                if axes is None:
                    unknown.append(f"pin {own} {t.kind}: template {t.args[0] if t.args else '(none)'} is not in the library")
                    continue
                for k, (var, idx) in enumerate(axes, 1):
                    if t.find(f"index_{k}"):
                        idx = floats(t.one(f"index_{k}").args)
                    if not idx:
                        unknown.append(f"pin {own} {t.kind}: no index_{k} for {var}")
                    elif var in TRANSITION_AXES:
                        p = related if TRANSITION_AXES[var] == "related" else own
                        slew[p] = max(slew.get(p, max(idx)), max(idx))
                    elif var in LOAD_AXES:
                        load[own] = max(load.get(own, max(idx)), max(idx))
                    else:
                        unknown.append(f"pin {own} {t.kind}: axis {var} is neither a transition nor a load")
    return slew, load, unknown


def _range_checks(probe, cell, cg, th, workdir) -> list[Check]:
    """Each input pin's max_transition and each output pin's max_capacitance are the greatest
    transition / load its tables hold (the range the bench re-simulates; past it STA extrapolates).
    A limit and its index must agree to the printed digit."""
    slew, load, unknown = table_ranges(cg, th)
    out = [Check(probe.corner, probe.base, "max_transition", u, None, None, False, f"{probe.base} at {probe.corner}: {u}")
           for u in unknown]
    for pin in cg.find("pin"):
        name = pin.args[0]
        for q, lim, unit, wanted in (("max_transition", slew, "ns", pin.attrs.get("direction") == "input"),
                                     ("max_capacitance", load, "pF", name in load)):
            if q not in pin.attrs and not wanted:
                continue
            lib = float(pin.attrs[q]) if q in pin.attrs else None
            want = lim.get(name)
            ok = lib is not None and want is not None and abs(lib - want) <= _printed(unit)
            what = "transition" if q == "max_transition" else "load"
            detail = (f"{probe.base} pin {name} at {probe.corner}: " +
                      (f"no {q}; its tables reach {what} {want:g} {unit}" if lib is None else
                       f"{q} {lib:g} {unit}, but no table is indexed by its {what}" if want is None else
                       f"{q} {lib:g} {unit}, the greatest {what} its tables are indexed by {want:g} {unit} -> "
                       f"{'right' if ok else 'WRONG'}"))
            out.append(Check(probe.corner, probe.base, q, f"{name} {q}", lib, want, ok, detail, table=q,
                             entry=entry_key(name, None, q)))
    return out


# ------------------------------------------------------------------------------ ERR windows

def window_outcome(base: str, spice: str, corner: str, kind: str, d_rise: bool, side: str, offset: float,
                   workdir: Path) -> float:
    """ERR (V) read ERR_SAMPLE before the next active edge after D changed once, its 50 % point
    `offset` ns from the active edge (WINDOW_EDGE) or, for the end of an "after" window, from the
    closing edge WINDOW_HIGH later. side "start_after_err": D starts at the new value and goes to the
    old one err_late before the first edge, so that the cycle before the measured edge flags."""
    cell = get(base)
    s = describe(cell)
    c = get_corner(corner)
    r = ramp(FUNC_SLEW)
    clk = []
    for e in (1.0, WINDOW_EDGE, WINDOW_EDGE + WINDOW_PERIOD):
        clk += [(e - r / 2, 1, r), (e + WINDOW_HIGH - r / 2, 0, r)]
    ref = WINDOW_EDGE + (WINDOW_HIGH if (kind == "after" and side == "end") else 0.0)
    old, new = (0, 1) if d_rise else (1, 0)
    t_read = WINDOW_EDGE + WINDOW_PERIOD - ERR_SAMPLE
    d_ev = [(ref + offset - r / 2, new, r)]
    if side == "start_after_err":
        d_ev.insert(0, (1.0 + s.err_late - r / 2, old, r))
    w = simulate(base, spice, c, {s.clock: (0, clk[:-1]), s.data: (new if side == "start_after_err" else old, d_ev)},
                 {o: FUNC_LOAD for o in cell.outputs}, f".tran {TSTEP:g}n {t_read + 0.2:.6g}n", OPTIONS, workdir,
                 f"lc_window_{base}_{c.name}")
    return float(np.interp(t_read * 1e-9, w["t"], w[s.err]))


def _window_checks(probe, cell, cg, th, workdir) -> list[Check]:
    s = describe(cell)
    edge = "rise" if probe.d_rise else "fall"
    typ = f"err_window_{probe.timing_type}_{edge}"
    pins = cg.find("pin", s.err)
    attrs = pins[0].attrs if pins else {}
    kind = str(attrs.get(ERR_WINDOW_KIND, "")).strip('"')
    if typ not in attrs or kind != s.err_window:
        return [Check(probe.corner, probe.base, typ, typ, None, None, False,
                      f"{probe.base} at {probe.corner}: pin {s.err} has " + (f"no {typ}" if typ not in attrs else
                      f"{ERR_WINDOW_KIND} {kind!r}, the cell's window is {s.err_window!r}"), table=typ)]
    value = float(str(attrs[typ]).strip('"'))
    inward = -1.0 if probe.timing_type == "end" else 1.0
    v = get_corner(probe.corner).vdd
    ins = window_outcome(probe.base, probe.spice, probe.corner, s.err_window, probe.d_rise, probe.timing_type,
                         value + inward * WINDOW_MARGIN, workdir)
    out = window_outcome(probe.base, probe.spice, probe.corner, s.err_window, probe.d_rise, probe.timing_type,
                         value - inward * WINDOW_MARGIN, workdir)
    ok = ins >= HIGH * v and out <= LOW * v
    ref = "the closing edge" if (s.err_window == "after" and probe.timing_type == "end") else "the active edge"
    detail = (f"{probe.base} {typ} at {probe.corner}: entry {value * 1e3:.1f} ps from {ref}; D {WINDOW_MARGIN * 1e3:g} ps "
              f"inside it: {s.err} {ins:.3f} V, {WINDOW_MARGIN * 1e3:g} ps outside: {out:.3f} V (VDD {v:g} V, "
              f"clock {WINDOW_HIGH:g} ns high of {WINDOW_PERIOD:g}) -> {'right' if ok else 'WRONG'}")
    return [Check(probe.corner, probe.base, typ, typ, value, None, ok, detail, {"inside": ins, "outside": out}, typ,
                  entry=entry_key(s.err, None, typ))]


# ------------------------------------------------------------------------------ whole libraries

def cell_group(library: Path, base: str) -> Group:
    name = get(base).name
    return read_library(Path(library), [name]).one("cell", name)


def check_cells(items: list[tuple[str, str]], libraries: dict[str, Path], spice: dict[str, Path], workdir: Path,
                jobs: int | None = None, probes: list[Probe] | None = None) -> list[Check]:
    """items: (base, corner) pairs; libraries: corner -> Liberty file; spice: base -> extracted
    netlist. All probes (or the given ones) run in one pool of `jobs` (default nproc) threads,
    each driving one single-threaded ngspice."""
    groups = {(b, get_corner(c).name): cell_group(libraries[get_corner(c).name], b) for b, c in items}
    ths = {c: thresholds(library_head(p)) for c, p in libraries.items()}
    full = probes is None
    if probes is None:
        probes = [p for (b, c), g in groups.items() for p in plan(get(b), str(spice[b]), c, g)]
    cost = {"constraint": 0, "window": 1, "arc": 1, "pin": 2, "leak": 3, "sense": 4, "range": 4}
    probes = sorted(probes, key=lambda p: (cost[p.kind], p.base, p.corner))
    with ThreadPoolExecutor(max_workers=jobs or tools.nproc()) as ex:
        futs = [ex.submit(_evaluate_or_fail, p, groups[(p.base, p.corner)], ths[p.corner], Path(workdir) / p.corner)
                for p in probes]
        checks = [ch for f in futs for ch in f.result()]
    if full:            # the whole plan: every number of every cell must have been judged, and the headers
        checks += [inventory_check(c, b, g, checks) for (b, c), g in groups.items()]
        checks += [ch for c in sorted({c for _, c in groups}) for ch in header_checks(libraries[c], c)]
    return checks


# ------------------------------------------------------------------------------ the library's header

HEADER_UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1nW"}   # the bench's UNITS
LOAD_UNIT = ["1", "pf"]
# numbers of the header no figure rests on, and why
HEADER_NO_FIGURE = {"default_fanout_load": "the library sets no max_fanout", "nom_process": "one operating point: "
                    "no process derating (table_lookup)", "process": "as nom_process"}
# numbers of the header that are the bench's own measurement definition (a wrong one moves every
# measurement off the tables)
HEADER_READ = tuple(f"{k}_pct_{e}" for k in ("input_threshold", "output_threshold", "slew_lower_threshold",
                                             "slew_upper_threshold") for e in ("rise", "fall")) + ("slew_derate_from_library",)
# defaults that must add nothing: every figure is stated per pin or cell (an output's own capacitance
# is inside its tables: the bench loads the output net with the index value alone)
HEADER_ZERO = ("default_input_pin_cap", "default_output_pin_cap", "default_inout_pin_cap", "default_cell_leakage_power",
               "default_leakage_power_density")


def greatest_template_transition(th: Thresholds) -> float | None:
    """The greatest transition any of the library's table templates is indexed by (None: none is)."""
    slews = [max(idx) for axes in th.axes.values() for var, idx in axes if var in TRANSITION_AXES and idx]
    return max(slews) if slews else None


# the setup/hold criterion as the header comment states it (views.liberty.header_comment), by term:
# (pattern, the bench's own value in the statement's unit)
_NUMBER = r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)"
CRITERION_STATED = {
    "push-out": (rf"delay pushed out more than {_NUMBER} % over its delay", PUSH_OUT * 100),
    "reference offset": (rf"over its delay with D {_NUMBER} ns on the safe side", SAFE_SIDE),
    "held Q move": (rf"held Q moves more than {_NUMBER} % of VDD", HELD_MOVE * 100),
    "resolution": (rf"so that it passes and {_NUMBER} ps past it fails", STEP * 1e3)}


def stated_criterion(text: str) -> dict[str, float | None]:
    """The setup/hold criterion a Liberty text's leading comment states, by term of
    CRITERION_STATED (None: the comment does not state that term), in the statement's units."""
    m = re.match(r"\s*/\*(.*?)\*/", text, re.S)
    comment = " ".join(line.strip().lstrip("*").strip() for line in (m.group(1) if m else "").splitlines())
    return {term: (float(hit.group(1)) if (hit := re.search(pattern, comment)) else None)
            for term, (pattern, _) in CRITERION_STATED.items()}


def criterion_checks(path: Path, corner: str) -> list[Check]:
    """A library holding setup/hold tables states in its header the criterion they were searched
    with: each term must be the bench's own (a Liberty searched with another one says so here, and
    its entries fail the constraint probes)."""
    text = Path(path).read_text()
    if not re.search(r'timing_type\s*:\s*"?(setup|hold)_', text):
        return []
    got = stated_criterion(text)
    out = []
    for term, (_, want) in CRITERION_STATED.items():
        ok = got[term] is not None and abs(got[term] - want) <= 1e-9 * abs(want)
        out.append(Check(get_corner(corner).name, "library", "criterion", f"criterion {term}", None, None, ok,
                         f"library {Path(path).name}: the setup/hold criterion's {term} "
                         f"{'is not stated' if got[term] is None else f'stated {got[term]:g}'}, the bench's "
                         f"{want:g} -> {'right' if ok else 'WRONG'}", table="header comment"))
    return out


def header_checks(path: Path, corner: str) -> list[Check]:
    """The library group's own numbers: units (those the bench measures in), the corner's voltage
    (nom_voltage, operating_conditions, voltage_map: VPWR/VPB at VDD, VGND/VNB at 0) and temperature,
    default_max_transition (the greatest transition any template is indexed by), the defaults
    HEADER_ZERO at 0; every other number of the header is HEADER_READ or HEADER_NO_FIGURE, else a
    failure naming it; and the setup/hold criterion the comment states (criterion_checks)."""
    c = get_corner(corner)
    head = library_head(path)
    a = head.attrs
    out = []

    def check(typ: str, name: str, got, want, ok: bool):
        out.append(Check(c.name, "library", typ, name, None, None, ok,
                         f"library {Path(path).name} ({c.name}): {name} {got!r}, wanted {want!r} -> {'right' if ok else 'WRONG'}",
                         table=name))

    def number(v) -> float | None:
        return float(str(v).strip('"')) if v is not None and _is_number(v) else None

    for k, want in HEADER_UNITS.items():
        check("units", k, a.get(k), want, str(a.get(k, "")).strip('"') == want)
    lu = head.find("capacitive_load_unit")
    got = [x.strip().lower() for x in lu[0].args] if len(lu) == 1 else None
    check("units", "capacitive_load_unit", got, LOAD_UNIT, got is not None and number(got[0]) == 1.0 and got[1:] == ["pf"])
    opc = [g for g in head.find("operating_conditions") if g.args and g.args[0] == a.get("default_operating_conditions")]
    oa = opc[0].attrs if len(opc) == 1 else {}
    near = lambda v, w: v is not None and abs(v - w) <= _printed("ns")
    for name, v in (("nom_voltage", a.get("nom_voltage")), ("operating_conditions voltage", oa.get("voltage"))):
        check("operating_conditions", name, v, c.vdd, near(number(v), c.vdd))
    for name, v in (("nom_temperature", a.get("nom_temperature")), ("operating_conditions temperature", oa.get("temperature"))):
        check("operating_conditions", name, v, c.temp, near(number(v), c.temp))
    vmap = {g.args[0]: g.args[1] for g in head.find("voltage_map") if len(g.args) == 2}
    for rail, want in (("VPWR", c.vdd), ("VPB", c.vdd), ("VGND", 0.0), ("VNB", 0.0)):
        check("operating_conditions", f"voltage_map {rail}", vmap.get(rail), want, near(number(vmap.get(rail)), want))
    want = greatest_template_transition(thresholds(head))
    check("max_transition", "default_max_transition", a.get("default_max_transition"), want,
          want is not None and near(number(a.get("default_max_transition")), want))
    for k in HEADER_ZERO:
        check("defaults", k, a.get(k), 0.0, number(a.get(k)) == 0.0)
    judged = set(HEADER_UNITS) | {"nom_voltage", "nom_temperature", "default_max_transition"} | set(HEADER_ZERO) \
        | set(HEADER_READ) | set(HEADER_NO_FIGURE)
    loose = sorted(k for k, v in a.items() if isinstance(v, str) and _is_number(v) and k not in judged)
    loose += sorted(f"operating_conditions {k}" for k, v in oa.items()
                    if _is_number(v) and k not in ("voltage", "temperature") and k not in HEADER_NO_FIGURE)
    check("inventory", "every numeric header attribute", loose, [], not loose)
    return out + criterion_checks(path, corner)


# entries the bench does not simulate, and the test that judges each in full
ELSEWHERE = {"area": "tests/test_liberty_views.py::test_library_holds_every_cell_with_its_area (the layout's "
                     "boundary area, every cell at every corner)"}


def inventory_check(corner: str, base: str, cg: Group, checks: list[Check]) -> Check:
    """Every numeric entry of the cell group (liberty_entries) is judged by one of `checks` or by
    the test ELSEWHERE names: the bench's coverage comes from the file, not from its own list."""
    judged = {c.entry for c in checks if c.base == base and c.corner == corner}
    entries = liberty_entries(cg)
    missing = [e for e in entries if e not in judged and not (e[0] == "" and e[1] == "" and e[2] in ELSEWHERE)]
    name = lambda e: " ".join(x for x in (f"pin {e[0]}" if e[0] else "", e[1], e[2]) if x)
    return Check(corner, base, "inventory", "every numeric entry", None, None, not missing,
                 f"{base} at {corner}: " + (f"{len(missing)} of {len(entries)} numeric entries judged by no check: "
                                            + "; ".join(name(e) for e in missing) if missing else
                                            f"all {len(entries)} numeric entries judged"))


def probe_types(probe: Probe) -> list[str]:
    """The entry types a probe judges."""
    if probe.kind == "sense":
        return ["timing_sense"]
    if probe.kind == "range":
        return ["max_transition", "max_capacitance"]
    if probe.kind == "leak":
        return ["leakage"] if probe.when else ["cell_leakage_power"]
    if probe.kind == "constraint":
        return [f"{probe.timing_type.split('_')[0]}_{'rise' if probe.d_rise else 'fall'}"]
    if probe.kind == "window":
        return [f"err_window_{probe.timing_type}_{'rise' if probe.d_rise else 'fall'}"]
    if probe.cap:
        return ["rise_capacitance", "fall_capacitance", "capacitance"]
    if probe.kind == "pin":
        return ["rise_power", "fall_power"]
    return [entry_type(probe.arc, q) for q in ARC_QUANTITIES if any(e in q for e in edges_of(probe.arc))]


def _evaluate_or_fail(probe: Probe, cg: Group, th: Thresholds, workdir: Path) -> list[Check]:
    """evaluate_probe; a simulation that fails (or never settles) fails the entries it judges."""
    try:
        return evaluate_probe(probe, cg, th, workdir)
    except SimulationError as e:
        where = f"{probe.kind} probe {probe.arc.related + '->' + probe.arc.pin if probe.arc else probe.pin or probe.when or probe.timing_type}"
        return [Check(probe.corner, probe.base, t, where, None, None, False, f"{probe.base} {where} at {probe.corner}: {e}",
                      probe=probe) for t in probe_types(probe)]
