"""The README's claim on the kit's device-only libs.ref netlist (issue 53), and reports/kit_netlists.md
behind it.

The README states, per kind of compared kit cell, how much faster the libs.ref netlist is than the
extraction on the reports' bench: "by LO-HI % on the KIND (CELL [ARC], ...)". It said "20-40 %" for
all, which held for the latch and flop and not for the inverters and buffers (5.6-14.8 %). Here:
- claim vs measurement: a fresh run of ebpcell.char.report_kit_netlists (every compared kit cell
  with an arc, both netlists, one pool) gives each kind its cells and its least and most figure.
  The README must claim every kind and no other, name exactly the kind's cells (and arcs, where it
  gives them), give LO and HI to 0.1 (the report's digit) equal to the least and most as printed,
  and every cell's figure, printed, must lie in [LO, HI]: the claim holds for each cell, not only
  at its ends.
- the report's figures vs the independent bench (signoff.libcheck: one copy per deck, its own
  stimulus, waveforms and crossings, no deck code shared with the characteriser), on both netlists:
  every delay within libcheck.TOLERANCE (its rule for our cells' Liberty), and every "libs.ref
  faster" figure within FASTER_TOL percentage points of the one the bench's delays give.
- the report's bench is the reports' bench: its extracted delays equal the "(extracted)" rows of
  reports/release1.md (inverters, buffers), release2.md (dlxtp_1 D->Q) and release3.md (dfxtp_1
  CLK->Q) within one unit of their printed digit; one delay moved 1.01 units either way fails,
  0.99 units passes; a report row or figure missing, or a cell without a report row, fails.
- kit.py's docstring names the report and states no figure of its own (one home: the report).

Measured (0fdd502+, build of 42dcb8a, tt_025C_1v80): the independent bench and the report differ
by at most 0.27 % on a delay (inv_4 libs.ref fall) and 0.12 percentage points on a "faster"
figure (inv_2 fall). FASTER_TOL = 0.5 points lies above that and below the smallest change the
gate must see: inv_1's rise and fall swapped move its delays by 41-70 % and its "faster" figures
by 1.0 point, libs.ref and the extraction swapped turn every figure negative, a factor 2 on a
delay moves it by far more than 10 %. dfxtp_1's extracted rise and fall differ by 0.4 %, and
buf_4's figures are 12.6/12.6, so their swaps cannot be seen; the swap is caught on the inverters.

The gate at its limit (on a copy of the README's paragraph and of the fresh rows): each end of
each kind's range moved by one printed unit (0.1), up and down, fails; one figure of one cell that
is neither the least nor the most moved to 0.1 outside the range fails naming that cell, moved onto
the range's end passes; the two kinds' ranges swapped, LO and HI swapped, a cell dropped, added,
moved to the other kind, a wrong arc, the claim removed, the paragraph removed, a figure garbled or
given to 0.01 fail. On the independent side: each delay moved just past and just within TOLERANCE,
each "faster" figure just past and just within FASTER_TOL, in both directions.
"""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import pytest

from ebpcell import kit as K
from ebpcell.char import report_check as rc
from ebpcell.char import report_kit_netlists as R
from ebpcell.char.report_release1 import POINT as RELEASE1_POINT
from ebpcell.char.seqcompare import POINT
from ebpcell.signoff import libcheck as L
from ebpcell.signoff import tools
from ebpcell.signoff.library import build_dir

ROOT = Path(__file__).resolve().parents[1]
README = ROOT / "README.md"
MARK = "libs.ref spice netlist has devices only"        # the paragraph's own words
CLAIM = re.compile(r"by (\S+)-(\S+) % on the ([a-z][a-z ]*?) \(([^)]*)\)")
FIGURE = re.compile(r"\d+\.\d")                          # to 0.1, the report's digit
FASTER_TOL = 0.5                                         # percentage points
UNIT = 0.1


# ------------------------------------------------------------------ the claim and its check

