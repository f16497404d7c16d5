"""Regenerate reports/kit_netlists.md: the kit's device-only libs.ref netlist beside its extraction.

    python -m ebpcell.char.report_kit_netlists --out reports/kit_netlists.md [--build build] [--jobs N]

Every kit cell the reports compare with (ebpcell.kit.CELLS) that has a timing arc is simulated
from two netlists of the kit on the reports' own comparison bench: the kit's libs.ref spice
netlist (devices only: no wiring, no junction areas or perimeters) and the library build's Magic
extraction with parasitic C of the kit's GDS (<build>/kit/, what every report simulates). The
bench: tt_025C_1v80, input slew and output load at seqcompare.POINT (0.1 ns 20-80 %, 5 fF),
delay from the input's 50 % to the output's 50 %, rise and fall being the output's edges. The
combinational cells run on their characterisation's NLDM deck at that one point (the deck
reports/release1.md reads its table values from), the latch's D->Q (GATE held open) and the
flop's CLK->Q on char.seqcompare's benches (reports/release2.md, release3.md).

The README quotes the table "By kind" (how much faster the device-only netlist is, least and
most, per kind of cell); tests/test_kit_netlists.py holds the README to a fresh run of this
module and this module's figures to the independent bench (signoff.libcheck).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .. import kit as K
from ..signoff import tools
from .corners import corner as get_corner
from .logic import comb_arcs
from .nldm import bench_arcs, merge_worst, tables_from, timing_decks
from .report_check import Resolution, run_stamp
from .seqcompare import POINT, point_decks, read_points
from .spice import run_decks

CORNER = "tt_025C_1v80"
NETLISTS = ("libs.ref", "extracted")
# kit cell kind (ebpcell.kit.cell) -> the kind the README states one range for; a tie cell has no
# input, so no arc, and is named under the table
KINDS = {"comb": "combinational cells", "latch": "latch and flop", "flop": "latch and flop"}
RESOLUTION = Resolution()


@dataclass(frozen=True)
class Row:
    """One arc of one kit cell on both netlists: (output rise, output fall) delays in ns."""
    cell: str                       # full kit name
    kind: str                       # a value of KINDS
    arc: str                        # "A->Y"
    ref: tuple[float, float]        # the libs.ref netlist
    ext: tuple[float, float]        # the build's extraction

    @property
    def faster(self) -> tuple[float, float]:
        """How much faster the libs.ref netlist is, % of the extraction's delay (rise, fall)."""
        return faster(self.ext[0], self.ref[0]), faster(self.ext[1], self.ref[1])


def faster(extracted: float, libs_ref: float) -> float:
    """(extracted - libs_ref) / extracted, in %: how much faster the device-only netlist is."""
    if extracted <= 0 or libs_ref <= 0:
        raise ValueError(f"delays must be positive: extracted {extracted}, libs.ref {libs_ref}")
    return (extracted - libs_ref) / extracted * 100


def span(values) -> tuple[float, float]:
    """(least, most) of `values`; none is an error."""
    vs = list(values)
    if not vs:
        raise ValueError("no values to span")
    return min(vs), max(vs)


def timed_cells() -> tuple[list[str], list[str]]:
    """(the compared kit cells with a timing arc, those without: tie cells). A kit cell of another
    kind is an error: this report would have no bench for it."""
    timed, ties = [], []
    for n in K.CELLS:
        kind = K.cell(n).kind
        if kind not in KINDS and kind != "tie":
            raise ValueError(f"{n}: kind {kind!r}; this report benches {', '.join(KINDS)} (and names ties)")
        (timed if kind in KINDS else ties).append(n)
    return timed, ties


def netlist(cell: str, which: str, build: Path) -> Path:
    if which not in NETLISTS:
        raise ValueError(f"netlist {which!r}: known {', '.join(NETLISTS)}")
    return tools.kit(K.NETLIST) if which == "libs.ref" else K.spice(cell, build)


def measure(build_dir: Path, jobs: int | None, work: Path) -> list[Row]:
    """Every arc of every timed compared kit cell on both netlists, in one pool of ngspice
    processes (each netlist in decks of its own: the two define the same subckts)."""
    c = get_corner(CORNER)
    slews, loads = (POINT[0],), (POINT[1],)
    timed, _ = timed_cells()
    cells = {n: K.cell(n) for n in timed}
    comb = [n for n in timed if cells[n].kind == "comb"]
    seq = [n for n in timed if cells[n].kind != "comb"]
    plans = {}
    for which, tag in zip(NETLISTS, ("ref", "ext")):
        groups = [(cells[n], netlist(n, which, build_dir),
                   bench_arcs(cells[n].inputs, cells[n].functions, comb_arcs(cells[n].inputs, cells[n].functions)))
                  for n in comb]
        cdecks = timing_decks(groups, c, f"kitnl_{tag}", slews=slews, loads=loads) if groups else []
        sdecks, readers = point_decks([(K.seq(n), netlist(n, which, build_dir)) for n in seq], CORNER,
                                      tag=f"kitnl_{tag}", kinds=("dq", "edge"))
        plans[which] = (cdecks, sdecks, readers)
    values = run_decks([d for cd, sd, _ in plans.values() for d in [x for x, _ in cd] + sd], Path(work), jobs)
    got: dict[str, dict[tuple[str, str], tuple[float, float]]] = {}
    for which, (cdecks, _, readers) in plans.items():
        out = got.setdefault(which, {})
        tabs: dict = {}
        for d, ix in cdecks:
            tables_from(values[d.name], d, ix, c, slews=slews, loads=loads, out=tabs)
        for n in comb:
            for t in merge_worst(tabs[n]):
                out[(n, f"{t.related}->{t.pin}")] = (t.tables["cell_rise"][0][0], t.tables["cell_fall"][0][0])
        pts = read_points(values, readers, CORNER)
        for n in seq:
            s = K.seq(n)
            arc, rf = (f"{s.data}->{s.q}", pts[n].d_q) if s.type == "latch" else (f"{s.clock}->{s.q}", pts[n].clk_q)
            if rf is None:
                raise ValueError(f"{n} ({which}): the bench gave no {arc}")
            out[(n, arc)] = rf
    if got["libs.ref"].keys() != got["extracted"].keys():
        raise ValueError(f"the two netlists gave different arcs: {sorted(got['libs.ref'])} / "
                         f"{sorted(got['extracted'])}")
    return [Row(n, KINDS[cells[n].kind], arc, got["libs.ref"][(n, arc)], got["extracted"][(n, arc)])
            for n, arc in got["libs.ref"]]


