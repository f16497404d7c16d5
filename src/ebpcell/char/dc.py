"""DC benches on extracted netlists: the functional check and leakage per input state.

Functional check (combinational cells): every input combination is applied with ideal sources
and the unloaded outputs must be at least HIGH_FRAC*VDD where the function says 1 and at most
LOW_FRAC*VDD where it says 0.
Tie cells: the output must hold HI >= HIGH_FRAC*VDD while SOURCING TIE_CURRENT and LO <=
LOW_FRAC*VDD while SINKING it (TIE_CURRENT = 10 uA, a stated test current: tie outputs drive gates,
which draw only leakage, so 10 uA is a wide margin), and also unloaded.
Leakage: VDD times the current drawn from the cell's VPWR source in each state (input sources
and the bias pins are excluded), in nW, with gmin spice.LEAKAGE_GMIN (far below the leakage;
ngspice's default 1e-12 S would be most of it: see there).
The copies of all cells of one corner run in one ngspice process, a deck of their own (.tran of
10 ms with constant sources, read at T_SETTLED and T_READ: see there), apart from the timing decks
so that only this deck carries the leakage gmin.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from .corners import Corner, corner as get_corner
from .logic import evaluate, states, when
from .netlist import instance, subckt_ports
from .spice import LEAKAGE_OPTIONS, Deck, run_decks

HIGH_FRAC, LOW_FRAC = 0.9, 0.1
TIE_CURRENT = 10e-6          # A
# The copies sit at constant inputs; outputs and the VPWR current are read at T_READ and the current
# also at T_SETTLED: the two must agree within LEAK_AGREE (else an error). Leakage is read after ms,
# not at 1 ns: with gmin 1e-18 a node between two off devices settles through leakage alone, and a
# 1 ns reading kept the initial operating point's guess (buf_4 state A: 3.385 pW alone in a deck,
# 3.52 among every cell, 4.25 in the build's deck; 3.525 pW in all three at 1 ms).
T_READ = 10e-3               # s
T_SETTLED = 5e-3             # s
LEAK_AGREE = 0.01


@dataclass
class DcCopy:
    base: str
    state: dict[str, int]
    load: str                # "" | "source" | "sink"
    expect: dict[str, int]   # output -> 0/1
    k: int = 0
    prefix: str = "dc"


@dataclass
class DcResult:
    base: str
    ok: bool
    detail: str
    leakage: list[tuple[str, float]] = field(default_factory=list)   # (when, nW), state order


def _copies(cell) -> list[DcCopy]:
    if cell.kind == "tie":
        out = []
        for pin, f in sorted(cell.functions.items()):
            v = int(f.strip())
            out.append(DcCopy(cell.base, {}, "", {pin: v}))
            out.append(DcCopy(cell.base, {}, "source" if v else "sink", {pin: v}))
        return out
    if cell.kind != "comb":
        raise ValueError(f"cell {cell.base}: kind {cell.kind!r} has no DC functional bench (comb and tie only)")
    return [DcCopy(cell.base, st, "", {o: evaluate(f, st) for o, f in sorted(cell.functions.items())})
            for st in states(cell.inputs)]


def dc_parts(items: list[tuple[object, Path]], corner: Corner, p: str = "dc") -> tuple[list[str], list, list[DcCopy]]:
    """Circuit lines, [(name, .meas text)] and copies of the DC bench; every net, element and
    measurement name starts with `p` so the parts can join another deck."""
    v = corner.vdd
    body = [f"V{p}hi {p}hi 0 {v:g}"]
    meas, copies = [], []
    for cell, sp in items:
        ports = subckt_ports(sp, cell.name)
        for c in _copies(cell):
            k = len(copies)
            c.k = k
            copies.append(c)
            c.prefix = p
            nets = {"VGND": "0", "VNB": "0", "VPWR": f"{p}vd{k}", "VPB": f"{p}vd{k}"}
            nets.update({i: (f"{p}hi" if c.state[i] else "0") for i in cell.inputs})
            nets.update({o: f"{p}o{k}_{o}" for o in cell.outputs})
            body.append(f"V{p}d{k} {p}vd{k} 0 {v:g}")
            body.append(instance(f"{p}{k}", cell.name, ports, nets))
            for o in cell.outputs:
                # the load is on the output under test only (a tie cell with HI and LO, the kit's
                # conb_1, is tested one output per copy)
                if c.load == "source" and o in c.expect:     # current flows out of the output into ground
                    body.append(f"I{p}l{k} {p}o{k}_{o} 0 DC {TIE_CURRENT:g}")
                elif c.load == "sink" and o in c.expect:     # current flows from the supply into the output
                    body.append(f"I{p}l{k} {p}hi {p}o{k}_{o} DC {TIE_CURRENT:g}")
                meas.append((f"{p}v{k}_{o}", f"FIND v({p}o{k}_{o}) AT={T_READ:g}"))
            meas.append((f"{p}i{k}", f"FIND i(V{p}d{k}) AT={T_READ:g}"))
            meas.append((f"{p}j{k}", f"FIND i(V{p}d{k}) AT={T_SETTLED:g}"))
    return body, meas, copies


def dc_deck(items: list[tuple[object, Path]], corner: Corner, name: str) -> tuple[Deck, list[DcCopy]]:
    """A deck of its own holding every DC copy of every (cell, extracted spice) in `items`, run
    with the leakage options (spice.LEAKAGE_OPTIONS: gmin and abstol far below the leakage read)."""
    body, meas, copies = dc_parts(items, corner)
    body = body + [f".tran {T_READ / 10:g} {T_READ:g}"] + [f".meas tran {n} {m}" for n, m in meas]
    return Deck(name, body, [n for n, _ in meas], corner, tuple(sorted({sp for _, sp in items})),
                options=LEAKAGE_OPTIONS, kind="function and leakage (DC)",
                cell=items[0][0].base if len(items) == 1 else ""), copies


def judge(cells: dict, copies: list[DcCopy], values: dict[str, float], corner: Corner) -> dict[str, DcResult]:
    v = corner.vdd
    res: dict[str, DcResult] = {}
    for c in copies:
        r = res.setdefault(c.base, DcResult(c.base, True, ""))
        bad = []
        for o, want in c.expect.items():
            got = values[f"{c.prefix}v{c.k}_{o}"]
            lim = HIGH_FRAC * v if want else LOW_FRAC * v
            if (want and got < lim) or (not want and got > lim):
                cond = when(c.state) or "no inputs"
                load = {"source": f", sourcing {TIE_CURRENT * 1e6:g} uA", "sink": f", sinking {TIE_CURRENT * 1e6:g} uA"}.get(c.load, "")
                bad.append(f"{o}={got:.4f} V at {cond}{load} (expected {want}: "
                           f"{'>=' if want else '<='} {lim:.4f} V)")
        if bad:
            r.ok = False
            r.detail += ("; " if r.detail else "") + "; ".join(bad)
        if c.load == "":
            i1, i0 = values[f"{c.prefix}i{c.k}"], values[f"{c.prefix}j{c.k}"]
            if abs(i1 - i0) > LEAK_AGREE * abs(i1) + 1e-15:
                from .spice import SimulationError
                raise SimulationError(f"DC bench: {c.base} at {when(c.state) or 'no inputs'}: VPWR current "
                                      f"{i0:.4g} A at {T_SETTLED:g} s, {i1:.4g} A at {T_READ:g} s: not settled")
            r.leakage.append((when(c.state), -i1 * v * 1e9))
    for base, r in res.items():
        if r.ok:
            n = sum(1 for c in copies if c.base == base)
            r.detail = f"{n} DC case(s) pass at {corner.name} (high >= {HIGH_FRAC}*VDD, low <= {LOW_FRAC}*VDD)"
    return res


def tech_prefix() -> str:
    from ..tech import tech
    return tech().template.prefix


def run_dc(items: list[tuple[object, Path]], corner, workdir: Path) -> dict[str, DcResult]:
    """Functional check + leakage of all (cell, spice) items at one corner, one ngspice process."""
    c = get_corner(corner)
    deck, copies = dc_deck(items, c, f"dc_{c.name}")
    values = run_decks([deck], workdir)[deck.name]
    return judge({cell.base: cell for cell, _ in items}, copies, values, c)


def check_function(cell_base: str, spice_path: Path, corner: str, workdir: Path | None = None) -> tuple[bool, str]:
    """Functional check of one cell's extracted netlist at one corner -> (ok, detail). Sequential
    cells (a Cell.seq type, or a known Release-2/3 name not yet registered) run the transient
    bench of seqbench.check_sequential."""
    from ..cells.library import cells as registry, get
    from .seqcells import DEFAULTS
    base = cell_base.removeprefix(tech_prefix())
    reg = registry()
    if (base in reg and (reg[base].seq or {}).get("type")) or (base not in reg and base in DEFAULTS):
        from .seqbench import check_sequential
        return check_sequential(base, spice_path, corner, workdir)
    cell = get(cell_base)
    c = get_corner(corner)
    spice_path = Path(spice_path)
    wd = Path(workdir) if workdir else spice_path.parent / "char_function"
    deck, copies = dc_deck([(cell, spice_path)], c, f"function_{cell.base}_{c.name}")
    values = run_decks([deck], wd)[deck.name]
    r = judge({cell.base: cell}, copies, values, c)[cell.base]
    return r.ok, r.detail
