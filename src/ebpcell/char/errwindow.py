"""The ERR detection window of an error-detecting cell, measured by bisection.

D changes once, its 50 % crossing at offset x (ns) from the 50 % crossing of the active clock
edge (negative = before). ERR is read ERR_SAMPLE ns before the next active edge (as in the
functional bench). The window is the range of x for which ERR reads high; its two ends are found
by bisection between seq.err_late (inside: must raise ERR) and an outer point (must not), to
RESOLUTION, for D rising and D falling, in ONE ngspice process (.control loop) per cell and
corner. A window end that is not bracketed (the inside point does not raise ERR or the outer
one does) is an error naming it.

For a canary flop the window lies before the edge; its width (start to end) is the canary's
delay margin: data later than the start is flagged, data later than the end is missed by the
main flop as well (its own setup). Its start depends on what the canary holds: the canary's delayed
input moves slowly, and its slave's old value wins over a longer stretch of it. So a "before" window
has a second start, start_after_err: the earliest D change that raises ERR when the cycle before
ended with ERR high, the canary holding the NEW value (D went to the old value inside the window,
err_late before the edge before); it lies closer to the edge than the steady start (the
Liberty's err_window_start_after_err_* against err_window_start_*).

The Liberty carries each window (views/liberty.py, pin ERR: err_window_start_rise ...): the start
from the active edge; the end from the active edge for a "before" window and from the CLOSING edge
(CLK/GATE falling, PERIOD / 2 after the active edge here) for an "after" window, whose end is set
by the storage that closes there (edff's shadow latch, tdlat's delayed clock), so that it holds for
any high phase (signoff/libcheck.py re-measures it with another one).
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from .corners import Corner
from .netlist import instance, subckt_ports
from .nldm import ramp
from .seqbench import ERR_SAMPLE, FUNC_LOAD, FUNC_SLEW, PERIOD
from .seqcells import Seq
from .spice import Deck, SimulationError

RESOLUTION = 0.001        # ns
OUTER = {"after": (-2.0, PERIOD / 2 + 2.0), "before": (-3.0, 2.0)}   # ns: (earliest, latest) x tried
EDGE = 15.0               # ns: the active edge whose window is measured (edges at 5, 15, 25)
KIND = "ERR window"       # the decks' kind in the build's cost table


@dataclass
class Window:
    base: str
    corner: str
    d_rise: bool
    start: float              # ns: earliest x that raises ERR (to RESOLUTION)
    end: float                # ns: latest x that raises ERR
    start_after_err: float | None = None   # "before" windows: the start after a cycle that flagged

    @property
    def width(self) -> float:
        return self.end - self.start

    def liberty_end(self, err_window: str) -> float:
        """The end as the Liberty states it: from the closing edge for an "after" window."""
        return self.end - (CLOSING if err_window == "after" else 0.0)


CLOSING = PERIOD / 2      # ns from the active edge to the closing edge's 50 % point in window_deck


def steps(lo: float, hi: float) -> int:
    return max(1, math.ceil(math.log2((hi - lo) / RESOLUTION)))


def window_deck(s: Seq, spice: Path, corner: Corner, name: str, includes=(),
                hints: dict[tuple[bool, str], float] | None = None) -> tuple[Deck, list]:
    """The deck measuring every end of the cell's window. Each end is a bisection on a fixed grid:
    2^N leaves between err_late (inside) and the outer point, N = steps(), offsets computed from
    integer leaf indices. hints {(d_rise, side): ns from the active edge} (an earlier Liberty's
    entry): the hint's leaf is simulated first, and where its inside end raises ERR and its outer
    end does not, that leaf is the result without the bisection, which would end on the same leaf
    (ERR monotone in the offset between err_late and the outer point); else the bisection runs."""
    if not s.err or s.err_window not in OUTER:
        raise ValueError(f"cell {s.base}: no timing ERR window to measure (err={s.err!r}, "
                         f"err_window={s.err_window!r}; measured: {', '.join(OUTER)})")
    v = corner.vdd
    r = ramp(FUNC_SLEW)
    ports = subckt_ports(spice, s.name)
    nets = {"VGND": "0", "VNB": "0", "VPWR": "vdd", "VPB": "vdd", s.clock: "clk", s.data: "dat"}
    nets.update({o: f"o_{o}" for o in s.outputs})
    clk = [(0, 0)]
    for e in (5, 15, 25):
        clk += [(e - r / 2, 0), (e + r / 2, v), (e + PERIOD / 2 - r / 2, v), (e + PERIOD / 2 + r / 2, 0)]
    body = [f"* {name}: ERR window of {s.base}", f"Vdd vdd 0 {v:g}",
            "Vclk clk 0 PWL(" + " ".join(f"{t:.6g}n {x:g}" for t, x in clk) + ")",
            "Vdat dat 0 PWL(0 0 1n 0)", instance("0", s.name, ports, nets)]
    body += [f"C_{o} o_{o} 0 {FUNC_LOAD:g}p" for o in s.outputs]
    t_read = EDGE + PERIOD - ERR_SAMPLE
    lo_out, hi_out = OUTER[s.err_window]
    ctl = [".control", "set noaskquit"]
    names, index = [], []

    def run(x: str, d_rise: bool, flagged: bool = False) -> list[str]:
        a, b = (0, v) if d_rise else (v, 0)
        pwl = f"0 {a:g} $&ta {a:g} $&tb {b:g}"
        if flagged:           # D starts new and goes old err_late before the edge before: that cycle flags
            t0 = EDGE - PERIOD + s.err_late
            pwl = f"0 {b:g} {(t0 - r / 2) * 1e-9:.6g} {b:g} {(t0 + r / 2) * 1e-9:.6g} {a:g} $&ta {a:g} $&tb {b:g}"
        return [f"let tx = ({EDGE:g} + ({x}))", f"let ta = (tx - {r / 2:.6g})*1e-9", f"let tb = (tx + {r / 2:.6g})*1e-9",
                f"alter @vdat[pwl] = [ {pwl} ]",
                f"tran {0.01e-9:g} {(t_read + 0.2) * 1e-9:.6g}",
                f"meas tran ve find v(o_{s.err}) at={t_read * 1e-9:.6g}",
                f"let okv = ve gt {v / 2:g}", "set err = \"$&okv\"", "destroy all"]
    sides = [("start", lo_out), ("end", hi_out)] + ([("start_after_err", lo_out)] if s.err_window == "before" else [])
    for d_rise in (True, False):
        for side, outer in sides:
            k = len(index)
            index.append((d_rise, side))
            inside = s.err_late
            flagged = side == "start_after_err"
            n = steps(*sorted((inside, outer)))
            step = (outer - inside) / 2 ** n
            at = f"({inside:.9g} + ({{}})*({step:.12g}))"          # the offset of leaf index {}
            ctl += [f"* window {k}: D {'rise' if d_rise else 'fall'} {side}"]
            ctl += run(f"{inside:g}", d_rise, flagged) + ["set in_ok = \"$err\""]
            ctl += run(f"{outer:g}", d_rise, flagged) + ["set out_ok = \"$err\""]
            # bisection on leaf indices: leaf_a raises ERR (inside), leaf_b does not (outer)
            bisect = [f"let leaf_a = 0", f"let leaf_b = {2 ** n}", f"repeat {n}", "  let leaf_m = (leaf_a + leaf_b)/2",
                      "  let xm = " + at.format("leaf_m")]
            bisect += ["  " + l for l in run("xm", d_rise, flagged)]
            bisect += ["  if $err", "    let leaf_a = leaf_m", "  else", "    let leaf_b = leaf_m", "  end", "end"]
            h = (hints or {}).get((d_rise, side))
            j = None if h is None else round((h - inside) / step)
            if j is not None and 0 <= j < 2 ** n:
                ctl += [f"let xm = {at.format(j)}"] + run("xm", d_rise, flagged) + ["set h_in = \"$err\""]
                ctl += [f"let xm = {at.format(j + 1)}"] + run("xm", d_rise, flagged) + ["set h_out = \"$err\""]
                ctl += ["let hit = $h_in * (1 - $h_out)", "if hit", f"  let leaf_a = {j}", f"  let leaf_b = {j + 1}", "else"]
                ctl += ["  " + l for l in bisect] + ["end"]
            else:
                ctl += bisect
            ctl += [f"let xa = {at.format('leaf_a')}", f"let xb = {at.format('leaf_b')}",
                    f"echo w{k}_a = $&xa", f"echo w{k}_b = $&xb", f"echo w{k}_in = $in_ok", f"echo w{k}_out = $out_ok"]
            names += [f"w{k}_a", f"w{k}_b", f"w{k}_in", f"w{k}_out"]
    ctl += ["quit", ".endc"]
    return Deck(name, body + ctl, names, corner, tuple(includes) + (Path(spice),), kind=KIND, cell=s.base), index


def window_results(s: Seq, values: dict[str, float], index: list, corner: Corner, deck_name: str) -> list[Window]:
    got: dict[bool, dict[str, float]] = {}
    for k, (d_rise, side) in enumerate(index):
        where = f"{deck_name}: {s.base} D {'rise' if d_rise else 'fall'}, window {side}"
        if values[f"w{k}_in"] != 1:
            raise SimulationError(f"{where}: D at {s.err_late:+g} ns (err_late) does not raise {s.err}")
        if values[f"w{k}_out"] != 0:
            raise SimulationError(f"{where}: D at {OUTER[s.err_window][1 if side == 'end' else 0]:+g} ns "
                                  f"still raises {s.err}: the window is not bracketed")
        a, b = values[f"w{k}_a"], values[f"w{k}_b"]
        if abs(a - b) > RESOLUTION * (1 + 1e-6):
            raise SimulationError(f"{where}: bisection ended at a bracket of {abs(a - b) * 1e3:.3f} ps")
        got.setdefault(d_rise, {})[side] = a            # the last offset that still raised ERR
    return [Window(s.base, corner.name, dr, got[dr]["start"], got[dr]["end"], got[dr].get("start_after_err"))
            for dr in (True, False)]
