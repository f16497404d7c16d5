"""Testbench pieces shared by the SEU and variation tools: supplies, how a cell is written and
held (the harness), running ngspice, and reading the lines our control scripts print.

Every number the tools report is printed by ngspice itself (`echo` lines starting with '@@'),
so a run that failed to converge or to measure is an error, never a default value.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..signoff import tools
from .seu_netlist import Subckt

VDD = 1.8
GROUND_PORTS = ("VGND", "VNB")
SUPPLY_PORTS = ("VPWR", "VPB")
# names of outputs and enables we recognise on any netlist (kit, schematic or extraction)
OUTPUTS = ("Q", "Y", "Z", "Q_N", "QN")
FLAGS = ("ERR",)        # other outputs (error flags): left on a net of their own, not observed
FLOP_CLOCKS = ("CLK", "CK")   # edge-triggered: written by a rising edge, held with the clock high
ENABLES = {"GATE": 1, "G": 1, "EN": 1, "E": 1, "CLK": 1, "CK": 1,
           "GATE_N": 0, "GN": 0, "EN_N": 0, "CLK_N": 0, "CKN": 0}
EDGE = 50e-12          # input ramp, 0-100 %
T_WRITE = 0.3e-9       # inputs go from the opposite state to the written one (a real write, not the op point)
T_HOLD = 2.3e-9        # enable goes inactive here (2 ns of write: the extracted tpdicelat_1 takes 1.3 ns
                       # D->Q and 0.76 ns set-up at tt; 0.5 ns left it holding the old value) ...
T_DATA = 2.6e-9        # ... and the data inputs move to their hold levels here (latch must not follow)
T_STRIKE = 3.0e-9      # charge injection starts here
C_LOAD = 2e-15         # load on the observed output (about one inv_1 input)


@dataclass(frozen=True)
class Harness:
    """How to store a state and hold it. Levels are 's' (the written value), '~s', '0' or '1'.
    Inputs start at `pre` (the opposite state), switch to `write` at T_WRITE; `first` ports
    switch to their hold level at T_HOLD (enables), the others at T_DATA."""
    output: str
    pre: dict[str, str]
    write: dict[str, str]
    hold: dict[str, str]
    first: tuple[str, ...] = ()
    inverting: bool | None = False  # output holds ~s; None: not known (the baseline tells)
    load: float = C_LOAD

    def level(self, spec: str, s: int) -> int:
        return {"s": s, "~s": 1 - s, "0": 0, "1": 1}[spec]


def harness_for(sub: Subckt, output: str | None = None) -> Harness:
    """The harness of a latch (D + an enable) or a C-element (inputs A, B: write both, hold with
    them different), found from the port names of the subckt."""
    ports = set(sub.ports)
    outs = [output] if output else [o for o in OUTPUTS if o in ports]
    if not outs or outs[0] not in ports:
        raise ValueError(f"{sub.name}: no output port among {', '.join(OUTPUTS)} (ports: {' '.join(sub.ports)}); "
                         f"name it with output=")
    out = outs[0]
    inputs = ports - set(GROUND_PORTS) - set(SUPPLY_PORTS) - set(o for o in OUTPUTS if o in ports) - set(FLAGS)
    inv = out in ("Q_N", "QN")
    en = [p for p in ENABLES if p in inputs]
    if "D" in inputs and len(en) == 1:
        e, act = en[0], ENABLES[en[0]]
        rest = inputs - {"D", e}
        if rest:
            raise ValueError(f"{sub.name}: inputs {', '.join(sorted(rest))} have no known role; give a Harness")
        if e in FLOP_CLOCKS:
            # D set with the clock low, captured by the rising edge at T_HOLD, then D moves away
            # (T_DATA) while the clock stays high: the flop must keep what it captured
            return Harness(out, {"D": "~s", e: "0"}, {"D": "s", e: "0"}, {"D": "~s", e: "1"},
                           first=(e,), inverting=inv)
        return Harness(out, {"D": "~s", e: str(act)}, {"D": "s", e: str(act)}, {"D": "~s", e: str(1 - act)},
                       first=(e,), inverting=inv)
    if inputs == {"A", "B"}:
        return Harness(out, {"A": "~s", "B": "~s"}, {"A": "s", "B": "s"}, {"A": "s", "B": "~s"}, inverting=None)
    raise ValueError(f"{sub.name}: cannot tell how to write and hold it from its inputs "
                     f"({', '.join(sorted(inputs))}); give a Harness")


def fmt(x: float) -> str:
    return f"{x:.6g}"


def pwl_points(sub: Subckt, h: Harness, s: int) -> dict[str, list[tuple[float, float]]]:
    """Input port -> PWL points that write state s (from the opposite one) and then hold it."""
    out = {}
    for p in sub.ports:
        if p in GROUND_PORTS or p in SUPPLY_PORTS or p == h.output or p in FLAGS:
            continue
        if p not in h.write:
            raise ValueError(f"{sub.name}: port {p} is neither supply, output nor driven by the harness")
        w = h.write[p]
        a, b, c = (h.level(x, s) * VDD for x in (h.pre.get(p, w), w, h.hold.get(p, w)))
        t = T_HOLD if p in h.first else T_DATA
        out[p] = [(0, a), (T_WRITE, a), (T_WRITE + EDGE, b), (t, b), (t + EDGE, c)]
    return out


def sources(sub: Subckt, h: Harness, s: int) -> list[str]:
    """Supply and input sources (connected by port name) that write state s and then hold it."""
    lines = [f"VVPWR vpwr 0 {VDD}"]
    for p, pts in pwl_points(sub, h, s).items():
        lines.append(f"VIN_{p} in_{p} 0 pwl(" + " ".join(f"{fmt(x)} {fmt(y)}" for x, y in pts) + ")")
    return lines


def alter_state(sub: Subckt, h: Harness, s: int) -> list[str]:
    """Control lines that switch the input sources of `sources` to state s (no re-parse)."""
    return [f"alter @VIN_{p}[pwl] = [ " + " ".join(f"{fmt(x)} {fmt(y)}" for x, y in pts) + " ]"
            for p, pts in pwl_points(sub, h, s).items()]


def port_nets(sub: Subckt, h: Harness) -> list[str]:
    """Top-level net of each port of `sub`, in the subckt's own order."""
    out = []
    for p in sub.ports:
        if p in GROUND_PORTS:
            out.append("0")
        elif p in SUPPLY_PORTS:
            out.append("vpwr")
        elif p == h.output:
            out.append("out")
        elif p in FLAGS:
            out.append(f"flag_{p.lower()}")
        else:
            out.append(f"in_{p}")
    return out


