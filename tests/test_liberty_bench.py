"""The independent Liberty bench (ebpcell.signoff.libcheck) on the build's Liberty files.

Every entry type of every cell at every corner of the build: sampled table points re-measured on
single-copy decks and judged (10 % on numeric entries, setup/hold exact to one STEP, timing_sense
against the function, max_transition / max_capacitance exact to the tables' range), every numeric
entry of every cell judged by some check (the inventory), and the headers. The gate's limits are
shown by just-past-limit pairs (the bench's cached measurement, a copy of the Liberty holding it
scaled), and planted faults in edited copies of the Liberty must each be caught. Case
c-liberty-capacitance (tests/fixtures/c-liberty-capacitance, copied from the shared cases): every
input pin's `capacitance` halved must fail at that pin and attribute, at both corners.
"""
from __future__ import annotations

import re
from collections import defaultdict
from pathlib import Path
from types import SimpleNamespace

import pytest

from ebpcell.cells.library import cells
from ebpcell.char.corners import corner as get_corner
from ebpcell.signoff import libcheck as L
from ebpcell.views.liberty import ROUNDING, Group
from patched import run_patched
from test_char_shared import CORNERS, extracted, libraries

CELLS = cells()
CASES = [(k, b, t) for k in CORNERS for b, c in CELLS.items() for t in L.entry_types(c)]
SCALES = (1.11, 0.89, 1.09, 0.91)
NUMERIC = L.ARC_QUANTITIES + ("rise_capacitance", "fall_capacitance", "capacitance", "leakage", "cell_leakage_power",
                               "clock_q_rise", "clock_q_fall") + tuple(f"err_{q}" for q in L.ARC_QUANTITIES)
CASE = Path(__file__).parent / "fixtures" / "c-liberty-capacitance"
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


@pytest.mark.parametrize("corner,base", [(k, b) for k in CORNERS for b in CELLS], ids=[f"{k}-{b}" for k in CORNERS for b in CELLS])
def test_every_numeric_entry_is_judged(bench, corner, base, record_property):
    """The inventory: each number the cell's group holds (attribute or table) was judged by a check."""
    got = bench.by[(corner, base, "inventory")]
    assert len(got) == 1, f"{base} at {corner}: {len(got)} inventory checks"
    record_property("signoff", ("Liberty bench: every numeric entry judged", f"{base} {corner}", 0 if got[0].ok else 1,
                                "" if got[0].ok else got[0].detail))
    assert got[0].ok, got[0].detail


HEADER_TYPES = ("units", "operating_conditions", "max_transition", "defaults", "inventory", "criterion")


@pytest.mark.parametrize("corner,typ", [(k, t) for k in CORNERS for t in HEADER_TYPES],
                         ids=[f"{k}-{t}" for k in CORNERS for t in HEADER_TYPES])
def test_library_header_agrees(bench, corner, typ, record_property):
    got = bench.by[(corner, "library", typ)]
    bad = [c for c in got if not c.ok]
    record_property("signoff", (f"Liberty bench header {typ}", corner, len(bad) if got else 1,
                                bad[0].detail if bad else "" if got else "not checked"))
    assert got, f"{corner}: no header {typ} check"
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
    if p.kind == "range":               # an attribute of the pin the check names
        return (*_block(text, c0, c1, rf"pin \({ch.entry[0]}\)"), -1, None)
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


RANGE_CASES = {"at_index_passes": 0, "one_digit_over_fails": 1, "one_digit_under_fails": -1}
RANGE_PAIRS = [(q, c) for q in ("max_transition", "max_capacitance") for c in RANGE_CASES]


