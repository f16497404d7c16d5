"""The kit cells every report compares with are the kit's GDS extracted as ours are (ebpcell.kit:
the build's build/kit/, Magic with parasitic C), never the kit's device-only libs.ref netlist
(issue 14).

- Each extraction carries parasitic capacitors (the libs.ref netlist carries none) and exactly the
  devices of the kit's libs.ref netlist: the same count and total W per model (a fact check of the
  extraction); a device dropped, or one 5 nm wider, is caught.
- The comparison bench of the reports (char.seqcompare at its POINT: input slew 0.1 ns, 5 fF on Q,
  tt_025C_1v80) on the extracted dlxtp_1 (D->Q, transparent) and dfxtp_1 (CLK->Q) lands within
  TOL of the kit's own tt Liberty at that point (bilinear in its tables); the device-only netlist
  does not, so a report that went back to it fails here, and neither do the extraction's figures
  doubled or (dlxtp_1) with rise and fall swapped.

Measured (ps, rise/fall; deviation from the kit Liberty):
    dlxtp_1 D->Q    kit Liberty 352.1/257.1   extracted 375.2/273.6 (+6.6/+6.4 %)
                                              devices only 269.7/200.3 (-23.4/-22.1 %)
    dfxtp_1 CLK->Q  kit Liberty 334.9/320.9   extracted 341.4/342.7 (+1.9/+6.8 %)
                                              devices only 234.7/202.2 (-29.9/-37.0 %)
TOL = 10 % lies above the largest deviation of the extractions (6.8 %) and far below the smallest
of the device-only netlist (22.1 %); a factor 2 is +100 %; dlxtp_1's rise and fall swapped are
-22 %/+46 %. dfxtp_1's rise and fall differ by 0.4 %, so no tolerance can see them swapped: the
swap is caught on dlxtp_1.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from ebpcell import kit
from ebpcell.signoff import tools

CORNER = "tt_025C_1v80"
TOL = 0.10
ARCS = {kit.LATCH: ("d_q", "D"), kit.FLOP: ("clk_q", "CLK")}        # Point field, related pin
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


# ------------------------------------------------------------ the extraction: C and devices

def _subckt(netlist: Path, cell: str) -> list[list[str]]:
    """Tokens of each element line of subckt `cell` (continuations joined)."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    out, inside = [], False
    for line in text.splitlines():
        toks = line.split()
        if not toks or toks[0].startswith("*"):
            continue
        if toks[0].lower() == ".subckt":
            inside = toks[1] == cell
        elif toks[0].lower().startswith(".ends"):
            inside = False
        elif inside:
            out.append(toks)
    if not out:
        raise ValueError(f"{netlist}: no subckt {cell}")
    return out


def _value(s: str) -> float:
    m = re.fullmatch(r"([-+\d.eE]+?)([fpnumk]?)", s.lower())
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


def devices(netlist: Path, cell: str) -> dict[str, tuple[int, float]]:
    """model -> (count, total W) of the sky130_fd_pr devices of `cell`. W in the netlist's own
    number (um: the models set scale=1u; '420000u' in the kit netlist, '0.42' in an extraction)."""
    out: dict[str, tuple[int, float]] = {}
    for toks in _subckt(netlist, cell):
        model = next((t for t in toks if t.startswith("sky130_fd_pr__")), None)
        if toks[0][0] in "Xx" and model:
            w = next(_value(t[2:]) for t in toks if t.lower().startswith("w="))
            n, tw = out.get(model, (0, 0.0))
            out[model] = (n + 1, tw + w)
    return out


def capacitors(netlist: Path, cell: str) -> int:
    return sum(1 for toks in _subckt(netlist, cell) if toks[0][0] in "Cc")


def same_devices(a: dict, b: dict) -> bool:
    return a.keys() == b.keys() and all(a[m][0] == b[m][0] and abs(a[m][1] - b[m][1]) < 1e-9 for m in a)


@pytest.mark.parametrize("cell", kit.CELLS, ids=kit.short)
def test_extraction_carries_parasitic_capacitance(cell):
    assert capacitors(kit.spice(cell), cell) > 0, f"{kit.spice(cell)}: no capacitors"
    assert capacitors(tools.kit(kit.NETLIST), cell) == 0          # what the device-only netlist lacks


@pytest.mark.parametrize("cell", kit.CELLS, ids=kit.short)
def test_extraction_has_the_kit_netlists_devices(cell):
    got, want = devices(kit.spice(cell), cell), devices(tools.kit(kit.NETLIST), cell)
    assert want and same_devices(got, want), f"{cell}: extracted {got}, the kit's netlist {want}"