def paragraph(text: str) -> str:
    """The README paragraph that states the claim."""
    hits = [p for p in re.split(r"\n\s*\n", text) if MARK in " ".join(p.split())]
    if len(hits) != 1:
        raise ValueError(f"README: {len(hits)} paragraphs say '{MARK}', not one")
    return " ".join(hits[0].split())


def claims(par: str) -> dict[str, tuple[str, str, list[tuple[str, str]]]]:
    """kind -> (LO, HI as written, [(cell, arc or '')]) of every 'by LO-HI % on the KIND (...)'."""
    out = {}
    for m in CLAIM.finditer(par):
        lo, hi, kind, cells = m.groups()
        if kind in out:
            raise ValueError(f"the README claims '{kind}' twice")
        parts = [p.split(maxsplit=1) for p in cells.split(",")]
        out[kind] = (lo, hi, [(p[0], p[1] if len(p) > 1 else "") for p in parts if p])
    return out


def printed(x: float) -> float:
    return float(f"{x:.1f}")


def claim_problems(par: str, rows: list[R.Row]) -> list[str]:
    """Every way the paragraph's claim differs from the measured rows; [] when it is theirs."""
    got = claims(par)
    if not got:
        return ["the README states no range 'by LO-HI % on the KIND (CELLS)'"]
    bad = []
    kinds = R.by_kind(rows)
    for kind in got.keys() - kinds.keys():
        bad.append(f"the README claims a range for '{kind}', which no compared kit cell is (kinds: {', '.join(kinds)})")
    for kind, (cells, (least, most)) in kinds.items():
        if kind not in got:
            bad.append(f"the README states no range for the {kind} ({', '.join(map(K.short, cells))})")
            continue
        lo_s, hi_s, named = got[kind]
        for s in (lo_s, hi_s):
            if not FIGURE.fullmatch(s):
                bad.append(f"{kind}: the README's figure '{s}' is not a percentage to 0.1")
        if any(not FIGURE.fullmatch(s) for s in (lo_s, hi_s)):
            continue
        lo, hi = float(lo_s), float(hi_s)
        if lo > hi:
            bad.append(f"{kind}: the README's least {lo_s} is above its most {hi_s}")
        arcs = {K.short(r.cell): r.arc for r in rows if r.kind == kind}
        names = [c for c, _ in named]
        if sorted(names) != sorted(arcs) or len(set(names)) != len(names):
            bad.append(f"{kind}: the README names {', '.join(names)}; the kind's cells are {', '.join(arcs)}")
        for c, arc in named:
            if arc and arcs.get(c) not in (None, arc):
                bad.append(f"{kind}: the README gives {c} the arc {arc}; its arc is {arcs[c]}")
        for r in rows:
            for edge, x in zip(("rise", "fall"), r.faster):
                if r.kind == kind and not lo <= printed(x) <= hi:
                    bad.append(f"{K.short(r.cell)} {r.arc} {edge}: libs.ref faster by {x:.1f} %, outside the "
                               f"README's {lo_s}-{hi_s} % for the {kind}")
        for word, stated, meas in (("least", lo, least), ("most", hi, most)):
            if stated != printed(meas):
                bad.append(f"{kind}: the README's {word} is {stated:.1f} %, the measured {word} {meas:.1f} %")
    return bad


@pytest.fixture(scope="module")
def measured(scratch) -> list[R.Row]:
    return R.measure(build_dir(), None, scratch / "kit_netlists")


def readme_paragraph() -> str:
    return paragraph(README.read_text())


def test_readme_claim_is_the_measurement(measured):
    bad = claim_problems(readme_paragraph(), measured)
    assert not bad, "README vs a fresh run of ebpcell.char.report_kit_netlists:\n" + "\n".join(bad)


def test_every_compared_kit_cell_is_measured_or_has_no_arc(measured):
    timed, ties = R.timed_cells()
    assert set(timed) | set(ties) == set(K.CELLS)
    assert {r.cell for r in measured} == set(timed)
    assert all(not K.cell(t).inputs for t in ties), f"a cell without an arc has inputs: {ties}"
    assert {K.short(t) for t in ties} == {"conb_1"}


