"""Characterisation inputs without simulation: corners, limits, boolean functions, instance
wiring by port name, the Liberty writer/reader and the ngspice output parser."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from ebpcell.char import corners as K
from ebpcell.char.logic import comb_arcs, evaluate, parse, states, variables
from ebpcell.char.netlist import instance, subckt_ports
from ebpcell.char.nldm import CURRENT_SETTLE, ENERGY_FLOOR
from ebpcell.char.spice import SimulationError, parse_measures
from planted_liberty import _cell_span, _children, _Edits, _replace_arcs, planted_cell_library

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("name,models,vdd,temp", [("tt_025C_1v80", "tt", 1.80, 25.0),
                                                  ("ss_100C_1v60", "ss", 1.60, 100.0),
                                                  ("ff_n40C_1v95", "ff", 1.95, -40.0)])
def test_named_corners(name, models, vdd, temp):
    c = K.corner(name)
    assert (c.models, c.vdd, c.temp) == (models, vdd, temp)


def test_unknown_corner_names_the_known_ones():
    with pytest.raises(ValueError, match="tt_025C_1v80.*ss_100C_1v60.*ff_n40C_1v95"):
        K.corner("tt_027C_1v80")


@pytest.mark.parametrize("check,value,word", [
    (K.check_supply, 2.5, "supply=2.5 V.*1.95"), (K.check_supply, 0.9, "supply=0.9 V.*1.4"),
    (K.check_temperature, 150, "temperature=150 C.*125"), (K.check_temperature, -55, "temperature=-55 C.*-40"),
    (K.check_slew, 0.0, "slew=0 ns.*0.001"), (K.check_slew, 9, "slew=9 ns.*5"),
    (K.check_load, -0.001, "load=-0.001 pF"), (K.check_load, 3, "load=3 pF.*1"),
    (K.check_load, "x", "load='x' is not a number"),
])
def test_bench_limits_name_value_and_limit(check, value, word):
    with pytest.raises(ValueError, match=word):
        check(value)


def test_bad_corner_definition_is_refused():
    with pytest.raises(ValueError, match="supply"):
        K.Corner("hot", "tt", 2.2, 25)
    with pytest.raises(ValueError, match="models='xx'"):
        K.Corner("odd", "xx", 1.8, 25)


@pytest.mark.parametrize("expr,vals,want", [
    ("!A", {"A": 1}, 0), ("A", {"A": 1}, 1), ("A&B", {"A": 1, "B": 0}, 0), ("A B", {"A": 1, "B": 1}, 1),
    ("A|B", {"A": 0, "B": 1}, 1), ("A+B*C", {"A": 0, "B": 1, "C": 0}, 0), ("A^B", {"A": 1, "B": 1}, 0),
    ("(A|B)&!C", {"A": 1, "B": 0, "C": 0}, 1), ("A'", {"A": 0}, 1), ("1", {}, 1), ("0", {}, 0),
    ("!(A&B)", {"A": 1, "B": 1}, 0),
])
def test_liberty_functions(expr, vals, want):
    assert evaluate(expr, vals) == want


@pytest.mark.parametrize("expr", ["", "A&", "(A|B", "A$B", "A)"])
def test_bad_functions_are_errors(expr):
    with pytest.raises(ValueError):
        parse(expr)


def test_arcs_and_senses():
    inv = comb_arcs(["A"], {"Y": "!A"})
    assert [(a.related, a.pin, a.sense, a.inverting) for a in inv] == [("A", "Y", "negative_unate", True)]
    nand = comb_arcs(["A", "B"], {"Y": "!(A&B)"})
    assert [(a.related, dict(a.side)) for a in nand] == [("A", {"B": 1}), ("B", {"A": 1})]
    xor = comb_arcs(["A", "B"], {"Y": "A^B"})
    assert {a.sense for a in xor} == {"non_unate"}
    assert comb_arcs(["A", "B"], {"Y": "A"})[0].related == "A" and len(comb_arcs(["A", "B"], {"Y": "A"})) == 1
    assert variables("A&!B|C") == ["A", "B", "C"] and len(states(["A", "B", "C"])) == 8


def test_instance_by_port_name(tmp_path):
    sp = tmp_path / "x.spice"
    sp.write_text(".subckt cellx VGND Y VPWR\n+ A VPB VNB\nX0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n")
    ports = subckt_ports(sp, "cellx")
    assert ports == ["VGND", "Y", "VPWR", "A", "VPB", "VNB"]
    nets = {"A": "in", "Y": "out", "VGND": "0", "VNB": "0", "VPWR": "vdd", "VPB": "vdd"}
    assert instance("1", "cellx", ports, nets) == "X1 0 out vdd in vdd 0 cellx"
    with pytest.raises(ValueError, match="port.*VNB.*not connected"):
        instance("1", "cellx", ports, {k: v for k, v in nets.items() if k != "VNB"})
    with pytest.raises(ValueError, match="B.*does not have"):
        instance("1", "cellx", ports, {**nets, "B": "b"})
    with pytest.raises(ValueError, match="no .subckt celly"):
        subckt_ports(sp, "celly")


def test_measure_parser_fails_loudly_on_a_failed_measure():
    out = "d1_0                =  1.456695e-11 targ=  1.0e-09 trig=  1.0e-09\ne1_0 = -3.5e-15 from= 1e-09 to= 2e-09\n"
    err = "Error: measure  s1_0  trig(TARG) : out of interval\n .meas tran s1_0 trig ... failed!\n"
    assert parse_measures(out, ["d1_0", "e1_0"], "x") == {"d1_0": 1.456695e-11, "e1_0": -3.5e-15}
    with pytest.raises(SimulationError, match=r"(?s)1 measurement\(s\) missing: s1_0.*out of interval"):
        parse_measures(out, ["d1_0", "s1_0"], "x", err)


def _char(kind="comb"):
    from ebpcell.char.characterize import CellChar
    from ebpcell.char.nldm import LOADS, QUANTITIES, SLEWS, ArcTables
    tab = {q: [[0.01 * (i + 1) + j * 0.1 for j in range(len(LOADS))] for i in range(len(SLEWS))] for q in QUANTITIES}
    arcs = [ArcTables("A", "Y", "negative_unate", (), SLEWS, LOADS, tab, (0.002, 0.0021))] if kind == "comb" else []
    return CellChar("inv_9", "ebpcell__inv_9", kind, 5.6304, ["A"] if kind == "comb" else [], ["Y"],
                    {"Y": "!A" if kind == "comb" else "1"}, pin_caps={"A": (0.002, 0.0021)} if kind == "comb" else {},
                    arcs=arcs, leakage=[("!A", 0.003), ("A", -0.0)] if kind == "comb" else [("", 0.0)])


def test_liberty_writer_is_deterministic_and_reads_back():
    from ebpcell.views.liberty import parse_liberty, table, timing_group, write_liberty
    a = write_liberty({"inv_9": _char()}, "tt_025C_1v80")
    b = write_liberty({"inv_9": _char()}, "tt_025C_1v80")
    assert a == b
    lib = parse_liberty(a).groups[0]
    assert lib.args == ["ebpcell__tt_025C_1v80"]
    cell = lib.one("cell", "ebpcell__inv_9")
    idx1, idx2, vals = table(timing_group(cell, "Y", "A").one("cell_rise"))
    assert len(idx1) >= 5 and len(idx2) >= 5 and vals[1][2] == pytest.approx(0.22)
    assert "-0.000000" not in a          # a negative zero is printed as 0
    for word in ("date", "Date", "host", "/work/", "/tmp/"):
        assert word not in a


def test_liberty_file_name_must_be_the_library_name(tmp_path):
    from ebpcell.views.liberty import library_path
    assert library_path(tmp_path, "ss_100C_1v60").name == "ebpcell__ss_100C_1v60.lib"
    with pytest.raises(ValueError, match="must be named ebpcell__tt_025C_1v80.lib"):
        library_path(tmp_path / "other.lib", "tt_025C_1v80")


def test_interpolation_of_kit_tables():
    from ebpcell.char.report_release1 import interp
    idx1, idx2 = [0.0, 1.0], [0.0, 2.0]
    vals = [[0.0, 2.0], [1.0, 3.0]]
    assert interp(idx1, idx2, vals, 0.5, 1.0) == pytest.approx(1.5)
    with pytest.raises(ValueError, match="outside"):
        interp(idx1, idx2, vals, 2.0, 1.0)


def test_build_liberty_refuses_without_writing(tmp_path):
    """A kind with no bench yet, or an unknown corner, is an error and leaves no file behind."""
    from ebpcell.cells.library import Cell
    from ebpcell.char.characterize import CharacterizationError
    from ebpcell.views.liberty import build_liberty
    latch = Cell("dlat_9", "latch", lambda ly: None, ["D", "GATE"], ["Q"], {"Q": "IQ"})
    with pytest.raises(CharacterizationError, match="kind 'latch' has no characterisation bench"):
        build_liberty({"dlat_9": latch}, {}, "tt_025C_1v80", tmp_path, areas={"dlat_9": 1.0})
    with pytest.raises(ValueError, match="unknown corner"):
        build_liberty({}, {}, "tt_000C_1v80", tmp_path)
    assert not list(tmp_path.glob("*.lib"))


# -- non_unate arcs: both input edges, merged to the worse --------------------------------------

def _tabs(related, pin, sense, value, timing_type="combinational", in_cap=(0.002, 0.002)):
    from ebpcell.char.nldm import LOADS, QUANTITIES, SLEWS, ArcTables
    return ArcTables(related, pin, sense, (), SLEWS, LOADS,
                     {q: [[value] * len(LOADS) for _ in SLEWS] for q in QUANTITIES}, in_cap, timing_type)


@pytest.mark.parametrize("first,second,want", [
    (0.4725, 0.4715, 0.4725),        # first 1 ps above: first
    (0.4715, 0.4725, 0.4725),        # second 1 ps above: second
    (-0.0010, -0.0005, -0.0005),     # energies below zero: the larger (less negative)
])
def test_non_unate_merge_takes_the_larger_entry(first, second, want):
    from ebpcell.char.nldm import QUANTITIES, merge_worst
    a, b = _tabs("D", "ERR", "non_unate", first, in_cap=(0.002, 0.003)), _tabs("D", "ERR", "non_unate", second, in_cap=(0.0025, 0.001))
    a.tables["cell_rise"][2][3] = 9.0                    # one entry where the first is far worse
    (m,) = merge_worst([a, b])
    assert all(m.tables[q][i][j] == (9.0 if (q, i, j) == ("cell_rise", 2, 3) else want)
               for q in QUANTITIES for i in range(len(m.slews)) for j in range(len(m.loads)))
    assert m.in_cap == (0.0025, 0.003)
    assert a.tables["cell_rise"][0][0] == first          # the inputs are not changed


def test_merge_keeps_distinct_arcs_apart_and_refuses_mixed_indices():
    from ebpcell.char.nldm import merge_worst
    ts = [_tabs("A", "Y", "non_unate", 1.0), _tabs("B", "Y", "non_unate", 2.0), _tabs("A", "Y", "non_unate", 3.0, "rising_edge")]
    assert [(t.related, t.timing_type, t.tables["cell_fall"][0][0]) for t in merge_worst(ts)] == \
        [("A", "combinational", 1.0), ("B", "combinational", 2.0), ("A", "rising_edge", 3.0)]
    odd = _tabs("A", "Y", "non_unate", 1.0)
    odd.loads = odd.loads[:-1]
    with pytest.raises(ValueError, match="A->Y: tables to merge differ"):
        merge_worst([_tabs("A", "Y", "non_unate", 1.0), odd])


def test_a_non_unate_arc_is_benched_under_both_senses():
    from ebpcell.char.nldm import bench_arcs, opposite_arc
    fx = {"Y": "A^B"}
    arcs = comb_arcs(["A", "B"], fx)
    both = bench_arcs(["A", "B"], fx, arcs)
    assert [(a.related, dict(a.side), a.inverting) for a in both] == [
        ("A", {"B": 0}, False), ("A", {"B": 1}, True), ("B", {"A": 0}, False), ("B", {"A": 1}, True)]
    inv = comb_arcs(["A"], {"Y": "!A"})
    assert bench_arcs(["A"], {"Y": "!A"}, inv) == inv and opposite_arc(inv[0], ["A"], {"Y": "!A"}) is None


# -- energy windows must end settled ----------------------------------------------------------

SETTLE_CASES = [(30.0, 40.0, 0.99), (30.0, 40.0, 1.01),      # CURRENT_SETTLE of 30 fJ (+ floor), each side
                (0.0, 20.0, 0.99), (0.0, 20.0, 1.01),        # zero energy: the floor alone
                (-5.0, 20.0, 0.99), (-5.0, 20.0, 1.01)]      # a negative energy: its size


@pytest.mark.parametrize("energy_fj,window_ns,factor", SETTLE_CASES, ids=[
    f"{e:g}fJ_drift_{f:g}x_limit_{CURRENT_SETTLE * 100:g}pct_plus_{ENERGY_FLOOR * 1e15:g}fJ_{'passes' if f < 1 else 'fails'}"
    for e, _, f in SETTLE_CASES])
def test_supply_current_settle_limit(energy_fj, window_ns, factor):
    settled = factor < 1
    from ebpcell.char.nldm import check_settled
    v = 1.6
    limit_a = (CURRENT_SETTLE * abs(energy_fj) * 1e-15 + ENERGY_FLOOR) / (v * window_ns * 1e-9)
    i_end = -2.7e-9
    call = lambda: check_settled(i_end - factor * limit_a, i_end, energy_fj * 1e-15, window_ns, v, "copy 0")
    if settled:
        call()
    else:
        with pytest.raises(SimulationError, match=r"copy 0: supply current not settled at the end of the"):
            call()


def test_err_pullup_still_charging_is_an_error():
    """Measured (edff_1 ERR rise at ss, 0.2 pF, the old 20 ns window): 0.25 uA then 0.11 uA over
    the last two 2 ns stretches, 23.5 fJ; at 40 ns: 2.87 nA then 2.69 nA, 27.6 fJ."""
    from ebpcell.char.nldm import check_settled
    with pytest.raises(SimulationError, match="not settled"):
        check_settled(-2.507e-07, -1.085e-07, 23.5e-15, 20.0, 1.6, "edff_1")
    check_settled(-2.868e-09, -2.691e-09, 27.59e-15, 40.0, 1.6, "edff_1")


def _inv_netlist(tmp_path):
    sp = tmp_path / "inv.spice"
    sp.write_text(".subckt ebpcell__inv_9 A Y VGND VNB VPB VPWR\n"
                  "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
                  "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n")
    from types import SimpleNamespace
    return sp, SimpleNamespace(base="inv_9", name="ebpcell__inv_9", kind="comb", inputs=["A"], outputs=["Y"],
                               functions={"Y": "!A"}, seq=None, description="")


def _timing_values(deck, v, tail_a=0.0):
    """Measurements of a settled inverter copy (the output at its rail); tail_a: amperes still
    drawn over the STATIC_AVG before the last of the falling-input window beyond the last (not settled)."""
    vals = {}
    for n in deck.measures:
        kind, e = n[0], n[1:].split("_")[0]
        vals[n] = {"d": 5e-11, "s": 4e-11, "e": -3.3e-13, "q": 1e-15, "i": -1e-12,
                   "j": -1e-12 - (tail_a if e == "2" else 0.0), "v": 0.0 if e == "1" else v}[kind]
    return vals


@pytest.mark.parametrize("tail_ua,ok", [(0.0, True), (0.25, False)], ids=["settled_passes", "tail_0.25uA_fails"])
def test_timing_window_that_has_not_settled_is_an_error(tmp_path, tail_ua, ok):
    from ebpcell.char.nldm import tables_from, timing_deck
    sp, cell = _inv_netlist(tmp_path)
    c = K.corner("ss_100C_1v60")
    deck, index = timing_deck([(cell, sp, comb_arcs(cell.inputs, cell.functions))], c, "t", slews=(0.1,), loads=(0.2,))
    vals = _timing_values(deck, c.vdd, tail_ua * 1e-6)
    if ok:
        tabs = tables_from(vals, deck, index, c, slews=(0.1,), loads=(0.2,))["inv_9"][0]
        assert tabs.tables["cell_rise"][0][0] == pytest.approx(0.05)
    else:
        with pytest.raises(SimulationError, match=r"inv_9 A->Y .* slew 0.1 ns, load 0.2 pF, falling input: supply current not settled"):
            tables_from(vals, deck, index, c, slews=(0.1,), loads=(0.2,))


# -- leakage gmin ------------------------------------------------------------------------------

def test_leakage_decks_carry_the_stated_gmin_and_only_they(tmp_path):
    from ebpcell.char.characterize import plan
    from ebpcell.char.dc import dc_deck
    from ebpcell.char.spice import LEAKAGE_ABSTOL, LEAKAGE_GMIN, OPTIONS
    from ebpcell.views.liberty import header_comment
    assert LEAKAGE_GMIN <= 1e-15                       # 1.8 fA per junction or less, against pA leakage
    sp, cell = _inv_netlist(tmp_path)
    c = K.corner("tt_025C_1v80")
    text = dc_deck([(cell, sp)], c, "dc")[0].text()
    assert f".option reltol=1e-4 trtol=3 chgtol=1e-16 klu gmin={LEAKAGE_GMIN:g} abstol={LEAKAGE_ABSTOL:g}\n" in text
    assert LEAKAGE_ABSTOL <= 1e-15                     # a current tolerance far below pA leakage
    p = plan({"inv_9": cell}, {"inv_9": sp}, c, {"inv_9": 1.0})
    assert [("gmin" in d.text(), d.name) for d in p.decks[:2]] == [(True, "char_tt_025C_1v80_dc"), (False, "char_tt_025C_1v80_inv_9")]
    assert sum("gmin" in d.text() for d in p.decks) == 1 and OPTIONS in p.decks[0].text()
    assert f"gmin {LEAKAGE_GMIN:g} S" in "\n".join(header_comment(c.name))


# -- planted defects (tests/planted_liberty.py): the inputs are checked before anything is written ---

@pytest.mark.parametrize("defect,base,word", [
    ("leakage_at_gmin", "inv_1", "unknown defect 'leakage_at_gmin'; known defects: non_unate_one_edge, energy_window_short, leakage_default_gmin"),
    ("non_unate_one_edge", "inv_1", "cell 'inv_1' cannot carry defect non_unate_one_edge; known cells: canarydff_1, edff_1, edff_2, tdlat_1"),
    ("energy_window_short", "dlat_1", "cell 'dlat_1' cannot carry defect energy_window_short; known cells: canarydff_1"),
    ("leakage_default_gmin", "tap", "cell 'tap' cannot carry defect leakage_default_gmin; known cells: buf_2"),
])
def test_planted_defect_refuses_unknown_names(tmp_path, defect, base, word):
    lib = tmp_path / "ebpcell__tt_025C_1v80.lib"
    lib.write_text("library (ebpcell__tt_025C_1v80) {\n}\n")
    with pytest.raises(ValueError, match=re.escape(word)):
        planted_cell_library(defect, base, "tt", tmp_path / "x.spice", lib, tmp_path / "out")
    with pytest.raises(ValueError, match="must not overwrite the build's library"):
        planted_cell_library("leakage_default_gmin", "inv_1", "tt", lib, lib, tmp_path)
    assert not (tmp_path / "out").exists()


def test_planted_liberty_replaces_only_the_named_tables(tmp_path):
    """The text edit behind planted_cell_library: one arc's tables and the leakage replaced in the
    writer's layout, every other line as written."""
    from ebpcell.views.liberty import parse_liberty, table, timing_group, write_liberty
    text = write_liberty({"inv_9": _char()}, "tt_025C_1v80")
    new = _char().arcs[0]
    new.tables = {"cell_rise": [[7.0 + i + j / 10 for j in range(len(new.loads))] for i in range(len(new.slews))],
                  "fall_power": [[-0.5] * len(new.loads) for _ in new.slews]}
    ed = _Edits(text)
    span = _cell_span(text, "ebpcell__inv_9")
    assert _replace_arcs(ed, span, [new]) == 2
    leak = [(a, b) for kind, _, a, b in _children(text, *span) if kind == "leakage_power"]
    ed.attr(*leak[0], "value", "1.250000")
    out = ed.apply()
    cell = parse_liberty(out).groups[0].one("cell", "ebpcell__inv_9")
    assert table(timing_group(cell, "Y", "A").one("cell_rise"))[2][1][2] == pytest.approx(8.2)
    assert table(cell.one("pin", "Y").one("internal_power").one("fall_power"))[2][0][0] == -0.5
    assert cell.find("leakage_power")[0].attrs["value"] == "1.250000"
    changed = [(a, b) for a, b in zip(text.splitlines(), out.splitlines()) if a != b]
    assert len(text.splitlines()) == len(out.splitlines()) and len(changed) == 2 * len(new.slews) + 1


