"""The setup/hold searches from hints (seqchar.constraint_deck, char/leafsearch.py), on real
ngspice runs of the build's extraction: a hint decides only where a search looks first, never the
entry it writes.

For each case the search runs from the committed view's entries (the build's hints), from none
(a new cell or corner: every search from its neighbours) and from the committed entries moved by
several leaves up and down; every run must write the committed view's table, digit for digit as
the Liberty prints it. The searches' own logic (the same leaf as the plain bisection for every
boundary and hint, the non-monotone case) is swept in tests/test_leafsearch.py.
"""
from __future__ import annotations

from pathlib import Path

import pytest

from ebpcell.cells.library import get
from ebpcell.char import seqchar
from ebpcell.char.corners import corner
from ebpcell.char.seqcells import describe
from ebpcell.char.spice import run_deck
from ebpcell.views.liberty import constraint_hints, fmt
from test_char_shared import extracted

ROOT = Path(__file__).resolve().parents[1]
LEAF = seqchar.FULL_GRID.leaf          # ns, the whole bracket's leaf (the narrow one is 0.49 ps)

# (cell, corner, check, hint moves in leaves: None = no hint at all, 0 = the committed entry)
CASES = [("dlat_1", "tt_025C_1v80", "hold", None), ("dlat_1", "tt_025C_1v80", "hold", 0),
         ("dlat_1", "tt_025C_1v80", "hold", 6), ("dlat_1", "tt_025C_1v80", "hold", -6),
         ("edff_1", "tt_025C_1v80", "setup", -4)]


def _committed(cell: str, c: str, check: str) -> dict[tuple, float]:
    allh = constraint_hints(ROOT / "views", [c])[c][get(cell).name]
    return {k[1:]: v for k, v in allh.items() if k[0] == check}


@pytest.mark.parametrize("cell,c,check,move", CASES,
                         ids=[f"{a}-{b}-{k}-{'no_hint' if m is None else f'hint{m:+d}leaves'}" for a, b, k, m in CASES])
def test_the_entry_does_not_depend_on_the_hint(cell, c, check, move, scratch):
    s = describe(cell)
    committed = _committed(cell, c, check)
    assert len(committed) == 18, f"views/ has {len(committed)} {check} entries of {cell} at {c}, expected 18"
    hints = {} if move is None else {k: v + move * LEAF for k, v in committed.items()}
    deck, todo = seqchar.constraint_deck(s, extracted()[cell], corner(c), check,
                                         f"hinted_{cell}_{check}_{c}_{move}", hints=hints)
    values = run_deck(deck, scratch / "constraint_search")
    con = seqchar.constraint_results(s, values, todo, check, deck.name)
    got = {(dr, i, j): fmt(v, "time") for dr, tab in ((True, con.rise), (False, con.fall))
           for i, row in enumerate(tab) for j, v in enumerate(row)}
    want = {k: fmt(v, "time") for k, v in committed.items()}
    assert got == want, {k: (got[k], want[k]) for k in want if got[k] != want[k]}
    probes = [values[f"c{k}_probes"] for k in range(len(todo))]
    if move == 0:
        # from the committed entry: the safe end and the leaf's two ends, and on a narrow bracket
        # its two ends (as the bisection simulated them to choose it), nothing else
        assert all(p <= (3 if x.i == 0 else 5) for p, x in zip(probes, todo)), probes


def test_hints_from_a_folder(tmp_path):
    """constraint_hints: every setup/hold entry of a corner's file, keyed (check, D rise, i, j), and
    every ERR window end, keyed ("window", D rise, side) from the active edge (an "after" end from
    the closing edge in the file: + errwindow.CLOSING here); a corner without a file has none (a new
    corner); a table over another index is not used."""
    from ebpcell.char.errwindow import CLOSING
    from ebpcell.views.liberty import err_window, read_library
    c = "tt_025C_1v80"
    got = constraint_hints(ROOT / "views", [c, "ss_100C_1v60"])
    assert set(got) == {c, "ss_100C_1v60"}
    edff = got[c]["ebpcell__edff_1"]
    assert len([k for k in edff if k[0] in ("setup", "hold")]) == 36
    kind, w = err_window(read_library(ROOT / "views" / f"ebpcell__{c}.lib", ["ebpcell__edff_1"]).one("cell", "ebpcell__edff_1"),
                         "ERR", "edff_1")
    assert kind == "after" and {k: v for k, v in edff.items() if k[0] == "window"} == {
        ("window", True, "start"): w["start_rise"], ("window", False, "start"): w["start_fall"],
        ("window", True, "end"): w["end_rise"] + CLOSING, ("window", False, "end"): w["end_fall"] + CLOSING}
    assert len([k for k in got[c]["ebpcell__canarydff_1"] if k[0] == "window"]) == 6      # + start_after_err
    (tmp_path / "ebpcell__ss_100C_1v60.lib").write_text((ROOT / "views" / "ebpcell__ss_100C_1v60.lib").read_text()
                                                        .replace('index_1 ("0.01000, 0.30000, 1.50000");',
                                                                 'index_1 ("0.01000, 0.30000, 1.40000");'))
    other = constraint_hints(tmp_path, [c, "ss_100C_1v60"])
    assert c not in other and not any(k[0] in ("setup", "hold") for cell in other["ss_100C_1v60"].values() for k in cell)


@pytest.mark.parametrize("damage", ["cut_short", "not_liberty"])
def test_unreadable_hints_stop_the_build_before_it_writes(damage, tmp_path):
    """A hints file that cannot be read: one line naming it, exit 2, no build folder."""
    import subprocess
    import sys
    text = (ROOT / "views" / "ebpcell__tt_025C_1v80.lib").read_text()
    hints = tmp_path / "hints"
    hints.mkdir()
    (hints / "ebpcell__tt_025C_1v80.lib").write_text(text[:3000] if damage == "cut_short" else "library (x) { cell ( }")
    r = subprocess.run([sys.executable, "-m", "ebpcell.cli", "build", "inv_1", "--hints", str(hints),
                        "--out", str(tmp_path / "out")], capture_output=True, text=True)
    assert r.returncode == 2 and r.stdout == "" and not (tmp_path / "out").exists()
    assert len(r.stderr.strip().splitlines()) == 1 and "ebpcell__tt_025C_1v80.lib cannot be read" in r.stderr