def test_the_bench_is_the_reports_point():
    assert POINT == RELEASE1_POINT == (0.1, 0.005)


# ------------------------------------------------------------------ the claim's gate at its limit

def _move_claim(par: str, kind: str, end: int, delta: float) -> str:
    m = next(m for m in CLAIM.finditer(par) if m.group(3) == kind)
    a, b = m.span(1 + end)
    return par[:a] + f"{float(m.group(1 + end)) + delta:.1f}" + par[b:]


KIND_IDS = {"combinational cells": "comb", "latch and flop": "latch_flop"}


@pytest.mark.parametrize("kind", list(KIND_IDS), ids=list(KIND_IDS.values()))
@pytest.mark.parametrize("end, delta, expect", [
    (0, +UNIT, "outside the README's"), (0, -UNIT, "the README's least is"),
    (1, -UNIT, "outside the README's"), (1, +UNIT, "the README's most is")],
    ids=["least_up_0.1_a_cell_falls_outside", "least_down_0.1_not_the_least",
         "most_down_0.1_a_cell_falls_outside", "most_up_0.1_not_the_most"])
def test_claim_end_moved_one_unit_fails(kind, end, delta, expect, measured):
    par = _move_claim(readme_paragraph(), kind, end, delta)
    bad = claim_problems(par, measured)
    assert any(expect in b for b in bad) and all(kind in b for b in bad), "\n".join(bad) or "passed"


def _interior(rows: list[R.Row], kind: str) -> tuple[int, int]:
    """(row, edge) of one figure of `kind` strictly between its least and most."""
    _, (least, most) = R.by_kind(rows)[kind]
    return next((i, e) for i, r in enumerate(rows) for e in (0, 1)
                if r.kind == kind and printed(least) < printed(r.faster[e]) < printed(most))


def _with_faster(rows: list[R.Row], i: int, edge: int, value: float) -> list[R.Row]:
    """A copy of the rows in which row i's figure `edge` is `value` % (its libs.ref delay moved)."""
    r = rows[i]
    ref = list(r.ref)
    ref[edge] = r.ext[edge] * (1 - value / 100)
    return rows[:i] + [replace(r, ref=tuple(ref))] + rows[i + 1:]


@pytest.mark.parametrize("kind", list(KIND_IDS), ids=list(KIND_IDS.values()))
@pytest.mark.parametrize("where, delta, passes", [("least", -UNIT, False), ("least", 0.0, True),
                                                  ("most", +UNIT, False), ("most", 0.0, True)],
                         ids=["below_least_by_0.1_fails", "onto_least_passes", "above_most_by_0.1_fails",
                              "onto_most_passes"])
def test_one_cell_outside_the_range_fails_alone(kind, where, delta, passes, measured):
    par = readme_paragraph()
    lo, hi, _ = claims(par)[kind]
    i, e = _interior(measured, kind)
    rows = _with_faster(measured, i, e, float(lo if where == "least" else hi) + delta)
    bad = claim_problems(par, rows)
    if passes:
        assert not bad, "\n".join(bad)
    else:
        cell = K.short(measured[i].cell)
        assert any(b.startswith(f"{cell} {measured[i].arc} {('rise', 'fall')[e]}:") for b in bad), "\n".join(bad)
        assert all(cell in b or where in b for b in bad), "\n".join(bad)


def _swap_ranges(par: str) -> str:
    ms = list(CLAIM.finditer(par))
    (a, b) = ms[0].span(1)[0], ms[0].span(2)[1]
    (c, d) = ms[1].span(1)[0], ms[1].span(2)[1]
    return par[:a] + par[c:d] + par[b:c] + par[a:b] + par[d:]