from .models import model_lib  # noqa: F401  (re-exported: one place for the models)


_AT = re.compile(r"^@@\s*(\S+)\s*(.*)$", re.M)


@dataclass
class Run:
    deck: Path
    log: str
    records: list[tuple[str, dict[str, str]]] = field(default_factory=list)
    seconds: float = 0.0


def run_deck(text: str, deck: Path) -> Run:
    """Run one ngspice deck in batch mode; parse its '@@ tag k=v ...' lines."""
    import time
    tools.require("ngspice")
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(text)
    t = time.monotonic()
    r = tools.ngspice_batch(deck.name, deck.parent)
    log = r.stdout + "\n" + r.stderr
    deck.with_suffix(".log").write_text(log)
    recs = []
    for m in _AT.finditer(r.stdout):
        kv = dict(x.split("=", 1) for x in m.group(2).split() if "=" in x)
        recs.append((m.group(1), kv))
    return Run(deck, log, recs, time.monotonic() - t)


def num(run: Run, rec: dict[str, str], key: str) -> float:
    """A number from a record; a missing or non-numeric value (failed measure) is an error."""
    v = rec.get(key)
    try:
        return float(v)
    except (TypeError, ValueError):
        tail = "\n".join(run.log.splitlines()[-25:])
        raise RuntimeError(f"ngspice deck {run.deck}: no value for {key} (got {v!r}); log tail:\n{tail}") from None
