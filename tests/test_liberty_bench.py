"""The independent Liberty bench (ebpcell.signoff.libcheck) on the build's Liberty files.

Every entry type of every cell at every corner of the build: sampled table points re-measured on
single-copy decks and judged (10 % on numeric entries, setup/hold exact to one STEP, timing_sense
against the function). The gate's limits are shown by just-past-limit pairs (the bench's cached
measurement, a copy of the Liberty holding it scaled), and planted faults in edited copies of the
Liberty must each be caught.
"""
from __future__ import annotations

import re
from collections import defaultdict
from pathlib import Path
from types import SimpleNamespace

import pytest

from ebpcell.cells.library import cells
from ebpcell.signoff import libcheck as L
from ebpcell.views.liberty import ROUNDING
from test_char_shared import CORNERS, extracted, libraries

CELLS = cells()
CASES = [(k, b, t) for k in CORNERS for b, c in CELLS.items() for t in L.entry_types(c)]
SCALES = (1.11, 0.89, 1.09, 0.91)
NUMERIC = L.ARC_QUANTITIES + ("rise_capacitance", "fall_capacitance", "leakage", "clock_q_rise", "clock_q_fall") \
    + tuple(f"err_{q}" for q in L.ARC_QUANTITIES)
UNIT_KIND = {"capacitance": "cap", "power": "energy", "leakage": "leakage"}


@pytest.fixture(scope="module")
def bench(scratch):
    """Every probe of every cell at every corner, in one pool (tools.nproc() ngspice runs)."""
    libs, spice = libraries(), extracted()
    wd = scratch / "libcheck"
    checks = L.check_cells([(b, k) for k in CORNERS for b in CELLS], libs, spice, wd)
    by = defaultdict(list)
    for ch in checks:
        by[(ch.corner, ch.base, ch.type)].append(ch)
    return SimpleNamespace(libs=libs, spice=spice, checks=checks, by=by, wd=wd)


@pytest.mark.parametrize("corner,base,typ", CASES, ids=[f"{k}-{b}-{t}" for k, b, t in CASES])
def test_entry_agrees_with_the_bench(bench, corner, base, typ, record_property):
    got = bench.by[(corner, base, typ)]
    bad = [c for c in got if not c.ok]
    record_property("signoff", (f"Liberty bench {typ}", f"{base} {corner}", len(bad) if got else 1,
                                bad[0].detail if bad else "" if got else "no entry probed"))
    assert got, f"{base} at {corner}: no {typ} entry was probed"
    assert not bad, "\n".join(c.detail for c in bad)


# ---------------------------------------------------------------------------- editing a Liberty copy

def _block(text: str, lo: int, hi: int, head: str, inside: str = "") -> tuple[int, int]:
    """(start, end) of the first group in text[lo:hi] whose head matches the regex `head` and whose
    own lines (before any nested group) contain `inside`."""
    for m in re.finditer(head, text[lo:hi]):
        s = lo + m.start()
        o = text.index("{", s)
        depth, e = 0, o
        while True:
            depth += (text[e] == "{") - (text[e] == "}")
            e += 1
            if depth == 0:
                break
        own = text[o:e].split("{", 2)[1] if text[o + 1:e].count("{") else text[o:e]
        if inside in own:
            return s, e
    raise ValueError(f"no group {head!r} holding {inside!r}")