@pytest.mark.parametrize("typ,case", RANGE_PAIRS, ids=[f"{t}_{c}" for t, c in RANGE_PAIRS])
def test_gate_limit_range(bench, scratch, typ, case, record_property):
    """A pin limit equal to its tables' greatest index passes; one printed digit above or below fails."""
    ch = next((c for b in CELLS for c in bench.by[(CORNERS[0], b, typ)] if c.ok), None)
    assert ch is not None, f"no {typ} the bench finds right at {CORNERS[0]}"
    digit = 10.0 ** -ROUNDING["time" if typ == "max_transition" else "cap"]
    shift = RANGE_CASES[case] * digit
    text = set_entry(bench.libs[ch.corner].read_text(), ch, ch.measured + shift)
    got = _judge_copy(bench, ch, text, scratch / "libcheck_pairs" / f"{typ}_{case}")
    if shift:
        record_property("damage", (f"{typ} {shift:+g}", ch.base, "Liberty bench", not got.ok))
    assert got.ok == (shift == 0), got.detail


def _index_group(kind: str, template: str, idx1: list[float], idx2: list[float]):
    row = lambda xs: ", ".join(f"{x:g}" for x in xs)
    return Group(kind, [template], {}, [Group("index_1", [row(idx1)]), Group("index_2", [row(idx2)]),
                                        Group("values", [row([0.0] * len(idx2))] * len(idx1))])


@pytest.mark.parametrize("order", ["lesser_table_first", "greater_table_first"])
def test_table_ranges_take_the_greatest_index(order):
    """table_ranges on two arcs of unequal range, in both orders: the greater index wins (min for max
    would give 0.3 ns / 0.05 pF)."""
    small = _index_group("cell_rise", "delay_template_6x6", [0.01, 0.3], [0.001, 0.05])
    large = _index_group("cell_rise", "delay_template_6x6", [0.01, 1.5], [0.001, 0.2])
    arcs = [Group("timing", [], {"related_pin": "A"}, [t]) for t in ((small, large) if order.startswith("lesser") else (large, small))]
    cg = Group("cell", ["x"], {}, [Group("pin", ["A"], {"direction": "input"}),
                                   Group("pin", ["Y"], {"direction": "output"}, arcs)])
    th = L.Thresholds({}, {}, {}, {}, 1.0, {"delay_template_6x6": (("input_net_transition", None),
                                                                   ("total_output_net_capacitance", None))})
    slew, load, unknown = L.table_ranges(cg, th)
    assert (slew, load, unknown) == ({"A": 1.5}, {"Y": 0.2}, [])


@pytest.mark.parametrize("order", ["lesser_template_first", "greater_template_first"])
def test_default_max_transition_takes_the_greatest_template(order):
    """Two templates of unequal range, in both orders: the greater wins (min for max gives 0.3 ns)."""
    axes = [{"t_short": (("input_net_transition", [0.01, 0.3]), ("total_output_net_capacitance", [0.001, 0.2]))},
            {"t_long": (("input_net_transition", [0.01, 1.5]), ("total_output_net_capacitance", [0.001, 0.05]))}]
    if order.startswith("greater"):
        axes.reverse()
    th = L.Thresholds({}, {}, {}, {}, 1.0, {**axes[0], **axes[1]})
    assert L.greatest_template_transition(th) == 1.5


HEADER_LIMITS = [(name, k) for name in ("nom_voltage", "default_max_transition") for k in (0, 1, -1)]


@pytest.mark.parametrize("name,digits", HEADER_LIMITS,
                         ids=[f"{n}_{'at_value_passes' if k == 0 else f'{k:+d}_digit_fails'}" for n, k in HEADER_LIMITS])
def test_gate_limit_header(bench, scratch, name, digits, record_property):
    """A header number as the library writes it passes; one printed digit (1e-5) off either way fails."""
    k = CORNERS[0]
    text = bench.libs[k].read_text()
    bad = _edit_attr(text, None, None, name, lambda v: f"{float(v) + digits * 1e-5:.5f}")
    folder = scratch / "libcheck_header" / f"{name}_{digits}"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / bench.libs[k].name
    path.write_text(bad)
    got = [c for c in L.header_checks(path, k) if c.where == name]
    assert len(got) == 1
    if digits:
        record_property("damage", (f"{name} {digits:+d}e-5", "header", "Liberty bench", not got[0].ok))
    assert got[0].ok == (digits == 0), got[0].detail