def _edit(par: str, how: str) -> str:
    m = next(CLAIM.finditer(par))
    if how == "ranges_of_the_kinds_swapped":
        return _swap_ranges(par)
    if how == "least_and_most_swapped":
        lo, hi = m.group(1), m.group(2)
        return par[:m.start(1)] + hi + "-" + lo + par[m.end(2):]
    if how == "cell_dropped":
        cells = m.group(4)
        return par.replace(cells, cells.split(", ", 1)[1], 1)
    if how == "cell_added":
        return par.replace(m.group(4), m.group(4) + ", inv_8", 1)
    if how == "cell_moved_to_the_other_kind":
        first, rest = m.group(4).split(", ", 1)
        other = list(CLAIM.finditer(par))[1]
        par = par[:other.start(4)] + other.group(4) + ", " + first + par[other.end(4):]
        return par.replace(m.group(4), rest, 1)
    if how == "wrong_arc":
        return par.replace("dlxtp_1 D->Q", "dlxtp_1 GATE->Q")
    if how == "claim_removed":
        return CLAIM.sub("", par)
    if how == "one_kind_removed":
        return par.replace(m.group(0), "", 1)
    if how == "figure_garbled":
        return par[:m.start(1)] + m.group(1).replace(".", ".x") + par[m.end(1):]
    if how == "figure_to_0.01":
        return par[:m.start(2)] + m.group(2) + "0" + par[m.end(2):]
    raise ValueError(how)


EDITS = {"ranges_of_the_kinds_swapped": "outside the README's", "least_and_most_swapped": "is above its most",
         "cell_dropped": "the README names", "cell_added": "the README names",
         "cell_moved_to_the_other_kind": "the README names", "wrong_arc": "gives dlxtp_1 the arc GATE->Q",
         "claim_removed": "states no range", "one_kind_removed": "states no range for the combinational",
         "figure_garbled": "is not a percentage to 0.1", "figure_to_0.01": "is not a percentage to 0.1"}


@pytest.mark.parametrize("how", list(EDITS))
def test_garbled_claim_fails(how, measured):
    par = readme_paragraph()
    edited = _edit(par, how)
    assert edited != par
    bad = claim_problems(edited, measured)
    assert any(EDITS[how] in b for b in bad), f"{how}: " + ("\n".join(bad) or "passed")


def test_readme_without_the_paragraph_fails():
    text = README.read_text()
    with pytest.raises(ValueError, match="0 paragraphs"):
        paragraph(text.replace("spice netlist has devices only", "spice netlist has only devices"))
    with pytest.raises(ValueError, match="2 paragraphs"):
        paragraph(text + "\n\n" + MARK + ".\n")


def test_a_kind_claimed_twice_is_an_error():
    with pytest.raises(ValueError, match="twice"):
        claims("by 1.0-2.0 % on the combinational (inv_1) and by 3.0-4.0 % on the combinational (inv_2)")


# ------------------------------------------------------------------ least and most, and the sense

@pytest.mark.parametrize("values", [(5.6, 14.8), (14.8, 5.6), (9.0, 14.8, 5.6)], ids=["up", "down", "mixed"])
def test_span_takes_least_and_most_in_any_order(values):
    assert R.span(values) == (5.6, 14.8)


def test_span_of_nothing_is_an_error():
    with pytest.raises(ValueError):
        R.span([])


@pytest.mark.parametrize("order", ["as_measured", "reversed"])
def test_by_kind_in_any_row_order(order, measured):
    rows = measured if order == "as_measured" else measured[::-1]
    for kind, (cells, (least, most)) in R.by_kind(rows).items():
        figs = [x for r in rows if r.kind == kind for x in r.faster]
        assert least < most and least == min(figs) and most == max(figs)
        assert set(cells) == {r.cell for r in rows if r.kind == kind}


def test_faster_is_the_extractions_excess_over_libs_ref():
    assert R.faster(100.0, 80.0) == pytest.approx(20.0)
    assert R.faster(80.0, 100.0) == pytest.approx(-25.0)
    row = R.Row("x", "combinational cells", "A->Y", ref=(0.08, 0.05), ext=(0.1, 0.1))
    assert row.faster == pytest.approx((20.0, 50.0))
    with pytest.raises(ValueError):
        R.faster(0.0, 1.0)


