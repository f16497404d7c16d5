"""Functional transient check of the sequential cells on their extracted netlists (with parasitic
C) at tt and ss, the ERR timing-window bench, and planted faults each check must catch."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from ebpcell.char.seqbench import check_sequential, run_seq, run_seq_corners
from ebpcell.char.seqcells import describe, foreign
from test_seqchar_shared import CASES, CORNERS, FF, kit_netlist, seq_cells, seq_extracted

SEQ = sorted(seq_cells())


@pytest.fixture(scope="module")
def spice():
    return seq_extracted()


@pytest.fixture(scope="module")
def results(spice, scratch):
    """All sequential cells, both corners: one ngspice process per corner."""
    cs = seq_cells()
    return run_seq_corners([(describe(cs[b]), spice[b]) for b in SEQ], CORNERS, scratch / "seqchar_function")


@pytest.mark.parametrize("corner_name", CORNERS)
@pytest.mark.parametrize("base", SEQ)
def test_function_on_extracted_netlist(results, base, corner_name, record_property):
    r = results[corner_name][base]
    record_property("signoff", (f"sequential function {corner_name}", base, 0 if r.ok else 1, "" if r.ok else r.detail))
    assert r.ok, r.detail


def _edit(src: Path, dst: Path, edit) -> Path:
    text = src.read_text()
    new = edit(text)
    assert new != text, f"the damage did not change {src.name}"
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(new)
    return dst


def _header(text: str, fn) -> str:
    m = re.search(r"^\.subckt (\S+) (.*)$", text, re.M)
    return text.replace(m.group(0), f".subckt {m.group(1)} {' '.join(fn(m.group(2).split()))}")


def test_ports_are_connected_by_name(spice, scratch):
    """check_sequential passes a good cell whose .subckt port list is reversed."""
    b = SEQ[0]
    p = _edit(spice[b], scratch / "seqchar_api" / spice[b].name, lambda t: _header(t, lambda ps: ps[::-1]))
    ok, detail = check_sequential(b if seq_cells()[b].draw else describe(seq_cells()[b]).base, p,
                                  CORNERS[0], scratch / "seqchar_api")
    assert ok, detail


def _rewire(old: str, new: str):
    """Every device terminal on net `old` moved to net `new` (the port stays, now unconnected)."""
    def edit(t):
        out = []
        for line in t.splitlines():
            toks = line.split()
            if toks and toks[0][0] in "Xx":
                line = " ".join(new if x == old else x for x in toks)
            out.append(line)
        return "\n".join(out) + "\n"
    return edit


def _pfet_gate_to_ground(gate: str):
    """The widest pfet gated by `gate` (the main stack's, not a hold branch's) gets its gate tied
    to VGND (always on)."""
    def edit(t):
        cands = []
        for line in t.splitlines():
            toks = line.split()
            if toks and toks[0][0] in "Xx" and len(toks) > 5 and toks[2] == gate and "pfet" in toks[5]:
                w = float(re.search(r"\bw=([\d.]+)", line).group(1))
                cands.append((-w, line))
        if not cands:
            return t
        line = sorted(cands)[0][1]
        toks = line.split()
        return t.replace(line, " ".join(toks[:2] + ["VGND"] + toks[3:]), 1)
    return edit


# planted faults in extracted netlists: (name, cell, corner, edit, what the detail must say)
DAMAGE = [
    ("data inverter driven by GATE", "dlat_1", "tt_025C_1v80", _rewire("D", "GATE"), r"transparent"),
    ("C-element pull-up always on at A", "celem2_1", "ss_100C_1v60", _pfet_gate_to_ground("A"), r"hold"),
]


@pytest.mark.parametrize("name,base,corner_name,edit,why", [d for d in DAMAGE if d[1] in SEQ],
                         ids=[d[0] for d in DAMAGE if d[1] in SEQ])
def test_damaged_netlist_is_caught(spice, scratch, name, base, corner_name, edit, why, record_property):
    wd = scratch / "seqchar_damage" / re.sub(r"\W+", "_", name)
    p = _edit(spice[base], wd / spice[base].name, edit)
    ok, detail = check_sequential(describe(seq_cells()[base]).base, p, corner_name, wd) if seq_cells()[base].draw \
        else _check_unregistered(base, p, corner_name, wd)
    record_property("damage", (name, base, f"sequential function {corner_name}", not ok))
    assert not ok, f"{name} was not caught: {detail}"
    assert re.search(why, detail), detail


def _check_unregistered(base: str, p: Path, corner_name: str, wd: Path) -> tuple[bool, str]:
    r = run_seq([(describe(seq_cells()[base]), p)], corner_name, wd)[base]
    return r.ok, r.detail


# --- flops and ERR windows on kit-built test netlists (tests/cases/seqchar/README.md)
def _err(name: str, window: str, late: float | None = None):
    seq = {**FF, "err": "ERR", "err_window": window}
    if late is not None:
        seq["err_late"] = late
    return foreign(name, seq, ["CLK", "D"], ["Q", "ERR"])


ERR_CASES = {   # name -> (Seq, must pass, what a failure must say)
    "razor_dff": (_err("razor_dff", "after"), True, ""),
    "canary_dff": (_err("canary_dff", "before", -0.3), True, ""),
    "razor_err_stuck": (_err("razor_err_stuck", "after"), False, r"late, D rises: .*inside the window\): ERR"),
    "latch_as_ff": (foreign("latch_as_ff", FF, ["CLK", "D"], ["Q"]), False, r"capture"),
}


@pytest.fixture(scope="module")
def err_results(scratch):
    """These netlists test the benches, not our cells: one corner (tt) keeps them cheap (about
    40 CPU-seconds: ten copies of 25-60 kit transistors each)."""
    items = [(s, CASES / f"{n}.spice") for n, (s, _, _) in ERR_CASES.items()]
    return run_seq_corners(items, CORNERS[:1], scratch / "seqchar_err", includes=[kit_netlist()])


@pytest.mark.parametrize("corner_name", CORNERS[:1])
@pytest.mark.parametrize("name", sorted(ERR_CASES))
def test_flop_and_err_window_bench(err_results, name, corner_name, record_property):
    _, good, why = ERR_CASES[name]
    r = err_results[corner_name][name]
    if good:
        assert r.ok, r.detail
    else:
        record_property("damage", (name, "kit-built test flop", f"flop/ERR bench {corner_name}", not r.ok))
        assert not r.ok, f"{name} was not caught: {r.detail}"
        assert re.search(why, r.detail), r.detail


def test_bad_input_names_what_is_known(spice, scratch):
    with pytest.raises(ValueError, match=r"unknown corner 'tt'.*tt_025C_1v80"):
        run_seq([(describe(seq_cells()[SEQ[0]]), spice[SEQ[0]])], "tt", scratch / "seqchar_bad")
    with pytest.raises(ValueError, match=r"not a sequential cell; known: .*dlat_1"):
        describe("inv_1")
    with pytest.raises(ValueError, match=r"seq\['err_window'\]='sideways'"):
        _err("x", "sideways")
    with pytest.raises(ValueError, match=r"seq\['data'\]='DD' is not one of its inputs"):
        foreign("x", {**FF, "data": "DD"}, ["CLK", "D"], ["Q"])


@pytest.fixture(scope="module")
def razor_windows(scratch):
    """The ERR window searches of the Razor-type test flop and of its copy whose ERR is stuck low,
    at tt with no hint: (corner, {name: (deck, index)}, deck values). Run once for the two tests
    below (the search with no hint is the longest of them)."""
    from ebpcell.char.corners import corner
    from ebpcell.char.errwindow import window_deck
    from ebpcell.char.spice import run_decks
    c = corner(CORNERS[0])
    decks = {n: window_deck(ERR_CASES[n][0], CASES / f"{n}.spice", c, f"window_{n}", includes=[kit_netlist()])
             for n in ("razor_dff", "razor_err_stuck")}
    return c, decks, run_decks([d for d, _ in decks.values()], scratch / "seqchar_window")


def test_err_window_is_measured(razor_windows, record_property):
    """The ERR window of the Razor-type test flop, by bisection at tt: it opens about at the main
    flop's setup (just before the edge) and closes just before CLK falls (the shadow latch closes);
    the same search on the flop whose ERR is stuck low must stop with an error, not a number."""
    from ebpcell.char.errwindow import window_results
    from ebpcell.char.spice import SimulationError
    from ebpcell.char.seqbench import PERIOD
    c, decks, values = razor_windows
    d, idx = decks["razor_dff"]
    for w in window_results(ERR_CASES["razor_dff"][0], values[d.name], idx, c, d.name):
        assert -0.3 < w.start < 0.0 and PERIOD / 2 - 0.5 < w.end < PERIOD / 2, w
    d, idx = decks["razor_err_stuck"]
    with pytest.raises(SimulationError, match=r"does not raise ERR"):
        window_results(ERR_CASES["razor_err_stuck"][0], values[d.name], idx, c, d.name)
    record_property("damage", ("ERR stuck low", "razor_err_stuck", "ERR window search", True))


def test_err_window_hint_decides_only_where_it_looks(razor_windows, scratch, record_property):
    """The window searches probe the hint's leaf first (errwindow.window_deck): with no hint
    (razor_windows), with each end's own result as hint, and with hints 3 leaves off either way (a
    miss: the bisection runs), the same window comes out."""
    from ebpcell.char.errwindow import OUTER, steps, window_deck, window_results
    from ebpcell.char.spice import run_decks
    c, decks, values = razor_windows
    s = ERR_CASES["razor_dff"][0]
    sp = CASES / "razor_dff.spice"
    d, idx = decks["razor_dff"]
    plain = window_results(s, values[d.name], idx, c, d.name)
    exact = {(w.d_rise, side): getattr(w, side) for w in plain for side in ("start", "end")}
    leaf = {(w.d_rise, side): (OUTER[s.err_window][1 if side == "end" else 0] - s.err_late)
            / 2 ** steps(*sorted((s.err_late, OUTER[s.err_window][1 if side == "end" else 0])))
            for w in plain for side in ("start", "end")}
    runs = {"exact": exact, "3 leaves out": {k: v + 3 * leaf[k] for k, v in exact.items()},
            "3 leaves in": {k: v - 3 * leaf[k] for k, v in exact.items()}}
    hinted = {tag: window_deck(s, sp, c, f"hint_{tag.replace(' ', '_')}", includes=[kit_netlist()], hints=h)
              for tag, h in runs.items()}
    vals = run_decks([hd for hd, _ in hinted.values()], scratch / "seqchar_window_hints")
    got = {tag: window_results(s, vals[hd.name], hidx, c, hd.name) for tag, (hd, hidx) in hinted.items()}
    record_property("signoff", ("ERR window search: the hint moves no result", "razor_dff (test flop)",
                                sum(g != plain for g in got.values()), ""))
    assert all(g == plain for g in got.values()), {**got, "none": plain}