class _WindowDeck:
    """A stand-in deck for settle_windows: copy k's window settles once it is needs[k] ns long."""

    def __init__(self, name, window, needs, copy_windows=None):
        self.name, self.window, self.needs = name, window, needs
        self.copy_windows = dict(copy_windows or {})
        self.copy_ids = sorted(needs)

    def remake(self, ws):
        return _WindowDeck(f"{self.name}_w{max(ws.values()):g}", self.window, self.needs, ws)


def _values(deck):
    return {f"w{k}": deck.copy_windows.get(k, deck.window) for k in deck.copy_ids if not deck.copy_windows or k in deck.copy_windows}


def _reader(deck):
    from ebpcell.char.nldm import Unsettled

    def read(vals):
        late = {k for k in deck.needs if vals[f"w{k}"] < deck.needs[k]}
        if late:
            raise Unsettled(f"window {min(vals[f'w{k}'] for k in late):g} ns not settled", late)
    return read


@pytest.mark.parametrize("need,runs,settles", [(20.0, [], True), (40.0, [["d_w40"]], True),
                                                (80.0, [["d_w40"], ["d_w80"]], True),
                                                (160.0, [["d_w40"], ["d_w80"]], False)],
                         ids=["settled_at_20ns_no_rerun", "needs_40ns_1_doubling_of_2_passes",
                              "needs_80ns_2_doublings_of_2_passes", "needs_160ns_3_doublings_of_2_fails"])
