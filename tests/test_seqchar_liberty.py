"""Liberty of the sequential cells: OpenSTA reads it and times through the latch/ff as sequential
cells, Yosys dfflibmap maps $_DLATCH_P_ / $_DFF_P_ onto them, the tables are complete and
physical; damaged copies must be caught. Entries against an independent bench: test_liberty_bench.py."""
from __future__ import annotations

import math
import re
from pathlib import Path

import pytest

from ebpcell.char.seqcells import describe
from ebpcell.char.seqchar import CONSTRAINT_SLEWS
from ebpcell.signoff import tools
from ebpcell.views.liberty import read_library, sta_read, table
from test_seqchar_shared import CORNERS, seq_cells, seq_extracted, seq_libraries

SEQ = sorted(seq_cells())
CLOCKED = [b for b in SEQ if describe(seq_cells()[b]).type in ("latch", "ff")]


@pytest.fixture(scope="module")
def libs():
    return seq_libraries()


@pytest.fixture(scope="module")
def spice():
    return seq_extracted()


def test_sta_reads_the_sequential_libraries(libs, scratch, record_property):
    ok, detail = sta_read(list(libs.values()), scratch / "seqchar_sta_read")
    record_property("signoff", ("sta read_liberty (sequential)", "all corners", 0 if ok else 1, detail if not ok else ""))
    assert ok, detail


def _cell(lib: Path, base: str):
    name = seq_cells()[base].name
    return read_library(lib, [name]).one("cell", name)


@pytest.mark.parametrize("corner_name", CORNERS)
@pytest.mark.parametrize("base", SEQ)
def test_tables_are_complete_and_physical(libs, base, corner_name):
    s = describe(seq_cells()[base])
    g = _cell(libs[corner_name], base)
    n_states = {"latch": 6, "ff": 8, "celem": 6}[s.type]
    assert len(g.find("leakage_power")) == n_states
    assert all(float(x.attrs["value"]) > 0 for x in g.find("leakage_power"))
    for p in s.inputs:
        pin = g.one("pin", p)
        assert 0.0005 < float(pin.attrs["rise_capacitance"]) < 0.05, p
    q = g.one("pin", s.q)
    tims = q.find("timing")
    assert tims, f"{base}: no timing arcs on {s.q}"
    for tg in tims:
        for name in ("cell_rise", "cell_fall"):
            i1, i2, vals = table(tg.one(name))
            for row in vals:
                assert all(b > a for a, b in zip(row, row[1:])), (tg.attrs["related_pin"], name, row)
        # Transitions grow over the load axis as a whole but need not at every step: where a pass
        # gate drives Q (cgclat_1's transparent path) Q first follows the slow input ramp, then a
        # strong stage completes the edge, and more load moves the 20 % point later than the 80 %
        # point (cgclat_1 D->Q fall at slew 0.75 ns: 552, 550, 542 ps at 0.5, 1.5, 5 fF; the same
        # to 0.01 % at a 2 fs step).
        for name in ("rise_transition", "fall_transition"):
            i1, i2, vals = table(tg.one(name))
            for row in vals:
                assert all(x > 0 for x in row) and row[-1] > row[0], (tg.attrs["related_pin"], name, row)
    if s.type == "celem":
        assert g.find("statetable") and q.attrs["function"] == "IQ"
        return
    grp = g.one("latch" if s.type == "latch" else "ff")
    assert grp.attrs == ({"enable": s.clock, "data_in": s.data} if s.type == "latch"
                         else {"clocked_on": s.clock, "next_state": s.data})
    assert q.attrs["function"] == "IQ" and g.one("pin", s.clock).attrs["clock"] == "true"
    types = {tg.attrs["timing_type"]: tg for tg in g.one("pin", s.data).find("timing")}
    edge = "falling" if s.type == "latch" else "rising"
    setup, hold = types[f"setup_{edge}"], types[f"hold_{edge}"]
    for d_edge in ("rise", "fall"):
        i1, i2, su = table(setup.one(f"{d_edge}_constraint"))
        _, _, ho = table(hold.one(f"{d_edge}_constraint"))
        assert (i1, i2) == (list(CONSTRAINT_SLEWS), list(CONSTRAINT_SLEWS))
        for i in range(len(i1)):
            for j in range(len(i2)):
                # one D edge at offset x from the clock edge is captured if x < -setup and missed
                # if x > hold: both cannot hold at once, so setup + hold >= 0 (the zone between
                # is where neither criterion is met)
                assert math.isfinite(su[i][j]) and su[i][j] + ho[i][j] >= 0, (d_edge, i, j, su[i][j], ho[i][j])