# ------------------------------------------------------------------ the independent bench

def _bench_arc(cell: K.KitCell) -> L.Arc:
    """The report's arc in libcheck's terms: combinational, a latch's transparent D->Q, a flop's CLK->Q."""
    want = {"comb": "comb", "latch": "transparent", "flop": "clock"}[cell.kind]
    arcs = [a for a in L.arcs_of(cell) if a.kind == want]
    if len(arcs) != 1:
        raise ValueError(f"{cell.name}: {len(arcs)} {want} arcs")
    return arcs[0]


def independent(cell: str, netlist: Path, work: Path) -> tuple[str, tuple[float, float]]:
    """(arc, (output rise, output fall) ns) of `cell` on libcheck's single-copy bench at the report's
    point, thresholds from the kit's own Liberty; a non-unate arc's worse scenario per edge."""
    kc = K.cell(cell)
    arc = _bench_arc(kc)
    th = L.thresholds(L.library_head(tools.kit(K.LIBERTY)))
    res = L.run_program(L.arc_run(cell, R.CORNER, str(netlist), kc, arc, *POINT), work, th)
    mine = [r for r in res if r.phase.pin == arc.related]
    return f"{arc.related}->{arc.pin}", tuple(max(r.delay for r in mine if (r.phase.out_dir > 0) == rise)
                                              for rise in (True, False))


@pytest.fixture(scope="module")
def bench(measured, scratch) -> list[R.Row]:
    """The independent bench's rows, in the report's order."""
    work = scratch / "kit_netlists_libcheck"
    jobs = [(r.cell, w) for r in measured for w in R.NETLISTS]
    with ThreadPoolExecutor(max_workers=tools.nproc()) as ex:
        futs = {j: ex.submit(independent, j[0], R.netlist(j[0], j[1], build_dir()), work) for j in jobs}
        got = {j: f.result() for j, f in futs.items()}
    out = []
    for r in measured:
        (arc, ref), (arc2, ext) = got[(r.cell, "libs.ref")], got[(r.cell, "extracted")]
        assert arc == arc2 == r.arc, f"{r.cell}: the bench's arc {arc}, the report's {r.arc}"
        out.append(replace(r, ref=ref, ext=ext))
    return out


def independent_problems(report: list[R.Row], bench: list[R.Row]) -> list[str]:
    bad = []
    if [(r.cell, r.arc) for r in report] != [(b.cell, b.arc) for b in bench]:
        return [f"rows differ: {[(r.cell, r.arc) for r in report]} / {[(b.cell, b.arc) for b in bench]}"]
    for r, b in zip(report, bench):
        where = f"{K.short(r.cell)} {r.arc}"
        for net, rv, bv in (("libs.ref", r.ref, b.ref), ("extracted", r.ext, b.ext)):
            for edge, x, y in zip(("rise", "fall"), rv, bv):
                if abs(x / y - 1) > L.TOLERANCE:
                    bad.append(f"{where} {net} {edge}: {x * 1e3:.1f} ps, the bench {y * 1e3:.1f} ps "
                               f"({(x / y - 1) * 100:+.1f} %, limit {L.TOLERANCE:.0%})")
        for edge, x, y in zip(("rise", "fall"), r.faster, b.faster):
            if abs(x - y) > FASTER_TOL:
                bad.append(f"{where} faster {edge}: {x:.2f} %, the bench {y:.2f} % (limit {FASTER_TOL} points)")
    return bad


def test_report_figures_agree_with_the_independent_bench(measured, bench):
    bad = independent_problems(measured, bench)
    assert not bad, "\n".join(bad)


def _scaled(rows, i, net, edge, factor):
    r = rows[i]
    v = list(getattr(r, net))
    v[edge] *= factor
    return rows[:i] + [replace(r, **{net: tuple(v)})] + rows[i + 1:]


