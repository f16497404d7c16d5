"""Physical sign-off gates at their limits (issue 13): each gate is shown cases one grid step past
its limit, on each side and of each kind, that must fail, and cases just inside that must pass.
The limit and the case stand side by side in each test id.

1. Latch-up tap distance, Magic drc(full) LU.2 (n-diffusion to p-tap) and LU.3 (p-diffusion to
   n-tap). How Magic measures it (sky130A.tech, templayers ptap_reach/ntap_reach, and measured
   here): from the tap's licon (psc/nsc: a licon on tap, not the tap diffusion) the reach is grown
   in square steps (grow = per axis, the L-infinity metric) by 14.915 um = 15.0 um less half the
   0.17 um licon, through no n-well (p-tap) or only n-well (n-tap); n/p-diffusion (not the
   channel) outside the reach is the error. So a diffusion edge up to 15.000 um from the licon
   centre along each axis passes (equality passes, although the rule text says "< 15.0um") and
   15.005 um fails; a p-tap in the next row reaches exactly as far along the row although the
   far corner of the diffusion is 1.49 um off vertically (15.069 um away in a straight line).
2. LEF pins against the layout (signoff/lefcheck.py).
3. netgen's property tolerance of our set-up (signoff/netgen_setup.tcl): W and L within 1 %,
   measured as |a - b| / mean(a, b) (netgen prints it as delta), nf exact.
4. DRC counts: one width and one spacing violation, as signoff/drc.py reports them.
"""
import math
import re

import klayout.db as kdb
import pytest

from ebpcell.cells.library import cells
from ebpcell.cells.schematic import schematic_path
from ebpcell.pcells import coerce, draw_pcell, fet_netlist
from ebpcell.signoff import library as L
from ebpcell.signoff import lvs
from ebpcell.signoff.arrays import _place, width
from ebpcell.signoff.damage import copy_flat
from ebpcell.signoff.drc import run_drc
from ebpcell.signoff.lefcheck import check_macro, parse_lef
from ebpcell.tech import tech

ALL = cells()
STEP = tech().grid_dbu                      # one manufacturing grid step, dbu


def um(dbu: int) -> str:
    return f"{tech().um(dbu):.3f}um"


def case_id(value: int, limit: int, passes: bool) -> str:
    side = "over" if value > limit else "under" if value < limit else "at"
    return f"{um(value)}_{side}_{um(limit).replace('.000um', 'um')}_{'passes' if passes else 'fails'}"


@pytest.fixture(scope="module")
def lib():
    return L.load()


# -- 1. latch-up tap distance ----------------------------------------------------------------------
# A row of the tap cell, fill_1 cells and inv_1 (whose n- and p-diffusion end at the same x, as
# in every cell of the library but dicedff_1), with no tap after it: the diffusion's far edge is
# D from the tap's licon centre. The row's pitch is the 0.46 um site, so D is set to the grid step
# by letting neighbouring fill_1 cells overlap (each by less than the fill's width less its mcon
# and ct.2, so their mcons stay ct.2 apart and the row stays DRC-clean). To find LU.2 alone, a tap cell in the mirrored row above (which
# shares the n-well) serves the p-diffusion; for LU.3 alone, one in the mirrored row below (which
# shares the p-well, no n-well between) serves the n-diffusion. The row then runs on past the
# victim by more than the latch-up distance, so that tap's other kind cannot reach round the
# n-well's end. "next_row": the row has no tap; the p-tap is in the row below, off to the left.
LIMIT = tech().dbu(tech().latchup["max_distance"], "latchup max_distance")
LU2, LU3 = tech().latchup["rule"].split("/")
VICTIM = "inv_1"


