"""The setup/hold criterion held to its stated value (issue 50, case c-constraint-criterion).

Stated (README, "Sign-off facts", and every Liberty header): D fails when Q does not end settled at
the intended value, or its delay is pushed out more than 10 % over its delay with D 3 ns on the safe
side; a latch's hold fails when its held Q moves more than 10 % of VDD; an entry passes and 1 ps
past it, toward violation, fails. The push-out is the kit's own: `violation_delay_degrade_pct : 10`
in every constraint group of sky130_fd_sc_hd's Liberty.

STATED below is that statement; nothing here reads it from the code. The characteriser
(char/seqchar.py) and the Liberty bench (signoff/libcheck.py) each hold their own copy, and each
must equal it: a Liberty searched with another criterion then fails the bench, and a bench judging
with another one fails the Liberty. Planted (patches under tests/patches/, each a deliberate test
bug): either copy's push-out and held-Q move one percentage point off either way, and the case's
push-out of 30 %. Each is caught by the comparison in seconds and by simulation: the patched
characteriser's own searches, written into a copy of the build's Liberty, fail the bench
(dlat_1 at tt; the case also edff_1 at ss), and the patched bench fails the build's Liberty.
"""
from __future__ import annotations

import json
import math
import re
from pathlib import Path

import pytest

from ebpcell.cells.library import get
from ebpcell.char.corners import corner as get_corner
from ebpcell.char.seqcells import describe
from ebpcell.kit import PREFIX
from ebpcell.signoff import libcheck as L
from ebpcell.signoff import tools
from patched import ROOT, SRC, run_against, run_patched
from test_char_shared import CORNERS, extracted, libraries

# the stated criterion, by term of libcheck.CRITERION_STATED, in the statement's units
STATED = {"push-out": 10.0, "reference offset": 3.0, "held Q move": 10.0, "resolution": 1.0}
UNITS = {"push-out": "%", "reference offset": "ns", "held Q move": "% of VDD", "resolution": "ps"}
CASE = ROOT / "tests" / "fixtures" / "c-constraint-criterion"

# each copy's criterion in the statement's units, read by the ebpcell the process imported
READ = """
import json
from ebpcell.char import seqchar
from ebpcell.signoff import libcheck
print(json.dumps({
    "characteriser": {"push-out": seqchar.DEGRADE * 100, "reference offset": seqchar.SEARCH,
                      "held Q move": seqchar.GLITCH * 100, "resolution": seqchar.RESOLUTION * 1e3},
    "bench": {"push-out": libcheck.PUSH_OUT * 100, "reference offset": libcheck.SAFE_SIDE,
              "held Q move": libcheck.HELD_MOVE * 100, "resolution": libcheck.STEP * 1e3}}))
"""


def departures(copies: dict[str, dict[str, float]]) -> list[str]:
    """Each (copy, term) whose value is not the stated one, e.g. 'characteriser push-out 11 % (stated 10 %)'."""
    out = []
    for who, terms in copies.items():
        if set(terms) != set(STATED):
            out.append(f"{who}: terms {sorted(terms)}, stated {sorted(STATED)}")
            continue
        out += [f"{who} {t} {v:g} {UNITS[t]} (stated {STATED[t]:g} {UNITS[t]})"
                for t, v in terms.items() if not math.isclose(v, STATED[t], rel_tol=1e-9)]
    return out


def read_copies(r) -> dict:
    assert r.returncode == 0, f"the read failed (exit {r.returncode}):\n{r.stdout}{r.stderr}"
    return json.loads(r.stdout.strip().splitlines()[-1])


# ---------------------------------------------------------------------------- the code, the statements

def test_the_code_holds_the_stated_criterion():
    """src/ as it is: the characteriser's and the bench's criterion are the stated one."""
    got = read_copies(run_against(SRC, READ))
    assert departures(got) == [], departures(got)


