"""Sequential cells behave on ngspice (tt, 1.80 V): the schematics (and later any
netlist of the same subckt, e.g. a Magic extraction) run the transient bench of their case,
tests/cases/seq_<base>/ (bench.spice: supplies and stimulus on nets named as the ports;
checks.toml: what must hold, the storage-node disturb, the planted faults).

One ngspice run per cell simulates, on the same stimulus:
  - the cell itself (instantiated by port name, so port order never matters); with the
    schematic, its checks are judged on the disturbed copies below (no separate plain copy);
  - (schematic only) a copy with every storage node brought out as an extra port, and a small DC
    current pulled from and pushed into each node in turn (one 10 ns slot per node) during both
    hold phases: a node that is actively driven comes back to where it was, a floating (dynamic)
    node does not. (One copy with sequential slots, not one copy per node: every source edge in
    a deck adds time points for all copies, so per-node copies cost quadratically.)
  - (schematic only, if the case has [[strike]]s) a copy whose storage nodes are hit, each at its
    own time, by a large current pulse (an upset): e.g. an error output must report it and the
    output must not change;
  - each planted fault: a damaged copy of the schematic, which must fail the check it names.
"""
from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pytest

from ebpcell.cells.schematic import read_schematic
from ebpcell.signoff import tools

CASES = Path(__file__).resolve().parent / "cases"
PREFIX = "ebpcell__"
VDD = 1.8
HI, LO = 0.9 * VDD, 0.1 * VDD       # logic levels a window must stay beyond
RECOVER_V = 0.1                     # a disturbed storage node must come back within this (V)
SEQ_CELLS = sorted(p.name[len("seq_"):] for p in CASES.glob("seq_*") if (p / "checks.toml").is_file())


@dataclass
class Copy:
    """One instance on the bench: which subckt, and how its outputs/extra ports are renamed."""
    tag: str                        # "" plain cell, "s" probed, "k" struck, "f_<fault>[_s|_k]"
    subckt: str
    ports: list[str]
    probes: list[str] = field(default_factory=list)     # storage nodes brought out (static disturb)
    strikes: list[dict] = field(default_factory=list)  # [[strike]] entries: nodes hit hard
    fault: str | None = None

    def net(self, port: str) -> str:
        return port if not self.tag else f"{port}__{self.tag}"


@dataclass
class Result:
    failures: dict[str, list[str]] = field(default_factory=dict)    # copy tag -> messages
    delays_ps: dict[str, float] = field(default_factory=dict)
    deck: Path | None = None


def subckt_ports(text: str, name: str) -> list[str]:
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        toks = line.split()
        if len(toks) >= 2 and toks[0].lower() == ".subckt" and toks[1] == name:
            return [t for t in toks[2:] if "=" not in t]
    raise ValueError(f"no .subckt {name} in the netlist")


def damaged(text: str, name: str, new: str, edits=(), delete=(), probe=()) -> str:
    """A copy of subckt `name` renamed `new`: device terminals re-wired (edits: [device, d|g|s|b,
    net]), devices deleted, and internal nodes (`probe`) added to the ports."""
    pos = {"d": 1, "g": 2, "s": 3, "b": 4}
    lines = re.sub(r"\n\+", " ", text).splitlines()
    out, inside, seen = [], False, set()
    for line in lines:
        toks = line.split()
        if toks and toks[0].lower() == ".subckt" and toks[1] == name:
            inside = True
            toks[1] = new
            toks += list(probe)
            out.append(" ".join(toks))
            continue
        if inside and toks and toks[0].lower() == ".ends":
            out.append(line)
            inside = False
            continue
        if inside and toks and toks[0][0] in "Xx":
            if toks[0] in delete:
                seen.add(toks[0])
                continue
            for dev, term, net in edits:
                if toks[0] == dev:
                    toks[pos[term]] = net
                    seen.add(dev)
            line = " ".join(toks)
        if inside:
            out.append(line)
    named = set(delete) | {e[0] for e in edits}
    if named - seen:
        raise ValueError(f"{name}: fault names device(s) not in the netlist: {', '.join(sorted(named - seen))}")
    return "\n".join(out) + "\n"


def load_case(base: str) -> tuple[dict, str]:
    d = CASES / f"seq_{base}"
    return tomllib.loads((d / "checks.toml").read_text()), (d / "bench.spice").read_text()


