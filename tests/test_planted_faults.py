"""Each DRC engine and LVS must catch a planted fault in a damaged copy of a real PCell."""
import klayout.db as kdb
import pytest

from ebpcell.pcells import coerce, draw_pcell, fet_netlist
from ebpcell.signoff.drc import run_drc
from ebpcell.signoff.lvs import run_lvs
from ebpcell.tech import tech


def fet(ly, name, **kw):
    c = ly.create_cell(name)
    p = coerce("fet", {k: str(v) for k, v in kw.items()})
    g, ring = draw_pcell("fet", ly, c, p)
    return c, g, p


@pytest.fixture(scope="module")
def faults(scratch):
    """A batch of damaged copies; each engine runs once on all of them."""
    t = tech()
    ly = kdb.Layout()
    ly.dbu = t.dbu_um
    poly = ly.layer(*t.layer("poly"))
    li = ly.layer(*t.layer("li1"))
    targets = {}
    # poly.2: a poly finger one grid step closer to the dummy than the rule allows
    c, g, _ = fet(ly, "poly_space", device="nfet_01v8", w=0.65, nf=1, dummy=1, guard=1)
    dummy = max((s.bbox() for s in c.shapes(poly).each() if s.bbox().left > g.diff.right), key=lambda b: b.left)
    gap = t.r("poly.2") - t.grid_dbu
    c.shapes(poly).insert(kdb.Box(dummy.right + gap, dummy.bottom, dummy.right + gap + g.l, dummy.top))
    targets["poly_space"] = (ly, c)
    # li.3: a li1 stripe moved to one grid step under the li spacing of its neighbour
    c, g, _ = fet(ly, "li_space", device="pfet_01v8_hvt", w=1.0, nf=2, guard=1, strap=0)
    s0 = g.stripes[0]
    c.shapes(li).insert(kdb.Box(s0.left - t.r("li.3") + t.grid_dbu - t.r("li.1"), s0.bottom,
                                s0.left - t.r("li.3") + t.grid_dbu, s0.top))
    targets["li_space"] = (ly, c)
    # LU.3 / nwell.4: a pfet without its guard ring has no n-tap within the latch-up distance
    c, g, _ = fet(ly, "no_tap", device="pfet_01v8", w=1.0, nf=2, guard=0)
    targets["no_tap"] = (ly, c)
    # a clean reference in the same batch
    c, g, _ = fet(ly, "clean", device="nfet_01v8", w=0.65, nf=1, dummy=1, guard=1)
    targets["clean"] = (ly, c)
    return run_drc(targets, scratch / "planted_drc")


@pytest.mark.parametrize("engine,rule", [("magic", "poly.2"), ("klayout", "poly.2")])
def test_poly_spacing_fault_caught(faults, engine, rule):
    assert any(rule in v.rule for v in faults.errors("poly_space", engine)), faults.errors("poly_space")


@pytest.mark.parametrize("engine,rule", [("magic", "li.3"), ("klayout", "li.3")])
def test_li_spacing_fault_caught(faults, engine, rule):
    assert any(rule in v.rule for v in faults.errors("li_space", engine)), faults.errors("li_space")


def test_missing_tap_caught_by_magic_full_style(faults):
    rules = {v.rule for v in faults.errors("no_tap", "magic")}
    assert any("LU.3" in r for r in rules) and any("nwell.4" in r for r in rules), rules


def test_reference_in_the_same_batch_is_clean(faults):
    assert faults.clean("clean"), faults.errors("clean")


def test_removed_contact_fails_lvs(scratch):
    """Remove the only licons of the drain stripe of a 1-finger fet: the drain is open."""
    t = tech()
    ly = kdb.Layout()
    ly.dbu = t.dbu_um
    c, g, p = fet(ly, "open_drain", device="nfet_01v8", w=0.42, nf=1, guard=1, contacts=1, labels=1)
    licon = ly.layer(*t.layer("licon1"))
    for cut in g.contacts[1]:
        for s in list(c.shapes(licon).each_overlapping(cut)):
            c.shapes(licon).erase(s)
    ref = scratch / "open_drain.ref.spice"
    ref.write_text(fet_netlist("open_drain", p["device"], p["w"], p["l"], p["nf"]))
    res = run_lvs({"open_drain": (ly, c, ref, "open_drain")}, scratch / "planted_lvs")["open_drain"]
    assert not res.ok, res.reason
    assert res.order is None, f"failed on its port order, not on the open drain: {res.order}"
