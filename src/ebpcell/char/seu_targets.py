"""Every net struck: the measurement behind the unmet targets seu.any_net_pass_charge.<cell> and
seu.any_net_100fC.<cell> (issue 13; issue 15 found strikes on internal clock nets, which the SEU
study's pass mark never strikes, upsetting every hardened latch below the pass charge).

Each hardened cell (seu_cells.HARDENED and the registry's hardened flops), from its Magic
extraction with C, is struck alone on every net that is not a supply or a primary input
(seu.struck_nets), in both held states, at each T of seu.TAUS_PS, at that T's pass charge (the SEU
study's: seu_report.MARGIN x the reference charge, measured here on the same references) and at
TARGET_FC. Held as the study's harness holds (seu_spice.harness_for): a latch closed with D at the
opposite value; a flop after its capturing rising edge, CLK high (master holding, slave
transparent) and D at the opposite value; the CLK-low phase is not struck here. Upset = Q on the
other side of VDD/2 seu.SETTLE after the strike, as everywhere in seu.py.

    python -m ebpcell.char.seu_targets [CELL ...] [--workdir D] [--jobs N]
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from . import seu, seu_cells, seu_report

TARGET_FC = 100.0      # the library's own target: no single strike of 100 fC on any net upsets


def target_cells() -> tuple[str, ...]:
    return seu_cells.HARDENED + seu_cells.hardened_flops()


def pass_charges(workdir: Path, taus=seu.TAUS_PS, corner: str = "tt", jobs: int | None = None) -> dict[float, float]:
    """T -> the SEU study's pass charge (fC): MARGIN x the reference charge, from the Qcrit of the
    reference latches (extracted) measured here."""
    refs = seu_cells.resolve_all(seu_cells.REFERENCES, True, workdir)
    qc = seu.qcrit(refs, Path(workdir), taus=taus, corner=corner, jobs=jobs)
    return {t: seu_report.MARGIN * seu_report.reference_charge(qc, [d.name for d in refs], t) for t in taus}


@dataclass(frozen=True)
class NetUpsets:
    """Single strikes on every net of one cell, one charge per T: which changed the stored state."""
    cell: str
    charge: dict[float, float]          # T (ps) -> charge (fC)
    strikes: tuple[seu.Strike, ...]

    @property
    def upsets(self) -> list[seu.Strike]:
        return [s for s in self.strikes if s.upset]

    @property
    def met(self) -> bool:
        return bool(self.strikes) and not self.upsets

    @property
    def text(self) -> str:
        """e.g. '3 of 40: CK, CKB' (upsetting (net, state, T) strikes of all, and their nets)."""
        nets = ", ".join(dict.fromkeys(s.nodes[0] for s in self.upsets)) or "none"
        return f"{len(self.upsets)} of {len(self.strikes)}: {nets}"

    @property
    def where(self) -> str:
        """Each upsetting strike as net Q=state T=tau."""
        return "; ".join(f"{s.nodes[0]} Q={s.state} T={s.tau_ps:g}" for s in self.upsets) or "none"


def every_net(duts: list[seu.Dut], charges: dict[str, dict[float, float]], workdir: Path, states=(0, 1),
              corner: str = "tt", jobs: int | None = None) -> dict[tuple[str, str], NetUpsets]:
    """(cell, charge name) -> NetUpsets, for named charge sets (name -> T -> fC): one ngspice
    process per (cell, T) strikes every net at every charge of that T in each held state."""
    taus = sorted({t for ch in charges.values() for t in ch})
    work = [j for d in duts for j in seu.net_jobs(d, {t: tuple(sorted({ch[t] for ch in charges.values() if t in ch}))
                                                     for t in taus}, states, corner)]
    # the largest decks first: the pool's last process is then a short one
    work.sort(key=lambda j: -len(j.sets) * len(j.dut.sub.body))
    strikes = seu.run_strikes(work, Path(workdir), jobs)
    return {(d.name, name): NetUpsets(d.name, ch, tuple(s for s in strikes if s.cell == d.name
                                                        and s.q_fc == ch.get(s.tau_ps)))
            for d in duts for name, ch in charges.items()}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ebpcell.char.seu_targets", description=__doc__.split("\n\n")[0])
    ap.add_argument("cells", nargs="*", help="cells (default: the hardened cells)")
    ap.add_argument("--workdir", default="build/char/seu_targets")
    ap.add_argument("--jobs", type=int)
    a = ap.parse_args(argv)
    try:
        duts = seu_cells.resolve_all(a.cells or target_cells(), True, Path(a.workdir))
    except ValueError as e:
        print(f"seu_targets: error: {e}", file=sys.stderr)
        return 2
    pq = pass_charges(Path(a.workdir), jobs=a.jobs)
    res = every_net(duts, {"pass_charge": pq, f"{TARGET_FC:g}fC": {t: TARGET_FC for t in pq}}, Path(a.workdir),
                    jobs=a.jobs)
    print("pass charge (fC): " + ", ".join(f"T={t:g} ps {q:.1f}" for t, q in pq.items()))
    for (cell, name), r in res.items():
        print(f"{cell} {name}: {'met' if r.met else 'NOT met'}, {r.text} [{r.where}]")
    return 0


if __name__ == "__main__":
    sys.exit(main())