def build_deck(base: str, netlist: Path, workdir: Path, schematic: bool = True) -> tuple[Path, list[Copy], dict]:
    """Write the ngspice deck for cell `base` with `netlist` as the DUT; schematic=True adds the
    storage-node and fault copies (they need the schematic's device names and nodes)."""
    checks, bench = load_case(base)
    name = PREFIX + base
    text = Path(netlist).read_text()
    ports = subckt_ports(text, name)
    copies = []
    extra = []
    if not schematic:
        copies.append(Copy("", name, ports))
    else:
        storage = read_schematic(name, path=Path(netlist)).storage
        if checks.get("static") and not storage:
            raise ValueError(f"{name}: checks.toml has [static] but the schematic lists no '* storage:' nodes")
        strikes = checks.get("strike", [])
        variants = [(None, {})] + [(f["name"], f) for f in checks.get("fault", [])]
        for fname, f in variants:
            sub = name if fname is None else f"{name}__f_{fname}"
            pre = "" if fname is None else f"f_{fname}_"
            wants = None if fname is None else f["fails"]
            edits, delete = f.get("edits", ()), f.get("delete", ())
            # the plain copy, unless a disturbed copy below checks the same (the cell's own
            # checks are judged on its probed copy too; a copy costs simulation time)
            if (fname is None and not checks.get("static")) or wants not in (None, "static", "strike"):
                if fname is not None:
                    extra.append(damaged(text, name, sub, edits, delete))
                copies.append(Copy(pre.rstrip("_") or "", sub, ports, fault=fname))
            # every storage node brought out and disturbed in turn
            if checks.get("static") and wants in (None, "static"):
                inner = [n for n in storage if n not in ports]
                extra.append(damaged(text, name, f"{sub}__probed", edits, delete, probe=inner))
                copies.append(Copy(pre + "s", f"{sub}__probed", ports + inner, probes=list(storage), fault=fname))
            # the strikes: storage nodes hit hard (upsets), each at its own time
            if strikes and wants in (None, "strike"):
                inner = sorted({k["node"] for k in strikes} - set(ports))
                extra.append(damaged(text, name, f"{sub}__hit", edits, delete, probe=inner))
                copies.append(Copy(pre + "k", f"{sub}__hit", ports + inner, strikes=strikes, fault=fname))
    workdir.mkdir(parents=True, exist_ok=True)
    inc = workdir / f"{base}_copies.spice"
    inc.write_text("".join(extra))
    lines = [f"* bench {base} on {netlist}",
             f".lib {tools.spice_lib()} tt",
             f".include {Path(netlist).resolve()}",
             f".include {inc.resolve()}",
             bench]
    outs = checks["outputs"]
    probes = []
    for c in copies:
        hit = [k["node"] for k in c.strikes]
        pins = [c.net(p) if (p in outs or p in c.probes or p in hit) else p for p in c.ports]
        lines.append(f"X{c.tag or 'DUT'} {' '.join(pins)} {c.subckt}")
        for o in outs:
            lines.append(f"C{o}_{c.tag or 'DUT'} {c.net(o)} 0 {checks['load_ff']}f")
            probes.append(c.net(o))
        for k, node in enumerate(c.probes):
            probes.append(c.net(node))
            i = checks["static"]["current_ua"]
            pwl = ["0 0"]
            for t0 in static_slots(checks, len(c.probes))[k]:
                # pull from the node for 2 ns, then push into it for 2 ns
                for a, b, val in ((t0 + 1, t0 + 3, -i), (t0 + 5, t0 + 7, i)):
                    pwl.append(f"{a}n 0 {a + 0.05:g}n {val}u {b}n {val}u {b + 0.05:g}n 0")
            lines.append(f"I{c.tag}_{node} 0 {c.net(node)} PWL({' '.join(pwl)})")
        for k in c.strikes:
            a, w, i = k["at"], k["width_ns"], k["current_ua"]
            lines.append(f"I{c.tag}_{k['name']} 0 {c.net(k['node'])} PWL(0 0 {a}n 0 {a + 0.02:g}n {i}u "
                         f"{a + w:g}n {i}u {a + w + 0.02:g}n 0)")
            probes.append(c.net(k["node"]))
    dat = workdir / f"{base}.dat"
    ins = [p for p in ports if p not in outs and p not in ("VGND", "VNB", "VPB", "VPWR")]
    sig = sorted(set(ins) | set(probes))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "run",
              f"wrdata {dat.resolve()} " + " ".join(f"v({s})" for s in sig), "quit", ".endc", ".end"]
    deck = workdir / f"{base}_bench.spice"
    deck.write_text("\n".join(lines) + "\n")
    return deck, copies, checks


