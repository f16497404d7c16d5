"""Which cells the SEU and variation studies run on, and how a cell name becomes a netlist.

A name resolves to (netlist file, subckt, storage nodes):
- a library cell (with or without the ebpcell__ prefix): its schematic, storage from
  the schematic's '* storage:' line; with extracted=True the Magic extraction of the drawn cell
  with parasitic C (ebpcell.signoff.lvs.extract mode "c"), the same storage names (the layout
  must label them);
- the kit's latch sky130_fd_sc_hd__dlxtp_1: only ever its Magic extraction with parasitic C from the
  kit's GDS (ebpcell.kit: the build's build/kit/, else extracted into the workdir), whatever
  `extracted` says, with its two storage nodes read from the circuit (kit.latch_storage).
"""
from __future__ import annotations

from dataclasses import replace
from pathlib import Path

from .. import kit
from ..cells.schematic import schematic_path
from ..tech import tech
from .seu import Dut, dut

REFERENCES = ("ebpcell__dlat_1", kit.LATCH)                      # unhardened latches
HARDENED = ("ebpcell__dicelat_1", "ebpcell__tpdicelat_1", "ebpcell__cgclat_1")
OTHERS = ("ebpcell__celem2_1",)                                  # Qcrit only (not a latch)
LATCHES = REFERENCES + HARDENED                                  # the variation study
# damage: one interlocking/hold feedback wire cut: "DEV" ties the gate it drives off, "DEV=on"
# ties it on (the open wire's two worst cases)
DAMAGE = {
    "ebpcell__dicelat_1": ("XMN14",),     # X1 -> pull-down of X4 (X4 drives the output nfet)
    # the hold loop of X4 and X1 cut back to the first design's: the X1 wire into C5 (the
    # clock-gated hold C-element of X4) and the X5 wire into the X1 C-element, both tied on, so
    # X4 = !X3 and X1 = !X4 in hold; a strike on X3 then runs through X4 and X1 to Q. Measured
    # (T = 10 ps, pass charge): no single cut is caught; each hold device tied off (XMPB1,
    # XMNB1, XMPK1/2, XMNK2) or one wire tied on (X1 into C5; X4 into C2 with X1 into C5) holds,
    # since every held node is then either still driven or floats into a C-element that holds.
    "ebpcell__cgclat_1": ("XMPK2=on", "XMNK2=on", "XMPI1B=on", "XMNI1B=on"),
}
DEV_DICE = Path(__file__).resolve().parents[3] / "tests" / "cases" / "seu_dice" / "dice_latch.spice"
DEV_DAMAGE = ("XP2",)                     # dev DICE: X1 -> pull-up of X2 (X2 drives Q)


def hardened_flops() -> tuple[str, ...]:
    """The registry's flops whose ERR reports an upset of interlocked storage (seq err_window
    "upset", the DICE flop): hardened by construction, like HARDENED."""
    from ..cells.library import cells
    from .seqcells import describe
    return tuple(c.name for c in cells().values() if c.kind == "flop" and describe(c).err_window == "upset")


def full_name(cell: str) -> str:
    pre = tech().template.prefix
    if cell.startswith(pre) or cell.startswith("sky130_") or cell == "seu_dice":
        return cell
    return pre + cell


def resolve(cell: str, extracted: bool = False, workdir: Path | None = None, build: Path | None = None) -> Dut:
    """build: with extracted, read the extraction from this build folder only (build_extraction),
    never drawing and extracting the cell elsewhere."""
    if cell == "seu_dice":
        return dev_dice()
    name = full_name(cell)
    if name == kit.LATCH:
        # compared like for like: the kit's extraction, never its device-only netlist
        spice = kit.spice(name, workdir=workdir)
        return dut(spice, name, kit.latch_storage(spice, name))
    ref = schematic_path(name)
    if not ref.is_file():
        raise ValueError(f"unknown cell {cell!r}: no schematic {ref} and not the kit's {kit.LATCH}")
    schem = dut(ref, name)
    if not extracted:
        return schem
    if build is not None:
        spice = build_extraction(name, build)
    elif workdir is None:
        raise ValueError("extracted=True needs a workdir or a build")
    else:
        spice = extract_c(name, workdir)
    ext = dut(spice, name, schem.storage)
    return replace(ext, harness=schem.harness)


def resolve_all(cells, extracted: bool, workdir: Path) -> list[Dut]:
    """Each cell as `resolve` gives it, ours from their extraction when extracted=True (the kit's
    always), extracting into workdir/extract if the build has none."""
    return [resolve(c, extracted=extracted, workdir=Path(workdir) / "extract") for c in cells]


def build_extraction(name: str, build: Path) -> Path:
    """The cell's Magic extraction with C in a build folder (`make` writes build/spice/<cell>.spice)."""
    p = Path(build) / "spice" / f"{name}.spice"
    if not p.is_file():
        raise ValueError(f"--build={build} has no extraction of {name} ({p} is missing): run `make` "
                         f"first, or point --build at a build folder that has one")
    return p


def extract_c(name: str, workdir: Path) -> Path:
    """The library cell's Magic extraction with parasitic C: the sign-off's fresh build
    ($EBPCELL_BUILD/spice, same extraction mode) when there is one, else drawn and extracted
    here (one Magic run)."""
    import os

    import klayout.db as kdb
    build = os.environ.get("EBPCELL_BUILD")
    if build and (Path(build) / "spice" / f"{name}.spice").is_file():
        return Path(build) / "spice" / f"{name}.spice"

    from ..cells.library import get
    from ..signoff.lvs import extract
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    ly = kdb.Layout()
    ly.dbu = tech().dbu_um
    drawn = get(name).draw(ly)
    gds = workdir / f"{name}.gds"
    ly.write(str(gds))
    return extract(gds, [drawn.cell.name], workdir / "ext_c", mode="c")[drawn.cell.name]


def dev_dice() -> Dut:
    return dut(DEV_DICE, "seu_dice")


def damaged(d: Dut, devices: tuple[str, ...]) -> Dut:
    sub = d.sub
    for x in devices:
        dev, _, how = x.partition("=")
        if how not in ("", "on"):
            raise ValueError(f"damage {x!r}: write DEV (gate tied off) or DEV=on (tied on)")
        sub = sub.tie_off(dev, on=how == "on")
    return replace(d, sub=sub)
