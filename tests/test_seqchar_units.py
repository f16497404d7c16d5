"""Fast checks of the sequential characterisation's pure parts (no simulator)."""
from __future__ import annotations

import pytest

from ebpcell.char import seqpower
from ebpcell.char.errwindow import steps
from ebpcell.char.seqcells import DEFAULTS, describe, foreign
from ebpcell.char.seqchar import CONSTRAINT_SLEWS, SEARCH, bisection_steps, leak_states, searches
from ebpcell.char.seqcompare import transistors

FF = {"type": "ff", "clock": "CLK", "data": "D", "q": "Q"}


def test_toggle_pattern_is_fixed_and_exact():
    a = seqpower.toggles(0.1)
    assert a == seqpower.toggles(0.1) and len(a) == round(0.1 * seqpower.CYCLES)
    assert len(seqpower.toggles(0.5)) == seqpower.CYCLES // 2
    with pytest.raises(ValueError, match=r"activity=1.5 is outside \[0, 1\]"):
        seqpower.toggles(1.5)


def test_bisection_reaches_the_stated_resolution():
    n = bisection_steps()
    assert 2 * SEARCH / 2 ** n <= 0.001 < 2 * SEARCH / 2 ** (n - 1)
    assert 5.0 / 2 ** steps(0.0, 5.0) <= 0.001


def test_every_search_and_state_is_planned():
    assert len(searches()) == 2 * 2 * len(CONSTRAINT_SLEWS) ** 2
    assert len(leak_states(describe("dlat_1"))) == 6
    assert len(leak_states(foreign("f", FF, ["CLK", "D"], ["Q"]))) == 8
    assert len(leak_states(describe("celem2_1"))) == 6


def test_registered_error_cells_take_their_window_from_defaults():
    s = foreign("edff_1", {**FF, "err": "ERR"}, ["D", "CLK"], ["Q", "ERR"])
    assert (s.err_window, s.err_late) == (DEFAULTS["edff_1"]["err_window"], DEFAULTS["edff_1"]["err_late"])
    with pytest.raises(ValueError, match=r"err_window'\]=None"):
        foreign("newcell", {**FF, "err": "ERR"}, ["D", "CLK"], ["Q", "ERR"])
    with pytest.raises(ValueError, match=r"must be before \(<0\)"):
        foreign("x", {**FF, "err": "ERR", "err_window": "before", "err_late": 0.2}, ["D", "CLK"], ["Q", "ERR"])


