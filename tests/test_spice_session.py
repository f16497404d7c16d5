"""ngspice driven one transient at a time (char/spice.py): the loop decks (many transients in one
batch process) and the interactive decks (pipe mode, the constraint searches' Session), on a small
RC circuit: results read back, each deck's CPU time recorded with its kind, cell and corner, and
every way a run can end without its answers is an error, never a value."""
from __future__ import annotations

import pytest

from ebpcell.char import spice as S
from ebpcell.char.corners import corner

RC = ["Vin a 0 PWL(0 0 1n 0)", "R1 a b 1k", "C1 b 0 1p"]
TT = corner("tt_025C_1v80")


def _rc_runs():
    """Two transients of the same circuit: the second with C 2 pF and a ramp twice as late."""
    return [S.Run("c 1p", {"Vin": [(0, 0), (1, 0), (1.1, 1.8)]}, [], 10.0, 0.01,
                  [("d_0", "TRIG v(a) VAL=0.9 RISE=1 TARG v(b) VAL=0.9 RISE=1")]),
            S.Run("c 2p", {"Vin": [(0, 0), (2, 0), (2.1, 1.8)]}, ["alter C1 2e-12"], 20.0, 0.01,
                  [("d_1", "TRIG v(a) VAL=0.9 RISE=1 TARG v(b) VAL=0.9 RISE=1")])]


def test_loop_deck_runs_each_transient_alone(scratch):
    deck = S.Deck("loop_rc", S.loop_body(RC, _rc_runs()), ["d_0", "d_1"], TT, kind="test loop", cell="rc")
    got = S.run_decks([deck], scratch / "session")["loop_rc"]
    # RC = 1 ns, then 2 ns: 50 % to 50 % about ln 2 * RC after a ramp far shorter than RC
    assert got["d_0"] == pytest.approx(0.693e-9, rel=0.03)
    assert got["d_1"] == pytest.approx(2 * 0.693e-9, rel=0.03)
    cost = [c for c in S.COSTS if c.deck == "loop_rc"][-1]
    assert (cost.kind, cost.cell, cost.corner) == ("test loop", "rc", TT.name) and cost.cpu > 0


def test_loop_deck_missing_measurement_is_an_error(scratch):
    runs = _rc_runs()
    runs[1].measures = [("d_1", "TRIG v(a) VAL=5 RISE=1 TARG v(b) VAL=0.9 RISE=1")]     # 5 V is never reached
    deck = S.Deck("loop_rc_bad", S.loop_body(RC, runs), ["d_0", "d_1"], TT)
    with pytest.raises(S.SimulationError, match="1 measurement.s. missing: d_1"):
        S.run_deck(deck, scratch / "session")


def _driver(lines_after=None, result=None, fail=None):
    def drive(sess):
        out = sess.send(["tran 10p 10n", "meas tran vb find v(b) at=5n", "echo VB $&vb"])
        if fail:
            raise fail
        if lines_after:
            sess.send(lines_after)
        vb = next(l.split()[1] for l in out.splitlines() if l.startswith("VB "))
        return result if result is not None else {"vb": float(vb)}
    return drive


def test_interactive_deck_answers_each_command(scratch):
    deck = S.Deck("pipe_rc", RC[:1] + ["R1 a b 1k", "C1 b 0 1p"], ["vb"], TT, driver=_driver(), kind="test pipe", cell="rc")
    deck.body[0] = "Vin a 0 1.8"
    got = S.run_deck(deck, scratch / "session")
    assert got["vb"] == pytest.approx(1.8, rel=1e-3)
    cost = [c for c in S.COSTS if c.deck == "pipe_rc"][-1]
    assert (cost.kind, cost.cell) == ("test pipe", "rc") and cost.cpu > 0
    assert "echo VB" in (scratch / "session" / "pipe_rc.log").read_text()     # the transcript is kept


@pytest.mark.parametrize("case", ["ngspice_quits", "answer_missing", "driver_fails"])
def test_interactive_deck_that_ends_early_is_an_error(case, scratch):
    drive = {"ngspice_quits": _driver(lines_after=["quit", "echo after"]),
             "answer_missing": _driver(result={}),
             "driver_fails": _driver(fail=S.SimulationError("planted: the driver gave up"))}[case]
    deck = S.Deck(f"pipe_{case}", ["Vin a 0 1.8", "R1 a b 1k", "C1 b 0 1p"], ["vb"], TT, driver=drive)
    want = {"ngspice_quits": "ngspice ended while running", "answer_missing": "1 measurement.s. missing: vb",
            "driver_fails": "planted: the driver gave up"}[case]
    with pytest.raises(S.SimulationError, match=want):
        S.run_deck(deck, scratch / "session")


def test_runs_from_a_shared_state_agree_with_whole_runs(scratch):
    """drive_runs: runs with the same set-up step (1 ns) and load (4 of them, MIN_SHARED) start
    from one saved state at 4.9 ns and measure their own edges from 5 ns; 4 with another load
    (the 2 ns RC still charging at 4.9 ns) from a state of their own; one whose source ramps at
    4.9 ns, and one alone with its set-up (fewer than MIN_SHARED), run whole. The measurements
    agree with the same runs simulated whole (loop_body)."""
    assert S.MIN_SHARED == 4
    # node b#: named as Magic names an unlabelled net, it must take its .ic like any node
    circuit = ["Vin a 0 PWL(0 0 1n 0)", "R1 a b# 1k", "C1 b# 0 1p", "R2 b# b 1", "C2 b 0 1f"]

    def run(k, edge_at, c, step_at=1.0):
        pts = [(0, 0), (step_at, 0), (step_at + 0.1, 0.9), (edge_at, 0.9), (edge_at + 0.2 + 0.1 * k, 1.8)]
        return S.Run(f"run {k}", {"Vin": pts}, [f"alter C1 {c}e-12"], 15.0, 0.05,
                     [(f"d_{k}", f"TRIG v(a) VAL=1.35 TD={S.at(edge_at)} RISE=1 TARG v(b) VAL=1.35 TD={S.at(edge_at)} RISE=1"),
                      (f"q_{k}", f"INTEG i(Vin) FROM={S.at(edge_at)} TO={S.at(14.0)}")])
    runs = ([run(k, 5.0, 1) for k in range(4)] + [run(k, 5.0, 2) for k in range(4, 8)]
            + [run(8, 4.8, 1), run(9, 5.0, 1, step_at=1.5)])
    names = [n for r in runs for n, _ in r.measures]
    whole = S.run_deck(S.Deck("whole_rc", S.loop_body(circuit, runs), names, TT), scratch / "session")
    shared = S.run_deck(S.Deck("shared_rc", circuit, names, TT,
                               driver=lambda sess: S.drive_runs(sess, runs, 4.9, "shared_rc", names)), scratch / "session")
    for n in names:
        assert shared[n] == pytest.approx(whole[n], rel=2e-3), n
    assert sorted(p.name for p in (scratch / "session").glob("shared_rc_state*.sp")) == ["shared_rc_state0.sp", "shared_rc_state1.sp"]
    ics = [l for l in (scratch / "session" / "shared_rc_state0.sp").read_text().splitlines() if l.startswith(".ic")]
    assert sorted(l.split("=")[0] for l in ics) == [".ic v(a)", ".ic v(b#)", ".ic v(b)"]     # not vin#branch
    assert not runs[8].still_at(4.9) and runs[0].before(4.9) == runs[3].before(4.9) != runs[4].before(4.9)
    assert runs[9].before(4.9) != runs[0].before(4.9)
