"""The characterisation's cost as the build recorded it (build/cost.json, build/cost.md: every
deck's ngspice CPU seconds from wait4), and issue 25's target on it: the Liberty step of the 21
cells of Releases 1-3 at tt and ss at most 1,500 CPU-s on a machine of this kind."""
from __future__ import annotations

import json
import re

import pytest

from ebpcell import costs as C
from ebpcell.build import CORNERS
from ebpcell.cells.library import cells
from ebpcell.char.characterize import plan
from ebpcell.char.spice import Cost
from ebpcell.signoff.library import build_dir, require
from test_char_shared import extracted

LIBERTY_CPU_LIMIT = 1500.0        # CPU-s (issue 25)
KINDS = {"NLDM", "edge arcs", "pin energy", "ERR arcs", "ERR window", "setup search", "hold search", "leakage",
         "sequential function", "function and leakage (DC)"}


@pytest.fixture(scope="module")
def costs() -> list[dict]:
    return json.loads(require(build_dir() / "cost.json").read_text())


def test_every_planned_deck_is_costed_once(costs):
    """Each deck the build plans at each corner appears once, with its kind, cell and corner, and
    a CPU time read from its process (never 0: a deck that did not run is not free)."""
    want = {}
    for c in CORNERS:
        for d in plan(cells(), extracted(), c, {b: 1.0 for b in cells()}).decks:
            want[d.name] = (d.kind, d.cell, c)
    got = {r["deck"]: (r["kind"], r["cell"], r["corner"]) for r in costs}
    assert len(got) == len(costs), "a deck is costed twice"
    # decks run again with doubled windows (name_w<ns>) are costed too, beside their first run
    assert {n: v for n, v in got.items() if not re.search(r"_w\d+$", n)} == want
    assert {k for k, _, _ in got.values()} == KINDS
    assert min(r["cpu"] for r in costs) > 0


def test_cost_table_adds_up(costs, tmp_path):
    """build/cost.md states the sum of cost.json, and each kind's row its decks' sum; written
    again from the JSON, the table is the same."""
    md = require(build_dir() / "cost.md").read_text()
    total = sum(r["cpu"] for r in costs)
    assert f"{total:.1f} s in {len(costs)} decks" in md
    for kind in KINDS:
        rows = [r for r in costs if r["kind"] == kind]
        assert re.search(rf"^\| {re.escape(kind)} \| {len(rows)} \| {sum(r['cpu'] for r in rows):.1f} \|", md, re.M), kind
    path, again = C.write([Cost(**r) for r in costs], tmp_path)
    assert path.read_text() == md and again == pytest.approx(total)


@pytest.mark.parametrize("cpu,met", [(LIBERTY_CPU_LIMIT, True), (LIBERTY_CPU_LIMIT - 0.1, True),
                                     (LIBERTY_CPU_LIMIT + 0.1, False)],
                         ids=["at_1500_met", "0.1s_under_met", "0.1s_over_not_met"])
def test_cpu_limit_bites_just_over(cpu, met):
    assert within(cpu) is met


def within(cpu: float) -> bool:
    return cpu <= LIBERTY_CPU_LIMIT


def test_liberty_step_cpu(costs, target):
    """Issue 25's target: the build's Liberty step (every deck of both corners) in CPU-s."""
    assert {r["corner"] for r in costs} == set(CORNERS) and len(cells()) == 21
    total = sum(r["cpu"] for r in costs)
    target.check("cost.liberty_cpu", measured=round(total), met=within(total),
                 detail=f"limit {LIBERTY_CPU_LIMIT:g} CPU-s")


def test_two_builds_compared_by_kind(tmp_path):
    """The before/after table: each kind's decks and CPU-s of both builds and their ratio, a kind
    that only one build has among them, and the totals; bad input is one line and exit 2."""
    before = [{"deck": "a", "kind": "setup search", "cell": "x", "corner": "tt", "cpu": 100.0},
              {"deck": "b", "kind": "NLDM", "cell": "x", "corner": "tt", "cpu": 10.0}]
    after = [{"deck": "a", "kind": "setup search", "cell": "x", "corner": "tt", "cpu": 25.0},
             {"deck": "c", "kind": "pin energy", "cell": "x", "corner": "tt", "cpu": 5.0}]
    text = C.compare(before, after)
    assert "| setup search | 1 | 100 | 1 | 25 | 0.25 |" in text
    assert "| NLDM | 1 | 10 | 0 | 0 | 0.00 |" in text and "| pin energy | 0 | 0 | 1 | 5 | - |" in text
    assert "| **all** | 2 | 110 | 2 | 30 | 0.27 |" in text
    (tmp_path / "b.json").write_text(json.dumps(before))
    (tmp_path / "bad.json").write_text("{not json")
    import subprocess
    import sys
    r = subprocess.run([sys.executable, "-m", "ebpcell.costs", str(tmp_path / "b.json"), str(tmp_path / "bad.json")],
                       capture_output=True, text=True)
    assert r.returncode == 2 and r.stdout == "" and len(r.stderr.strip().splitlines()) == 1 and "bad.json" in r.stderr


def test_signoff_report_keeps_the_cost_section(tmp_path):
    """`make check` rewrites reports/signoff.md from this run's results but keeps the section of
    issue 25's before/after table as it is; the committed report carries it."""
    from conftest import KEPT_HEADING, ROOT, _kept
    committed = (ROOT / "reports" / "signoff.md").read_text()
    assert KEPT_HEADING in committed and "| before | baa8ca2 |" in committed
    p = tmp_path / "signoff.md"
    p.write_text("# Sign-off summary\n\n| check |\n" + "\n" + KEPT_HEADING + " (issue 25)\n\nkept\n")
    assert _kept(p) == "\n" + KEPT_HEADING + " (issue 25)\n\nkept\n"
    p.write_text("# Sign-off summary\n")
    assert _kept(p) == "" and _kept(tmp_path / "none.md") == ""