def test_transistor_count_reads_one_subckt(tmp_path):
    p = tmp_path / "n.spice"
    p.write_text(".subckt a X Y\nX1 X Y 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\nC1 X 0 1f\n.ends\n"
                 ".subckt b X\nX1 X X 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\nX2 X X 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    assert transistors(p, "a") == 1 and transistors(p, "b") == 2
    with pytest.raises(ValueError, match="has no transistors"):
        transistors(p, "c")


def test_constraint_without_a_q_edge_at_the_safe_end_is_an_error():
    """Planted: a safe-end run whose Q never crossed after the edge (reference delay <= 0, as
    when the bench failed to write the old state) must stop the search, not report +SEARCH."""
    from ebpcell.char.seqcells import foreign
    from ebpcell.char.seqchar import SEARCH, constraint_results, searches
    from ebpcell.char.spice import SimulationError
    s = foreign("x_ff", {"type": "ff", "clock": "CLK", "data": "D", "q": "Q"}, ["CLK", "D"], ["Q"])
    todo = [x for x in searches() if x.check == "setup"]
    good = {}
    for k in range(len(todo)):
        good.update({f"c{k}_hi": 0.1, f"c{k}_lo": 0.0995, f"c{k}_safe": 1, f"c{k}_unsafe": 0, f"c{k}_ref": 3e-10})
    constraint_results(s, good, todo, "setup", "deck")
    bad = dict(good, c0_hi=SEARCH, c0_lo=SEARCH - 0.0007, c0_ref=-5.5e-9)
    with pytest.raises(SimulationError, match="does not cross after the edge"):
        constraint_results(s, bad, todo, "setup", "deck")


# -- ERR arcs (non_unate): both D edges, the worse kept; windows that must end settled ----------

EDFF = {**FF, "err": "ERR", "err_window": "after", "err_late": 0.3}


def _edff(tmp_path):
    sp = tmp_path / "edff.spice"
    sp.write_text(".subckt x_edff D CLK Q ERR VGND VNB VPB VPWR\nX0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    return foreign("x_edff", EDFF, ["CLK", "D"], ["ERR", "Q"]), sp


@pytest.mark.parametrize("seq", [EDFF, {**FF, "err": "ERR", "err_window": "before", "err_late": -0.45}],
                         ids=["after", "before"])
def test_err_arcs_are_benched_with_d_rising_and_falling(seq):
    from ebpcell.char.seqchar import ERR_LOADS, ERR_SLEWS, edge_copies, err_programs
    s = foreign("x", seq, ["CLK", "D"], ["ERR", "Q"])
    rise, fall = err_programs(s)
    d_moves = lambda p: [(p.start["D"], x) for prep, pin, lvl, _ in p.edges
                         for x in [lvl if pin == "D" else None] + [e[2] for e in prep if e[1] == "D"] if x is not None]
    assert d_moves(rise) == [(0, 1)] and d_moves(fall) == [(1, 0)]
    assert [e[3] for e in rise.edges] == [e[3] for e in fall.edges] == [+1, -1]    # ERR rises, then clears
    assert err_programs(s, both_edges=False) == [rise]                          # the old one-edge bench
    n = len(ERR_SLEWS) * len(ERR_LOADS)
    errs = lambda **kw: [c.variant for c in edge_copies(s, **kw) if c.role == "err"]
    assert errs() == [0] * n + [1] * n and errs(err_both_edges=False) == [0] * n


def _edge_values(deck, copies, v, delay_ns, tail_a=0.0):
    """Settled measurements of ERR copies: delay_ns(variant) for D->ERR; tail_a: amperes still drawn
    over the STATIC_AVG before the last of every ERR-rise window beyond the last."""
    vals = {}
    for n in deck.measures:
        kind, (e, k) = n[0], map(int, n[1:].split("_"))
        c = copies[k]
        vals[n] = {"d": (delay_ns(c.variant) if e == 1 else 0.3) * 1e-9, "s": 1e-10, "e": -3.4e-13, "q": 1e-15,
                   "i": -2e-9, "j": -2e-9 - (tail_a if e == 1 else 0.0),
                   "b": 0.0 if e == 1 else v, "v": v if e == 1 else 0.0}[kind]
    return vals


@pytest.mark.parametrize("d_fall_ps", [264.6, 266.6, 472.5], ids=["d_fall_1ps_below_d_rise_keeps_rise",
                                                                  "d_fall_1ps_above_d_rise_takes_fall",
                                                                  "d_fall_1.78x_takes_fall"])
def test_err_tables_hold_the_worse_d_edge(tmp_path, d_fall_ps):
    from ebpcell.char.corners import corner
    from ebpcell.char.seqchar import edge_copies, edge_deck, edge_results
    s, sp = _edff(tmp_path)
    c = corner("tt_025C_1v80")
    cs = [x for x in edge_copies(s) if x.role == "err" and x.slew == 0.01 and x.load == 0.0015]
    deck, copies = edge_deck([(s, sp, cs)], c, "e")
    vals = _edge_values(deck, copies, c.vdd, lambda var: 0.2656 if var == 0 else d_fall_ps / 1e3)
    arcs, _ = edge_results([(vals, deck, copies)], c)
    (d_err,) = [a for a in arcs["x_edff"] if a.related == "D"]
    assert (d_err.sense, d_err.timing_type) == ("non_unate", "combinational")
    assert d_err.tables["cell_rise"][0][0] == pytest.approx(max(0.2656, d_fall_ps / 1e3))
    (clk_err,) = [a for a in arcs["x_edff"] if a.related == "CLK"]
    assert clk_err.tables["cell_fall"][0][0] == pytest.approx(0.3)


@pytest.mark.parametrize("tail_na,settle,ok", [(0.0, True, True), (100.0, True, False), (100.0, False, True)],
                         ids=["settled_passes", "tail_100nA_fails", "tail_100nA_old_bench_unchecked"])
def test_err_window_that_has_not_settled_is_an_error(tmp_path, tail_na, settle, ok):
    from ebpcell.char.corners import corner
    from ebpcell.char.nldm import WINDOW
    from ebpcell.char.seqchar import ERR_WINDOW, edge_copies, edge_deck, edge_results
    from ebpcell.char.spice import SimulationError
    s, sp = _edff(tmp_path)
    c = corner("ss_100C_1v60")
    cs = [x for x in edge_copies(s) if x.role == "err" and x.slew == 0.01 and x.load == 0.2]
    deck, copies = edge_deck([(s, sp, cs)], c, "e")
    assert deck.window == ERR_WINDOW > WINDOW
    assert edge_deck([(s, sp, cs)], c, "e", window=WINDOW)[0].window == WINDOW      # the old window, on request
    assert edge_deck([(s, sp, [x for x in edge_copies(s) if x.role == "clock"])], c, "k")[0].window == WINDOW
    vals = _edge_values(deck, copies, c.vdd, lambda var: 4.7, tail_na * 1e-9)
    if ok:
        edge_results([(vals, deck, copies)], c, settle=settle)
    else:
        with pytest.raises(SimulationError, match=r"x_edff err CLK edge 1 \(slew 0.01 ns, load 0.2 pF\): supply current not settled"):
            edge_results([(vals, deck, copies)], c, settle=settle)


def test_leakage_deck_carries_the_stated_gmin(tmp_path):
    from ebpcell.char.corners import corner
    from ebpcell.char.seqchar import leak_decks
    from ebpcell.char.spice import LEAKAGE_ABSTOL, LEAKAGE_GMIN
    s, sp = _edff(tmp_path)
    c = corner("ss_100C_1v60")
    (deck, _), = leak_decks([(s, sp)], c, "lk")
    assert f" gmin={LEAKAGE_GMIN:g} abstol={LEAKAGE_ABSTOL:g}\n" in deck.text() and LEAKAGE_GMIN <= 1e-15
    assert "gmin" not in leak_decks([(s, sp)], c, "lk", gmin=None)[0][0].text()     # the old bench