def _entry_span(text: str, ch: L.Check) -> tuple[int, int, int, int | None]:
    """(start, end) of the block holding the entry's values or attribute, and its (i, j)."""
    p = ch.probe
    cell = CELLS[ch.base]
    c0, c1 = _block(text, 0, len(text), rf"cell \({re.escape(cell.name)}\)")
    if p.kind == "leak":
        if p.when:
            return (*_block(text, c0, c1, r"leakage_power \(\)", f'when : "{p.when}";'), -1, None)
        return c0, c1, -1, None
    if p.kind == "window":              # an attribute of the ERR pin
        return (*_block(text, c0, c1, rf"pin \({L.describe(cell).err}\)"), -1, None)
    if p.kind == "constraint":
        s = L.describe(cell)
        p0, p1 = _block(text, c0, c1, rf"pin \({s.data}\)")
        g0, g1 = _block(text, p0, p1, r"timing \(\)", f"timing_type : {p.timing_type};")
        return (*_block(text, g0, g1, rf"{ch.table} \("), p.i, p.j)
    pin = p.pin or (p.arc.related if "capacitance" in ch.table else p.arc.pin)
    p0, p1 = _block(text, c0, c1, rf"pin \({pin}\)")
    if "capacitance" in ch.table:
        return p0, p1, -1, None
    if p.kind == "pin":
        g0, g1 = _block(text, p0, p1, r"internal_power \(\)")
        return (*_block(text, g0, g1, rf"{ch.table} \("), p.i, None)
    group = "internal_power" if ch.table.endswith("_power") else "timing"
    g0, g1 = _block(text, p0, p1, rf"{group} \(\)", f'related_pin : "{p.arc.related}";')
    return (*_block(text, g0, g1, rf"{ch.table} \("), p.i, p.j)


def set_entry(text: str, ch: L.Check, value: float) -> str:
    """A copy of the Liberty text with the entry of check `ch` holding `value`, printed with the
    Liberty's own decimals for its kind."""
    kind = next((k for s, k in UNIT_KIND.items() if s in ch.table or s in ch.type), "time")
    new = f"{value:.{ROUNDING[kind]}f}"
    s, e, i, j = _entry_span(text, ch)
    blk = text[s:e]
    if i < 0:                     # a simple attribute: `table : value;`
        name = "value" if ch.probe.kind == "leak" and ch.probe.when else ch.table
        blk2, n = re.subn(rf"(\b{name} : )[^;]+;", rf"\g<1>{new};", blk, count=1)
        assert n == 1, (name, blk[:200])
        return text[:s] + blk2 + text[e:]
    v0 = blk.index("values (")
    rows = list(re.finditer(r'"([^"]*)"', blk[v0:]))
    row = rows[0 if j is None else i]
    vals = row.group(1).split(", ")
    vals[i if j is None else j] = new
    a, b = v0 + row.start(1), v0 + row.end(1)
    return text[:s] + blk[:a] + ", ".join(vals) + blk[b:] + text[e:]