# patch -> the one (copy, term) it moves, and to what
PLANTED = {"criterion_push_out_11pct": ("characteriser", "push-out", 11.0),
           "criterion_push_out_9pct": ("characteriser", "push-out", 9.0),
           "criterion_push_out_30pct": ("characteriser", "push-out", 30.0),
           "criterion_held_q_11pct": ("characteriser", "held Q move", 11.0),
           "criterion_held_q_9pct": ("characteriser", "held Q move", 9.0),
           "bench_push_out_11pct": ("bench", "push-out", 11.0),
           "bench_push_out_9pct": ("bench", "push-out", 9.0),
           "bench_held_q_11pct": ("bench", "held Q move", 11.0),
           "bench_held_q_9pct": ("bench", "held Q move", 9.0)}


@pytest.mark.parametrize("patch", sorted(PLANTED))
def test_planted_criterion_differs_from_the_stated(patch, scratch):
    """A copy whose characteriser or bench holds another push-out or held-Q move (one point either
    way, or the case's 30 %): the comparison names that copy and term alone."""
    who, term, value = PLANTED[patch]
    got = read_copies(run_patched(patch, scratch / "criterion_read" / patch, READ))
    assert departures(got) == [f"{who} {term} {value:g} {UNITS[term]} (stated {STATED[term]:g} {UNITS[term]})"]


def test_a_missing_term_is_a_departure():
    """A copy that no longer says one term of its criterion fails the comparison, named."""
    copies = {"bench": {t: v for t, v in STATED.items() if t != "held Q move"}, "characteriser": dict(STATED)}
    assert departures(copies) == [f"bench: terms {sorted(copies['bench'])}, stated {sorted(STATED)}"]


def test_the_case_is_the_fixture():
    text = (CASE / "README.md").read_text()
    assert "DEGRADE = 0.30" in text and "12 of 16 failed" in text
    patch = (ROOT / "tests" / "patches" / "criterion_push_out_30pct.patch").read_text()
    assert "+DEGRADE = 0.30 " in patch and "-DEGRADE = 0.10 " in patch


@pytest.mark.parametrize("corner", CORNERS)
def test_the_kit_states_the_push_out(corner):
    """The push-out is the kit's: every violation_delay_degrade_pct of sky130_fd_sc_hd's Liberty at
    the corner is the stated one."""
    path = tools.kit(f"libs.ref/sky130_fd_sc_hd/lib/{PREFIX}{corner}.lib")
    got = [float(x) for x in re.findall(r"violation_delay_degrade_pct\s*:\s*([-+0-9.eE]+)\s*;", path.read_text())]
    assert got, f"{path}: no violation_delay_degrade_pct"
    off = sorted({x for x in got if not math.isclose(x, STATED["push-out"], rel_tol=1e-9)})
    assert not off, f"{path.name}: violation_delay_degrade_pct {off} of {len(got)}"


def test_the_readme_states_the_criterion():
    text = " ".join((ROOT / "README.md").read_text().split())
    want = (f"its delay is pushed out more than {STATED['push-out']:g} % over its delay with D "
            f"{STATED['reference offset']:g} ns on the safe side (a latch's hold: its held Q moves more than "
            f"{STATED['held Q move']:g} % of VDD); an entry passes and {STATED['resolution']:g} ps past it fails")
    assert want in text, f"README: no statement {want!r}"


HEADERS = [(kind, c) for kind in ("views", "build") for c in CORNERS]


@pytest.mark.parametrize("kind,corner", HEADERS, ids=[f"{k}-{c}" for k, c in HEADERS])
def test_the_liberty_header_states_the_criterion(kind, corner):
    """The committed views' and the build's Liberty headers state the stated criterion."""
    path = ROOT / "views" / f"ebpcell__{corner}.lib" if kind == "views" else libraries()[corner]
    assert L.stated_criterion(path.read_text()) == STATED


# the header gate at its limits: each term one per cent off either way fails there alone
HEADER_CASES = [(t, f) for t in STATED for f in (1.01, 0.99)] + [(t, None) for t in STATED]


def _restated(text: str, term: str, factor: float | None) -> str:
    """A copy of the Liberty text whose header states `term` times `factor` (None: not at all)."""
    pattern, _ = L.CRITERION_STATED[term]
    head_end = text.index("*/")
    m = re.search(pattern.replace(" ", r"\s+(?:\*\s+)?"), text[:head_end])
    assert m, f"the header does not state {term}"
    new = "" if factor is None else f"{float(m.group(1)) * factor:g}"
    return text[:m.start(1)] + new + text[m.end(1):]


