"""A cell against its own mirror image (issue 14): placers alternate row orientation, so every
cell meets a flipped copy of itself, shape for shape, across the shared VPWR and VGND rails.

1. The gate at its limit: a met2 via pad planted on fill_4's rail, its edge d from the cell's
   bottom (VGND) or top (VPWR) edge, stacked on its own mirror image (signoff.arrays.mirror_stacks):
   the two pads face each other 2d apart, so d = m2.2 / 2 passes and one grid step less fails, in
   both engines, at both rails.
2. The fault that was found: tpdicelat_1's met2 via pad 0.01 um above its bottom edge, planted
   back into the built cell, is caught by the mirror stacks in both engines, and the built cell
   without it is clean there.
"""
import klayout.db as kdb
import pytest

from ebpcell.signoff import library as L
from ebpcell.signoff.arrays import mirror_stacks, stack_sequence
from ebpcell.signoff.damage import copy_flat
from ebpcell.signoff.drc import run_drc
from ebpcell.tech import tech

STEP = tech().grid_dbu
HALF = -(-tech().r("m2.2") // 2)              # half the met2 spacing: the edge keep-out
RULE = {"magic": "met2.2", "klayout": "m2.2"}   # each engine's name of the met2 spacing rule
EDGES = ("bottom", "top")
CASES = [(edge, d) for edge in EDGES for d in (HALF, HALF - STEP)]


def case_id(edge: str, d: int) -> str:
    t = tech()
    return f"{edge}_{t.um(d):.3f}um_{'at' if d == HALF else 'under'}_{t.um(HALF):.3f}um_" \
           f"{'passes' if d == HALF else 'fails'}"


def plant_via_pad(ly: kdb.Layout, cell: kdb.Cell, x: int, edge: str, d: int) -> kdb.Box:
    """A via from the rail's met1 up to a square met2 pad (the router's via pad) whose edge is d
    from the cell's `edge`; its met1 pad joins the rail, so nothing floats. Returns the met2 box."""
    t = tech()
    H = t.frame.height
    via = t.r("via.1a")
    pad = via + 2 * t.r("m2.5")
    y0 = d if edge == "bottom" else H - d - pad
    m2 = kdb.Box(x, y0, x + pad, y0 + pad)
    c = m2.center()
    cell.shapes(ly.layer(*t.layer("met2"))).insert(m2)
    cell.shapes(ly.layer(*t.layer("met1"))).insert(m2)
    cell.shapes(ly.layer(*t.layer("via"))).insert(kdb.Box(c.x - via // 2, c.y - via // 2,
                                                          c.x - via // 2 + via, c.y - via // 2 + via))
    return m2


def seam_hits(errs, y_seam: int) -> list:
    """Violations within one met2 spacing of the row boundary at y_seam (um boxes, target
    coordinates): KLayout marks the gap across the seam, Magic the edges on either side of it."""
    t = tech()
    lo, hi = t.um(y_seam - t.r("m2.2")), t.um(y_seam + t.r("m2.2"))
    return [v for v in errs if v.box[1] <= hi + 1e-6 and v.box[3] >= lo - 1e-6]


def test_stack_sequence_meets_every_pair_at_both_rails():
    """Within the towers, each unordered pair of cells (a cell with itself too) faces across the
    VPWR rail (an unflipped row under a flipped one) and across the VGND rail, whichever
    orientation a tower starts on (they are stacked in one column)."""
    n = 5
    for start in (0, 1):
        met = {"VPWR": set(), "VGND": set()}
        for k in range(n):
            seq = stack_sequence(k, n)
            for row, (a, b) in enumerate(zip(seq, seq[1:])):
                met["VPWR" if (start + row) % 2 == 0 else "VGND"].add(frozenset((a, b)))
        pairs = {frozenset((a, b)) for a in range(n) for b in range(a, n)}
        assert met["VPWR"] == pairs and met["VGND"] == pairs, start


@pytest.fixture(scope="module")
def lib():
    return L.load()


@pytest.fixture(scope="module")
def limit_drc(lib, scratch):
    ly = lib.layout
    tap = lib.cell("tap")
    victim = lib.cell("fill_4")
    targets = {}
    for edge, d in CASES:
        c = copy_flat(ly, victim, ly, f"planted_{edge}_{d}")
        plant_via_pad(ly, c, (c.bbox().width() - 320) // 2, edge, d)
        targets[case_id(edge, d)] = (ly, mirror_stacks(ly, [c], tap, name=f"STACK_{edge}_{d}"))
    return run_drc(targets, scratch / "mirror_limits")


@pytest.mark.parametrize("engine", ["magic", "klayout"])
@pytest.mark.parametrize("edge,d", CASES, ids=[case_id(*c) for c in CASES])
def test_met2_edge_keepout_at_its_limit(limit_drc, edge, d, engine):
    H = tech().frame.height
    # the single tower: rows 0 (N), 1 (FS), 2 (N); bottom edges meet at the VGND seam between
    # rows 1 and 2, top edges at the VPWR seam between rows 0 and 1
    seam = 2 * H if edge == "bottom" else H
    errs = limit_drc.errors(case_id(edge, d), engine)
    assert not limit_drc.errors("<unplaced>")
    if d == HALF:
        assert errs == [], f"pad {tech().um(d)} um from the {edge} edge: {engine} reported {errs}"
    else:
        hits = [v for v in seam_hits(errs, seam) if RULE[engine] in v.rule]
        assert hits and len(hits) == len(errs), \
            f"pad {tech().um(d)} um from the {edge} edge: {engine} must report {RULE[engine]} at the seam only: {errs}"


def _clear_x(ly: kdb.Layout, cell: kdb.Cell, size: int) -> int:
    """The first x (on the router's column grid) where a via pad at the cell's bottom edge keeps
    m2.2 from the cell's met2 and m1.2 from met1 other than the VGND rail."""
    t = tech()
    f = t.frame
    m2 = kdb.Region(cell.begin_shapes_rec(ly.layer(*t.layer("met2")))).merged()
    m1 = kdb.Region(cell.begin_shapes_rec(ly.layer(*t.layer("met1")))).merged()
    rail = kdb.Region(kdb.Box(cell.bbox().left, -f.rail_half, cell.bbox().right, f.rail_half))
    m1 = m1 - m1.interacting(rail)
    for i in range(1, cell.bbox().width() // f.col_pitch):
        x = i * f.col_pitch - size // 2
        probe = kdb.Region(kdb.Box(x, 10, x + size, 10 + size))
        if (probe.sized(t.r("m2.2")) & m2).is_empty() and (probe.sized(t.r("m1.2")) & m1).is_empty():
            return x
    raise AssertionError(f"{cell.name}: no room for a pad at its bottom edge")


@pytest.fixture(scope="module")
def fault_drc(lib, scratch):
    """tpdicelat_1 as built, and with the fault found in issue 14 planted back (a met2 via pad
    0.01 um above its bottom edge), each in mirror stacks."""
    ly = lib.layout
    tap = lib.cell("tap")
    built = lib.cell("tpdicelat_1")
    bad = copy_flat(ly, built, ly, "tpdicelat_1_met2_edge")
    plant_via_pad(ly, bad, _clear_x(ly, bad, 320), "bottom", tech().dbu(0.01, "planted"))
    return run_drc({"built": (ly, mirror_stacks(ly, [built], tap, name="STACK_BUILT")),
                    "planted": (ly, mirror_stacks(ly, [bad], tap, name="STACK_PLANTED"))},
                   scratch / "mirror_fault")


@pytest.mark.parametrize("engine", ["magic", "klayout"])
def test_met2_fault_planted_back_is_caught(fault_drc, engine):
    H = tech().frame.height
    assert fault_drc.errors("built", engine) == []
    hits = [v for v in seam_hits(fault_drc.errors("planted", engine), 2 * H) if RULE[engine] in v.rule]
    assert hits, f"{engine} missed met2 0.01 um above tpdicelat_1's bottom edge against its mirror image: " \
                 f"{fault_drc.errors('planted', engine)}"