def _judge_copy(bench, ch: L.Check, text: str, folder: Path) -> L.Check:
    """The same probe judged on an edited copy of the Liberty (the simulations are cached)."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / bench.libs[ch.corner].name
    path.write_text(text)
    th = L.thresholds(L.library_head(path))
    got = L.evaluate_probe(ch.probe, L.cell_group(path, ch.base), th, bench.wd / ch.corner)
    return next(c for c in got if c.where == ch.where)


# ---------------------------------------------------------------------------- the gate's limits

def _pair_subject(bench, typ: str, family: str = "") -> L.Check:
    """The first check of a type at the first corner whose measurement is large enough that the
    Liberty's printed rounding moves a scaled copy by less than 0.2 % (library order; `family`
    picks a latch or a flop for the clock->Q types)."""
    for b, c in CELLS.items():
        if family and (c.seq or {}).get("type") != family:
            continue
        for ch in bench.by[(CORNERS[0], b, typ)]:
            kind = next((k for s, k in UNIT_KIND.items() if s in ch.table or s in typ), "time")
            if ch.measured and abs(ch.measured) * 0.002 > 0.5 * 10.0 ** -ROUNDING[kind]:
                return ch
    raise AssertionError(f"no {typ} entry{' of a ' + family if family else ''} large enough to scale")


PAIRS = [(t, "", f) for t in NUMERIC for f in SCALES if not t.startswith("clock_q")] + \
        [(t, fam, f) for t in ("clock_q_rise", "clock_q_fall") for fam in ("latch", "ff") for f in SCALES]


def _pair_id(typ, fam, f):
    fails = abs(f - 1) > L.TOLERANCE
    return (f"{typ}{'_' + fam if fam else ''}_x{f:g}_{'over' if fails else 'within'}_"
            f"{L.TOLERANCE * 100:g}pct_{'fails' if fails else 'passes'}")


@pytest.mark.parametrize("typ,family,factor", PAIRS, ids=[_pair_id(*p) for p in PAIRS])
def test_gate_limit_numeric(bench, scratch, typ, family, factor, record_property):
    """A Liberty copy holding the bench's own measurement x factor: 1.11 and 0.89 must fail,
    1.09 and 0.91 pass (TOLERANCE 10 %)."""
    ch = _pair_subject(bench, typ, family)
    text = set_entry(bench.libs[ch.corner].read_text(), ch, ch.measured * factor)
    got = _judge_copy(bench, ch, text, scratch / "libcheck_pairs" / _pair_id(typ, family, factor))
    fails = abs(factor - 1) > L.TOLERANCE
    if fails:
        record_property("damage", (f"{typ} x{factor:g}", ch.base, "Liberty bench", not got.ok))
    assert got.ok != fails, got.detail


CONSTRAINT_PAIRS = [(t, d) for t in L.CONSTRAINT_TYPES for d in ("at_entry_passes", "1step_short_fails", "1step_long_fails")]


@pytest.mark.parametrize("typ,case", CONSTRAINT_PAIRS,
                         ids=[f"{t}_{c.replace('1step', f'{L.STEP * 1e3:g}ps')}" for t, c in CONSTRAINT_PAIRS])
def test_gate_limit_constraint(bench, scratch, typ, case, record_property):
    """A constraint entry v the bench finds right (D at v passes, at v - STEP fails): the copy
    holding v passes, v - STEP (one step toward violation) and v + STEP (one step too safe) fail."""
    ch = next((c for b in CELLS for c in bench.by[(CORNERS[0], b, typ)] if c.ok), None)
    assert ch is not None, f"no {typ} entry the bench finds right at {CORNERS[0]}"
    shift = {"at_entry_passes": 0.0, "1step_short_fails": -L.STEP, "1step_long_fails": L.STEP}[case]
    text = set_entry(bench.libs[ch.corner].read_text(), ch, ch.liberty + shift)
    got = _judge_copy(bench, ch, text, scratch / "libcheck_pairs" / f"{typ}_{case}")
    if shift:
        record_property("damage", (f"{typ} entry {shift * 1e3:+g} ps", ch.base, "Liberty bench", not got.ok))
    assert got.ok == (shift == 0.0), got.detail


WINDOW_TYPES = sorted({t for c in CELLS.values() for t in L.entry_types(c) if t.startswith("err_window_")})
WINDOW_SHIFTS = {"at_entry_passes": 0.0, "margin_less_5ps_inward_passes": L.WINDOW_MARGIN - 0.005,
                 "margin_less_5ps_outward_passes": -(L.WINDOW_MARGIN - 0.005),
                 "margin_plus_5ps_inward_fails": L.WINDOW_MARGIN + 0.005,
                 "margin_plus_5ps_outward_fails": -(L.WINDOW_MARGIN + 0.005)}
WINDOW_PAIRS = [(t, c) for t in WINDOW_TYPES for c in WINDOW_SHIFTS]


@pytest.mark.parametrize("typ,case", WINDOW_PAIRS, ids=[f"{t}_{c}" for t, c in WINDOW_PAIRS])
def test_gate_limit_window(bench, scratch, typ, case, record_property):
    """An ERR window entry the bench finds right (D WINDOW_MARGIN inside raises ERR, outside does
    not), moved toward the window's inside or outside: within the margin less 5 ps it passes,
    past the margin by 5 ps it fails."""
    ch = next((c for b in CELLS for c in bench.by[(CORNERS[0], b, typ)] if c.ok), None)
    assert ch is not None, f"no {typ} entry the bench finds right at {CORNERS[0]}"
    inward = -1.0 if "_end_" in typ else 1.0
    shift = WINDOW_SHIFTS[case] * inward
    text = set_entry(bench.libs[ch.corner].read_text(), ch, ch.liberty + shift)
    got = _judge_copy(bench, ch, text, scratch / "libcheck_pairs" / f"{typ}_{case}")
    fails = case.endswith("fails")
    if fails:
        record_property("damage", (f"{typ} entry {shift * 1e3:+g} ps", ch.base, "Liberty bench", not got.ok))
    assert got.ok != fails, got.detail


# ---------------------------------------------------------------------------- planted faults

def _cell_span(text: str, base: str) -> tuple[int, int]:
    return _block(text, 0, len(text), rf"cell \({re.escape(CELLS[base].name)}\)")


def _caught(bench, base: str, corner: str, text: str, folder: Path, types=None) -> list[L.Check]:
    """The checks of one cell (of the given types) that fail on an edited copy of the Liberty."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / bench.libs[corner].name
    path.write_text(text)
    th = L.thresholds(L.library_head(path))
    g = L.cell_group(path, base)
    probes = {id(c.probe): c.probe for c in bench.checks if c.base == base and c.corner == corner
              and (types is None or c.type in types)}
    return [c for p in probes.values() for c in L.evaluate_probe(p, g, th, bench.wd / corner)
            if not c.ok and (types is None or c.type in types)]


