"""Fast checks of the sequential characterisation's pure parts (no simulator, except the constraint
searches' settle loop, run on a voltage source standing in for Q: tens of ms per case)."""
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
    from ebpcell.char.seqchar import BRACKET
    n = bisection_steps()
    assert 2 * SEARCH / 2 ** n <= BRACKET < 2 * SEARCH / 2 ** (n - 1)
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


@pytest.mark.parametrize("bracket_x,ok", [(0.99, True), (1.01, False)],
                         ids=["bracket_0.99x_within_half_step_passes", "bracket_1.01x_over_half_step_fails"])
def test_constraint_entry_sits_a_guard_inside_the_one_step_gate(bracket_x, ok):
    """The entry is the passing end plus GUARD: the boundary (somewhere in the bracket) lies GUARD
    or more on the failing side of the entry, and one RESOLUTION step past the entry lies GUARD or
    more beyond the boundary; a bracket wider than BRACKET is an error."""
    from ebpcell.char.seqcells import foreign
    from ebpcell.char.seqchar import BRACKET, GUARD, RESOLUTION, constraint_results, searches
    from ebpcell.char.spice import SimulationError
    s = foreign("x_ff", {"type": "ff", "clock": "CLK", "data": "D", "q": "Q"}, ["CLK", "D"], ["Q"])
    todo = [x for x in searches() if x.check == "setup"]
    hi, lo = 0.1, 0.1 - bracket_x * BRACKET
    vals = {}
    for k in range(len(todo)):
        vals.update({f"c{k}_hi": hi, f"c{k}_lo": lo, f"c{k}_safe": 1, f"c{k}_unsafe": 0, f"c{k}_ref": 3e-10})
    if not ok:
        with pytest.raises(SimulationError, match="bracket of"):
            constraint_results(s, vals, todo, "setup", "deck")
        return
    entry = constraint_results(s, vals, todo, "setup", "deck").rise[0][0]
    assert entry == pytest.approx(hi + GUARD)
    assert entry - hi >= GUARD - 1e-12 and lo - (entry - RESOLUTION) >= GUARD - 1e-12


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
    n = len(ERR_SLEWS) * len(ERR_LOADS)
    errs = lambda: [c.variant for c in edge_copies(s) if c.role == "err"]
    assert errs() == [0] * n + [1] * n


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


@pytest.mark.parametrize("tail_na,ok", [(0.0, True), (100.0, False)], ids=["settled_passes", "tail_100nA_fails"])
def test_err_window_that_has_not_settled_is_an_error(tmp_path, tail_na, ok):
    from ebpcell.char.corners import corner
    from ebpcell.char.nldm import WINDOW
    from ebpcell.char.seqchar import ERR_WINDOW, edge_copies, edge_deck, edge_results
    from ebpcell.char.spice import SimulationError
    s, sp = _edff(tmp_path)
    c = corner("ss_100C_1v60")
    cs = [x for x in edge_copies(s) if x.role == "err" and x.slew == 0.01 and x.load == 0.2]
    deck, copies = edge_deck([(s, sp, cs)], c, "e")
    assert deck.window == ERR_WINDOW > WINDOW
    assert edge_deck([(s, sp, [x for x in edge_copies(s) if x.role == "clock"])], c, "k")[0].window == WINDOW
    vals = _edge_values(deck, copies, c.vdd, lambda var: 4.7, tail_na * 1e-9)
    if ok:
        edge_results([(vals, deck, copies)], c)
    else:
        with pytest.raises(SimulationError, match=r"x_edff err CLK edge 1 \(slew 0.01 ns, load 0.2 pF\): supply current not settled"):
            edge_results([(vals, deck, copies)], c)


def test_leakage_deck_carries_the_stated_gmin(tmp_path):
    from ebpcell.char.corners import corner
    from ebpcell.char.seqchar import leak_decks
    from ebpcell.char.spice import LEAKAGE_ABSTOL, LEAKAGE_GMIN
    s, sp = _edff(tmp_path)
    c = corner("ss_100C_1v60")
    (deck, _), = leak_decks([(s, sp)], c, "lk")
    assert f" gmin={LEAKAGE_GMIN:g} abstol={LEAKAGE_ABSTOL:g}\n" in deck.text() and LEAKAGE_GMIN <= 1e-15


# -- constraint searches: Q must end settled at a rail (seqchar.settled_tran) ------------------------

def _settle_run(scratch, name, q_pwl, cand="1", tlast=1.0, v=1.8):
    """seqchar.settled_tran on a PWL source standing in for Q (tlast ns: the later edge's end);
    returns settled, cand, the last tail (ns) and the transients run."""
    from ebpcell.char.seqchar import settled_tran
    from ebpcell.signoff import tools
    wd = scratch / "settle_units"
    wd.mkdir(parents=True, exist_ok=True)
    deck = ["* settled_tran unit case", f"Vq q 0 PWL({q_pwl})", "Rq q 0 1k", ".control", f"let tlast = {tlast:g}",
            *settled_tran(v, [f"let cand = {cand}"]),
            "echo result settled=$&settled cand=$&cand tail=$tail", "quit", ".endc", ".end", ""]
    (wd / f"{name}.sp").write_text("\n".join(deck))
    r = tools.ngspice_batch(wd / f"{name}.sp", wd)
    line = next(l for l in r.stdout.splitlines() if l.startswith("result"))
    got = dict(x.split("=") for x in line.split()[1:])
    return int(float(got["settled"])), int(float(got["cand"])), float(got["tail"]), r.stdout.count("Initial Transient")


