"""Single-event upsets by charge injection: the pulse, critical charge by bisection, strike lists.

Charge convention (ONE for every number this module reports): a strike of charge Q (fC) is the
current of thesis eq. 4.1 with the factor 2 that makes its integral Q:

    I(t) = 2 Q / (T sqrt(pi)) * sqrt(t'/T) * exp(-t'/T),   t' = max(time - t0, 0)

Eq. 4.1 as printed, Qtotal/(T sqrt(pi)) * ..., integrates to Qtotal/2 (the integral of
sqrt(x) exp(-x) over x >= 0 is sqrt(pi)/2). Our Q is therefore the DELIVERED charge; a thesis
"Qtotal" equals 2 x our Q. tests/test_seu.py integrates the injected current of real ngspice runs
and checks it equals Q within 1 %.

Polarity: the pulse pushes the struck node toward the other rail: current is drawn out of a node
that holds 1 (an off nfet drain hit) and driven into a node that holds 0 (an off pfet drain hit).
The held value is measured in the same ngspice run (a strike-free baseline at the strike time).

A latch upsets when its output, at the end of the run (settle time after the strike), is on the
other side of VDD/2 than it was at the strike time. All the runs of one (cell, T) happen inside
ONE ngspice process: the model files load once, the held state is switched by altering the input
sources, the charge by altering a DC control source; processes run in parallel over the cores.
Bisection assumes upset is monotonic in Q; tests/test_seu.py checks it around a measured Qcrit.
It is not everywhere: the extracted tpdicelat_1 struck on its clock net CKB (Q=0, T=10 ps) upsets
at 27.6 fC and at every charge tried up to 808 fC, but not at 1009 fC, so ">1000" says only that
the cap itself did not upset.
"""
from __future__ import annotations

import itertools
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..limits import Limit
from ..signoff import tools
from . import seu_spice as sp
from .models import check_corner
from .seu_netlist import Subckt, load

TAUS_PS = (10.0, 50.0)  # a fast (drift) and a slower (with diffusion) collection; reports/seu.md says why
CAP_FC = 1000.0         # a node that does not upset at this charge is reported ">1000"
FLOOR_FC = 0.5          # lowest charge tried; upset there is reported "<0.5"
RATIO = 1.02            # bisection stops when hi/lo <= RATIO (2 % resolution)
SETTLE = 2e-9           # time after the strike before the output is judged (at least 40 T)

# What the bench can run: T from 10 to 1000 ps, charges up to the default cap of 1000 fC. Inside,
# every run finished (dlat_1, dicelat_1, tpdicelat_1, cgclat_1, tdlat_1, dicedff_1, edff_1 and
# canarydff_1 at T = 10, 15, 20, 30, 100, 300 and 1000 ps with the 1000 fC cap: each a bracket or
# ">1000", the injected charge within 0.06 %, at most 58 s). Outside, the solver stalls or gives
# up, so a value there is refused before anything runs (measured 2026-12-18 on the schematics,
# every storage node, both held states, each under `timeout 300`):
# - T below 10 ps: a run that did not finish in 300 s at dlat_1 T = 1 ps / 100 fC and 0.3 ps /
#   30 fC, tdlat_1 1 ps / 100 fC, dicedff_1 2 ps / 200 fC and 0.2 ps / 20 fC; "timestep too
#   small" at dlat_1 3 ps / 1000 fC after 143 s (the injected charge 87 % off). reports/seu.md
#   says why the thesis's 0.1-0.3 ps (section 5.4, eq. 5.1; section 4.4.1) is not a SKY130
#   collection time.
# - a cap above 1000 fC: dlat_1 at T = 10 ps and 10000 fC had not finished one run in 14 min.
# - T above 1000 ps: a run lasts 3 ns + 40 T at time steps of at most 20 ps, over 2150 steps at
#   1000 ps, and a Qcrit is a fixed count of runs; the limit bounds the work by count.
TAU_LIMIT = Limit("--tau", 10.0, 1000.0, "ps")
CAP_LIMIT = Limit("--cap", FLOOR_FC, CAP_FC, "fC", lo_open=True)