@pytest.mark.parametrize("term,factor", HEADER_CASES,
                         ids=[f"{t.replace(' ', '_')}_{'x' + format(f, 'g') if f else 'unstated'}_fails" for t, f in HEADER_CASES])
def test_gate_limit_header_criterion(scratch, term, factor, record_property):
    """A Liberty copy whose header states one term 1 % off (or not at all) fails that term's check
    alone; the others pass."""
    k = CORNERS[0]
    src = ROOT / "views" / f"ebpcell__{k}.lib"
    folder = scratch / "criterion_header" / f"{term.replace(' ', '_')}_{factor}"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / src.name
    path.write_text(_restated(src.read_text(), term, factor))
    got = {c.where: c for c in L.criterion_checks(path, k)}
    assert sorted(got) == sorted(f"criterion {t}" for t in STATED)
    record_property("damage", (f"Liberty header criterion {term} {'x' + format(factor, 'g') if factor else 'unstated'}",
                               "header", "Liberty bench", not got[f"criterion {term}"].ok))
    assert [w for w, c in got.items() if not c.ok] == [f"criterion {term}"], [c.detail for c in got.values()]


def test_the_header_criterion_passes_as_written():
    """The inside case: the committed views' headers pass every term."""
    for k in CORNERS:
        got = L.criterion_checks(ROOT / "views" / f"ebpcell__{k}.lib", k)
        assert len(got) == len(STATED) and all(c.ok for c in got), [c.detail for c in got]


# ---------------------------------------------------------------------------- by simulation

# the entry types each term decides, by cell type (tests/planted_liberty.py CRITERION_CHECKS)
TERM_TYPES = {"push-out": {"latch": ("setup_rise", "setup_fall"),
                           "ff": ("setup_rise", "setup_fall", "hold_rise", "hold_fall")},
              "held Q move": {"latch": ("hold_rise", "hold_fall")}}
# (patch, cell, corner models): the patched characteriser's searches in one cell at one corner
SEARCHED = [("criterion_push_out_11pct", "dlat_1", "tt"), ("criterion_push_out_9pct", "dlat_1", "tt"),
            ("criterion_held_q_11pct", "dlat_1", "tt"), ("criterion_held_q_9pct", "dlat_1", "tt"),
            ("criterion_push_out_30pct", "dlat_1", "tt"), ("criterion_push_out_30pct", "edff_1", "ss")]


def _corner(models: str) -> str:
    return next(c for c in CORNERS if get_corner(c).models == models)


def _types(term: str, base: str) -> tuple[str, ...]:
    return TERM_TYPES[term][describe(get(base)).type]


def _bench_failures(library: Path, base: str, corner: str, types: tuple[str, ...], workdir: Path) -> list[L.Check]:
    """The product bench's constraint probes of `base` at `corner` on `library`: the failing checks
    of `types`."""
    spice = extracted()
    g = L.cell_group(library, base)
    probes = [p for p in L.plan(get(base), str(spice[base]), corner, g) if p.kind == "constraint"]
    checks = L.check_cells([(base, corner)], {corner: library}, spice, workdir, probes=probes)
    assert {c.type for c in checks} >= set(types), f"{base} {corner}: the bench judged {sorted({c.type for c in checks})}"
    return [c for c in checks if not c.ok and c.type in types]


def _planted(patch: str | None, base: str, corner: str, folder: Path) -> Path:
    """planted_liberty run in a copy of src/ with `patch` applied (None: src/ as it is, with the
    defect name of a push-out plant: the same searches, the product's criterion)."""
    defect = patch or "criterion_push_out_11pct"
    args = (defect, base, corner, str(extracted()[base]), str(libraries()[corner]), str(folder / "lib"))
    script = "import sys, planted_liberty; sys.exit(planted_liberty.main(sys.argv[1:]))"
    r = run_patched(patch, folder, script, *args) if patch else run_against(SRC, script, *args)
    assert r.returncode == 0, f"{patch or 'src/'}: planted_liberty failed (exit {r.returncode}):\n{r.stdout}{r.stderr}"
    return Path(r.stdout.strip().splitlines()[-1])


