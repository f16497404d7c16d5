"""Monte Carlo with the kit's own mismatch models (sky130.lib.spice section tt_mm).

What the kit varies there (read from libs.tech/combined/continuous/models_fet.spice): with
MC_MM_SWITCH=1, every instance of the 1.8 V MOSFETs gets its own threshold-voltage offset in
`delvto`: sw_mm_vth0_<device> * AGAUSS(0,1,1) / sqrt(l*w*mult), times a geometry factor (nfet_01v8:
sw_mm_vth0 = 3.356e-3, models_global.spice). Nothing else of these devices is varied by that
section (the tox and mobility mismatch lines are commented out in the kit), and the
special_nfet_01v8 devices of the kit's dlxtp_1 (libs.ref/sky130_fd_pr/spice/..._mismatch.corner)
have no AGAUSS term at all: only its ordinary nfet/pfet devices vary.

AGAUSS is drawn when ngspice expands the netlist, so one sample = one ngspice process with
`.option seed=<n>`; the seeds are spread by a hash of (base seed, sample), because ngspice's first
draw for neighbouring small seeds is nearly the same (measured: seeds 1 and 2 gave -0.1022 and
-0.1029 V on the first device). Every run prints each device's delvto, so the report proves
that two seeds give different device parameters and that one seed repeats exactly.

Every cell runs from its Magic extraction with parasitic C, ours and the kit's alike (like for
like): ours the library build's (EBPCELL_BUILD/spice, else drawn and extracted into the workdir), the
kit's dlxtp_1 from the kit's GDS (ebpcell.kit).
"""
from __future__ import annotations

import zlib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..signoff import tools
from . import seu_spice as sp
from . import variation as var
from .report_check import Resolution, run_stamp
from .seu import Dut

BASE_SEED = 20240417
MM_CORNER = "tt_mm"
N_SEEDS = 20            # seeds per cell in reports/mc.md
RESOLUTION = Resolution(note="Each sample's mismatch is drawn from its fixed seed: a regeneration draws the same "
                             "device offsets and repeats every run, so its statistics agree to the printed digit.")


def seed_of(k: int, base: int = BASE_SEED) -> int:
    return zlib.crc32(f"{base}/{k}".encode()) % 2_000_000_000 + 1


def deck(d: Dut, seed: int | None, corner: str = MM_CORNER) -> str:
    paths = [var.device_path(m.name, m.model) for m in d.sub.devices]
    half = sp.VDD / 2
    c = ["set noaskquit", "save v(out) v(in_D) i(vvpwr)", "op"]
    for i, p in enumerate(paths):
        c += [f"let a = @{p}[delvto]", f"echo @@ dev{i} delvto=$&a"]
    c += [f"tran 1e-12 {sp.fmt(var.PERIOD)} 0 10e-12",
          f"meas tran tr trig v(in_D) val={half} rise=1 targ v(out) val={half} rise=1",
          f"meas tran tf trig v(in_D) val={half} fall=1 targ v(out) val={half} fall=1",
          f"meas tran iavg avg i(vvpwr) from=0 to={sp.fmt(var.PERIOD)}",
          "echo @@ res tr=$&tr tf=$&tf iavg=$&iavg", "quit"]
    lib = sp.model_lib(corner, d.sub.models)
    return "\n".join([f"* mc {d.name} seed={seed} corner={corner}", lib,
                      *([f".option seed={seed}"] if seed is not None else []), d.sub.text(),
                      *var._sources(d), f"Xdut {' '.join(sp.port_nets(d.sub, d.harness))} {d.name}",
                      f"Cload out 0 {sp.fmt(var.C_LOAD)}", ".control", *c, ".endc", ".end", ""])


@dataclass
class McSample:
    seed: int | None
    corner: str
    delay: float
    power: float
    delvto: tuple[float, ...]


def run_sample(d: Dut, seed: int | None, workdir: Path, corner: str = MM_CORNER) -> McSample:
    run = sp.run_deck(deck(d, seed, corner), workdir / f"mc_{d.name}_{corner}_{seed}.sp")
    recs = dict(run.records)
    if "res" not in recs:
        raise RuntimeError(f"{run.deck}: no result; log tail:\n" + "\n".join(run.log.splitlines()[-25:]))
    dv = tuple(sp.num(run, recs.get(f"dev{i}", {}), "delvto") for i in range(len(d.sub.devices)))
    s = var._sample(run, recs["res"])
    return McSample(seed, corner, s.delay, s.power, dv)