def _lu_row(ly, parts, name: str, D: int, kind: str):
    """The row of `kind` (both / LU.2 / LU.3 / next_row) with the victim's diffusion edge D from
    the licon centre of the tap that serves it; returns (cell, measured D of n-, of p-diffusion)."""
    t = tech()
    H = t.frame.height
    tap, fill, victim = parts["tap"], parts["fill_1"], parts[VICTIM]
    most = width(fill, ly) - t.r("ct.1") - t.r("ct.2")     # largest overlap of two fills
    reg = lambda c, n: kdb.Region(c.begin_shapes_rec(ly.layer(*t.layer(n)))).merged()
    sd = reg(victim, "diff") - reg(victim, "poly")       # source/drain: what Magic calls n/pdiff
    far = {k: (sd & reg(victim, imp)).bbox().right for k, imp in (("n", "nsdm"), ("p", "psdm"))}
    licon = {k: (reg(tap, "licon1") & reg(tap, "tap") & reg(tap, imp)).bbox().center().x
             for k, imp in (("n", "psdm"), ("p", "nsdm"))}     # p-tap serves n-diff, n-tap p-diff
    assert far["n"] == far["p"] and licon["n"] == licon["p"], "the victim or tap changed shape"
    top = ly.create_cell(name)
    base = width(tap, ly) - licon["n"] + far["n"]      # D with no fill between tap and victim
    n = -(-(D - base) // width(fill, ly))
    lap = base + n * width(fill, ly) - D
    laps = [most] * (lap // most) + ([lap % most] if lap % most else [])
    assert len(laps) < n
    _place(top, tap, 0, -1 if kind == "next_row" else 0, H)
    x = width(tap, ly)
    for k in range(n):
        _place(top, fill, x, 0, H)
        x += width(fill, ly) - (laps[k] if k < len(laps) else 0)
    xv = x
    _place(top, victim, xv, 0, H)
    x += width(victim, ly)
    helper = {LU2: 1, LU3: -1, "next_row": 1}.get(kind)      # row of the tap beside the victim
    if helper is not None:
        while x < xv + LIMIT + width(victim, ly):
            _place(top, fill, x, 0, H)
            x += width(fill, ly)
        _place(top, tap, xv, helper, H)
    measured = {k: xv + far[k] - licon[k] for k in far}
    if kind == "next_row":
        # the mirrored row below holds the p-tap: its licon centre lies at -y; the far corner of
        # the n-diffusion is its top right corner
        ly_c = (reg(tap, "licon1") & reg(tap, "tap") & reg(tap, "psdm")).bbox().center().y
        measured["dy"] = (sd & reg(victim, "nsdm")).bbox().top + ly_c
    return top, measured


LU_CASES = [("both", d) for d in (+STEP, 0, -STEP)] + \
           [(kind, d) for kind in (LU2, LU3, "next_row") for d in (+STEP, -STEP)]


def _lu_name(kind, d):
    return f"lu_{kind.replace('.', '')}_{'p' if d > 0 else 'm' if d < 0 else '0'}{abs(d)}"


@pytest.fixture(scope="module")
def lu_drc(lib, scratch):
    ly = kdb.Layout()
    ly.dbu = lib.layout.dbu
    parts = {b: copy_flat(lib.layout, lib.cell(b), ly, f"{b}_ref") for b in ("tap", "fill_1", VICTIM)}
    targets, measured = {}, {}
    for kind, d in LU_CASES:
        name = _lu_name(kind, d)
        cell, measured[name] = _lu_row(ly, parts, name, LIMIT + d, kind)
        targets[name] = (ly, cell)
    return run_drc(targets, scratch / "limits_lu", engines=("magic",)), measured


@pytest.mark.parametrize("kind,d", LU_CASES, ids=[
    f"{kind}_{case_id(LIMIT + d, LIMIT, d <= 0)}" for kind, d in LU_CASES])
def test_tap_distance(lu_drc, kind, d):
    res, measured = lu_drc
    name = _lu_name(kind, d)
    D = LIMIT + d
    dy = measured[name].pop("dy", 0)
    assert measured[name] == {"n": D, "p": D}, f"the row was built wrong: {measured[name]}"
    if kind == "next_row" and d < 0:
        # this case passes only because Magic grows the reach per axis: in a straight line the
        # far corner of the diffusion lies beyond the limit
        assert math.hypot(D, dy) > LIMIT, (D, dy)
    errs = res.errors(name, "magic")
    assert not res.errors("<unplaced>"), res.errors("<unplaced>")
    if d <= 0:
        assert errs == [], f"{um(D)} from the tap licon is within {um(LIMIT)}: Magic reported {errs}"
    else:
        # one error per kind: the strip of diffusion beyond the reach, one grid step wide
        want = {"both": [LU2, LU3], "next_row": [LU2]}.get(kind, [kind])
        got = sorted(m for v in errs for m in re.findall(r"\((LU\.\d)\)", v.rule))
        assert got == sorted(want) and len(errs) == len(want), \
            f"{um(D)} > {um(LIMIT)}: Magic reported {errs}, expected one error each of {want}"
        for v in errs:
            assert round(v.box[2] - v.box[0], 6) == tech().um(STEP), f"error strip {v.box} is not one grid step wide"


# -- 2. LEF pins against the layout ------------------------------------------------------------------
# Edits of inv_1's LEF macro, one grid step each. A pin rectangle that moves, grows off its
# shape or shrinks fails; a rectangle grown onto more of its own net's metal does not change what
# the LEF says and passes; the VPB pin (n-well) may grow up to the n-well drawing's top, which
# lies difftap.8 above the cell; a well pin smaller than its well says nothing false and passes.
LEF_CELL = "inv_1"
EDGES = {"left": (-1, 0, 0, 0), "bottom": (0, -1, 0, 0), "right": (0, 0, 1, 0), "top": (0, 0, 0, 1)}
MOVES = {"left": (-1, 0), "right": (1, 0), "down": (0, -1), "up": (0, 1)}


def _lef_cases():
    f = tech().frame
    cases = [("exact", None, None, None, True)]
    for pin, rect in (("A", 0), ("VPWR", 0)):
        for e, v in EDGES.items():
            cases.append((f"{pin}_grown_{e}_{um(STEP)}_off_its_shape_fails", pin, rect, ("edge", v, STEP), False))
            cases.append((f"{pin}_shrunk_{e}_{um(STEP)}_leaves_metal_out_fails", pin, rect, ("edge", v, -STEP), False))
        for m, v in MOVES.items():
            cases.append((f"{pin}_moved_{m}_{um(STEP)}_fails", pin, rect, ("move", v, STEP), False))
    # Y's met1 rectangle 1080,1165;1220,1970 sits on the rest of Y's met1 below it
    cases.append((f"Y_met1_moved_down_{um(STEP)}_onto_its_own_net_fails", "Y", ("met1", 2), ("move", (0, -1), STEP), False))
    cases.append((f"Y_met1_grown_bottom_{um(STEP)}_onto_its_own_net_passes", "Y", ("met1", 2), ("edge", EDGES["bottom"], STEP), True))
    for e in ("left", "right", "bottom"):
        cases.append((f"VPB_grown_{e}_{um(STEP)}_off_the_nwell_fails", "VPB", 0, ("edge", EDGES[e], STEP), False))
        cases.append((f"VNB_grown_{e}_{um(STEP)}_off_the_pwell_fails", "VNB", 0, ("edge", EDGES[e], STEP), False))
    cases.append((f"VNB_grown_top_{um(STEP)}_off_the_pwell_fails", "VNB", 0, ("edge", EDGES["top"], STEP), False))
    up = f.nwell_top - f.height
    cases.append((f"VPB_grown_top_{um(up)}_to_the_nwell_top_passes", "VPB", 0, ("edge", EDGES["top"], up), True))
    cases.append((f"VPB_grown_top_{um(up + STEP)}_past_the_nwell_top_fails", "VPB", 0, ("edge", EDGES["top"], up + STEP), False))
    cases.append((f"VPB_shrunk_top_{um(STEP)}_passes", "VPB", 0, ("edge", EDGES["top"], -STEP), True))
    cases.append((f"OBS_li1_shrunk_top_{um(STEP)}_leaves_metal_out_fails", "OBS", 0, ("edge", EDGES["top"], -STEP), False))
    for axis in ("width", "height"):
        for d in (+STEP, -STEP):
            cases.append((f"SIZE_{axis}_{'+' if d > 0 else '-'}{um(STEP)}_fails", "SIZE", axis, d, False))
    return cases


LEF_CASES = _lef_cases()


def _edit(macro: dict, pin, rect, how) -> dict:
    m = dict(macro, pins=dict(macro["pins"]))
    if pin is None:
        return m
    if pin == "SIZE":
        w, h = m["size"]
        m["size"] = (round(w + tech().um(how), 6), h) if rect == "width" else (w, round(h + tech().um(how), 6))
        return m
    rects = list(m["obs"] if pin == "OBS" else m["pins"][pin])
    if isinstance(rect, tuple):         # (layer, k): the k-th rectangle on that layer
        k = [i for i, (layer, _) in enumerate(rects) if layer == rect[0]][rect[1]]
    else:
        k = rect
    layer, b = rects[k]
    op, v, d = how
    if op == "move":
        b = b.moved(v[0] * d, v[1] * d)
    else:
        b = kdb.Box(b.left + v[0] * d, b.bottom + v[1] * d, b.right + v[2] * d, b.top + v[3] * d)
    rects[k] = (layer, b)
    if pin == "OBS":
        m["obs"] = rects
    else:
        m["pins"][pin] = rects
    return m


@pytest.fixture(scope="module")
def inv_lef():
    return parse_lef(L.require(L.build_dir() / "lef" / "ebpcell.lef").read_text())[ALL[LEF_CELL].name]


@pytest.mark.parametrize("case,pin,rect,how,passes", LEF_CASES, ids=[c[0] for c in LEF_CASES])
def test_lef_pin(lib, inv_lef, case, pin, rect, how, passes):
    if pin == "Y":      # the rectangle the case is about: the one the comment above names
        assert [b for layer, b in inv_lef["pins"]["Y"] if layer == "met1"][2] == kdb.Box(1080, 1165, 1220, 1970)
    errs = check_macro(_edit(inv_lef, pin, rect, how), lib.layout, lib.cell(LEF_CELL))
    if passes:
        assert errs == [], errs
    else:
        about = ("SIZE",) if pin == "SIZE" else ("in no pin and no OBS",) if pin == "OBS" else \
            (f"pin {pin} rect", "in no pin and no OBS")
        assert errs and all(any(a in e for a in about) for e in errs), errs


# -- 3. netgen property tolerance ----------------------------------------------------------------
def _setup_tolerance() -> dict[str, float]:
    """The tolerances our netgen set-up gives, read from the set-up file itself."""
    m = re.search(r"tolerance((?:\s*\{\w+ [\d.]+\})+)", lvs.SETUP.read_text())
    return {k: float(v) for k, v in re.findall(r"\{(\w+) ([\d.]+)\}", m.group(1))}


TOL = _setup_tolerance()
# netgen's delta is |a - b| / mean(a, b) (measured: 0.65 against 0.65653 matches, 0.656533 does
# not, the mean-relative boundary 0.6565327); "over" is 1.01 times the tolerance, "under" 0.99
REL = {"over": 1.01, "under": 0.99}
WL_CASES = [(prop, sign, k) for prop in ("w", "l") for sign in (+1, -1) for k in REL]
NF_BIG = 100        # a one-finger difference at nf 100 is under 1 %: only an exact nf check sees it
NF_CASES = [("inv_2", d) for d in (+1, 0, -1)] + [(f"fet_nf{NF_BIG}", d) for d in (+1, 0, -1)]


def _scaled(text: str, device: str, prop: str, fn) -> str:
    """`text` with property `prop` of the instance named `device` replaced by fn(old value)."""
    def one(m):
        line = m.group(0)
        if line.split()[0] != device:
            return line
        return re.sub(rf"\b{prop}=(\S+)", lambda q: f"{prop}={fn(float(q.group(1)))}", line)
    new = re.sub(r"^X\S+ .*$", one, text, flags=re.M)
    assert new != text or fn(1.0) == "1", f"no {prop}= on {device}"
    return new


@pytest.fixture(scope="module")
def lvs_limits(lib, scratch):
    work = scratch / "limits_lvs"
    refs = work / "refs"           # run_lvs writes each extracted netlist as work/<target>.spice
    refs.mkdir(parents=True, exist_ok=True)
    targets = {}
    inv1 = ALL["inv_1"]
    for prop, sign, k in WL_CASES:
        r = TOL[prop] * REL[k]
        tag = f"{prop}_{'up' if sign > 0 else 'down'}_{k}"
        # b such that |a - b| / mean(a, b) = r
        fn = lambda a, r=r, s=sign: f"{a * (2 + s * r) / (2 - s * r):.6f}"
        ref = refs / f"{tag}.spice"
        ref.write_text(_scaled(schematic_path(inv1.name).read_text(), "XMN", prop, fn))
        targets[tag] = (lib.layout, lib.cell("inv_1"), ref, inv1.name)
    t = tech()
    fly = kdb.Layout()
    fly.dbu = t.dbu_um
    fet = fly.create_cell(f"fet_nf{NF_BIG}")
    w = t.device("nfet_01v8").w_min
    draw_pcell("fet", fly, fet, coerce("fet", {"device": "nfet_01v8", "w": str(w), "nf": str(NF_BIG),
                                               "guard": "1", "labels": "1"}))
    for base, d in NF_CASES:
        tag = f"nf_{base}_{'p' if d > 0 else 'm' if d < 0 else '0'}{abs(d)}"
        ref = refs / f"{tag}.spice"
        if base == "inv_2":
            text = _scaled(schematic_path(ALL[base].name).read_text(), "XMN", "nf", lambda v, d=d: str(int(v) + d))
            targets[tag] = (lib.layout, lib.cell(base), ref, ALL[base].name)
        else:
            # the same total W in nf + d fingers: only nf differs
            text = fet_netlist(fet.name, "nfet_01v8", w, 0.15, NF_BIG + d)
            text = re.sub(r" w=\S+ ", f" w={round(w * NF_BIG, 6):g} ", text)
            targets[tag] = (fly, fet, ref, fet.name)
        ref.write_text(text)
    return lvs.run_lvs(targets, work)


@pytest.mark.parametrize("prop,sign,k", WL_CASES, ids=[
    f"{p}_{'+' if s > 0 else '-'}{TOL[p] * REL[k] * 100:.2f}pct_{k}_{TOL[p] * 100:g}pct_"
    f"{'fails' if k == 'over' else 'passes'}" for p, s, k in WL_CASES])
def test_netgen_wl_tolerance(lvs_limits, prop, sign, k):
    r = lvs_limits[f"{prop}_{'up' if sign > 0 else 'down'}_{k}"]
    if k == "under":
        assert r.ok, r.reason
    else:
        assert not r.ok and r.reason.startswith(f"property errors: {prop} circuit1"), r.reason


@pytest.mark.parametrize("base,d", NF_CASES, ids=[
    f"{b}_nf{'+' if d > 0 else '-'}{abs(d)}_off_by_one_over_tolerance_0_fails" if d else f"{b}_nf_exact_passes"
    for b, d in NF_CASES])
def test_netgen_nf_exact(lvs_limits, base, d):
    assert TOL["nf"] == 0
    r = lvs_limits[f"nf_{base}_{'p' if d > 0 else 'm' if d < 0 else '0'}{abs(d)}"]
    if d == 0:
        assert r.ok, r.reason
    else:
        assert not r.ok and r.reason.startswith("property errors: nf circuit1"), r.reason


# -- 4. DRC counts ---------------------------------------------------------------------------------
# Two met1 pads (each on an mcon and li1, so no met1 is floating for the deck's m1.x) a gap apart,
# and a met1 wire of a width drawn up from a pad. Magic marks a spacing error on both shapes (the
# part of each within the rule distance of the other), so one spacing violation is two error
# areas in Magic, as in Magic's own `drc listall count`; a width error is one area. The KLayout
# deck reports one edge pair for each.
PAD = 250           # met1 pad half width, dbu: far from every other rule
COUNT_CASES = [(rule, d) for rule in ("m1.1", "m1.2") for d in (-STEP, 0)]
EXPECTED = {"m1.1": {"magic": 1, "klayout": 1}, "m1.2": {"magic": 2, "klayout": 1}}


def _pad(cell, ly, cx, cy):
    t = tech()
    c = t.r("ct.1") // 2
    li = c + t.r("li.5")
    cell.shapes(ly.layer(*t.layer("mcon"))).insert(kdb.Box(cx - c, cy - c, cx + c, cy + c))
    cell.shapes(ly.layer(*t.layer("li1"))).insert(kdb.Box(cx - li, cy - li, cx + li, cy + li))
    cell.shapes(ly.layer(*t.layer("met1"))).insert(kdb.Box(cx - PAD, cy - PAD, cx + PAD, cy + PAD))


@pytest.fixture(scope="module")
def count_drc(scratch):
    t = tech()
    ly = kdb.Layout()
    ly.dbu = t.dbu_um
    targets = {}
    for rule, d in COUNT_CASES:
        v = t.r(rule) + d
        c = ly.create_cell(f"c_{rule.replace('.', '')}_{v}")
        _pad(c, ly, 0, 0)
        if rule == "m1.2":
            _pad(c, ly, 2 * PAD + v, 0)
        else:
            c.shapes(ly.layer(*t.layer("met1"))).insert(kdb.Box(-PAD, PAD, -PAD + v, 9 * PAD))
        targets[c.name] = (ly, c)
    return run_drc(targets, scratch / "limits_count")


@pytest.mark.parametrize("engine", ["magic", "klayout"])
@pytest.mark.parametrize("rule,d", COUNT_CASES, ids=[
    f"{r}_{case_id(tech().r(r) + d, tech().r(r), d == 0)}" for r, d in COUNT_CASES])
def test_drc_count(count_drc, rule, d, engine):
    t = tech()
    v = t.r(rule) + d
    errs = count_drc.errors(f"c_{rule.replace('.', '')}_{v}", engine)
    assert not count_drc.errors("<unplaced>"), count_drc.errors("<unplaced>")
    if d == 0:
        assert errs == [], f"{um(v)} at {rule} {um(t.r(rule))}: {engine} reported {errs}"
    else:
        want = EXPECTED[rule][engine]
        name = {"magic": rule.replace("m1.", "met1."), "klayout": rule}[engine]    # each engine's rule name
        assert len(errs) == want and all(name in e.rule for e in errs), \
            f"{um(v)} under {rule} {um(t.r(rule))}: {engine} reported {len(errs)} (want {want}): {errs}"