SLOT_NS = 10       # one storage node disturbed per 10 ns of a hold phase


def static_slots(checks: dict, n: int) -> list[list[float]]:
    """Start time (ns) of node k's disturb slot in each hold phase of [static] holds."""
    slots = [[] for _ in range(n)]
    for t0, t1 in checks["static"]["holds"]:
        if t1 - t0 < SLOT_NS * n:
            raise ValueError(f"static hold [{t0}, {t1}] ns is too short for {n} storage nodes "
                             f"({SLOT_NS} ns each)")
        for k in range(n):
            slots[k].append(t0 + SLOT_NS * k)
    return slots


def read_wrdata(path: Path) -> dict[str, np.ndarray]:
    with open(path) as f:
        head = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    names = [re.sub(r"^v\((.*)\)$", r"\1", h).upper() if h != "time" else "time" for h in head]
    return {n: data[:, k] for k, n in enumerate(names)}


def _window(t, v, t0, t1):
    m = (t >= t0 * 1e-9) & (t <= t1 * 1e-9)
    if not m.any():
        raise ValueError(f"no samples in [{t0}, {t1}] ns")
    return v[m]


def judge(wave: dict[str, np.ndarray], copies: list[Copy], checks: dict) -> Result:
    res = Result()
    t = wave["time"]
    for c in copies:
        msgs = []
        for e in checks.get("expect", []):
            if c.strikes and not any(e["what"] in k.get("also", []) for k in c.strikes):
                continue            # a strike copy keeps only the checks its entries name
            v_all = wave[c.net(e["node"]).upper()]
            for t0, t1, val in e["windows"]:
                v = _window(t, v_all, t0, t1)
                bad = v.min() < HI if val else v.max() > LO
                if bad:
                    msgs.append(f"{e['what']}: {e['node']} not {val} in [{t0}, {t1}] ns "
                                f"(min {v.min():.3f} V, max {v.max():.3f} V)")
        for k in c.strikes:
            for node, t0, t1, val in k.get("reach", []):
                v = _window(t, wave[c.net(node).upper()], t0, t1)
                if not (v.max() > HI if val else v.min() < LO):
                    msgs.append(f"strike: {node} never reached {val} in [{t0}, {t1}] ns after the hit on "
                                f"{k['node']} (min {v.min():.3f} V, max {v.max():.3f} V)")
            for node, t0, t1, val in k.get("settle", []):
                v = _window(t, wave[c.net(node).upper()], t0, t1)
                if v.min() < HI if val else v.max() > LO:
                    msgs.append(f"strike: {node} not back to {val} in [{t0}, {t1}] ns after the hit on "
                                f"{k['node']} (min {v.min():.3f} V, max {v.max():.3f} V)")
        for k, node in enumerate(c.probes):
            v_all = wave[c.net(node).upper()]
            for t0 in static_slots(checks, len(c.probes))[k]:
                ref = float(_window(t, v_all, t0 + 0.4, t0 + 0.5).mean())
                for a, b in ((t0 + 4.5, t0 + 5), (t0 + 9, t0 + 10)):
                    dev = np.abs(_window(t, v_all, a, b) - ref).max()
                    if dev > RECOVER_V:
                        msgs.append(f"static: storage node {node} did not recover in [{a:g}, {b:g}] ns "
                                    f"({dev:.3f} V from {ref:.3f} V)")
        res.failures[c.tag] = msgs
    d = checks.get("delay")
    ref = next(c for c in copies if c.fault is None)      # the cell (plain or probed copy)
    if d:
        for edge in d["edges"]:
            t_edge, kind = edge[0], edge[1]
            out = edge[2] if len(edge) > 2 else kind        # inverting cells give the output edge
            pick = lambda n: wave.get(ref.net(n).upper(), wave.get(n.upper()))    # inputs are shared
            res.delays_ps[f"{d['from']}->{d['to']} {out}"] = _delay(t, pick(d["from"]), pick(d["to"]),
                                                                   t_edge, kind, out)
    return res


