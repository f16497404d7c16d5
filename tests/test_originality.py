"""Originality: no ebpcell cell is a copy of a kit sky130_fd_sc_hd cell (src/ebpcell/signoff/originality.py:
the two cells aligned on their devices in eight orientations; a copy when the XOR of each judged
layer, diffusion and poly, is at most LIMIT of their union).

- every library cell against every kit cell passes;
- the case c-xor-reframed-kit (tests/fixtures/c-xor-reframed-kit/README.md, from the shared cases):
  the kit's inv_1 devices in our inv_1 frame, moved up 0.68 um, is a copy of sky130_fd_sc_hd__inv_1;
- kit cells put into our cells' frames (our rails, wells and boundary kept) in other orientations and
  at offsets off the frame's origin, and kit cells copied whole, are found;
- the limit: one layer's share one grid step past LIMIT either way, the other layer exact, by area
  added and by area moved (the same area), is a copy on the inside and not on the outside;
- the worst judged layer decides, the nearest kit cell is the least score and the reported area bound
  the least, each with unequal inputs in both orders;
- no input: a cell with nothing on the compared layers, a kit GDS that is not there, one that is not
  a layout and one without kit cells stop with an error.
"""
from pathlib import Path

import klayout.db as kdb
import pytest

from ebpcell.cells.library import cells
from ebpcell.signoff import library as L
from ebpcell.signoff import originality as O
from ebpcell.signoff import tools
from ebpcell.tech import tech

CASE = Path(__file__).parent / "fixtures" / "c-xor-reframed-kit"
CELLS = list(cells())
KIT_INV = "sky130_fd_sc_hd__inv_1"

# The layers the case replaces (its README, step 2): the device and first-metal drawing of the cell
# with its contacts and implants; rails (met1), wells and the boundary stay ours.
REPLACED = [("diff", "drawing"), ("poly", "drawing"), ("licon1", "drawing"), ("li1", "drawing"),
            ("li1", "pin"), ("li1", "label"), ("mcon", "drawing"), ("npc", "drawing"), ("nsdm", "drawing"),
            ("psdm", "drawing"), ("hvtp", "drawing")]

TRANS = {"R0": kdb.Trans.R0, "R90": kdb.Trans.R90, "R180": kdb.Trans.R180, "R270": kdb.Trans.R270,
         "M0": kdb.Trans.M0, "M45": kdb.Trans.M45, "M90": kdb.Trans.M90, "M135": kdb.Trans.M135}


@pytest.fixture(scope="module")
def lib():
    return L.load()


@pytest.fixture(scope="module")
def kit_layout():
    ly = kdb.Layout()
    ly.read(str(tools.kit(O.KIT_GDS)))
    return ly


def reframed(frame_ly, frame: kdb.Cell, kit_ly, kit_name: str, trans: kdb.Trans):
    """A copy of `frame` (flattened) whose REPLACED layers hold the kit cell's shapes instead, put
    there by `trans` (dbu): the case's recipe, for any frame, kit cell and placement."""
    t = tech()
    ly = kdb.Layout()
    ly.dbu = frame_ly.dbu
    top = ly.create_cell(frame.name)
    top.copy_tree(frame)
    top.flatten(True)
    kit = kit_ly.cell(kit_name)
    assert kit is not None, kit_name
    for name, purpose in REPLACED:
        ld = t.layer(name, purpose)
        top.shapes(ly.layer(*ld)).clear()
        li = kit_ly.find_layer(*ld)
        if li is not None:
            for it in kit.begin_shapes_rec(li):
                top.shapes(ly.layer(*ld)).insert(it.shape(), kdb.ICplxTrans(trans) * it.trans())
    return ly, top


def case_cell(lib, kit_layout):
    """The case c-xor-reframed-kit: our inv_1 with the kit inv_1's shapes moved up 0.68 um."""
    return reframed(lib.layout, lib.cell("inv_1"), kit_layout, KIT_INV, kdb.Trans(0, 680))


# -- the library -------------------------------------------------------------------------------------
@pytest.mark.parametrize("base", CELLS)
def test_cell_is_not_a_kit_cell(lib, base, record_property):
    v = O.judge(lib.layout, lib.cell(base))
    near = (f"nearest {v.nearest.kit} {v.nearest.score:.3f}" if v.nearest else "no kit cell within the area bound")
    record_property("signoff", ("originality", base, len(v.copies),
                                ", ".join(f"copy of {c.kit} {c.orientation} {c.score:.3f}" for c in v.copies) or near))
    assert not v.copies, f"{base} is a copy of {v.copies}"
    assert v.aligned + v.ruled_out == len(O.kit_geometries(lib.layout.dbu))


