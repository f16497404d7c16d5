"""The kit's cells the project compares with, and how they are simulated: ONE list, ONE extraction.

Every report that puts a sky130_fd_sc_hd cell beside ours simulates the kit cell from
<build>/kit/<cell>.spice: Magic's extraction of the kit's own GDS (read by its $PDK_ROOT path,
never copied), with parasitic capacitance, by the same function and mode as our cells
(signoff.lvs.extract, mode "c"), written by the build's step "kit" in one Magic run for all of
them. The kit's libs.ref spice netlist has the devices only, no wiring and no junction areas, so
it is faster than the extraction on the comparison bench, by a range per kind of cell that
reports/kit_netlists.md measures (char.report_kit_netlists) and the README quotes; no report
compares with it. tests/test_kit_extracted.py reads it as the device fact check of the extraction
and as the fault its bench must catch.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .cells.library import Cell

PREFIX = "sky130_fd_sc_hd__"
GDS = "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
NETLIST = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"          # devices only
LIBERTY = "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
# every kit cell a report compares with (release1: the combinational and tie cells; release2, seu,
# variation, mc: the latch; release3 and the datasheets: the flop)
CELLS = tuple(PREFIX + b for b in ("inv_1", "inv_2", "inv_4", "buf_2", "buf_4", "conb_1", "dlxtp_1", "dfxtp_1"))
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
LATCH, FLOP = PREFIX + "dlxtp_1", PREFIX + "dfxtp_1"


def name(base: str) -> str:
    """The full name of a compared kit cell ('dlxtp_1' or 'sky130_fd_sc_hd__dlxtp_1')."""
    full = base if base.startswith(PREFIX) else PREFIX + base
    if full not in CELLS:
        raise ValueError(f"{base!r} is not a kit cell the project compares with; known: {', '.join(CELLS)}")
    return full


def short(cell: str) -> str:
    """A kit cell's name without the kit's prefix ('sky130_fd_sc_hd__dlxtp_1' -> 'dlxtp_1')."""
    return cell.removeprefix(PREFIX)


def extract(workdir: Path, cells=CELLS) -> dict[str, Path]:
    """The kit's `cells` extracted from the kit's GDS (by path) exactly as ours are: one Magic run
    of signoff.lvs.extract, mode "c" (devices, capacitance to substrate and coupling, capacitors in
    canonical order). Returns full name -> netlist in workdir."""
    from .signoff import lvs, tools
    return lvs.extract(tools.kit(GDS), [name(c) for c in cells], Path(workdir), mode="c")


def write_build(out: Path) -> Path:
    """The build step "kit": every compared kit cell's extraction into <out>/kit/<cell>.spice
    (returns that folder)."""
    import shutil

    from .files import atomic_write
    for c, src in extract(Path(out) / "work" / "kit_extract").items():
        atomic_write(Path(out) / "kit" / f"{c}.spice", lambda p, s=src: shutil.copyfile(s, p))
    return Path(out) / "kit"


def spice(cell: str, build: Path | None = None, workdir: Path | None = None) -> Path:
    """The extracted netlist of kit cell `cell`: <build>/kit/<cell>.spice (build: $EBPCELL_BUILD,
    default build/, as the sign-off reads it). A build without it is an error, unless `workdir`
    is given: then the kit cells are extracted there (one Magic run, the same function)."""
    from .signoff.library import NotBuilt, build_dir
    full = name(cell)
    p = Path(build or build_dir()) / "kit" / f"{full}.spice"
    if p.is_file():
        return p
    if workdir is None:
        raise NotBuilt(f"{p} is missing: run `make` (ebpcell build, step kit) first")
    here = Path(workdir) / "kit" / f"{full}.spice"
    return here if here.is_file() else extract(Path(workdir) / "kit")[full]


@dataclass
class KitCell(Cell):
    """A kit cell in the registry's form, for our characterisation benches; never drawn here (its
    area is the kit's Liberty's)."""
    area: float = 0.0

    @property
    def name(self) -> str:
        return self.base


def _never_drawn(ly):
    raise ValueError("a kit cell is never drawn here: its layout is the kit's GDS")


def cell(cell: str) -> KitCell:
    """Pins, function and storage of a kit cell as its own Liberty states them (the function a
    bench applies is the kit's, not ours): comb (an input), tie (constant outputs), latch or flop
    (a `latch` / `ff` group; Q is the pin whose function is the group's state)."""
    from .signoff import tools
    from .views.liberty import read_library
    full = name(cell)
    g = read_library(tools.kit(LIBERTY), [full]).one("cell", full)
    pins = {p.args[0]: p.attrs for p in g.find("pin")}
    ins = sorted(p for p, a in pins.items() if a.get("direction") == "input")
    outs = sorted(p for p, a in pins.items() if a.get("direction") == "output")
    fn = {p: pins[p]["function"] for p in outs if "function" in pins[p]}
    seq = {}
    for grp, typ, clock, data in (("latch", "latch", "enable", "data_in"), ("ff", "ff", "clocked_on", "next_state")):
        for s in g.find(grp):
            q = [p for p in outs if fn.get(p) == s.args[0]]
            seq = {"type": typ, "enable" if typ == "latch" else "clock": s.attrs[clock], "data": s.attrs[data],
                   "q": q[0]}
    kind = {"latch": "latch", "ff": "flop"}.get(seq.get("type"), "comb" if ins else "tie")
    if seq:
        fn = {}
    return KitCell(full, kind, _never_drawn, ins, outs, fn, seq, "sky130_fd_sc_hd (the kit's GDS, extracted)",
                   area=float(g.attrs["area"]))


def seq(cell_name: str):
    """The bench description (char.seqcells.Seq) of a kit latch or flop, from `cell`."""
    from .char.seqcells import describe
    return describe(cell(cell_name))


def latch_storage(netlist: Path, cell: str, q: str = "Q") -> tuple[str, str]:
    """The two storage nodes of a latch, read from its circuit (so any naming of the extraction
    works): n2 is the gate net of the output stage (the devices with a drain/source on Q), n1 the
    gate net of the inverter that drives n2 from the rails; they must close the loop: a device
    gated by n2 connects, through at most one more device in series, back to n1 (the clocked
    feedback inverter). dlxtp_1 extracted: n1 = a_560_47# (behind the input transmission path,
    holds D in hold), n2 = a_713_21# (= !n1, drives Q)."""
    from .char.seu_netlist import load
    sub = load(netlist, cell)
    devs = [d.nodes for d in sub.devices]                 # (d, g, s, b)

    def gate_of_drivers(net: str, from_rails: bool) -> str:
        gates = {g for d, g, s, _ in devs if net in (d, s) and (not from_rails or ({d, s} - {net}) <= set(SUPPLIES))}
        if len(gates) != 1:
            raise ValueError(f"{cell} ({netlist}): the devices driving {net} have gates {sorted(gates)}, not one net")
        return gates.pop()
    n2 = gate_of_drivers(q, True)
    n1 = gate_of_drivers(n2, True)
    reach = {x for d, g, s, _ in devs if g == n2 for x in (d, s)} - set(SUPPLIES)
    reach |= {x for d, g, s, _ in devs if reach & {d, s} for x in (d, s)}
    if n1 not in reach:
        raise ValueError(f"{cell} ({netlist}): {n2} does not feed back to {n1}: not a latch's storage loop")
    return n1, n2