def by_kind(rows: list[Row]) -> dict[str, tuple[list[str], tuple[float, float]]]:
    """kind -> (its cells, in the list's order; (least, most) libs.ref faster %, over rise and fall of every arc)."""
    out: dict[str, tuple[list[str], tuple[float, float]]] = {}
    for kind in dict.fromkeys(r.kind for r in rows):
        mine = [r for r in rows if r.kind == kind]
        out[kind] = (list(dict.fromkeys(r.cell for r in mine)), span(x for r in mine for x in r.faster))
    return out


def build(build_dir: Path, jobs: int | None, work: Path | None = None) -> dict:
    build_dir = Path(build_dir).resolve()
    _, ties = timed_cells()
    return dict(rows=measure(build_dir, jobs, Path(work) if work else build_dir / "work" / "kit_netlists"),
                ties=ties, jobs=jobs)


def render(r: dict) -> str:
    ps, pc = (lambda x: f"{x * 1e3:.1f}"), (lambda x: f"{x:.1f}")
    L = ["# The kit's libs.ref netlist beside its extraction", "",
         "Generated by `make kit-netlists` (`python -m ebpcell.char.report_kit_netlists --out reports/kit_netlists.md "
         "--build build`" + (f" --jobs {r['jobs']}" if r["jobs"] else "")
         + "); every number below comes from that run. "
         "Regenerate it with that command; do not edit it. " + run_stamp(), "",
         "Each kit cell the reports compare with (ebpcell.kit.CELLS) that has a timing arc, simulated from two "
         f"netlists of the kit: libs.ref = `$PDK_ROOT/sky130A/{K.NETLIST}` (devices only: no wiring, no junction "
         "areas or perimeters); extracted = the library build's Magic extraction with parasitic C of the kit's GDS "
         "(build/kit/, what every report simulates)."
         + "".join(f" {K.short(t)} (a tie cell: no input) has no arc." for t in r["ties"]), "",
         f"Bench (the reports' own): {CORNER}, a linear input edge of {POINT[0]:g} ns (20-80 %), {POINT[1] * 1e3:g} fF "
         "on the output, delay from the input's 50 % to the output's 50 %; rise and fall are the output's edges "
         "(Liberty cell_rise, cell_fall). The combinational cells on their characterisation's NLDM deck at that one "
         "point (reports/release1.md reads the same deck's table values), the latch's D->Q (GATE held open) and the "
         "flop's CLK->Q on ebpcell.char.seqcompare's benches (reports/release2.md, release3.md). "
         "libs.ref faster = (extracted - libs.ref) / extracted.", "",
         RESOLUTION.sentence(), "",
         "| cell | arc | libs.ref rise ps | libs.ref fall ps | extracted rise ps | extracted fall ps "
         "| libs.ref faster rise % | libs.ref faster fall % |",
         "|---|---|---|---|---|---|---|---|"]
    for row in r["rows"]:
        L.append(f"| {K.short(row.cell)} | {row.arc} | {ps(row.ref[0])} | {ps(row.ref[1])} | {ps(row.ext[0])} | "
                 f"{ps(row.ext[1])} | {pc(row.faster[0])} | {pc(row.faster[1])} |")
    L += ["", "## By kind", "",
          "Over the rise and fall of every arc of the kind's cells; the README quotes this table.", "",
          "| kind | cells | libs.ref faster, least % | libs.ref faster, most % |", "|---|---|---|---|"]
    for kind, (cells, (lo, hi)) in by_kind(r["rows"]).items():
        L.append(f"| {kind} | {', '.join(K.short(c) for c in cells)} | {pc(lo)} | {pc(hi)} |")
    return "\n".join(L) + "\n"


def main(argv: list[str] | None = None) -> int:
    from .report_cli import report_main
    return report_main("ebpcell.char.report_kit_netlists", __doc__, build, render, "build",
                       "the library build folder (default build, from `make`)", argv)


if __name__ == "__main__":
    raise SystemExit(main())