# -- the case and planted copies ---------------------------------------------------------------------
def test_case_reframed_kit_inv_1_is_a_copy(lib, kit_layout, record_property):
    """c-xor-reframed-kit: the old whole-cell check found no match; the kit's inv_1 must be named."""
    assert "sky130_fd_sc_hd__inv_1" in (CASE / "README.md").read_text()
    ly, cell = case_cell(lib, kit_layout)
    hits = O.equal_kit_cells(ly, cell, 1.38, 4.08)         # the command
    record_property("damage", ("kit inv_1 devices in our inv_1 frame (c-xor-reframed-kit)", "inv_1",
                               "originality XOR", any(h.kit == KIT_INV for h in hits)))
    match = [h for h in hits if h.kit == KIT_INV]
    assert match, hits
    assert match[0].orientation == "R0" and match[0].offset_um == pytest.approx((0.0, 0.68))
    assert match[0].shares["diffusion"] == 0 and match[0].shares["poly"] == 0 and match[0].shares["li1"] == 0


# kit cell, orientation, our frame, where its oriented bounding box's lower left goes (dbu)
PLANTED = [("sky130_fd_sc_hd__buf_2", "M90", "buf_2", (35, 655)),
           ("sky130_fd_sc_hd__nand2_1", "R180", "inv_2", (0, 700)),
           ("sky130_fd_sc_hd__dfxtp_1", "M0", "edff_1", (460, 640)),
           ("sky130_fd_sc_hd__dlxtp_1", "R0", "dlat_1", (925, 690)),
           ("sky130_fd_sc_hd__nor2_1", "R90", "dicelat_1", (100, 900)),
           ("sky130_fd_sc_hd__conb_1", "R0", "tiehi", (0, 680))]


@pytest.mark.parametrize("kit_cell,orient,frame,at", PLANTED, ids=[f"{k[17:]}-{o}-in-{f}" for k, o, f, _ in PLANTED])
def test_kit_cell_in_our_frame_is_a_copy(lib, kit_layout, kit_cell, orient, frame, at, record_property):
    rot = kdb.Trans(TRANS[orient])
    box = kit_layout.cell(kit_cell).bbox().transformed(rot)
    ly, cell = reframed(lib.layout, lib.cell(frame), kit_layout, kit_cell,
                        kdb.Trans(at[0] - box.left, at[1] - box.bottom) * rot)
    hits = O.equal_kit_cells(ly, cell)
    record_property("damage", (f"kit {kit_cell[17:]} ({orient}) in our {frame} frame", frame, "originality XOR",
                               any(h.kit == kit_cell for h in hits)))
    assert any(h.kit == kit_cell for h in hits), hits


@pytest.mark.parametrize("kit_cell,orient", [(KIT_INV, "R0"), ("sky130_fd_sc_hd__buf_2", "M90"),
                                             ("sky130_fd_sc_hd__conb_1", "M0")])
def test_kit_cell_copied_whole_is_a_copy(kit_layout, kit_cell, orient, record_property):
    ly = kdb.Layout()
    ly.dbu = kit_layout.dbu
    fake = ly.create_cell("ebpcell__stolen")
    fake.copy_tree(kit_layout.cell(kit_cell))
    fake.flatten(True)
    fake.transform(kdb.Trans(TRANS[orient]))
    hits = O.equal_kit_cells(ly, fake)
    record_property("damage", ("kit cell copied as ours", kit_cell, "originality XOR", any(h.kit == kit_cell for h in hits)))
    assert any(h.kit == kit_cell for h in hits), hits


# -- the limit ---------------------------------------------------------------------------------------
def _layer(ly, cell, name) -> kdb.Region:
    r = kdb.Region()
    for k in O.LAYERS[name]:
        li = ly.find_layer(*tech().layer(k))
        if li is not None:
            r += kdb.Region(cell.begin_shapes_rec(li))
    return r.merged()


def _share(a: kdb.Region, b: kdb.Region) -> float:
    """XOR over union by klayout's own boolean operations (independent of the check's boxes)."""
    return (a ^ b).area() / (a | b).area()


def _top_edge(region: kdb.Region) -> kdb.Edge:
    """The highest horizontal edge of the region's outline."""
    return max((e for e in region.edges() if e.dy() == 0), key=lambda e: (e.y1, min(e.x1, e.x2)))