def check_pulse(tau_ps: float, cap: float) -> None:
    """ValueError (a LimitError) naming --tau or --cap unless the bench can run T = tau_ps with
    charges up to `cap`."""
    TAU_LIMIT(tau_ps)
    CAP_LIMIT(cap)


def settle_time(tau_ps: float) -> float:
    return max(SETTLE, 40 * tau_ps * 1e-12)


CHARGE_FACTOR = 2.0    # eq. 4.1 x 2: the delivered charge is Q (see the module docstring)


def pulse_expr(ctl: str, tau_ps: float, t0: float = sp.T_STRIKE) -> str:
    """ngspice B-source current expression; v(ctl) is the charge in fC (its sign sets the direction)."""
    T = tau_ps * 1e-12
    k = CHARGE_FACTOR / (T * math.sqrt(math.pi)) * 1e-15
    tt = f"max(time-{sp.fmt(t0)},0)"
    return f"v({ctl})*{k:.10g}*sqrt({tt}/{T:.6g})*exp(-{tt}/{T:.6g})"


def bisection_steps(cap: float = CAP_FC, floor: float = FLOOR_FC, ratio: float = RATIO) -> int:
    """Geometric bisection steps from [floor, cap] to hi/lo <= ratio (a fixed count)."""
    return max(0, math.ceil(math.log2(math.log(cap / floor) / math.log(ratio))))


@dataclass(frozen=True)
class Dut:
    """A cell to strike: any netlist + subckt + storage nodes (+ how to write and hold it)."""
    sub: Subckt
    storage: tuple[str, ...]
    harness: sp.Harness

    @property
    def name(self) -> str:
        return self.sub.name


def dut(netlist: Path | str, subckt: str, storage: list[str] | tuple[str, ...] | None = None,
        harness: sp.Harness | None = None) -> Dut:
    sub = load(netlist, subckt)
    st = tuple(storage) if storage else sub.storage
    if not st:
        raise ValueError(f"{subckt}: no storage nodes given and {netlist} has no '* storage:' line")
    sub.check_nodes(st)
    return Dut(sub, st, harness or sp.harness_for(sub))


TMAX = 20e-12          # largest time step; the pulse itself is resolved by breakpoints


def _tran(tau_ps: float) -> tuple[float, str]:
    tend = sp.T_STRIKE + settle_time(tau_ps)
    return tend, f"tran {sp.fmt(TMAX / 4)} {sp.fmt(tend)} 0 {sp.fmt(TMAX)}"


def breakpoints(tau_ps: float, t0: float = sp.T_STRIKE) -> str:
    """A 0 V PWL source whose corners are time-step breakpoints: T/10 apart for the first 10 T of
    the pulse (peak at T/2, 99.9 % of the charge within 10 T), T apart to 30 T. A B-source sets no
    breakpoints of its own, so without these the solver could step over the pulse."""
    T = tau_ps * 1e-12
    ts = [0.0, t0] + [t0 + T * k / 10 for k in range(1, 101)] + [t0 + T * k for k in range(11, 31)]
    return "Vbrk brk 0 pwl(" + " ".join(f"{t:.6g} 0" for t in ts) + ")\nRbrk brk 0 1k"


