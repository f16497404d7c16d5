"""The characterisation's accuracy spec (ebpcell.char.accuracy) on the build's Liberty, and the
gate's own cases.

The sample's entries are simulated again with the converged reference options (reltol 1e-6,
Gear) on the build's extraction, at every corner the build characterises, and each entry of the
build's Liberty must sit within the spec of its reference value. The gate's cases need no
simulation: a value just past a limit fails and one just inside passes, for each kind of limit
and in both directions, and a Liberty without a sampled entry fails naming it.
"""
from __future__ import annotations

import pytest

from ebpcell.char import accuracy as A
from ebpcell.char.corners import corner as get_corner
from ebpcell.char.nldm import LOADS, SLEWS
from ebpcell.cells.library import get
from ebpcell.char.seqchar import BRACKET, CONSTRAINT_SLEWS, FULL_GRID, SEARCH
from ebpcell.signoff.library import build_dir, require
from ebpcell.views.liberty import parse_liberty

from test_char_shared import CORNERS, libraries

TT, SS = "tt_025C_1v80", "ss_100C_1v60"


def _entry(kind: str, table: str, cell: str | None = None) -> A.Entry:
    return next(e for e in A.sample() if e.kind == kind and e.table == table and (cell is None or e.cell == cell))


# ------------------------------------------------------------------------- the build's Liberty

@pytest.fixture(scope="module")
def checked(scratch):
    """Every row of the sample at every corner of the build (one pool of 2 ngspice processes),
    or the MissingEntry the build's Liberty raised."""
    spice = {b: require(build_dir() / "spice" / f"{get(b).name}.spice") for b in sorted({e.cell for e in A.sample()})}
    try:
        return A.check_liberty(libraries(), spice, scratch / "accuracy", jobs=2)
    except A.MissingEntry as e:
        return e


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_within_accuracy_spec(checked, corner):
    if isinstance(checked, Exception):
        pytest.fail(f"the build's Liberty lacks a sampled entry: {checked}")
    rows = [r for r in checked if r.corner == corner]
    assert len(rows) == len(A.sample())
    bad = [r for r in rows if not r.ok]
    assert not bad, (f"{len(bad)} of {len(rows)} sampled entries out of the accuracy spec at {corner}:\n  "
                     + "\n  ".join(r.line() for r in bad))


# ------------------------------------------------------------------------------- the gate itself

EPS = 1e-6
KINDS_OF_LIMIT = [
    # (entry, reference value, corner): a delay whose limit is mostly relative, a transition, an
    # energy near 0 (the floor decides), an energy into a big load (the load's C*VDD^2 counts),
    # a constraint (one leaf)
    pytest.param(_entry("NLDM", "cell_rise", "inv_1"), 0.25, TT, id="relative-delay"),
    pytest.param(_entry("edge arcs", "fall_transition"), 1.5, SS, id="relative-transition"),
    pytest.param(_entry("NLDM", "fall_power", "inv_1"), -2e-4, SS, id="energy-floor"),
    pytest.param(_entry("NLDM", "rise_power", "dlat_1"), 0.02, TT, id="energy-relative"),
    pytest.param(_entry("constraints", "rise_constraint", "edff_1"), 0.19, SS, id="constraint-leaf"),
    pytest.param(next(e for e in A.sample() if e.kind == "constraints" and e.index == (1, 1)), -0.13, TT,
                 id="constraint-leaf-other-tree"),
]


@pytest.mark.parametrize("entry,ref,corner", KINDS_OF_LIMIT)
@pytest.mark.parametrize("sign", (+1, -1), ids=("above", "below"))
def test_gate_limit_edges(entry, ref, corner, sign):
    lim = A.limit(entry, ref, get_corner(corner).vdd)
    inside = A.judge(corner, entry, ref + sign * lim * (1 - EPS), ref)
    past = A.judge(corner, entry, ref + sign * lim * (1 + EPS), ref)
    assert inside.ok, inside.line()
    assert not past.ok, past.line()
    assert entry.name in past.line() and "OUT OF SPEC" in past.line()