# ---------------------------------------------------------------------------- case c-liberty-capacitance

def _halve_capacitance(text: str, lo: int = 0, hi: int | None = None) -> tuple[str, int]:
    """A copy with every `capacitance : v;` in text[lo:hi] halved (rise_/fall_/max_capacitance are
    other attributes: no word boundary before their `capacitance`), and how many were."""
    hi = len(text) if hi is None else hi
    sub, n = re.subn(r"(\bcapacitance : )(-?[0-9.]+);", lambda m: f"{m.group(1)}{float(m.group(2)) / 2:.{ROUNDING['cap']}f};",
                     text[lo:hi])
    return text[:lo] + sub + text[hi:], n


CAP_TYPES = ("capacitance", "rise_capacitance", "fall_capacitance")


def _cap_failures(bench, corner: str, text: str, folder: Path) -> list[L.Check]:
    """Every capacitance check of every cell judged on a copy of the Liberty (simulations cached)."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / bench.libs[corner].name
    path.write_text(text)
    th = L.thresholds(L.library_head(path))
    out = []
    for base in CELLS:
        probes = {id(c.probe): c.probe for c in bench.checks if c.base == base and c.corner == corner and c.type in CAP_TYPES}
        if probes:
            g = L.cell_group(path, base)
            out += [c for p in probes.values() for c in L.evaluate_probe(p, g, th, bench.wd / corner) if c.type in CAP_TYPES]
    return out


def test_case_is_the_fixture():
    text = (CASE / "README.md").read_text()
    assert "capacitance : 0.001245;" in text and "ebpcell__inv_1 pin A at" in text


@pytest.mark.parametrize("corner", CORNERS)
def test_case_every_capacitance_halved_fails_at_each_pin(bench, scratch, corner, record_property):
    """The case: every input pin's `capacitance` halved, every other byte unchanged: each input pin
    of each cell fails on `capacitance` (its detail names the pin and the attribute); rise_ and
    fall_capacitance still pass."""
    text = bench.libs[corner].read_text()
    bad, n = _halve_capacitance(text)
    pins = {(b, p) for b, c in CELLS.items() for p in c.inputs}
    assert n == len(pins), f"{n} `capacitance` attributes halved, the library has {len(pins)} input pins"
    got = _cap_failures(bench, corner, bad, scratch / "libcheck_case" / corner)
    failed = {(c.base, c.entry[0]) for c in got if not c.ok and c.type == "capacitance"
              and f"{c.entry[0]} capacitance" in c.detail}
    record_property("damage", ("c-liberty-capacitance: every input pin's capacitance x0.5", corner, "Liberty bench",
                               failed == pins))
    assert failed == pins, f"not caught at: {sorted(pins - failed)}"
    wrong = [c.detail for c in got if not c.ok and c.type != "capacitance"]
    assert not wrong, wrong


ONE_PIN = [("tt_025C_1v80", "inv_1", "A"), ("ss_100C_1v60", "edff_1", "CLK"), ("tt_025C_1v80", "celem2_1", "B"),
           ("ss_100C_1v60", "tdlat_1", "D")]


@pytest.mark.parametrize("corner,base,pin", ONE_PIN, ids=[f"{k}-{b}-{p}" for k, b, p in ONE_PIN])
def test_case_one_pin_halved_fails_there_alone(bench, scratch, corner, base, pin, record_property):
    """One pin's `capacitance` halved (the case limited to one pin, as its README allows): that pin
    fails and every other capacitance check of the library passes."""
    text = bench.libs[corner].read_text()
    c0, c1 = _cell_span(text, base)
    p0, p1 = _block(text, c0, c1, rf"pin \({pin}\)")
    bad, n = _halve_capacitance(text, p0, p1)
    assert n == 1
    got = _cap_failures(bench, corner, bad, scratch / "libcheck_case" / f"{corner}_{base}_{pin}")
    failed = [(c.base, c.entry[0], c.type) for c in got if not c.ok]
    record_property("damage", (f"capacitance x0.5 at {base} {pin}", corner, "Liberty bench", failed == [(base, pin, "capacitance")]))
    assert failed == [(base, pin, "capacitance")], failed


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
    probes = {id(c.probe): c.probe for c in bench.checks if c.base == base and c.corner == corner and c.probe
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


def _edit_attr(text: str, base: str | None, pin: str | None, name: str, new) -> str:
    """A copy with attribute `name` of a cell's pin (pin None: the cell; base None: the header)
    replaced by new(old value) (None: the attribute removed)."""
    if base is None:
        lo, hi = 0, re.search(r"^\s*cell\s*\(", text, re.M).start()
    else:
        lo, hi = _cell_span(text, base)
        if pin:
            lo, hi = _block(text, lo, hi, rf"pin \({pin}\)")
    m = re.search(rf"^(\s*)\b{name} : ([^;]+);\n", text[lo:hi], re.M)
    assert m, (base, pin, name)
    line = "" if new(m.group(2)) is None else f"{m.group(1)}{name} : {new(m.group(2))};\n"
    return text[:lo + m.start()] + line + text[lo + m.end():]


twice = lambda v: f"{2 * float(v.strip(chr(34))):.6f}"
ENTRY_FAULTS = {   # damage -> (cell, edit of the Liberty text, what must fail: the check types)
    "factor 2: max_transition (inv_1 A)": ("inv_1", lambda t: _edit_attr(t, "inv_1", "A", "max_transition", twice),
                                           ("max_transition",)),
    "min for max: max_transition holds the least slew index (edff_1 CLK)":
        ("edff_1", lambda t: _edit_attr(t, "edff_1", "CLK", "max_transition", lambda v: "0.01000"), ("max_transition",)),
    "factor 2: max_capacitance (buf_2 X)": ("buf_2", lambda t: _edit_attr(t, "buf_2", "X", "max_capacitance", twice),
                                            ("max_capacitance",)),
    "factor 2: cell_leakage_power (dlat_1)": ("dlat_1", lambda t: _edit_attr(t, "dlat_1", None, "cell_leakage_power", twice),
                                              ("cell_leakage_power",)),
    "sum for mean: cell_leakage_power holds the states' sum (celem2_1)":
        ("celem2_1", None, ("cell_leakage_power",)),
    "removed: capacitance (celem2_1 A)": ("celem2_1", lambda t: _edit_attr(t, "celem2_1", "A", "capacitance", lambda v: None),
                                          ("capacitance",)),
    "unjudged: fanout_load added to one pin (inv_1 A)":
        ("inv_1", lambda t: _edit_attr(t, "inv_1", "A", "max_transition", lambda v: f"{v};\n      fanout_load : 2.0"),
         ("inventory",)),
    "unjudged: capacitance_range added to one pin (edff_1 D)":
        ("edff_1", lambda t: _edit_attr(t, "edff_1", "D", "max_transition", lambda v: f"{v};\n      capacitance_range (0.001, 0.004)"),
         ("inventory",)),
    "factor 2: nom_voltage (header)": (None, lambda t: _edit_attr(t, None, None, "nom_voltage", twice), ("operating_conditions",)),
    "garbled: time_unit 1ps (header)": (None, lambda t: _edit_attr(t, None, None, "time_unit", lambda v: '"1ps"'), ("units",)),
    "factor 2: default_max_transition (header)":
        (None, lambda t: _edit_attr(t, None, None, "default_max_transition", twice), ("max_transition",)),
    "nonzero: default_output_pin_cap 0.002 pF (header)":
        (None, lambda t: _edit_attr(t, None, None, "default_output_pin_cap", lambda v: "0.002000"), ("defaults",)),
    "unjudged: a numeric header attribute added (default_max_capacitance)":
        (None, lambda t: _edit_attr(t, None, None, "default_fanout_load", lambda v: f"{v};\n  default_max_capacitance : 0.1"),
         ("inventory",)),
}


@pytest.mark.parametrize("damage", list(ENTRY_FAULTS), ids=[re.sub(r"\W+", "_", d).strip("_") for d in ENTRY_FAULTS])
def test_planted_entry_fault_is_caught(bench, scratch, damage, record_property):
    """Faults in the entries no table sample holds (limits, cell_leakage_power, capacitance, the
    header) and an entry the bench has no check for: each caught by the check named."""
    k = CORNERS[0]
    text = bench.libs[k].read_text()
    base, edit, types = ENTRY_FAULTS[damage]
    if edit is None:          # celem2_1's cell_leakage_power replaced by the sum of its states' values
        c0, c1 = _cell_span(text, base)
        vals = [float(v) for v in re.findall(r"\bvalue : ([0-9.]+);", text[c0:c1])]
        assert len(vals) > 1
        edit = lambda t: _edit_attr(t, base, None, "cell_leakage_power", lambda v: f"{sum(vals):.6f}")
    bad = edit(text)
    assert bad != text
    folder = scratch / "libcheck_entry_faults" / re.sub(r"\W+", "_", damage)
    if base is None:
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / bench.libs[k].name
        path.write_text(bad)
        caught = [c for c in L.header_checks(path, k) if not c.ok and c.type in types]
    elif types == ("inventory",):
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / bench.libs[k].name
        path.write_text(bad)
        th = L.thresholds(L.library_head(path))
        g = L.cell_group(path, base)
        probes = {id(c.probe): c.probe for c in bench.checks if c.base == base and c.corner == k and c.probe}
        checks = [c for p in probes.values() for c in L.evaluate_probe(p, g, th, bench.wd / k)]
        added = re.search(r"unjudged: (\w+) added", damage).group(1)
        caught = [c for c in [L.inventory_check(k, base, g, checks)] if not c.ok and added in c.detail]
    else:
        caught = _caught(bench, base, k, bad, folder, types)
    record_property("damage", (damage, base or "header", "Liberty bench", bool(caught)))
    assert caught, f"{damage}: not caught"


# the characteriser's three known defect kinds, each a deliberate test bug: the patch
# tests/patches/<defect>.patch applied to a copy of src/ (tests/patched.py), whose own benches then
# characterise that cell's entries the defect touches (tests/planted_liberty.py, in a process of its
# own): (defect, cell, corner models, the entry types that must catch it)
DEFECTS = [("non_unate_one_edge", "edff_1", "tt", ("err_cell_rise",)),
           ("energy_window_short", "edff_1", "ss", ("err_rise_power",)),
           ("leakage_default_gmin", "inv_1", "tt", ("leakage",))]


@pytest.mark.parametrize("defect,base,models,types", DEFECTS, ids=[d[0] for d in DEFECTS])
def test_planted_defect_is_caught(bench, scratch, defect, base, models, types, record_property):
    k = next(c for c in CORNERS if get_corner(c).models == models)
    folder = scratch / "libcheck_defects" / defect
    r = run_patched(defect, folder, "import sys, planted_liberty; sys.exit(planted_liberty.main(sys.argv[1:]))",
                    defect, base, k, str(bench.spice[base]), str(bench.libs[k]), str(folder / "lib"))
    assert r.returncode == 0, f"{defect}: the patched copy failed (exit {r.returncode}):\n{r.stdout}{r.stderr}"
    path = Path(r.stdout.strip().splitlines()[-1])
    text = path.read_text()
    assert text != bench.libs[k].read_text(), f"{defect}: the patched copy wrote the build's Liberty unchanged"
    caught = _caught(bench, base, k, text, folder / "judged", types)
    record_property("damage", (defect, f"{base} {k}", "Liberty bench", bool(caught)))
    assert caught, f"{defect} planted in {base} at {k}: not caught"