def deck(d: Dut, tau_ps: float, nodes: list[str], corner: str, control: str) -> str:
    """Testbench: the cell with `nodes` made ports, one injection source per node (charge set at run
    time by the DC source vqc<i>, in fC) with a 0 V ammeter to integrate what it delivered. The
    input sources are set per held state by the control script (`state_block`)."""
    h = d.harness
    ports = sp.port_nets(d.sub, h)
    inner = [n for n in nodes if n not in d.sub.ports]       # internal nets become extra ports
    net = {n: ports[d.sub.ports.index(n)] if n in d.sub.ports else f"sn_{inner.index(n)}" for n in nodes}
    lines = [f"* SEU testbench {d.name} T={tau_ps}ps nodes {' '.join(nodes)}",
             sp.model_lib(corner, d.sub.models), d.sub.text(f"{d.name}__seu", inner),
             *sp.sources(d.sub, h, 0),
             f"Xdut {' '.join(ports + [net[n] for n in inner])} {d.name}__seu",
             f"Cload out 0 {sp.fmt(h.load)}", breakpoints(tau_ps)]
    for i, n in enumerate(nodes):
        lines += [f"Esn{i} sn{i} 0 {net[n]} 0 1",          # probe (ideal buffer, no load)
                  f"Vqc{i} qc{i} 0 0",
                  f"Binj{i} {net[n]} im{i} I={pulse_expr(f'qc{i}', tau_ps)}",
                  f"Vim{i} im{i} 0 0"]
    lines += [".option noinit", ".control", "set noaskquit", control, "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def written(d: Dut, state: int) -> int:
    """The data value written so that the output holds `state`."""
    return state ^ int(bool(d.harness.inverting))


def state_block(d: Dut, state: int, body: list[str]) -> list[str]:
    return [f"* ---- held state {state}", *sp.alter_state(d.sub, d.harness, written(d, state)), *body]


def _measure(n_nodes: int, tend: float) -> list[str]:
    t0 = sp.fmt(sp.T_STRIKE)
    m = [f"meas tran qs find v(out) at={t0}", f"meas tran qe find v(out) at={sp.fmt(tend)}"]
    for i in range(n_nodes):
        m.append(f"meas tran dq{i} integ i(vim{i}) from=0 to={sp.fmt(tend)}")
    return m


def _zero_charges(n: int) -> list[str]:
    """Every charge source back to 0: the previous held state's last strike left its charge set."""
    return [f"alter vqc{i} dc = 0" for i in range(n)]


def _baseline(n: int, tran: str, tend: float, pre: str = "") -> list[str]:
    """Strike-free run: held output and node values; sets variables sg<i> (+1 node holds 1)."""
    c = [*_zero_charges(n), f"save v(out) {' '.join(f'v(sn{i}) i(vim{i})' for i in range(n))}", tran,
         *_measure(n, tend)]
    for i in range(n):
        c += [f"meas tran vn{i} find v(sn{i}) at={sp.fmt(sp.T_STRIKE)}",
              f"let sgv = 2*(vn{i} gt {sp.VDD / 2})-1", f"set sg{i} = \"$&sgv\""]
    c += [f"echo @@ {pre}base qs=$&qs qe=$&qe " + " ".join(f"vn{i}=$&vn{i}" for i in range(n)),
          "set qs = \"$&qs\"", "destroy all"]
    return c


def _strike(n: int, charges: dict[int, str], tag: str, tran: str, tend: float) -> list[str]:
    """One run with charge (fC, a variable or number) on the given nodes; echoes upset flag."""
    c = []
    for i in range(n):
        q = charges.get(i)
        if q is None:
            c.append(f"alter vqc{i} dc = 0")
        else:
            c += [f"let qv = $sg{i}*{q}", f"alter vqc{i} dc = $&qv"]
    c += [tran, *_measure(n, tend),
          f"let up = abs(qe-$qs) gt {sp.VDD / 2}",
          f"echo @@ {tag} up=$&up qs=$&qs qe=$&qe "
          + " ".join(f"dq{i}=$&dq{i}" for i in range(n)) + " " + " ".join(f"q{i}={q}" for i, q in charges.items()),
          "set up = \"$&up\"", "destroy all"]
    return c


def control_bisect(n: int, tau_ps: float, cap: float, floor: float, ratio: float, pre: str = "") -> list[str]:
    """Baseline, then per node: the cap, a geometric bisection, and the floor only if every
    bisection charge upset. Each run echoes '@@ run<i> ...'; each node ends with '@@ done<i> ...'."""
    tend, tran = _tran(tau_ps)
    c = _baseline(n, tran, tend, pre)
    for i in range(n):
        run = lambda ind: ["  " * ind + x for x in _strike(n, {i: "$q"}, f"{pre}run{i}", tran, tend)]
        c += [f"set q = {cap}", *run(0),
              "if $up = 0", f"  echo @@ {pre}done{i} result=above", "else",
              f"  set lo = {floor}", f"  set hi = {cap}", "  set lotested = 0",
              f"  repeat {bisection_steps(cap, floor, ratio)}",
              "    let qm = sqrt($lo*$hi)", "    set q = \"$&qm\"", *run(2),
              "    if $up = 1", "      set hi = \"$q\"", "    else", "      set lo = \"$q\"",
              "      set lotested = 1", "    end", "  end",
              "  set result = bracket",
              "  if $lotested = 0", f"    set q = {floor}", *run(2),
              "    if $up = 1", "      set result = below", "    end", "  end",
              f"  echo @@ {pre}done{i} result=$result lo=$lo hi=$hi", "end"]
    return c


def control_list(n: int, sets: list[tuple[int, ...]], qs: list[float], tau_ps: float, pre: str = "") -> list[str]:
    tend, tran = _tran(tau_ps)
    c = _baseline(n, tran, tend, pre)
    for k, (st, q) in enumerate(zip(sets, qs)):
        c += _strike(n, {i: sp.fmt(q) for i in st}, f"{pre}set{k}", tran, tend)
    return c


@dataclass
class Qcrit:
    cell: str
    node: str
    state: int          # output value held
    tau_ps: float
    corner: str
    result: str         # "bracket" | "above" | "below"
    lo: float           # largest charge that did not upset (fC, delivered)
    hi: float           # smallest charge that upset
    runs: int
    seconds: float
    delivered_err: float  # worst |integrated charge - Q| / Q over the upsetting/non-upsetting runs

    @property
    def text(self) -> str:
        if self.result == "above":
            return f">{self.lo:g}"
        if self.result == "below":
            return f"<{self.hi:g}"
        return f"{self.hi:.1f}"

    @property
    def value(self) -> float:
        """Qcrit (fC) for comparisons: inf above the cap, the floor below it."""
        return math.inf if self.result == "above" else self.hi


def weakest(qc: list[Qcrit]) -> Qcrit:
    """The smallest Qcrit of `qc`: where a pass mark over those nodes, states and T flips. Only
    a bracket knows it to one bisection step (lo < Qcrit <= hi, hi/lo <= RATIO): else an error."""
    w = min(qc, key=lambda q: q.value)
    if w.result != "bracket":
        raise RuntimeError(f"{w.cell}: weakest {w.node} Q={w.state} T={w.tau_ps:g} ps is {w.text} fC, not bracketed")
    return w


def _check_baseline(run: sp.Run, d: Dut, state: int, pre: str = "") -> int:
    """The strike-free run must hold a rail value on the output; returns the held value (0/1),
    which must be `state` unless the harness does not know whether the cell inverts."""
    base = next((kv for tag, kv in run.records if tag == f"{pre}base"), None)
    if base is None:
        raise RuntimeError(f"{run.deck}: no baseline record; log tail:\n" + "\n".join(run.log.splitlines()[-25:]))
    qs, qe = sp.num(run, base, "qs"), sp.num(run, base, "qe")
    held = int(qs > sp.VDD / 2)
    want = held * sp.VDD
    if abs(qs - want) > 0.1 * sp.VDD or abs(qe - want) > 0.1 * sp.VDD or (
            d.harness.inverting is not None and held != state):
        raise RuntimeError(f"{d.name}: does not hold Q={state} without a strike (output {qs:.3f} V at the strike "
                           f"time, {qe:.3f} V at the end; deck {run.deck})")
    return held


CHARGE_TOL = 0.01      # a run whose integrated injected charge is further than this from Q is an error


def _charge_err(run: sp.Run, kv: dict[str, str], n: int) -> float:
    """Worst relative difference between the integrated injected charge and Q on the struck nodes."""
    err = 0.0
    for i in range(n):
        if f"q{i}" in kv:
            q = abs(sp.num(run, kv, f"q{i}"))
            if q > 0:
                err = max(err, abs(abs(sp.num(run, kv, f"dq{i}")) * 1e15 - q) / q)
    if err > CHARGE_TOL:
        raise RuntimeError(f"{run.deck}: injected {err * 100:.2f} % away from the charge asked for (time step?)")
    return err


def qcrit_job(d: Dut, nodes: list[str], states: tuple[int, ...], tau_ps: float, corner: str, workdir: Path,
              cap: float = CAP_FC, floor: float = FLOOR_FC, ratio: float = RATIO,
              errors: list | None = None) -> list[Qcrit]:
    """Qcrit of `nodes` in each held state for one T: ONE ngspice process (the models load once;
    the inputs are switched between states by `alter`). A state whose baseline does not hold
    raises, or goes to `errors` as (cell, state, T, message) when that is a list."""
    check_pulse(tau_ps, cap)       # nan, inf or out of range never reaches ngspice
    d.sub.check_nodes(nodes)
    body = []
    for st in states:
        body += state_block(d, st, control_bisect(len(nodes), tau_ps, cap, floor, ratio, f"s{st}_"))
    text = deck(d, tau_ps, nodes, corner, "\n".join(body))
    run = sp.run_deck(text, workdir / f"qcrit_{d.name}_t{tau_ps:g}_{corner}_{_tag(list(nodes) + list(map(str, states)))}.sp")
    out = []
    for st in states:
        pre = f"s{st}_"
        try:
            held = _check_baseline(run, d, st, pre)
        except RuntimeError as e:
            if errors is None:
                raise
            errors.append((d.name, st, tau_ps, str(e).splitlines()[0]))
            continue
        for i, node in enumerate(nodes):
            runs = [kv for tag, kv in run.records if tag == f"{pre}run{i}"]
            done = next((kv for tag, kv in run.records if tag == f"{pre}done{i}"), None)
            if done is None:
                raise RuntimeError(f"{run.deck}: bisection of {node} (state {st}) did not finish; log tail:\n"
                                   + "\n".join(run.log.splitlines()[-25:]))
            err = max((_charge_err(run, kv, len(nodes)) for kv in runs), default=0.0)
            res = done["result"]
            if res == "above":
                lo, hi = cap, math.inf
            elif res == "below":
                lo, hi = 0.0, floor
            else:
                lo, hi = sp.num(run, done, "lo"), sp.num(run, done, "hi")
            out.append(Qcrit(d.name, node, held, tau_ps, corner, res, lo, hi, len(runs), run.seconds, err))
    return out


def _tag(nodes) -> str:
    import hashlib
    return hashlib.sha1(" ".join(nodes).encode()).hexdigest()[:8]


def qcrit(duts: list[Dut], workdir: Path, nodes: list[str] | None = None, states=(0, 1), taus=TAUS_PS,
          corner: str = "tt", jobs: int | None = None, errors: list | None = None, **kw) -> list[Qcrit]:
    """Qcrit of every storage node (or `nodes`) of every cell in each held state for each T: one
    ngspice process per (cell, T), all in parallel over the cores. Results in a fixed order
    (cell, T, state, node). A cell that does not hold a state raises, or, if `errors` is a list,
    is recorded there and the other jobs go on."""
    work = [(d, t) for d in duts for t in taus]

    def one(a):
        try:
            return qcrit_job(a[0], list(nodes or a[0].storage), tuple(states), a[1], corner, workdir,
                             errors=errors, **kw)
        except RuntimeError as e:
            if errors is None:
                raise
            errors.append((a[0].name, -1, a[1], str(e).splitlines()[0]))
            return []

    with ThreadPoolExecutor(max_workers=jobs or tools.nproc()) as ex:
        res = list(ex.map(one, work))
    return [q for r in res for q in r]


@dataclass
class Strike:
    cell: str
    nodes: tuple[str, ...]
    state: int
    tau_ps: float
    q_fc: float
    upset: bool
    delivered_err: float
    delivered: tuple[float, ...] = ()   # signed charge drawn OUT of each struck node (fC), integrated
    node_v: tuple[float, ...] = ()      # each struck node's voltage at the strike time, no strike


@dataclass(frozen=True)
class StrikeJob:
    """Strike each set of nodes (simultaneously, `q` fC per node of the set) of one cell in each
    held state, for one T: one ngspice process."""
    dut: Dut
    states: tuple[int, ...]
    tau_ps: float
    sets: tuple[tuple[str, ...], ...]
    qs: tuple[float, ...]
    corner: str = "tt"


def strike_job(j: StrikeJob, workdir: Path) -> list[Strike]:
    d = j.dut
    if len(j.qs) != len(j.sets):
        raise ValueError(f"{len(j.qs)} charges for {len(j.sets)} strike sets")
    nodes = sorted({n for st in j.sets for n in st}, key=lambda n: d.storage.index(n) if n in d.storage else 99)
    d.sub.check_nodes(nodes)
    idx = [tuple(nodes.index(n) for n in st) for st in j.sets]
    body = []
    for s in j.states:
        body += state_block(d, s, control_list(len(nodes), idx, list(j.qs), j.tau_ps, f"s{s}_"))
    text = deck(d, j.tau_ps, nodes, j.corner, "\n".join(body))
    run = sp.run_deck(text, workdir / f"strike_{d.name}_t{j.tau_ps:g}_{j.corner}_"
                                      f"{_tag([str(x) for x in j.sets + j.qs + j.states])}.sp")
    recs = {tag: kv for tag, kv in run.records}
    out = []
    for s in j.states:
        pre = f"s{s}_"
        held = _check_baseline(run, d, s, pre)
        base = recs[f"{pre}base"]
        for k, st in enumerate(j.sets):
            kv = recs.get(f"{pre}set{k}")
            if kv is None:
                raise RuntimeError(f"{run.deck}: no result for strike set {st} (state {s}); log tail:\n"
                                   + "\n".join(run.log.splitlines()[-25:]))
            out.append(Strike(d.name, st, held, j.tau_ps, j.qs[k], sp.num(run, kv, "up") > 0.5,
                              _charge_err(run, kv, len(nodes)),
                              tuple(sp.num(run, kv, f"dq{i}") * 1e15 for i in idx[k]),
                              tuple(sp.num(run, base, f"vn{i}") for i in idx[k])))
    return out


def run_strikes(jobs: list[StrikeJob], workdir: Path, procs: int | None = None) -> list[Strike]:
    """All jobs in parallel over the cores; results in job order."""
    with ThreadPoolExecutor(max_workers=procs or tools.nproc()) as ex:
        return [x for r in ex.map(lambda j: strike_job(j, workdir), jobs) for x in r]


def strikes(d: Dut, sets: list[tuple[str, ...]], q_fc: float | list[float], workdir: Path, states=(0, 1),
            taus=TAUS_PS, corner: str = "tt", jobs: int | None = None) -> list[Strike]:
    """Strike each set of nodes simultaneously with q_fc per node (one charge, or one per set);
    one ngspice process per (state, T)."""
    qs = tuple(q_fc) if isinstance(q_fc, (list, tuple)) else (q_fc,) * len(sets)
    work = [StrikeJob(d, tuple(states), t, tuple(tuple(x) for x in sets), qs, corner) for t in taus]
    return run_strikes(work, workdir, jobs)


NOT_STRUCK = (*sp.GROUND_PORTS, *sp.SUPPLY_PORTS, "0")   # held by the supply, never struck


def struck_nets(d: Dut) -> tuple[str, ...]:
    """Every net of the cell a strike can hit that no source holds: all nets but the supplies and
    the inputs the harness drives (storage nodes, internal clock and input-stage nets, the output,
    error flags): the storage nodes first, then the others by name."""
    driven = set(sp.pwl_points(d.sub, d.harness, 0))
    free = {n for n in d.sub.nets if n not in NOT_STRUCK and n not in driven}
    return tuple(n for n in d.storage if n in free) + tuple(sorted(free - set(d.storage)))


def net_jobs(d: Dut, charges: dict[float, tuple[float, ...]], states=(0, 1), corner: str = "tt") -> list[StrikeJob]:
    """Each net of `struck_nets` struck alone with each charge (fC) of its T, in each held state:
    one job (one ngspice process) per T. `charges`: T in ps -> charges."""
    sets = [(n,) for n in struck_nets(d)]
    return [StrikeJob(d, tuple(states), t, tuple(sets * len(qs)), tuple(q for q in qs for _ in sets), corner)
            for t, qs in charges.items()]


def singles(d: Dut) -> list[tuple[str]]:
    return [(n,) for n in d.storage]


def pairs(d: Dut) -> list[tuple[str, str]]:
    return list(itertools.combinations(d.storage, 2))


def add_qcrit_args(ap) -> None:
    """The arguments of `ebpcell qcrit` (ebpcell.cli's subcommand)."""
    ap.add_argument("cell", help="library cell (dlat_1, ebpcell__dicelat_1, ...), sky130_fd_sc_hd__dlxtp_1, "
                                 "or the subckt name of --netlist")
    ap.add_argument("--node", action="append", help="storage node (repeatable; default: all storage nodes)")
    ap.add_argument("--state", type=int, choices=(0, 1), action="append",
                    help="held Q (default: both; for a C-element, whose inversion the harness does not know, "
                         "the value written on its inputs)")
    ap.add_argument("--tau", type=TAU_LIMIT, action="append",
                    help=f"pulse T in ps, {TAU_LIMIT.range_text()} (default: {TAUS_PS})")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--netlist", help="any SPICE netlist holding subckt CELL (e.g. a Magic extraction)")
    ap.add_argument("--storage", nargs="+", help="storage nodes of --netlist (default: its '* storage:' line)")
    ap.add_argument("--extracted", action="store_true",
                    help="library cell: the build's Magic extraction with C (BUILD/spice/<cell>.spice; run `make` first)")
    ap.add_argument("--build", default="build", help="build folder that --extracted reads (default: build)")
    ap.add_argument("--cap", type=CAP_LIMIT, default=CAP_FC,
                    help=f"largest charge tried, fC, {CAP_LIMIT.range_text()} (default {CAP_FC:g})")
    ap.add_argument("--workdir", help="keep decks and logs here (default: a temporary folder, removed after)")


QCRIT_DESCRIPTION = ("Critical charge (fC, delivered) of each storage node of a cell: bisection on the charge "
                     "of a current pulse of time constant T injected at the node while the cell holds 0 and 1; "
                     "one row per node, held state and T. Reads the cell's schematic, or with --extracted the "
                     "build's Magic extraction with C, and prints which netlist it read.")


def run_qcrit(a) -> int:
    """`ebpcell qcrit` on parsed arguments (add_qcrit_args): prints a table. Exit 0 on success, 2 on
    bad input or a missing tool (nothing run), 1 when a run fails (e.g. the cell does not hold its
    state, or the solver cannot finish a strike)."""
    import shutil
    import sys
    import tempfile

    from . import seu_cells
    # bad input raises ValueError (or ToolMissing) before anything runs; ebpcell.cli prints it as one line
    wd, scratch = None, False
    try:
        for t in a.tau or TAUS_PS:           # before the netlist is read or anything runs
            check_pulse(t, a.cap)
        check_corner(a.corner)
        if a.netlist:
            if a.extracted:
                raise ValueError("--extracted is for a library cell; --netlist names the netlist itself")
            d = dut(a.netlist, a.cell, a.storage)
        else:
            if a.storage:
                raise ValueError("--storage is for --netlist; a library cell's storage nodes come from its schematic")
            d = seu_cells.resolve(a.cell, extracted=a.extracted, build=Path(a.build) if a.extracted else None)
        if a.node:
            d.sub.check_nodes(a.node)
        if a.workdir:
            from ..files import check_output
            wd = check_output(a.workdir, "--workdir", folder=True)
        else:        # nothing left behind: removed below
            wd, scratch = Path(tempfile.mkdtemp(prefix="ebpcell_qcrit_")), True
        print(f"netlist: {d.sub.path}", flush=True)
        errors: list = []
        res = qcrit([d], wd, nodes=a.node, states=tuple(a.state or (0, 1)), taus=tuple(a.tau or TAUS_PS),
                    corner=a.corner, errors=errors, cap=a.cap)
    finally:
        if scratch:
            shutil.rmtree(wd, ignore_errors=True)
    print(f"Qcrit of {d.name} ({d.sub.path}), corner {a.corner}; charge = delivered charge (fC), "
          f"resolution {(RATIO - 1) * 100:g} %")
    print(f"{'node':<14} {'Q':>2} {'T(ps)':>6} {'Qcrit(fC)':>10} {'bracket':>20} {'runs':>5}")
    for r in res:
        br = f"({r.lo:.4g}, {r.hi:.4g}]" if r.result == "bracket" else "-"
        print(f"{r.node:<14} {r.state:>2} {r.tau_ps:>6g} {r.text:>10} {br:>20} {r.runs:>5}")
    for c, s, t, m in errors:
        print(f"FAILED {c} state {s} T={t:g} ps: {m}", file=sys.stderr)
    if not scratch:
        print(f"decks and logs: {wd}")
    return 1 if errors else 0
