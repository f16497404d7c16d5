"""Every rule group the sign-off switches on in the kit's KLayout deck is seen to run (issue 51,
case c-drc-floating-met).

The deck's groups (feol, beol, offgrid, floating_met) are switches; a group that is off checks
nothing and says nothing, and floating_met logs no section of its own. The runner places one probe
per group beside the batch (signoff/drc.py deck_group_probes), a shape that only that group reports,
and fails the run when a probe goes unreported or is reported by another rule.

Here, on the case's layout (the library's inv_1 with one lone met1 square beside it, built at test
time by the case's README):
- the sign-off as it is reports the square's m1.x, once, at (3.000, 1.500), and nothing else of
  KLayout's;
- a copy with one group switched off (each in turn, patches under tests/patches/, deliberate test
  bugs) fails, naming that group's probe alone as unreported (beol off also silences floating_met,
  whose rules sit inside the BEOL section) and no probe as reported by another rule: so each probe
  is reported by its own group and by no other;
- a copy without the floating_met switch, one that switches on a group with no probe, one that
  leaves a probe out, one whose probe other rules report too, and one that looks for a log section
  the deck never prints each fail, naming that term alone.
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as kdb
import pytest

from ebpcell.signoff import tools
from ebpcell.signoff.drc import KLAYOUT_SWITCHES, deck_group_probes
from ebpcell.signoff.library import build_dir, require
from patched import ROOT, SRC, call_outcome, patched_src, run_against

CASE = ROOT / "tests" / "fixtures" / "c-drc-floating-met"
CELL = "ebpcell__inv_1"
GROUPS = ("feol", "beol", "offgrid", "floating_met")       # what README and drc.py say the sign-off runs
SQUARE = (3000, 1500, 3600, 2100)                          # nm: the case's lone met1 box

# KLayout alone on the case layout; the target's KLayout findings, or the runner's refusal
CALL_IMPORTS = """
import klayout.db as kdb
from ebpcell.signoff.drc import run_drc
ly = kdb.Layout()
ly.read(sys.argv[1])
top = ly.top_cell()
"""
CALL = "[str(v) for v in run_drc({top.name: (ly, top)}, Path(sys.argv[2]), engines=('klayout',)).errors(top.name)]"
CLI = "import sys\nfrom ebpcell.cli import main\nsys.exit(main(sys.argv[1:]))\n"


@pytest.fixture(scope="module")
def case_gds(scratch) -> Path:
    """The case's input, by its README's recipe: the build's inv_1, flattened, with one met1 (68/20)
    box from (3.000, 1.500) to (3.600, 2.100) um, as one top cell ebpcell__inv_1."""
    assert (CASE / "README.md").is_file(), "the case c-drc-floating-met is missing from tests/fixtures"
    src = kdb.Layout()
    src.read(str(require(build_dir() / "gds" / f"{CELL}.gds")))
    cell = src.cell(CELL)
    cell.flatten(True)
    ly = kdb.Layout()
    ly.dbu = src.dbu
    top = ly.create_cell(CELL)
    top.copy_tree(cell)
    box = kdb.Box(*(round(v * 0.001 / ly.dbu) for v in SQUARE))
    grown = box.enlarged(round(1.6 / ly.dbu))
    for li in ly.layer_indexes():      # the recipe: at least 1.6 um from any other shape
        assert not any(s.bbox().overlaps(grown) or s.bbox().touches(grown) for s in top.shapes(li).each()), \
            f"the build's {CELL} has a shape within 1.6 um of the case's square"
    top.shapes(ly.layer(68, 20)).insert(box)
    out = scratch / "drc_groups" / "case.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def problems_of(outcome: str) -> list[str]:
    """The runner's problems, one per '; '-separated item after the switches it names."""
    assert outcome.startswith("caught: KLayout deck rule groups not run as the sign-off claims"), outcome
    return re.sub(r"^caught: KLayout deck rule groups not run as the sign-off claims \([^)]*\): ", "",
                  outcome).split("; ")


def unreported(problems: list[str]) -> set[str]:
    return {m.group(1) for p in problems if (m := re.match(r"(\w+): its probe \(.*\) raised no ", p))}


def outcome_of(patch: str | None, case_gds: Path, scratch: Path) -> str:
    where = scratch / "drc_groups" / (patch or "as_is")
    where.mkdir(parents=True, exist_ok=True)
    return call_outcome(patch, where, CALL_IMPORTS, CALL, str(case_gds), str(where / "run"))