@dataclass
class McResult:
    cell: str
    nominal: McSample          # corner tt, no mismatch
    samples: list[McSample]
    repeat: McSample           # the first seed run again

    def std(self, what: str) -> float:
        nom = getattr(self.nominal, what)
        return float(np.std([getattr(s, what) / nom for s in self.samples], ddof=1))

    @property
    def seeds_differ(self) -> bool:
        """Any two seeds give different device parameters (pairwise)."""
        dv = [s.delvto for s in self.samples]
        return all(dv[i] != dv[j] for i in range(len(dv)) for j in range(i + 1, len(dv)))

    @property
    def seed_repeats(self) -> bool:
        return self.repeat.delvto == self.samples[0].delvto and self.repeat.delay == self.samples[0].delay


def run_mc(duts: list[Dut], n: int, workdir: Path, procs: int | None = None) -> list[McResult]:
    """Per cell: the nominal (tt), n mismatch seeds, and the first seed again (in its own folder)."""
    seeds = [seed_of(k) for k in range(n)]
    work = [(d, None, "tt", "nominal") for d in duts] + [(d, s, MM_CORNER, "mm") for d in duts for s in seeds] \
        + [(d, seeds[0], MM_CORNER, "repeat") for d in duts]
    with ThreadPoolExecutor(max_workers=procs or tools.nproc()) as ex:
        res = list(ex.map(lambda a: run_sample(a[0], a[1], workdir / a[3], a[2]), work))
    k = len(duts)
    return [McResult(d.name, res[i], res[k + i * n: k + (i + 1) * n], res[k + k * n + i]) for i, d in enumerate(duts)]


def mc_markdown(res: list[McResult], n: int, command: str, seconds: float) -> str:
    L = ["# Monte Carlo with the kit's mismatch models", "",
         f"Generated by `{command}`; wall time {seconds:.0f} s on {tools.nproc()} cores. Regenerate it with "
         "that command; do not edit it. " + run_stamp(), "",
         __doc__.split("\n\n", 1)[1].strip(), "",
         f"{n} seeds per cell (ngspice .option seed = crc32('{BASE_SEED}/k')), corner {MM_CORNER}; nominal = "
         f"corner tt. Delay and power as in reports/variation.md, normalised to the nominal.", "",
         RESOLUTION.sentence(), "",
         "| cell | nominal delay (ps) | std delay | nominal power (uW) | std power | two seeds differ | "
         "one seed repeats | delvto of device 0, first 3 seeds (V) |", "|---|---|---|---|---|---|---|---|"]
    for r in res:
        dv = ", ".join(f"{s.delvto[0]:.5f}" for s in r.samples[:3])
        L.append(f"| {r.cell} | {r.nominal.delay * 1e12:.1f} | {r.std('delay'):.4f} | {r.nominal.power * 1e6:.2f} | "
                 f"{r.std('power'):.4f} | {'yes' if r.seeds_differ else 'NO'} | {'yes' if r.seed_repeats else 'NO'} | "
                 f"{dv} |")
    L.append("")
    return "\n".join(L)


def main(argv: list[str] | None = None) -> int:
    import argparse
    import sys
    import time

    from ..files import atomic_write
    from . import seu_cells
    ap = argparse.ArgumentParser(prog="python -m ebpcell.char.mc")
    ap.add_argument("--out", required=True)
    ap.add_argument("--n", type=int, default=N_SEEDS)
    ap.add_argument("--workdir", default="build/char/mc")
    ap.add_argument("cells", nargs="*", default=list(seu_cells.LATCHES))
    a = ap.parse_args(argv)
    if a.n < 2:
        print("python -m ebpcell.char.mc: error: --n must be >= 2", file=sys.stderr)
        return 2
    t0 = time.monotonic()
    res = run_mc(seu_cells.resolve_all(a.cells, True, Path(a.workdir)), a.n, Path(a.workdir))
    cmd = "python -m ebpcell.char.mc " + " ".join(argv if argv is not None else sys.argv[1:])
    text = mc_markdown(res, a.n, cmd, time.monotonic() - t0)
    atomic_write(Path(a.out), lambda p: p.write_text(text))
    print(text)
    return 0 if all(r.seeds_differ and r.seed_repeats for r in res) else 1


if __name__ == "__main__":
    import sys
    sys.exit(main())