def _swap_tables(text: str, base: str, pin: str, group_head: str, inside: str, a: str, b: str) -> str:
    """A copy with the value blocks of tables `a` and `b` of one group exchanged."""
    c0, c1 = _cell_span(text, base)
    p0, p1 = _block(text, c0, c1, rf"pin \({pin}\)")
    g0, g1 = _block(text, p0, p1, group_head, inside)
    (a0, a1), (b0, b1) = sorted([_block(text, g0, g1, rf"{a} \("), _block(text, g0, g1, rf"{b} \(")])
    body = lambda s, e: text[text.index("{", s) + 1:e]
    head = lambda s, e: text[s:text.index("{", s) + 1]
    return text[:a0] + head(a0, a1) + body(b0, b1) + text[a1:b0] + head(b0, b1) + body(a0, a1) + text[b1:]


PLANTED = ["swapped edge: cell_rise<->cell_fall (inv_1 A->Y)", "swapped edge: rise<->fall_constraint (dlat_1 setup)",
           "wrong sense: negative->positive_unate (inv_1 A->Y)", "wrong sense: positive->negative_unate (buf_2 A->X)",
           "factor 2: rise_power table (buf_4 A->X)", "factor 2: cell_fall table (edff_1 CLK->Q)",
           "min for max: non_unate D->ERR cell_rise holds the better input edge (edff_1)",
           "min for max: setup entry holds the failing end of the bracket (edff_1)",
           "swapped edge: err_window_start_rise<->err_window_start_fall (tdlat_1)",
           "factor 2: err_window_end_fall (tdlat_1)",
           "wrong history: err_window_start_fall holds the start after a flagged cycle (canarydff_1)"]


