"""Damaged copies of real cells: each named check must catch each damage (the test fails if a
damage passes). Victims rotate deterministically over the library; each damage hits two cells."""
import klayout.db as kdb
import pytest

from ebpcell.cells.library import cells
from ebpcell.cells.schematic import schematic_path
from ebpcell.signoff import library as L
from ebpcell.signoff.damage import copy_flat, cut_net, facing_pairs, move_lef_pin, pick, remove_gate_contact, squeeze
from ebpcell.signoff.drc import run_drc
from ebpcell.signoff.lefcheck import check_macro, parse_lef
from ebpcell.signoff.lvs import run_lvs

ALL = cells()
LOGIC = [b for b, c in ALL.items() if c.kind in ("comb", "latch", "flop")]
WITH_INPUT = [b for b in LOGIC if ALL[b].inputs]

def _eligible_for(layer, rule):
    lib = L.load()
    return [b for b in LOGIC if facing_pairs(lib.layout, lib.cell(b), layer, rule)]


SPACING = [(b, layer, rule) for k, (layer, rule) in enumerate((("li1", "li.3"), ("poly", "poly.2")))
           for b in pick(_eligible_for(layer, rule), k)]


@pytest.fixture(scope="module")
def lib():
    return L.load()


@pytest.fixture(scope="module")
def spacing_drc(lib, scratch):
    ly = kdb.Layout()
    ly.dbu = lib.layout.dbu
    targets, notes = {}, {}
    tap = copy_flat(lib.layout, lib.cell("tap"), ly, "tap_ref")
    from ebpcell.signoff.arrays import between_taps
    for base, layer, rule in SPACING:
        c = copy_flat(lib.layout, lib.cell(base), ly, f"dmg_{layer}_{base}")
        notes[(base, layer)] = squeeze(ly, c, layer, rule)
        targets[f"{base}_{layer}"] = (ly, between_taps(ly, c, tap, f"T_dmg_{layer}_{base}"))
    return run_drc(targets, scratch / "damage_drc"), notes


@pytest.mark.parametrize("engine", ["magic", "klayout"])
@pytest.mark.parametrize("base,layer,rule", SPACING)
def test_spacing_cut_caught_by_drc(spacing_drc, base, layer, rule, engine, record_property):
    res, notes = spacing_drc
    hits = [v for v in res.errors(f"{base}_{layer}", engine) if rule in v.rule]
    record_property("damage", (f"{layer} spacing one grid step under {rule}", base, f"DRC {engine}", bool(hits)))
    assert hits, f"{notes[(base, layer)]}: {engine} did not report {rule}; it reported {res.errors(f'{base}_{layer}', engine)[:5]}"


def _lvs_damaged(lib, scratch, tag, damage):
    ly = kdb.Layout()
    ly.dbu = lib.layout.dbu
    targets, notes = {}, {}
    for base, arg in damage:
        c = copy_flat(lib.layout, lib.cell(base), ly, ALL[base].name)
        notes[base] = arg[0](ly, c, arg[1])
        targets[f"{tag}_{base}"] = (ly, c, schematic_path(ALL[base].name), ALL[base].name)
    return run_lvs(targets, scratch / f"damage_{tag}"), notes


CONTACT = pick(WITH_INPUT, 2)


@pytest.fixture(scope="module")
def contact_lvs(lib, scratch):
    return _lvs_damaged(lib, scratch, "nocontact", [(b, (remove_gate_contact, ALL[b].inputs[0])) for b in CONTACT])


@pytest.mark.parametrize("base", CONTACT)
def test_removed_only_contact_caught_by_lvs(contact_lvs, base, record_property):
    res, notes = contact_lvs
    r = res[f"nocontact_{base}"]
    record_property("damage", ("only contact of an input removed", base, "LVS", not r.ok))
    assert not r.ok, f"{notes[base]}: LVS still matches"
    assert r.order is None, f"{notes[base]}: failed on its port order, not on the damage: {r.order}"


# cells whose schematic has an internal node (a net that is not a port)
def _has_inner(b):
    from ebpcell.cells.schematic import read_schematic
    sch = read_schematic(ALL[b].name)
    return bool(sch.nets - set(sch.ports))


CUT = pick([b for b in LOGIC if _has_inner(b)], 3)


@pytest.fixture(scope="module")
def cut_lvs(lib, scratch):
    return _lvs_damaged(lib, scratch, "cut", [(b, (lambda ly, c, ports: cut_net(ly, c, None, ports), ALL[b].inputs + ALL[b].outputs)) for b in CUT])


@pytest.mark.parametrize("base", CUT)
def test_inner_node_cut_caught_by_lvs(cut_lvs, base, record_property):
    res, notes = cut_lvs
    r = res[f"cut_{base}"]
    record_property("damage", ("internal node cut", base, "LVS", not r.ok))
    assert not r.ok, f"{notes[base]}: LVS still matches"
    assert r.order is None, f"{notes[base]}: failed on its port order, not on the damage: {r.order}"


LEFPIN = pick(WITH_INPUT + [b for b, c in ALL.items() if c.kind == "tie"], 4)


@pytest.mark.parametrize("base", LEFPIN)
def test_lef_pin_moved_off_its_shape(lib, base, record_property):
    text = L.require(L.build_dir() / "lef" / "ebpcell.lef").read_text()
    c = ALL[base]
    pin = (c.inputs + c.outputs)[0]
    bad = parse_lef(move_lef_pin(text, c.name, pin, 0.5))
    errs = check_macro(bad[c.name], lib.layout, lib.cell(base))
    record_property("damage", (f"LEF pin {pin} moved 0.5 um off its shape", base, "LEF vs layout", bool(errs)))
    assert errs and pin in errs[0], errs
    good = parse_lef(text)
    assert not check_macro(good[c.name], lib.layout, lib.cell(base))


def test_implant_to_the_cell_edge_caught_in_the_abutment_array(lib, scratch, record_property):
    """A cell whose nsdm/psdm reach its edges (instead of the template's inset islands) makes
    corner-to-corner implant contacts in the abutment array's diagonal rows: the KLayout deck
    must report nsdm/psdm width or spacing there. (Magic's rules do not look at implant corners.)"""
    from ebpcell.signoff.arrays import abutment_array
    from ebpcell.tech import tech
    t, f = tech(), tech().frame
    base = pick([b for b in LOGIC], 5, 1)[0]
    ly = kdb.Layout()
    ly.dbu = lib.layout.dbu
    c = copy_flat(lib.layout, lib.cell(base), ly, f"edge_implant_{base}")
    W = c.bbox(ly.layer(*t.layer("prBoundary"))).width()
    c.shapes(ly.layer(*t.layer("nsdm"))).insert(kdb.Box(0, 0, W, f.nsdm_top))
    c.shapes(ly.layer(*t.layer("psdm"))).insert(kdb.Box(0, f.psdm_bottom, W, f.height))
    tap = copy_flat(lib.layout, lib.cell("tap"), ly, "tap_ref")
    fills = [copy_flat(lib.layout, lib.cell(b), ly, f"{b}_ref") for b in ALL if ALL[b].kind == "fill"]
    res = run_drc({"arr": (ly, abutment_array(ly, [c], tap, rows=1, fills=fills))}, scratch / "damage_implant_edge")
    hits = [v for v in res.errors("arr", "klayout") if v.rule.startswith(("nsdm", "psdm"))]
    record_property("damage", ("implant island widened to the cell edge", base, "abutment array DRC klayout", bool(hits)))
    assert hits, res.errors("arr")