def test_the_claim_names_the_groups_the_runner_switches_on():
    readme = " ".join((ROOT / "README.md").read_text().split())
    assert "the sign-off runs it with `feol=1 beol=1 offgrid=1 floating_met=1`" in readme
    doc = " ".join((SRC / "ebpcell" / "signoff" / "drc.py").read_text().split())
    assert "with every rule group switched on (feol, beol, offgrid, floating_met)" in doc
    assert {g for g, v in KLAYOUT_SWITCHES.items() if v == "1"} == set(GROUPS) == set(deck_group_probes())


def test_case_square_reported_by_the_sign_off(case_gds, scratch):
    """The issue's command on the code as it is: one KLayout error, m1.x at (3.000, 1.500)."""
    tools.require("klayout")
    tools.require("magic")
    r = run_against(SRC, CLI, "drc", str(case_gds), "--show", "100")
    assert r.returncode == 1, f"exit {r.returncode}:\n{r.stdout}{r.stderr}"
    ours = [l for l in r.stdout.splitlines() if l.startswith(f"{CELL}: klayout:") or l.startswith("<unplaced>")]
    assert ours == [f"{CELL}: klayout: m1.x at (3.000, 1.500)"], r.stdout
    assert "klayout: 1 errors" in r.stdout, r.stdout


def test_case_with_floating_met_off_fails(case_gds, scratch):
    """The issue's copy (floating_met "0", nothing else changed): the command fails, naming the group."""
    where = scratch / "drc_groups" / "cli_floating_met_off"
    where.mkdir(parents=True, exist_ok=True)
    r = run_against(patched_src("drc_floating_met_off", where), CLI, "drc", str(case_gds))
    assert r.returncode not in (0, 2), f"exit {r.returncode}:\n{r.stdout}{r.stderr}"
    assert "klayout: 0 errors" not in r.stdout and "DRC clean" not in r.stdout, r.stdout
    assert "floating_met: its probe (met1 square touching no mcon and no via) raised no m1.x" in r.stderr, r.stderr


def test_every_probe_reported_by_its_group(case_gds, scratch):
    got = outcome_of(None, case_gds, scratch)
    assert got == f"returned: ['klayout: m1.x at (3.000, 1.500)']", got


# each group switched off in turn (one patch each): which probes go unreported (the floating-metal
# rules run inside BEOL) and which section the deck's log then lacks
OFF = {"drc_feol_off": ({"feol"}, "FEOL section"), "drc_beol_off": ({"beol", "floating_met"}, "BEOL section"),
       "drc_offgrid_off": ({"offgrid"}, "OFFGRID-ANGLES section"), "drc_floating_met_off": ({"floating_met"}, None)}


def test_each_group_has_its_switched_off_copy():
    assert sorted(OFF) == sorted(f"drc_{g}_off" for g in GROUPS)


@pytest.mark.parametrize("patch", sorted(OFF))
def test_group_switched_off_fails(patch, case_gds, scratch):
    silent, section = OFF[patch]
    problems = problems_of(outcome_of(patch, case_gds, scratch))
    assert unreported(problems) == silent, problems
    assert not [p for p in problems if "also raised" in p or "no probe" in p or "not placed" in p], problems
    logged = [p for p in problems if p.startswith("its log names no")]
    assert logged == ([f"its log names no {section!r}"] if section else []), problems


@pytest.mark.parametrize("patch, expect", [
    ("drc_floating_met_unset", r"floating_met: its probe \(met1 square touching no mcon and no via\) raised no m1\.x: "
                               r"the group did not run"),
    ("drc_seal_on_no_probe", r"seal: switched on \(seal=1\) but has no probe"),
    ("drc_probe_unplaced", r"offgrid: its probe was not placed"),
    ("drc_probe_extra_rule", r"floating_met: its probe \(met1 square touching no mcon and no via\) also raised m1\.1\b.*"),
    ("drc_log_section_garbled", r"its log names no 'FEOL-rules section'"),
])
def test_each_term_fails_alone(patch, expect, case_gds, scratch):
    problems = problems_of(outcome_of(patch, case_gds, scratch))
    assert len(problems) == 1 and re.fullmatch(expect, problems[0]), problems