def _sta_script(lib: Path, cell: str, pins: dict, wd: Path) -> str:
    """A one-cell netlist (inputs from ports, clock on the clock pin), a clock, and reports of
    the setup and hold checks at its data pin."""
    wd.mkdir(parents=True, exist_ok=True)
    conns = ", ".join(f".{p}({n})" for p, n in pins.items())
    (wd / "top.v").write_text(f"module top(clk, d, q); input clk, d; output q; {cell} u0 ({conns}); endmodule\n")
    (wd / "sta.tcl").write_text("\n".join([
        f"read_liberty {lib.resolve()}", f"read_verilog {wd / 'top.v'}", "link_design top",
        "create_clock -name clk -period 10 [get_ports clk]",
        "set_input_delay 1 -clock clk [get_ports d]", "set_output_delay 1 -clock clk [get_ports q]",
        "set_input_transition 0.1 [all_inputs]", "set_load 0.005 [get_ports q]",
        "report_checks -to u0/D -path_delay max -format full", "report_checks -to u0/D -path_delay min -format full",
        "report_checks -from u0/" + [p for p in pins if pins[p] == "clk"][0] + " -format full", "exit", ""]))
    r = tools.run(["sta", "-no_init", "-no_splash", "-exit", str(wd / "sta.tcl")], cwd=wd)
    return r.stdout + r.stderr


def _seq_sta(libpath: Path, base: str, wd: Path) -> str:
    s = describe(seq_cells()[base])
    name = s.name
    return _sta_script(libpath, name, {s.clock: "clk", s.data: "d", s.q: "q"}, wd)


@pytest.mark.parametrize("base", CLOCKED)
def test_sta_times_through_the_cell_as_sequential(libs, base, scratch, record_property):
    out = _seq_sta(libs[CORNERS[0]], base, scratch / "seqchar_sta" / base)
    ok = ("library setup time" in out and "library hold time" in out and "slack" in out
          and not re.search(r"^\s*(Error|Warning)", out, re.M | re.I))
    record_property("signoff", ("sta setup/hold checks", base, 0 if ok else 1, "" if ok else out[-300:]))
    assert ok, out


def test_sta_without_the_constraints_has_no_setup_check(libs, scratch, record_property):
    """Damaged copy: the setup/hold timing groups removed -> no library setup time (so the test
    above is a real check)."""
    base = CLOCKED[0]
    text = libs[CORNERS[0]].read_text()
    name = seq_cells()[base].name
    c0 = text.index(f"cell ({name})")
    cut = re.sub(r"\n(\s*)timing \(\) \{\n\s*related_pin : \"\w+\";\n\s*timing_type : (setup|hold)_\w+;.*?\n\1\}",
                 "", text[c0:], flags=re.S)
    bad = text[:c0] + cut
    assert bad != text
    wd = scratch / "seqchar_sta_damaged"
    wd.mkdir(parents=True, exist_ok=True)
    p = wd / libs[CORNERS[0]].name
    p.write_text(bad)
    out = _seq_sta(p, base, wd)
    caught = "library setup time" not in out
    record_property("damage", ("setup/hold groups removed", base, "sta setup/hold checks", caught))
    assert caught, out


def _yosys_map(lib: Path, verilog: str, wd: Path) -> str:
    wd.mkdir(parents=True, exist_ok=True)
    (wd / "t.v").write_text(verilog)
    r = tools.run(["yosys", "-p", f"read_verilog {wd / 't.v'}; proc; opt; techmap; opt; "
                   f"dfflibmap -liberty {lib.resolve()}; tee -o {wd / 'stat.txt'} stat"], cwd=wd)
    if r.returncode != 0:         # e.g. "cannot be legalized: D latches are not supported"
        return "yosys failed: " + "\n".join(l for l in (r.stdout + r.stderr).splitlines() if "ERROR" in l)
    return (wd / "stat.txt").read_text()      # the statistics only: the cells left after mapping


LATCH_V = "module t(input d, g, output reg q); always @* if (g) q = d; endmodule\n"
FF_V = "module t(input d, c, output reg q); always @(posedge c) q <= d; endmodule\n"


def test_yosys_maps_a_latch_onto_our_latch(libs, scratch, record_property):
    out = _yosys_map(libs[CORNERS[0]], LATCH_V, scratch / "seqchar_yosys_latch")
    hit = re.search(r"^\s*1\s+ebpcell__\w+\s*$", out, re.M)
    ok = bool(hit) and "$_DLATCH_P_" not in out
    record_property("signoff", ("yosys dfflibmap $_DLATCH_P_", "latches", 0 if ok else 1, "" if ok else out[-300:]))
    assert ok, out


