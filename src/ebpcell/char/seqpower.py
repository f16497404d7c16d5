"""Energy per clock cycle of a latch or flop at a clock frequency and a data activity.

Bench: the clock (GATE / CLK) runs at PERIOD ns, 50 % duty, rising at k*PERIOD; D may change
once per cycle at 3/4 of the period (in the low phase: away from both clock edges, for a latch
while it is closed and for a flop well after its capture). Over CYCLES measured cycles D toggles
in exactly round(activity * CYCLES) of them, chosen by a seeded shuffle (the same cycles for
every cell, so cells are compared on the same pattern). Energy per cycle = VDD x the charge drawn
from the cell's VPWR over the measured cycles / CYCLES (after WARMUP cycles; each measured cycle
runs from a quarter period after its clock rise, so it holds its D change and the Q change after it), including the
energy that charges the load on Q (the cell's VPWR supplies it) but not the input drivers'.
Each (cell, activity) is a deck, an ngspice process, of its own: in one transient shared by all
copies, every copy's data edges force small steps on every other copy's matrix (measured at tt on
release3's five flops and the kit's dfxtp_1, two activities each, 2026-12-18: 153 CPU-s in one
deck, 55 CPU-s in twelve; the energies agree within 1.7e-3).
"""
from __future__ import annotations

import random
from pathlib import Path

from .corners import Corner, check_load, check_slew
from .netlist import instance, subckt_ports
from .nldm import ramp
from .seqcells import Seq
from .spice import Deck

PERIOD = 10.0          # ns (100 MHz)
CYCLES = 20           # 2 and 10 toggles at 10 % and 50 %: the pattern is exact; 40 cycles cost twice
                      # the CPU (release3's activity deck: 455 CPU-s) for the same kind of figure
WARMUP = 2
SEED = 20240601


def toggles(activity: float, cycles: int = CYCLES, seed: int = SEED) -> list[int]:
    """The cycles (0-based, sorted) in which D toggles."""
    if not 0.0 <= activity <= 1.0:
        raise ValueError(f"activity={activity} is outside [0, 1]")
    n = round(activity * cycles)
    order = list(range(cycles))
    random.Random(seed).shuffle(order)
    return sorted(order[:n])


def activity_decks(items: list[tuple[Seq, Path]], corner: Corner, prefix: str, activities=(0.1, 0.5),
                   slew: float = 0.1, load: float = 0.005, includes=()) -> list[tuple[Deck, list]]:
    """One deck per (cell, activity), named prefix_<base>_a<activity>; activity_results reads each."""
    return [activity_deck([(s, sp)], corner, f"{prefix}_{s.base}_a{a:g}", (a,), slew, load, includes)
            for s, sp in items for a in activities]


def activity_deck(items: list[tuple[Seq, Path]], corner: Corner, name: str, activities=(0.1, 0.5),
                  slew: float = 0.1, load: float = 0.005, includes=()) -> tuple[Deck, list]:
    """Every (cell, activity) of `items` as a copy in one transient (activity_decks: a deck each)."""
    check_slew(slew)
    check_load(load)
    v = corner.vdd
    r = ramp(slew)
    total = WARMUP + CYCLES
    # each measured cycle is [c*P + P/4, (c+1)*P + P/4): it holds the cycle's D change (3P/4) and
    # the clock edge after it, at which a latch opens / a flop captures and Q follows
    t0, t1 = WARMUP * PERIOD + PERIOD / 4, total * PERIOD + PERIOD / 4
    body, meas, index = [f"* {name}: energy per cycle at {1e3 / PERIOD:g} MHz"], [], []
    for s, sp in items:
        if s.type not in ("latch", "ff"):
            raise ValueError(f"cell {s.base}: the activity bench is for latch and ff cells, not {s.type}")
        ports = subckt_ports(sp, s.name)
        for a in activities:
            k = len(index)
            index.append((s, a, k))
            clk = ["0 0"]
            for c in range(1, total + 2):
                clk += [f"{c * PERIOD:g}n 0", f"{c * PERIOD + r:.6g}n {v:g}",
                        f"{c * PERIOD + PERIOD / 2:g}n {v:g}", f"{c * PERIOD + PERIOD / 2 + r:.6g}n 0"]
            level, dat = 0, ["0 0"]
            # warm-up cycles toggle D once so that Q is known; then the pattern
            for c in [0] + [WARMUP + x for x in toggles(a)]:
                t = c * PERIOD + 0.75 * PERIOD
                dat += [f"{t:g}n {level * v:g}", f"{t + r:.6g}n {(1 - level) * v:g}"]
                level = 1 - level
            nets = {"VGND": "0", "VNB": "0", "VPWR": f"vd{k}", "VPB": f"vd{k}", s.clock: f"c{k}", s.data: f"d{k}"}
            nets.update({o: f"o{k}_{o}" for o in s.outputs})
            body += [f"* copy {k}: {s.base} activity {a:g}", f"Vd{k} vd{k} 0 {v:g}",
                     f"Vc{k} c{k} 0 PWL({' '.join(clk)})", f"Vdd{k} d{k} 0 PWL({' '.join(dat)})",
                     instance(str(k), s.name, ports, nets)]
            body += [f"C{k}_{o} o{k}_{o} 0 {load:g}p" for o in s.outputs]
            meas.append((f"e{k}", f"INTEG i(Vd{k}) FROM={t0:g}n TO={t1:g}n"))
            meas.append((f"q{k}", f"FIND v(o{k}_{s.q}) AT={(total + 1) * PERIOD - 0.1:g}n"))
    body.append(f".tran 0.05n {(total + 1) * PERIOD + 0.5:g}n")
    body += [f".meas tran {n} {m}" for n, m in meas]
    inc = tuple(Path(p) for p in includes) + tuple(sorted({Path(sp) for _, sp in items} - {Path(p) for p in includes}))
    return Deck(name, body, [n for n, _ in meas], corner, inc), index


def expected_final(activity: float) -> int:
    """Q after the last measured cycle: one warm-up toggle plus the pattern's toggles."""
    return (1 + len(toggles(activity))) % 2


def activity_results(values: dict[str, float], index: list, corner: Corner) -> dict[str, dict[float, float]]:
    """base -> activity -> energy per cycle (pJ); Q must end at the value D last had."""
    from .spice import SimulationError
    v = corner.vdd
    out: dict[str, dict[float, float]] = {}
    for s, a, k in index:
        q = values[f"q{k}"]
        if (q > v / 2) != bool(expected_final(a)):
            raise SimulationError(f"activity bench: {s.base} at activity {a}: Q ends at {q:.3f} V, "
                                  f"expected {expected_final(a)}")
        out.setdefault(s.base, {})[a] = -values[f"e{k}"] * v / CYCLES * 1e12
    return out