@pytest.mark.parametrize("net", ["ref", "ext"])
@pytest.mark.parametrize("factor, passes", [(1 + L.TOLERANCE + 0.002, False), (1 + L.TOLERANCE - 0.002, True),
                                            (1 - L.TOLERANCE - 0.002, False), (1 - L.TOLERANCE + 0.002, True)],
                         ids=["+10.2pct_fails", "+9.8pct_passes", "-10.2pct_fails", "-9.8pct_passes"])
def test_delay_at_the_tolerance(net, factor, passes, bench):
    """One delay of the bench's own rows moved (the rest equal): the delay's limit alone; the
    "faster" figure it moves is judged separately, so its limit is left out here."""
    i = next(k for k, r in enumerate(bench) if r.cell == K.FLOP)
    moved = _scaled(bench, i, net, 0, factor)
    bad = [b for b in independent_problems(moved, bench) if "faster" not in b]
    assert (not bad) == passes, "\n".join(bad) or "passed"


@pytest.mark.parametrize("delta, passes", [(FASTER_TOL + 0.01, False), (FASTER_TOL - 0.01, True),
                                           (-FASTER_TOL - 0.01, False), (-FASTER_TOL + 0.01, True)],
                         ids=["+0.51pt_fails", "+0.49pt_passes", "-0.51pt_fails", "-0.49pt_passes"])
def test_faster_at_the_tolerance(delta, passes, bench):
    i = next(k for k, r in enumerate(bench) if r.cell == K.name("inv_4"))
    moved = _with_faster(bench, i, 1, bench[i].faster[1] + delta)
    bad = independent_problems(moved, bench)
    assert (not bad) == passes, "\n".join(bad) or "passed"


@pytest.mark.parametrize("fault", ["doubled", "rise_fall_swapped", "netlists_swapped", "row_missing"])
def test_planted_report_fault_is_caught(fault, measured, bench):
    i = next(k for k, r in enumerate(measured) if r.cell == K.name("inv_1"))
    r = measured[i]
    if fault == "doubled":
        bad_row = replace(r, ext=(2 * r.ext[0], 2 * r.ext[1]))
    elif fault == "rise_fall_swapped":
        bad_row = replace(r, ref=r.ref[::-1], ext=r.ext[::-1])
    else:
        bad_row = replace(r, ref=r.ext, ext=r.ref)
    rows = measured[:i] + ([] if fault == "row_missing" else [bad_row]) + measured[i + 1:]
    assert independent_problems(rows, bench), f"{fault} passed"


# ------------------------------------------------------------------ the same bench as the reports

# kit cell -> (report, heading of its table, row, columns of (rise, fall) or one "rise/fall" column)
REPORT_ROWS = {
    **{K.name(b): ("release1", "Release 1: characterisation and comparison with sky130_fd_sc_hd",
                   f"hd {b} (extracted)", ("rise ps", "fall ps"))
       for b in ("inv_1", "inv_2", "inv_4", "buf_2", "buf_4")},
    K.LATCH: ("release2", "tt_025C_1v80", "hd dlxtp_1 (extracted)", ("D->Q rise/fall ps",)),
    K.FLOP: ("release3", "tt_025C_1v80", "hd dfxtp_1 (extracted)", ("CLK->Q rise/fall ps",)),
}


def reported(cell: str, texts: dict[str, str]) -> tuple[list[str], str]:
    """(the printed rise and fall, where) of `cell`'s extracted delay in its release report, from
    texts: report name -> its text."""
    name, heading, label, cols = REPORT_ROWS[cell]
    t = next((t for t in rc.tables(texts[name]) if t.heading == heading), None)
    row = next((r for r in t.rows if r[0] == label), None) if t else None
    if row is None:
        raise ValueError(f"reports/{name}.md has no row '{label}' under '{heading}'")
    figs = [f for c in cols for f in rc.split_figures(row[t.header.index(c)])[1]]
    if len(figs) != 2:
        raise ValueError(f"reports/{name}.md '{label}': {figs}, not a rise and a fall")
    return figs, f"reports/{name}.md '{label}'"