@pytest.mark.parametrize("fault", ["one_device_dropped", "one_device_5nm_wider"])
def test_device_check_catches_a_planted_fault(fault, scratch):
    cell = kit.LATCH
    lines = kit.spice(cell).read_text().splitlines()
    i = next(k for k, line in enumerate(lines) if line.startswith("X") and "sky130_fd_pr__" in line)
    if fault == "one_device_dropped":
        del lines[i]
    else:
        lines[i] = re.sub(r"\bw=([\d.]+)", lambda m: f"w={float(m.group(1)) + 0.005:.3f}", lines[i])
    bad = scratch / "kit_planted" / f"{fault}.spice"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text("\n".join(lines) + "\n")
    assert not same_devices(devices(bad, cell), devices(tools.kit(kit.NETLIST), cell))


def test_latch_storage_is_read_from_the_circuit():
    """The SEU, variation and MC harnesses take the kit latch's storage nodes from its extraction's
    circuit; it finds the same loop in the kit's netlist (which names its nets the same way)."""
    got = kit.latch_storage(kit.spice(kit.LATCH), kit.LATCH)
    assert got == kit.latch_storage(tools.kit(kit.NETLIST), kit.LATCH)
    assert len(set(got)) == 2


# ------------------------------------------------------------ the comparison bench

@pytest.fixture(scope="module")
def bench(scratch):
    """netlist kind -> cell -> (rise, fall) ns of its arc on the comparison bench; one run each
    (the two netlists define the same subckts, so they run in decks of their own)."""
    from ebpcell.char.seqcompare import compare
    out = {}
    for what in ("extracted", "devices_only"):
        items = [(kit.seq(c), kit.spice(c) if what == "extracted" else tools.kit(kit.NETLIST)) for c in ARCS]
        pts = compare(items, [CORNER], scratch / "kit_bench" / what, kinds=("dq", "edge"))[CORNER]
        out[what] = {c: getattr(pts[c], field) for c, (field, _) in ARCS.items()}
    return out


def liberty(cell: str) -> tuple[float, float]:
    """(rise, fall) ns of the arc in the kit's own tt Liberty at the bench's point."""
    from ebpcell.char.report_release1 import interp
    from ebpcell.char.seqcompare import POINT
    from ebpcell.views.liberty import read_library, table, timing_group
    g = read_library(tools.kit(kit.LIBERTY), [cell]).one("cell", cell)
    t = timing_group(g, "Q", ARCS[cell][1])
    return tuple(interp(*table(t.one(q)), *POINT) for q in ("cell_rise", "cell_fall"))


def within(got, ref, tol: float = TOL) -> bool:
    return all(abs(g / r - 1) <= tol for g, r in zip(got, ref))


def _dev(got, ref) -> str:
    return "/".join(f"{(g / r - 1) * 100:+.1f} %" for g, r in zip(got, ref))


@pytest.mark.parametrize("cell", list(ARCS), ids=lambda c: f"{kit.short(c)}_{ARCS[c][1]}->Q_extracted_within_10pct")
def test_extracted_cell_meets_the_kits_liberty(cell, bench):
    got, ref = bench["extracted"][cell], liberty(cell)
    assert within(got, ref), f"{cell}: bench {got} ns vs the kit's Liberty {ref} ns ({_dev(got, ref)})"


@pytest.mark.parametrize("cell", list(ARCS), ids=lambda c: f"{kit.short(c)}_{ARCS[c][1]}->Q_devices_only_outside_10pct")
def test_device_only_netlist_is_caught(cell, bench):
    got, ref = bench["devices_only"][cell], liberty(cell)
    assert not within(got, ref), f"{cell}: the device-only netlist {got} ns passes against {ref} ({_dev(got, ref)})"


@pytest.mark.parametrize("cell, fault", [(kit.LATCH, "doubled"), (kit.LATCH, "rise_fall_swapped"),
                                         (kit.FLOP, "doubled")], ids=lambda x: kit.short(x) if x in ARCS else x)
def test_planted_fault_on_the_extracted_figures_is_caught(cell, fault, bench):
    r, f = bench["extracted"][cell]
    got = (2 * r, 2 * f) if fault == "doubled" else (f, r)
    assert not within(got, liberty(cell)), f"{cell} {fault}: {got} passes ({_dev(got, liberty(cell))})"


@pytest.mark.parametrize("factor, passes", [(1.101, False), (1.099, True), (0.899, False), (0.901, True)],
                         ids=["+10.1pct_fails", "+9.9pct_passes", "-10.1pct_fails", "-9.9pct_passes"])
def test_tolerance_at_its_limit(factor, passes):
    ref = liberty(kit.LATCH)
    assert within(tuple(x * factor for x in ref), ref) == passes