def test_yosys_maps_a_flop_onto_our_flop(libs, scratch):
    out = _yosys_map(libs[CORNERS[0]], FF_V, scratch / "seqchar_yosys_ff")
    assert re.search(r"^\s*1\s+ebpcell__\w+\s*$", out, re.M) and "$_DFF_P_" not in out, out


def test_yosys_without_the_latch_group_maps_nothing(libs, scratch, record_property):
    text = libs[CORNERS[0]].read_text()
    bad = re.sub(r'\n\s*latch \("IQ","IQ_N"\) \{[^}]*\}', "", text)
    assert bad != text
    wd = scratch / "seqchar_yosys_damaged"
    wd.mkdir(parents=True, exist_ok=True)
    (wd / "lib.lib").write_text(bad)
    out = _yosys_map(wd / "lib.lib", LATCH_V, wd)
    caught = not re.search(r"^\s*1\s+ebpcell__\w+\s*$", out, re.M)
    record_property("damage", ("latch groups removed", "all latches", "yosys dfflibmap", caught))
    assert caught, out


ERR_CELLS = [b for b in SEQ if describe(seq_cells()[b]).err_window in ("after", "before")]
# the ERR arcs each kind of error cell must carry: related pin -> (timing_type, tables)
ERR_ARCS = {
    # late D in the open phase raises ERR; the next opening edge clears it
    "after": lambda s: {s.data: ("combinational", {"cell_rise", "rise_transition"}),
                        s.clock: ("rising_edge", {"cell_fall", "fall_transition"})},
    # the edge raises ERR after a late D, the next edge with D steady clears it
    "before": lambda s: {s.clock: ("rising_edge", {"cell_rise", "rise_transition", "cell_fall", "fall_transition"})},
}


def _err_problems(g, s) -> list[str]:
    """What is missing or unphysical in the ERR pin group `g` of the cell described by `s`."""
    want = ERR_ARCS[s.err_window](s)
    got = {tg.attrs["related_pin"]: tg for tg in g.find("timing")}
    problems = [] if set(got) == set(want) else [f"ERR arcs from {sorted(got)}, expected {sorted(want)}"]
    for rel, (typ, tabs) in want.items():
        if rel not in got:
            continue
        tg = got[rel]
        have = {q for q in ("cell_rise", "rise_transition", "cell_fall", "fall_transition") if tg.find(q)}
        if tg.attrs["timing_type"] != typ or have != tabs:
            problems.append(f"{rel}->ERR: {tg.attrs['timing_type']} {sorted(have)}, expected {typ} {sorted(tabs)}")
        for q in tabs & have:
            _, _, vals = table(tg.one(q))
            if not all(x > 0 for row in vals for x in row) or not all(row[-1] > row[0] for row in vals):
                problems.append(f"{rel}->ERR {q} not positive and growing with load: {vals}")
    pw = {x.attrs["related_pin"] for x in g.find("internal_power")}
    if pw != set(want):
        problems.append(f"ERR internal_power for {sorted(pw)}, expected {sorted(want)}")
    return problems


@pytest.mark.parametrize("corner_name", CORNERS)
@pytest.mark.parametrize("base", ERR_CELLS)
def test_err_arcs_are_characterised(libs, base, corner_name, record_property):
    """CLK->ERR (and D->ERR where the window is after the edge) NLDM tables, from the cell's own
    ERR bench: positive delays growing with the load, positive transitions, energy per edge."""
    s = describe(seq_cells()[base])
    g = _cell(libs[corner_name], base).one("pin", s.err)
    problems = _err_problems(g, s)
    record_property("signoff", (f"ERR arcs {corner_name}", base, len(problems), problems[0] if problems else ""))
    assert not problems, problems


@pytest.mark.parametrize("base", ERR_CELLS[:1] + ERR_CELLS[-1:])
def test_err_arc_removed_is_caught(libs, base, record_property):
    s = describe(seq_cells()[base])
    g = _cell(libs[CORNERS[0]], base).one("pin", s.err)
    drop = g.find("timing")[0]
    g.groups.remove(drop)           # a copy of the cell group read from the file, not the file
    caught = bool(_err_problems(g, s))
    record_property("damage", (f"{drop.attrs['related_pin']}->ERR arc removed", base, "ERR arcs", caught))
    assert caught