def release_texts() -> dict[str, str]:
    return {n: (ROOT / "reports" / f"{n}.md").read_text() for n in dict.fromkeys(v[0] for v in REPORT_ROWS.values())}


def same_bench_problems(rows: list[R.Row], texts: dict[str, str]) -> list[str]:
    """Each extracted delay of the rows that differs from its release report's by more than one
    unit of that report's printed digit."""
    if {r.cell for r in rows} != set(REPORT_ROWS):
        return [f"cells {sorted(r.cell for r in rows)}, release-report rows for {sorted(REPORT_ROWS)}"]
    bad = []
    for r in rows:
        figs, where = reported(r.cell, texts)
        for edge, x, f in zip(("rise", "fall"), r.ext, figs):
            unit = 10.0 ** -rc.decimals(f)
            if abs(x * 1e3 - float(f)) > unit * (1 + 1e-9):
                bad.append(f"{K.short(r.cell)} {edge}: {x * 1e3:.2f} ps here, {f} ps in {where}")
    return bad


def test_extracted_delays_are_the_reports(measured):
    bad = same_bench_problems(measured, release_texts())
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("cell", [K.name("inv_4"), K.LATCH, K.FLOP], ids=lambda c: K.short(c))
@pytest.mark.parametrize("units, passes", [(1.01, False), (0.99, True), (-1.01, False), (-0.99, True)],
                         ids=["+1.01unit_fails", "+0.99unit_passes", "-1.01unit_fails", "-0.99unit_passes"])
def test_same_bench_at_its_limit(cell, units, passes, measured):
    """One extracted delay moved from its release report's printed figure by `units` of its digit
    (0.1 ps in release1, 1 ps in release2 and 3), the rest as measured."""
    texts = release_texts()
    figs, _ = reported(cell, texts)
    i = next(k for k, r in enumerate(measured) if r.cell == cell)
    r = measured[i]
    x = (float(figs[0]) + units * 10.0 ** -rc.decimals(figs[0])) * 1e-3
    rows = measured[:i] + [replace(r, ext=(x, r.ext[1]))] + measured[i + 1:]
    bad = same_bench_problems(rows, texts)
    assert (not bad) == passes and all(b.startswith(f"{K.short(cell)} rise:") for b in bad), "\n".join(bad) or "passed"


@pytest.mark.parametrize("damage", ["row_missing", "figure_missing", "cell_missing"])
def test_same_bench_damaged_input_fails(damage, measured):
    texts = release_texts()
    if damage == "cell_missing":
        assert same_bench_problems(measured[1:], texts)
        return
    name, _, label, _ = REPORT_ROWS[K.LATCH]
    (rise, fall), _ = reported(K.LATCH, texts)
    line = next(ln for ln in texts[name].splitlines() if ln.startswith(f"| {label} |"))
    texts[name] = texts[name].replace(line, "" if damage == "row_missing" else
                                      line.replace(f"| {rise}/{fall} |", f"| {rise}/- |", 1))
    assert texts[name] != release_texts()[name]
    with pytest.raises(ValueError, match="no row" if damage == "row_missing" else "not a rise and a fall"):
        same_bench_problems(measured, texts)


# ------------------------------------------------------------------ one home for the figures

PERCENT = re.compile(r"\d+(?:\.\d+)?\s*(?:-\s*\d+(?:\.\d+)?\s*)?%")


def test_kit_docstring_points_to_the_report():
    doc = K.__doc__
    assert "reports/kit_netlists.md" in doc
    assert not PERCENT.findall(doc), f"ebpcell.kit states figures of its own: {PERCENT.findall(doc)}"


@pytest.mark.parametrize("text, found", [("it is 20-40 % fast", True), ("by 5.6 %", True), ("no figure", False)])
def test_percent_pattern(text, found):
    assert bool(PERCENT.findall(text)) == found