def test_unsettled_windows_are_run_again_longer_then_an_error(need, runs, settles):
    """Copy 1 of deck d needs `need` ns; copy 0 and deck s settle at 20 ns: only copy 1 runs
    again (its window doubled each time, twice at most), and its values replace its own."""
    from ebpcell.char.characterize import settle_windows
    from ebpcell.char.nldm import WINDOW_DOUBLINGS, Unsettled
    assert WINDOW_DOUBLINGS == 2 and issubclass(Unsettled, SimulationError)
    deck, done = _WindowDeck("d", 20.0, {0: 20.0, 1: need}), []
    steady = _WindowDeck("s", 20.0, {0: 20.0})

    def run(decks):
        done.append([d.name for d in decks])
        assert all(sorted(d.copy_windows) == [1] for d in decks)          # copy 1 alone
        return {d.name: _values(d) for d in decks}
    values = settle_windows([(deck, _reader(deck)), (steady, _reader(steady))],
                            {"d": _values(deck), "s": _values(steady)}, run)
    assert done == runs and steady.name == "s" and deck.name == "d"     # only the unsettled copy runs again
    assert values["d"]["w0"] == 20.0 and values["s"] == {"w0": 20.0}
    if settles:
        _reader(deck)(values["d"])
        assert deck.copy_windows == ({1: need} if need > 20 else {})
    else:
        with pytest.raises(Unsettled, match="window 80 ns not settled"):
            _reader(deck)(values["d"])