def _planted(lib, kit_layout, layer: str, kind: str, steps: int):
    """The case cell with `layer` changed by `steps` grid steps: 'added' puts a separate rectangle
    (0.2 um tall, `steps` grid steps wide) beside the devices; 'moved' cuts a strip `steps` grid
    steps deep off the layer's highest edge and puts a rectangle of the same area beside them."""
    ly, cell = case_cell(lib, kit_layout)
    g = tech().grid_dbu
    li = ly.layer(*tech().layer(O.LAYERS[layer][0]))
    region = _layer(ly, cell, layer)
    x0 = cell.bbox().right + 1000
    if kind == "added":
        extra = kdb.Box(x0, 1000, x0 + steps * g, 1200)
    else:
        e = _top_edge(region)
        x1, x2 = sorted((e.x1, e.x2))
        strip = kdb.Box(x1, e.y1 - steps * g, x2, e.y1)
        assert (region & kdb.Region(strip)).area() == strip.area(), "the strip lies inside the layer"
        cell.shapes(li).clear()
        cell.shapes(li).insert(region - kdb.Region(strip))
        extra = kdb.Box(x0, 1000, x0 + (x2 - x1), 1000 + steps * g)
    cell.shapes(li).insert(extra)
    return ly, cell


def _kit_inv(kit_layout, lib):
    return ((KIT_INV, O.geometry(kit_layout, kit_layout.cell(KIT_INV), lib.layout.dbu)),)


def _limit_steps(lib, kit_layout, layer, kind):
    """The grid steps whose share is the last at or below LIMIT and the first above it, with the
    shares (klayout XOR of the planted layer with the kit's, the kit inv_1 moved up 0.68 um); the
    share grows with the steps, so they are found by doubling, then halving."""
    kit_region = _layer(kit_layout, kit_layout.cell(KIT_INV), layer).moved(0, 680)

    def share(steps):
        ly, cell = _planted(lib, kit_layout, layer, kind, steps)
        return _share(_layer(ly, cell, layer), kit_region)
    lo, hi = 1, 2
    assert share(lo) <= O.LIMIT
    while share(hi) <= O.LIMIT:
        lo, hi = hi, 2 * hi
    while hi - lo > 1:
        mid = (lo + hi) // 2
        lo, hi = (mid, hi) if share(mid) <= O.LIMIT else (lo, mid)
    return (lo, share(lo)), (hi, share(hi))


LIMIT_CASES = [(layer, kind) for layer in O.DEVICE_LAYERS for kind in ("added", "moved")]


@pytest.mark.parametrize("layer,kind", LIMIT_CASES, ids=[f"{l}-{k}" for l, k in LIMIT_CASES])
def test_limit_one_step_each_side(lib, kit_layout, layer, kind, record_property):
    """One layer one grid step inside LIMIT (a copy) and one step past it (not), the other layer
    exact: the worst layer decides, and the share is the exact XOR over union."""
    (s_in, share_in), (s_out, share_out) = _limit_steps(lib, kit_layout, layer, kind)
    assert share_in <= O.LIMIT < share_out and share_out - share_in < 0.01, (share_in, share_out)
    other = [n for n in O.DEVICE_LAYERS if n != layer][0]
    kit = _kit_inv(kit_layout, lib)
    for steps, share, copy in ((s_in, share_in, True), (s_out, share_out, False)):
        ly, cell = _planted(lib, kit_layout, layer, kind, steps)
        c = O.compare(O.geometry(ly, cell), kit[0][1], cell.name, KIT_INV, ly.dbu)
        assert (c.orientation, c.offset_um) == ("R0", pytest.approx((0.0, 0.68)))
        assert c.shares[layer] == pytest.approx(share, abs=1e-12) and c.shares[other] == 0
        assert c.copy is copy and c.score == c.shares[layer]
        v = O.judge(ly, cell, kit)
        assert [x.kit for x in v.copies] == ([KIT_INV] if copy else []), (steps, share, v)
        if copy:
            record_property("damage", (f"kit inv_1 in our frame, {layer} {kind}: share {share:.4f} (LIMIT {O.LIMIT})",
                                       "inv_1", "originality XOR", bool(v.copies)))


# -- least and worst values, both orders ---------------------------------------------------------------
@pytest.mark.parametrize("worse", O.DEVICE_LAYERS)
def test_worst_layer_decides(lib, kit_layout, worse):
    """Diffusion at 0.1 and poly just past LIMIT, and the other way round: never a copy, the score
    is the larger share."""
    kit = _kit_inv(kit_layout, lib)
    (_, _), (s_out, _) = _limit_steps(lib, kit_layout, worse, "moved")
    ly, cell = _planted(lib, kit_layout, worse, "moved", s_out)
    other = [n for n in O.DEVICE_LAYERS if n != worse][0]
    # the other layer a little off too (well inside the limit)
    li = ly.layer(*tech().layer(O.LAYERS[other][0]))
    cell.shapes(li).insert(kdb.Box(-3000, 0, -2900, 200))
    c = O.compare(O.geometry(ly, cell), kit[0][1], cell.name, KIT_INV, ly.dbu)
    assert 0 < c.shares[other] < O.LIMIT < c.shares[worse]
    assert c.score == c.shares[worse] and not c.copy
    assert not O.judge(ly, cell, kit).copies