def _cross(t, v, after, rising):
    lvl = VDD / 2
    m = t >= after
    tt, vv = t[m], v[m]
    s = (vv[:-1] < lvl) & (vv[1:] >= lvl) if rising else (vv[:-1] > lvl) & (vv[1:] <= lvl)
    k = np.flatnonzero(s)
    if not len(k):
        return float("nan")
    k = k[0]
    return float(tt[k] + (lvl - vv[k]) * (tt[k + 1] - tt[k]) / (vv[k + 1] - vv[k]))


def _delay(t, vin, vout, t_edge_ns, kind, out):
    a = _cross(t, vin, t_edge_ns * 1e-9 - 1e-10, kind == "rise")
    return (_cross(t, vout, a, out == "rise") - a) * 1e12


def run_bench(base: str, netlist: Path, workdir: Path, schematic: bool = True) -> tuple[Result, list[Copy], dict]:
    """Simulate cell `base` with `netlist` as the DUT and judge every copy."""
    workdir = Path(workdir).resolve()
    deck, copies, checks = build_deck(base, netlist, workdir, schematic)
    p = tools.ngspice_batch(deck, workdir)
    dat = workdir / f"{base}.dat"
    (workdir / f"{base}.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or not dat.is_file():
        raise RuntimeError(f"ngspice failed on {deck} (exit {p.returncode}): {(p.stdout + p.stderr)[-2000:]}")
    res = judge(read_wrdata(dat), copies, checks)
    res.deck = deck
    return res, copies, checks


@pytest.fixture(scope="session")
def bench_dir(scratch) -> Path:
    """Where the bench of each cell runs, in this worker's own folder (make check distributes by
    file, so this file's tests share one worker and each bench runs once)."""
    d = scratch / "seq"
    d.mkdir(parents=True, exist_ok=True)
    return d


_BENCHES: dict = {}


def _bench(bench_dir: Path, base: str):
    if base not in _BENCHES:
        work = bench_dir / base
        work.mkdir(parents=True, exist_ok=True)
        _BENCHES[base] = run_bench(base, read_schematic(PREFIX + base).path, work)
    return _BENCHES[base]


@pytest.mark.parametrize("base", SEQ_CELLS)
def test_schematic_behaves(bench_dir, base):
    res, copies, _ = _bench(bench_dir, base)
    bad = {c.tag or "cell": res.failures[c.tag] for c in copies if c.fault is None and res.failures[c.tag]}
    assert not bad, f"{base}: {bad} (deck {res.deck})"


@pytest.mark.parametrize("base,fault", [(b, f["name"]) for b in SEQ_CELLS for f in load_case(b)[0].get("fault", [])])
def test_planted_fault_is_caught(bench_dir, base, fault):
    res, copies, checks = _bench(bench_dir, base)
    want = next(f for f in checks["fault"] if f["name"] == fault)["fails"]
    msgs = [m for c in copies if c.fault == fault for m in res.failures[c.tag]]
    assert any(m.startswith(want + ":") for m in msgs), \
        f"{base}: fault {fault} should fail '{want}' but the checks gave {msgs or 'no failure'}"


def test_damaged_copy_names_unknown_device():
    with pytest.raises(ValueError, match="XNOPE"):
        damaged(".subckt A x VGND\nXM1 x x VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n", "A", "B",
                edits=[["XNOPE", "g", "VGND"]])


def test_ports_connected_by_name(scratch):
    """An extracted netlist lists its ports in another order: the bench must still connect D to
    D. The dlat_1 schematic with its port list reversed passes the same checks."""
    base = "dlat_1"
    src = read_schematic(PREFIX + base).path.read_text()
    name = PREFIX + base
    ports = subckt_ports(src, name)
    text = re.sub(rf"^\.subckt {name} .*$", f".subckt {name} {' '.join(reversed(ports))}", src, flags=re.M)
    work = scratch / "seq" / "ports_reversed"
    work.mkdir(parents=True, exist_ok=True)
    net = work / f"{name}.spice"
    net.write_text(text)
    res, _, _ = run_bench(base, net, work, schematic=False)
    assert subckt_ports(text, name) != ports
    assert res.failures == {"": []}, res.failures
