"""One comparison point for sequential cells, ours and the kit's, on the SAME benches.

At one corner, input slew and Q load (POINT), every cell gets: D->Q (latch, transparent: nldm's
bench with GATE at 1), clock->Q (seqchar edge bench), setup and hold (seqchar's bisection at
slew POINT on both pins), clock and data pin energy with Q unchanged, leakage per stored state,
and energy per cycle at 100 MHz with D toggling at ACTIVITIES (seqpower). The kit's cells are
given by their netlist path and run through exactly the same code.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from . import seqchar, seqpower
from .corners import corner as get_corner
from .nldm import tables_from, timing_deck
from .seqcells import Seq
from .spice import run_decks

POINT = (0.1, 0.005)          # ns, pF
ACTIVITIES = (0.1, 0.5)
KINDS = ("dq", "edge", "setup", "hold", "leak", "activity")    # what a Point holds, by bench


@dataclass
class Point:
    base: str
    corner: str
    d_q: tuple[float, float] | None = None          # ns (rise, fall), latch transparent
    clk_q: tuple[float, float] | None = None        # ns (rise, fall)
    arcs: dict[str, tuple[float, float]] = field(default_factory=dict)   # celem input -> (rise, fall)
    d_energy: float | None = None                   # pJ, internal, mean of Q rise and fall (D->Q)
    setup: tuple[float, float] | None = None        # ns (D rise, D fall)
    hold: tuple[float, float] | None = None
    leakage: float = 0.0                             # nW, mean over stored states
    cycle: dict[float, float] = field(default_factory=dict)   # activity -> pJ per cycle
    cin: dict[str, float] = field(default_factory=dict)       # pin -> pF (mean of rise and fall)


def point_decks(items: list[tuple[Seq, Path]], corner: str, includes=(), tag: str = "cmp", kinds=KINDS):
    """The decks of the comparison point for `items` at one corner, and how to read them (only the
    benches of `kinds`: the others' fields of each Point stay unset)."""
    unknown = set(kinds) - set(KINDS)
    if unknown:
        raise ValueError(f"kinds {sorted(unknown)}: known {', '.join(KINDS)}")
    c = get_corner(corner)
    slew, load = POINT
    decks, readers = [], []
    lat = [(s, sp) for s, sp in items if s.type == "latch"]
    if lat and "dq" in kinds:
        d, idx = timing_deck([(s, sp, [seqchar.transparent_arc(s)]) for s, sp in lat], c, f"{tag}_dq_{c.name}",
                             slews=(slew,), loads=(load,), includes=tuple(includes))
        decks.append(d)
        readers.append(("dq", d, idx))
    parts = []
    for s, sp in (items if "edge" in kinds else []):
        cs = seqchar.edge_copies(s, slews=(slew,), loads=(load,), err=False)
        for d, cl in seqchar.edge_decks(s, sp, c, f"{tag}_edge_{s.base}_{c.name}", copies=cs):
            d.includes = tuple(includes) + tuple(x for x in d.includes if x not in includes)
            decks.append(d)
            parts.append((d, cl))
    if parts:
        readers.append(("edge", None, parts))
    for s, sp in items:
        if s.type in ("latch", "ff"):
            for chk in [k for k in ("setup", "hold") if k in kinds]:
                dd, todo = seqchar.constraint_deck(s, sp, c, chk, f"{tag}_{chk}_{s.base}_{c.name}", slews=(slew,),
                                                   includes=[p for p in includes if Path(p) != Path(sp)])
                decks.append(dd)
                readers.append((chk, dd, (s, todo)))
    for d, li in (seqchar.leak_decks(items, c, f"{tag}_leak_{c.name}") if "leak" in kinds else []):
        d.includes = tuple(includes) + tuple(x for x in d.includes if x not in includes)
        decks.append(d)
        readers.append(("leak", d, li))
    clocked = [(s, sp) for s, sp in items if s.type in ("latch", "ff")]
    if clocked and "activity" in kinds:
        for d, ai in seqpower.activity_decks(clocked, c, f"{tag}_activity_{c.name}", ACTIVITIES, slew, load, includes):
            decks.append(d)
            readers.append(("activity", d, ai))
    return decks, readers


def read_points(values: dict, readers: list, corner: str) -> dict[str, Point]:
    c = get_corner(corner)
    slew, load = POINT
    out: dict[str, Point] = {}

    def pt(b):
        return out.setdefault(b, Point(b, c.name))
    for kind, d, idx in readers:
        v = values[d.name] if d is not None else None
        if kind == "dq":
            for b, tabs in tables_from(v, d, idx, c, slews=(slew,), loads=(load,)).items():
                t = tabs[0].tables
                pt(b).d_q = (t["cell_rise"][0][0], t["cell_fall"][0][0])
                pt(b).d_energy = (t["rise_power"][0][0] + t["fall_power"][0][0]) / 2
        elif kind == "edge":
            arcs, power = seqchar.edge_results([(values[dd.name], dd, cl) for dd, cl in idx], c,
                                               slews=(slew,), loads=(load,))
            for b, tabs in arcs.items():
                for t in tabs:
                    rf = (t.tables["cell_rise"][0][0], t.tables["cell_fall"][0][0])
                    if t.timing_type == "rising_edge":
                        pt(b).clk_q = rf
                    else:
                        pt(b).arcs[t.related] = rf
                        pt(b).cin[t.related] = sum(t.in_cap) / 2
            for b, pins in power.items():
                for pp in pins:
                    pt(b).cin[pp.pin] = sum(pp.cap) / 2
        elif kind in ("setup", "hold"):
            s, todo = idx
            con = seqchar.constraint_results(s, v, todo, kind, d.name, slews=(slew,))
            setattr(pt(s.base), kind, (con.rise[0][0], con.fall[0][0]))
        elif kind == "leak":
            for b, lk in seqchar.leak_results(v, idx, c).items():
                pt(b).leakage = sum(x for _, x in lk) / len(lk)
        elif kind == "activity":
            for b, e in seqpower.activity_results(v, idx, c).items():
                pt(b).cycle.update(e)
    return out


def compare(items: list[tuple[Seq, Path]], corners: list[str], workdir: Path, includes=(),
            jobs: int | None = None, kinds=KINDS) -> dict[str, dict[str, Point]]:
    """corner -> base -> Point, all corners' decks in one pool (the benches of `kinds`)."""
    plans = {k: point_decks(items, k, includes, kinds=kinds) for k in corners}
    values = run_decks([d for ds, _ in plans.values() for d in ds], workdir, jobs)
    return {get_corner(k).name: read_points(values, r, k) for k, (_, r) in plans.items()}


def transistors(spice: Path, subckt: str) -> int:
    """MOSFET instances (X lines of sky130_fd_pr__ fets) inside subckt `subckt` of `spice`."""
    import re
    text = re.sub(r"\n\+", " ", Path(spice).read_text())
    inside, n = False, 0
    for line in text.splitlines():
        toks = line.split()
        if not toks:
            continue
        if toks[0].lower() == ".subckt":
            inside = toks[1] == subckt
        elif toks[0].lower() == ".ends":
            inside = False
        elif inside and toks[0][0] in "Xx" and any(re.match(r"sky130_fd_pr__\w*fet", t) for t in toks):
            n += 1
    if n == 0:
        raise ValueError(f"{spice}: subckt {subckt} has no transistors")
    return n