def _ends_at(level_v, at_ns=3.0):
    return f"0 0.9 2n 0.9 {at_ns:g}n {level_v:.6g}"


# Q's level at the end of the first tail, against SETTLE_FRAC (1 %) of VDD 1.8 V from a rail
SETTLE_CASES = [("0.99pct_from_gnd_within_1pct_settled", 0.0099, 1), ("1.01pct_from_gnd_over_1pct_unsettled", 0.0101, 0),
                ("0.99pct_from_vdd_within_1pct_settled", 0.9901, 1), ("1.01pct_from_vdd_over_1pct_unsettled", 0.9899, 0)]


@pytest.mark.parametrize("frac,settled", [c[1:] for c in SETTLE_CASES], ids=[c[0] for c in SETTLE_CASES])
def test_constraint_run_settles_within_settle_frac_of_a_rail(scratch, frac, settled):
    from ebpcell.char.seqchar import TAIL, TAIL_DOUBLINGS
    from ebpcell.char.nldm import SETTLE_FRAC
    assert SETTLE_FRAC == 0.01
    got = _settle_run(scratch, f"frac_{frac:g}", _ends_at(frac * 1.8))
    # settled: one run of TAIL ns; not settled: the tail doubled TAIL_DOUBLINGS times, then a failure
    assert got == ((1, 1, TAIL, 1) if settled else (0, 1, TAIL * 2 ** (TAIL_DOUBLINGS + 1), TAIL_DOUBLINGS + 1))


# Q reaches its rail only late: the last run (tail TAIL * 2**TAIL_DOUBLINGS = 80 ns after tlast 1 ns)
# reads Q 50 ps before its end, at 80.95 ns
LATE_CASES = [("rail_at_80.90ns_before_80.95ns_read_settles", 80.90, 1), ("rail_at_81.00ns_after_80.95ns_read_fails", 81.00, 0)]


@pytest.mark.parametrize("at_ns,settled", [c[1:] for c in LATE_CASES], ids=[c[0] for c in LATE_CASES])
def test_constraint_run_doubles_its_tail_until_q_settles(scratch, at_ns, settled):
    from ebpcell.char.seqchar import TAIL, TAIL_DOUBLINGS
    assert TAIL * 2 ** TAIL_DOUBLINGS + 1 - 0.05 == 80.95
    s, cand, tail, runs = _settle_run(scratch, f"late_{at_ns:g}", f"0 0.9 {at_ns - 1:g}n 0.9 {at_ns:g}n 0")
    assert (s, runs) == (settled, TAIL_DOUBLINGS + 1)


@pytest.mark.parametrize("cand,runs", [(0, 1), (1, 4)], ids=["point_already_failed_stops_after_one_run",
                                                            "point_that_may_pass_runs_on"])
def test_constraint_run_stops_once_the_point_has_failed(scratch, cand, runs):
    """Q between the rails at the tail's end: the tail doubles only while the point can pass."""
    assert _settle_run(scratch, f"cand_{cand}", _ends_at(0.5 * 1.8), cand=str(cand))[3] == runs


@pytest.mark.parametrize("limit_ns,ok", [(9.99, True), (10.01, False)],
                         ids=["delay_limit_9.99ns_under_10ns_tail_passes", "delay_limit_10.01ns_over_10ns_tail_fails"])
def test_constraint_delay_limit_must_be_under_the_tail(limit_ns, ok):
    """settled_tran stops a run whose Q is on the wrong side after TAIL ns: exact only while the
    delay limit (1 + DEGRADE) x reference is under TAIL, so a longer reference is an error."""
    from ebpcell.char.seqchar import DEGRADE, TAIL, constraint_results
    from ebpcell.char.spice import SimulationError
    assert TAIL == 10.0
    s = foreign("x_ff", FF, ["CLK", "D"], ["Q"])
    todo = [x for x in searches() if x.check == "setup"]
    vals = {}
    for k in range(len(todo)):
        vals.update({f"c{k}_hi": 0.1, f"c{k}_lo": 0.0995, f"c{k}_safe": 1, f"c{k}_unsafe": 0,
                     f"c{k}_ref": limit_ns * 1e-9 / (1 + DEGRADE)})
    if ok:
        constraint_results(s, vals, todo, "setup", "deck")
    else:
        with pytest.raises(SimulationError, match=r"delay limit 10.01 ns is not under the 10 ns tail"):
            constraint_results(s, vals, todo, "setup", "deck")