@pytest.mark.parametrize("damage", PLANTED, ids=[re.sub(r"\W+", "_", d).strip("_") for d in PLANTED])
def test_planted_fault_is_caught(bench, scratch, damage, record_property):
    k = CORNERS[0]
    text = bench.libs[k].read_text()
    folder = scratch / "libcheck_planted" / re.sub(r"\W+", "_", damage)
    if damage.startswith("swapped edge: cell"):
        base = "inv_1"
        bad = _swap_tables(text, base, "Y", r"timing \(\)", 'related_pin : "A";', "cell_rise", "cell_fall")
        types = ("cell_rise", "cell_fall")
    elif damage.startswith("swapped edge: err_window"):
        base = "tdlat_1"
        c0, c1 = _cell_span(text, base)
        blk = text[c0:c1]
        a = re.search(r"err_window_start_rise : (-?[0-9.]+);", blk)
        b = re.search(r"err_window_start_fall : (-?[0-9.]+);", blk)
        blk = blk[:a.start(1)] + b.group(1) + blk[a.end(1):b.start(1)] + a.group(1) + blk[b.end(1):]
        bad = text[:c0] + blk + text[c1:]
        types = ("err_window_start_rise", "err_window_start_fall")
    elif damage.startswith("factor 2: err_window"):
        base = "tdlat_1"
        c0, c1 = _cell_span(text, base)
        bad = text[:c0] + re.sub(r"(err_window_end_fall : )(-?[0-9.]+);", lambda m: f"{m.group(1)}{2 * float(m.group(2)):.5f};",
                                 text[c0:c1], count=1) + text[c1:]
        types = ("err_window_end_fall",)
    elif damage.startswith("wrong history"):
        base = "canarydff_1"
        c0, c1 = _cell_span(text, base)
        blk = text[c0:c1]
        v = re.search(r"err_window_start_after_err_fall : (-?[0-9.]+);", blk).group(1)
        bad = text[:c0] + re.sub(r"(err_window_start_fall : )(-?[0-9.]+);", rf"\g<1>{v};", blk, count=1) + text[c1:]
        types = ("err_window_start_fall",)
    elif damage.startswith("swapped edge: rise"):
        base = "dlat_1"
        bad = _swap_tables(text, base, "D", r"timing \(\)", "timing_type : setup_falling;", "rise_constraint", "fall_constraint")
        types = ("setup_rise", "setup_fall")
    elif damage.startswith("wrong sense"):
        base, old, new = ("inv_1", "negative_unate", "positive_unate") if "inv_1" in damage else ("buf_2", "positive_unate", "negative_unate")
        c0, c1 = _cell_span(text, base)
        bad = text[:c0] + text[c0:c1].replace(f"timing_sense : {old};", f"timing_sense : {new};", 1) + text[c1:]
        types = ("timing_sense",)
    elif damage.startswith("factor 2"):
        base, pin, group, q = (("buf_4", "X", r"internal_power \(\)", "rise_power") if "buf_4" in damage
                               else ("edff_1", "Q", r"timing \(\)", "cell_fall"))
        c0, c1 = _cell_span(text, base)
        p0, p1 = _block(text, c0, c1, rf"pin \({pin}\)")
        g0, g1 = _block(text, p0, p1, group, 'related_pin : "')
        t0, t1 = _block(text, g0, g1, rf"{q} \(")
        v0 = text.index("values (", t0)
        doubled = re.sub(r"-?\d+\.\d+", lambda m: f"{2 * float(m.group(0)):.{len(m.group(0).split('.')[1])}f}", text[v0:t1])
        bad = text[:v0] + doubled + text[t1:]
        types = None
    elif "D->ERR" in damage:
        # the sampled edff_1 D->ERR entry whose two input edges differ most (min for max must then
        # be more than the 10 % gate off; where the edges agree it could not show)
        ch = max((c for c in bench.by[(k, "edff_1", "err_cell_rise")] if c.probe.arc.related == "D"),
                 key=lambda c: max(c.scenarios.values()) / min(c.scenarios.values()))
        base = ch.base
        assert len(ch.scenarios) == 2, ch.scenarios
        bad = set_entry(text, ch, min(ch.scenarios.values()))
        types = ("err_cell_rise",)
    else:
        base = "edff_1"
        ch = next(c for c in bench.by[(k, base, "setup_rise")])
        bad = set_entry(text, ch, ch.liberty - L.STEP)
        types = ("setup_rise",)
    assert bad != text
    caught = _caught(bench, base, k, bad, folder, types)
    record_property("damage", (damage, base, "Liberty bench", bool(caught)))
    assert caught, f"{damage}: not caught"


# the characteriser's three known defect kinds, planted in one cell by char/planted.py (the old
# behaviour re-run on that cell only): (defect, cell, corner models, the entry types that must catch it)
DEFECTS = [("non_unate_one_edge", "edff_1", "tt", ("err_cell_rise",)),
           ("energy_window_short", "edff_1", "ss", ("err_rise_power",)),
           ("leakage_default_gmin", "inv_1", "tt", ("leakage",))]


@pytest.mark.parametrize("defect,base,models,types", DEFECTS, ids=[d[0] for d in DEFECTS])
def test_planted_defect_is_caught(bench, scratch, defect, base, models, types, record_property):
    from ebpcell.char.corners import corner as get_corner
    from ebpcell.char.planted import planted_cell_library
    k = next(c for c in CORNERS if get_corner(c).models == models)
    folder = scratch / "libcheck_defects" / defect
    path = planted_cell_library(defect, base, k, bench.spice[base], bench.libs[k], folder)
    caught = _caught(bench, base, k, path.read_text(), folder / "judged", types)
    record_property("damage", (defect, f"{base} {k}", "Liberty bench", bool(caught)))
    assert caught, f"{defect} planted in {base} at {k}: not caught"