@pytest.mark.parametrize("patch,base,models", SEARCHED, ids=[f"{p}-{b}-{m}" for p, b, m in SEARCHED])
def test_liberty_searched_with_another_criterion_fails_the_bench(patch, base, models, scratch, record_property):
    """The patched characteriser's own setup/hold searches of the tables its criterion term decides,
    written into a copy of the build's Liberty: the bench, with the stated criterion, fails them."""
    k = _corner(models)
    term = PLANTED[patch][1]
    folder = scratch / "criterion_searched" / f"{patch}_{base}_{k}"
    path = _planted(patch, base, k, folder)
    assert path.read_text() != libraries()[k].read_text(), f"{patch}: the copy's searches gave the build's entries"
    bad = _bench_failures(path, base, k, _types(term, base), folder / "judged")
    record_property("damage", (f"setup/hold searched with {term} {PLANTED[patch][2]:g} {UNITS[term]}", f"{base} {k}",
                               "Liberty bench", bool(bad)))
    assert bad, f"{patch} in {base} at {k}: the bench passed every probe"


def test_liberty_searched_with_the_stated_criterion_is_the_build_and_passes(scratch):
    """The inside case of the above: the same searches run by src/ as it is write the build's own
    entries, and the bench passes them."""
    k = _corner("tt")
    folder = scratch / "criterion_searched" / "as_stated"
    path = _planted(None, "dlat_1", k, folder)
    assert path.read_text() == libraries()[k].read_text()
    assert _bench_failures(path, "dlat_1", k, _types("push-out", "dlat_1"), folder / "judged") == []


# the bench's run in a process of its own: the constraint probes of one cell at one corner on a
# Liberty file, printing the failing checks' types
JUDGE = """
import json, sys
from pathlib import Path
from ebpcell.cells.library import get
from ebpcell.signoff import libcheck as L
base, corner, library, spice, work = sys.argv[1:6]
g = L.cell_group(Path(library), base)
probes = [p for p in L.plan(get(base), spice, corner, g) if p.kind == "constraint"]
checks = L.check_cells([(base, corner)], {corner: Path(library)}, {base: Path(spice)}, Path(work), probes=probes)
print(json.dumps({"judged": sorted({c.type for c in checks}), "failed": sorted(c.type for c in checks if not c.ok),
                  "details": [c.detail for c in checks if not c.ok]}))
"""
BENCHES = ["bench_push_out_11pct", "bench_push_out_9pct", "bench_held_q_11pct", "bench_held_q_9pct", None]


@pytest.mark.parametrize("patch", BENCHES, ids=[p or "as_stated_passes" for p in BENCHES])
def test_bench_with_another_criterion_fails_the_liberty(patch, scratch, record_property):
    """A patched bench (push-out or held-Q move one point off either way) judging the build's
    Liberty (dlat_1 at tt, searched with the stated criterion) fails the entries its term decides;
    the bench as it is (None) passes them all."""
    k = _corner("tt")
    folder = scratch / "criterion_bench" / (patch or "as_stated")
    args = ("dlat_1", k, str(libraries()[k]), str(extracted()["dlat_1"]), str(folder / "work"))
    r = run_patched(patch, folder, JUDGE, *args) if patch else run_against(SRC, JUDGE, *args)
    got = read_copies(r)
    if patch is None:
        assert got["failed"] == [], got["details"]
        return
    term = PLANTED[patch][1]
    types = _types(term, "dlat_1")
    assert set(got["judged"]) >= set(types), got
    record_property("damage", (f"bench judging with {term} {PLANTED[patch][2]:g} {UNITS[term]}", f"dlat_1 {k}",
                               "Liberty bench", bool(set(got["failed"]) & set(types))))
    assert set(got["failed"]) & set(types), f"{patch}: the build's Liberty passed the patched bench"
    assert set(got["failed"]) <= set(types), f"{patch}: failed {got['failed']}, outside its term's {types}"