def test_gate_limits_are_the_spec():
    d = _entry("NLDM", "cell_rise", "inv_1")
    assert A.limit(d, 0.25, 1.8) == pytest.approx(A.REL_TIME * 0.25 + A.TIME_ROUND)
    e = _entry("NLDM", "fall_power", "inv_1")
    assert A.limit(e, 0.0, 1.8) == pytest.approx(A.ENERGY_FLOOR)
    # an output's rise_power is what is left of the supply's energy after C_load*VDD^2
    r = _entry("NLDM", "rise_power", "dlat_1")
    load = r.axes[1]
    assert A.limit(r, 0.02, 1.6) == pytest.approx(A.REL_ENERGY * (0.02 + load * 1.6 ** 2) + A.ENERGY_FLOOR)
    p = _entry("pin energy", "rise_power")
    assert A.limit(p, 0.01, 1.8) == pytest.approx(A.REL_ENERGY * 0.01 + A.ENERGY_FLOOR)
    c = _entry("constraints", "fall_constraint")
    assert c.index == (0, 0)
    assert A.limit(c, 0.3, 1.8) == pytest.approx(BRACKET + A.TIME_ROUND)
    # past the table's first row the build's search walks the narrow bracket's tree: its leaf
    # ends are not the reference's, so its own leaf is allowed on top
    c1 = next(e for e in A.sample() if e.kind == "constraints" and e.index == (1, 1))
    assert A.limit(c1, 0.3, 1.8) == pytest.approx(2 * BRACKET + A.TIME_ROUND)


def test_constraint_gate_is_one_leaf():
    """A search of the full bracket ends on leaves of 2*SEARCH/2^steps (0.37 ps): on the table's
    first row the build walks the reference's tree, and one leaf off the reference passes, two
    leaves off fail."""
    c = _entry("constraints", "rise_constraint", "dlat_1")
    assert c.index == (0, 0)
    leaf = 2 * SEARCH / 2 ** FULL_GRID.steps
    assert leaf <= BRACKET
    for sign in (+1, -1):
        assert A.judge(TT, c, 0.1 + sign * leaf, 0.1).ok
        assert not A.judge(TT, c, 0.1 + sign * 2 * leaf, 0.1).ok


def test_reference_options():
    assert A.REFERENCE_OPTIONS.split() == [".option", "reltol=1e-06", "trtol=3", "chgtol=1e-16", "klu", "method=gear"]
    assert "method=gear" in A.REFERENCE_CONSTRAINT_OPTIONS and "reltol=1e-06" in A.REFERENCE_CONSTRAINT_OPTIONS
    assert A.with_options(".option reltol=1e-5 method=gear", reltol="1e-4") == ".option reltol=1e-4 method=gear"


def test_sample_covers_every_deck_kind():
    kinds = {e.kind for e in A.sample()}
    assert kinds == set(A.KINDS)
    names = [e.name for e in A.sample()]
    assert len(set(names)) == len(names)


# ------------------------------------------------------------------------------- missing entries