@pytest.mark.parametrize("order", ["near-first", "far-first"])
def test_nearest_is_the_least_score(lib, kit_layout, order):
    """Two kit candidates at unequal scores (the kit inv_1 itself and one with a poly strip cut off):
    the nearest is the exact one in either order, and only it is a copy."""
    ours = case_cell(lib, kit_layout)
    exact = _kit_inv(kit_layout, lib)[0][1]
    (_, _), (s_out, _) = _limit_steps(lib, kit_layout, "poly", "moved")
    moved_ly, moved_cell = _planted(lib, kit_layout, "poly", "moved", s_out)
    far = O.geometry(moved_ly, moved_cell).oriented("R0")
    # the far one is seen from its own origin: take it back by the case's 0.68 um
    far = O.Geometry({n: b - [0, 680, 0, 680] for n, b in far.boxes.items()}, dict(far.area),
                     {n: v - [0, 680] for n, v in far.vertices.items()})
    kit = (("a_exact", exact), ("b_far", far)) if order == "near-first" else (("a_far", far), ("b_exact", exact))
    v = O.judge(ours[0], ours[1], kit)
    assert v.nearest.kit.endswith("exact") and v.nearest.score == 0
    assert [c.kit for c in v.copies] == [v.nearest.kit]


@pytest.mark.parametrize("order", ["small-first", "large-first"])
def test_least_area_bound_is_reported(lib, kit_layout, order):
    """Two kit candidates ruled out by area (diffusion 2x and 3x ours): the least bound is 0.5."""
    ours = case_cell(lib, kit_layout)
    g = O.geometry(*ours)

    def scaled(k):
        return O.Geometry({n: b * k for n, b in g.boxes.items()}, {n: a * k * k for n, a in g.area.items()},
                          {n: v * k for n, v in g.vertices.items()})
    pair = [("x2", scaled(2)), ("x3", scaled(3))]
    v = O.judge(ours[0], ours[1], tuple(pair if order == "small-first" else pair[::-1]))
    assert v.ruled_out == 2 and v.aligned == 0 and not v.copies
    # diffusion and poly both scale by k^2 = 4 and 9: bounds 0.75 and 0.889
    assert v.least_bound == pytest.approx(0.75)


# -- no input ----------------------------------------------------------------------------------------
def test_empty_cell_is_an_error():
    ly = kdb.Layout()
    cell = ly.create_cell("ebpcell__empty")
    cell.shapes(ly.layer(*tech().layer("met1"))).insert(kdb.Box(0, 0, 1000, 1000))     # rails only
    with pytest.raises(ValueError, match="ebpcell__empty: nothing on"):
        O.equal_kit_cells(ly, cell)


def test_kit_not_there_is_an_error(lib, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(tools.ToolMissing):
        O.judge(lib.layout, lib.cell("inv_1"), O.kit_geometries(lib.layout.dbu))
    (tmp_path / "nokit" / "sky130A").mkdir(parents=True)
    with pytest.raises(tools.ToolMissing, match="missing PDK file"):
        O.kit_geometries(lib.layout.dbu)


def test_kit_gds_garbled_is_an_error(lib, tmp_path):
    text = tmp_path / "kit.gds"
    text.write_text("not a layout\n")
    with pytest.raises(ValueError, match="not a layout"):
        O.kit_geometries(lib.layout.dbu, text)
    other = tmp_path / "other.gds"
    ly = kdb.Layout()
    ly.create_cell("nokit__inv_1").shapes(ly.layer(65, 20)).insert(kdb.Box(0, 0, 500, 500))
    ly.write(str(other))
    with pytest.raises(ValueError, match="no sky130_fd_sc_hd__"):
        O.kit_geometries(lib.layout.dbu, other)


def test_table_command_bad_input(tmp_path, capsys):
    assert O.main([str(tmp_path / "none.gds")]) == 2
    (tmp_path / "x.gds").write_text("text")
    assert O.main([str(tmp_path / "x.gds")]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 2 and all(e.startswith("error: gds ") for e in err)
    assert not list(tmp_path.glob("*.md"))
