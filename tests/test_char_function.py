"""Functional check of every logic and tie cell on its extracted netlist (with parasitic C) at
tt and ss, and damaged copies the check must catch."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from ebpcell.cells.library import cells
from ebpcell.char.dc import check_function, run_dc
from ebpcell.char.spice import Deck, SimulationError, run_decks
from ebpcell.char.corners import corner
from test_char_shared import CORNERS, extracted

LOGIC = sorted(b for b, c in cells().items() if c.kind in ("comb", "tie"))


@pytest.fixture(scope="module")
def spice():
    return extracted()


@pytest.fixture(scope="module")
def dc(spice, scratch):
    """All cells, both corners: one ngspice process per corner."""
    cs = cells()
    return {k: run_dc([(cs[b], spice[b]) for b in LOGIC], k, scratch / "char_function" / k) for k in CORNERS}


@pytest.mark.parametrize("corner_name", CORNERS)
@pytest.mark.parametrize("base", LOGIC)
def test_function_on_extracted_netlist(dc, base, corner_name, record_property):
    r = dc[corner_name][base]
    record_property("signoff", (f"function {corner_name}", base, 0 if r.ok else 1, "" if r.ok else r.detail))
    assert r.ok, r.detail
    n_states = 2 ** len(cells()[base].inputs)
    assert len(r.leakage) == n_states


def _damaged(src: Path, dst: Path, edit) -> Path:
    text = src.read_text()
    new = edit(text)
    assert new != text, f"the damage did not change {src.name}"
    dst.write_text(new)
    return dst


def test_ports_are_connected_by_name_not_position(spice, scratch):
    """check_function passes a good cell whose .subckt port list is reversed (ports by name)."""
    def rev(t):
        m = re.search(r"^\.subckt (\S+) (.*)$", t, re.M)
        return t.replace(m.group(0), f".subckt {m.group(1)} {' '.join(reversed(m.group(2).split()))}")
    (scratch / "char_api").mkdir(parents=True, exist_ok=True)
    p = _damaged(spice["buf_2"], scratch / "char_api" / "ebpcell__buf_2.spice", rev)
    ok, detail = check_function("buf_2", p, "tt_025C_1v80", scratch / "char_api")
    assert ok, detail


# damaged copies: (name, cell, corner, edit of the extracted netlist, what the detail must say)
DAMAGE = [
    ("pull-up removed", "inv_1", "tt_025C_1v80",
     lambda t: re.sub(r"^X\S* .*pfet.*$", "", t, count=1, flags=re.M), r"Y=.* at !A .*expected 1"),
    ("output stage n and p swapped", "buf_4", "ss_100C_1v60",
     lambda t: t.replace("sky130_fd_pr__nfet_01v8 ", "TMPN ").replace("sky130_fd_pr__pfet_01v8_hvt ", "sky130_fd_pr__nfet_01v8 ")
     .replace("TMPN ", "sky130_fd_pr__pfet_01v8_hvt "), r"X=.*expected"),
    ("weak tie-high device (L 0.15 -> 15 um)", "tiehi", "tt_025C_1v80",
     lambda t: re.sub(r"(pfet_01v8_hvt .*\bl=)0\.15", r"\g<1>15", t), r"HI=.*sourcing 10 uA"),
    ("tie-low pull-down removed", "tielo", "ss_100C_1v60",
     lambda t: re.sub(r"^X\S* LO .*nfet.*$", "", t, count=1, flags=re.M), r"LO=.*expected 0"),
]


@pytest.mark.parametrize("name,base,corner_name,edit,why", DAMAGE, ids=[d[0] for d in DAMAGE])
def test_damaged_netlist_is_caught(spice, scratch, name, base, corner_name, edit, why, record_property):
    wd = scratch / "char_damage" / re.sub(r"\W+", "_", name)
    wd.mkdir(parents=True, exist_ok=True)
    p = _damaged(spice[base], wd / spice[base].name, edit)
    ok, detail = check_function(base, p, corner_name, wd)
    record_property("damage", (name, base, f"function {corner_name}", not ok))
    assert not ok, f"{name} was not caught: {detail}"
    assert re.search(why, detail), detail


def test_failed_measurement_stops_the_run(scratch):
    """A .meas that cannot be evaluated is an error naming it, never a silent gap."""
    d = Deck("bad_meas", ["V1 a 0 PWL(0 0 1n 1)", "R1 a 0 1k", ".tran 0.1n 2n",
                          ".meas tran ok FIND v(a) AT=1.5n",
                          ".meas tran never TRIG v(a) VAL=0.5 RISE=1 TARG v(a) VAL=2 RISE=1"],
             ["ok", "never"], corner("tt_025C_1v80"))
    with pytest.raises(SimulationError, match=r"(?s)missing: never.*out of interval"):
        run_decks([d], scratch / "char_bad_meas")