def _mini_liberty(with_rise: bool = True) -> str:
    """A Liberty holding inv_1's A->Y cell_rise (value 10*i + j at [i][j]) and dlat_1's GATE pin
    energy and D setup constraint."""
    row = lambda i: '"' + ", ".join(f"{10 * i + j:g}" for j in range(len(LOADS))) + '"'
    idx = lambda xs: '"' + ", ".join(f"{x:g}" for x in xs) + '"'
    rise = (f"cell_rise (delay_template_6x6) {{ index_1 ({idx(SLEWS)}); index_2 ({idx(LOADS)}); "
            f"values ({', '.join(row(i) for i in range(len(SLEWS)))}); }}") if with_rise else ""
    n = len(CONSTRAINT_SLEWS)
    con = ", ".join('"' + ", ".join(f"{0.1 * i + 0.01 * j:g}" for j in range(n)) + '"' for i in range(n))
    return f"""library (mini) {{
  cell (ebpcell__inv_1) {{
    pin (Y) {{ direction : output;
      timing () {{ related_pin : "A"; timing_type : combinational; {rise}
        cell_fall (delay_template_6x6) {{ index_1 ({idx(SLEWS)}); index_2 ({idx(LOADS)});
          values ({', '.join(row(i) for i in range(len(SLEWS)))}); }} }} }} }}
  cell (ebpcell__dlat_1) {{
    pin (GATE) {{ direction : input;
      internal_power () {{ rise_power (energy_template_6) {{ index_1 ({idx(SLEWS)});
          values ("1, 2, 3, 4, 5, 6"); }} }} }}
    pin (D) {{ direction : input;
      timing () {{ related_pin : "GATE"; timing_type : hold_falling;
        rise_constraint (c) {{ index_1 ({idx(CONSTRAINT_SLEWS)}); index_2 ({idx(CONSTRAINT_SLEWS)}); values ("9, 9, 9", "9, 9, 9", "9, 9, 9"); }} }}
      timing () {{ related_pin : "GATE"; timing_type : setup_falling;
        rise_constraint (c) {{ index_1 ({idx(CONSTRAINT_SLEWS)}); index_2 ({idx(CONSTRAINT_SLEWS)}); values ({con}); }} }} }} }}
}}
"""


def test_liberty_value_reads_the_sampled_point():
    lib = parse_liberty(_mini_liberty()).groups[0]
    for e in A.sample():
        if e.kind == "NLDM" and e.cell == "inv_1" and e.table == "cell_rise":
            assert A.liberty_value(lib, e, "ebpcell__") == 10 * e.index[0] + e.index[1]
    g = next(e for e in A.sample() if e.kind == "pin energy" and e.pin == "GATE" and e.table == "rise_power")
    assert A.liberty_value(lib, g, "ebpcell__") == g.index[0] + 1
    s = next(e for e in A.sample() if e.cell == "dlat_1" and e.timing_type == "setup_falling" and e.table == "rise_constraint")
    i, j = s.index
    assert A.liberty_value(lib, s, "ebpcell__") == pytest.approx(0.1 * i + 0.01 * j)


def test_missing_entry_is_named():
    lib = parse_liberty(_mini_liberty(with_rise=False)).groups[0]
    e = _entry("NLDM", "cell_rise", "inv_1")
    with pytest.raises(A.MissingEntry, match=r"inv_1 A->Y cell_rise\[0\.01 ns, 0\.0005 pF\].*0 cell_rise tables"):
        A.liberty_value(lib, e, "ebpcell__")
    x = _entry("edge arcs", "cell_rise", "edff_1")
    with pytest.raises(A.MissingEntry, match=r"edff_1 CLK->Q cell_rise.*no cell ebpcell__edff_1"):
        A.liberty_value(lib, x, "ebpcell__")
    h = next(e for e in A.sample() if e.cell == "dlat_1" and e.timing_type == "hold_falling" and e.table == "fall_constraint")
    with pytest.raises(A.MissingEntry, match=r"dlat_1 GATE->D hold_falling fall_constraint"):
        A.liberty_value(lib, h, "ebpcell__")


def test_check_liberty_fails_on_a_missing_entry_before_simulating(tmp_path):
    """The whole check on a Liberty that lacks sampled entries stops at the first, naming it;
    no netlist is needed (nothing is simulated)."""
    p = tmp_path / "mini.lib"
    p.write_text(_mini_liberty(with_rise=False))
    with pytest.raises(A.MissingEntry, match=r"inv_1 A->Y cell_rise\[0\.01 ns, 0\.0005 pF\]"):
        A.check_liberty({TT: p}, {}, tmp_path / "work")


def test_axis_mismatch_is_a_missing_entry():
    """A Liberty whose table has another index at the sampled position does not hold the entry."""
    text = _mini_liberty().replace(f'"{SLEWS[0]:g}, ', '"0.02, ', 1)
    lib = parse_liberty(text).groups[0]
    with pytest.raises(A.MissingEntry, match=r"index_1 .* has no 0\.01 at position 0"):
        A.liberty_value(lib, _entry("NLDM", "cell_rise", "inv_1"), "ebpcell__")
