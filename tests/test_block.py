"""The block: block/Makefile takes a Verilog design to a routed layout with ebpcell cells only and
signs it off (every row cell present, taps within the latch-up distance, Magic + KLayout DRC,
netgen LVS, OpenRCX + OpenSTA at every corner of the timing spec block/spec.toml). One run of the
flow (make -k, so every check runs) in this worker's scratch folder; then damaged copies of its
results, each of which its check must catch, and the timing gates at their limits.

The library views are read from the build folder (EBPCELL_BUILD, default build/), as `make` wrote
them, so the block signs off the library a user gets.
"""
import json
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import klayout.db as kdb
import pytest

from ebpcell.block import signoff as S
from ebpcell.block import spec as P
from ebpcell.block.config import derive, row_cells
from ebpcell.block.merge import merge
from ebpcell.build import CORNERS
from ebpcell.signoff import library as L
from ebpcell.signoff import tools
from ebpcell.signoff.drc import run_drc
from ebpcell.tech import tech

ROOT = Path(__file__).resolve().parents[1]
CHECKS = ("census", "drc", "lvs", "sta")
STA_TCL = ROOT / "block" / "scripts" / "sta.tcl"
SPEC = P.load()                 # the block's timing spec (test ids carry its values)

pytestmark = pytest.mark.slow


def views() -> dict[str, Path]:
    b = L.build_dir().resolve()
    return {"lef": L.require(b / "lef" / "ebpcell.lef"), "gds": L.require(b / "gds" / "ebpcell.gds"),
            **{c: L.require(b / "lib" / f"ebpcell__{c}.lib") for c in CORNERS}, "dir": b}


def tlef() -> Path:
    from ebpcell.signoff.tools import kit
    return kit("libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")


def make_block(out: Path, *targets: str, env: dict | None = None) -> subprocess.CompletedProcess:
    v = views()
    cmd = ["make", "-k", "-C", str(ROOT / "block"), f"OUT={out}", f"LIBDIR={v['dir']}",
           f"REPORT={out / 'block.md'}", f"PY={ROOT / '.venv' / 'bin' / 'python'}", *targets]
    return tools.run(cmd, env=env)


@pytest.fixture(scope="session")
def block(scratch):
    """One run of the flow in this worker's own scratch folder (make check gives every test of this
    file to one worker: --dist loadfile)."""
    out = (scratch / "block").resolve()
    if out.exists():
        shutil.rmtree(out)
    return out, make_block(out)


def result(block, check: str) -> dict:
    out, r = block
    p = out / f"{check}.json"
    assert p.is_file(), f"{check} did not run:\n{r.stdout[-3000:]}\n{r.stderr[-3000:]}"
    return json.loads(p.read_text())


# -- the flow -----------------------------------------------------------------------------------

def test_flow_writes_block_gds_verilog_and_report(block, record_property):
    out, r = block
    for step in ("synth", "floorplan", "place", "cts", "route", "rcx", "merge", *CHECKS):
        t = out / "times" / f"{step}.s"
        if t.is_file():
            record_property("stage", (f"block {step}", float(t.read_text())))
    assert r.returncode == 0, f"make -C block failed:\n{r.stdout[-3000:]}\n{r.stderr[-3000:]}"
    for f in ("block.gds", "block.v", "block.md"):
        assert (out / f).is_file(), f
    text = (out / "block.md").read_text()
    for key in ("utilisation", "routed wire length", *(f"STA {c}" for c in CORNERS), "## Timing", "| route |", "| rcx |"):
        assert key in text, key


def test_gds_top_cell_is_block_with_our_cells_only(block):
    out, _ = block
    ly = kdb.Layout()
    ly.read(str(out / "block.gds"))
    assert [c.name for c in ly.top_cells()] == ["block"]
    ours = {c.name for c in row_cells().values()}
    placed = {ly.cell(i).name for i in ly.cell("block").called_cells()}
    std = {n for n in placed if not n.startswith("VIA_") and "_VIA" not in n and not n.startswith("via")}
    assert std <= ours, std - ours


def test_every_row_cell_in_the_routed_netlist(block, record_property):
    c = result(block, "census")
    record_property("signoff", ("block: every row cell placed", "block", len(c["missing"]) + len(c["foreign"]),
                                f"missing {c['missing']} foreign {c['foreign']}"))
    assert c["ok"], c


def test_taps_within_latchup_distance(block):
    c = result(block, "census")["tap_coverage"]
    assert c["ok"] and c["worst_um"] < tech().latchup["max_distance"], c


@pytest.mark.parametrize("engine", ["magic", "klayout"])
def test_block_drc_clean(block, engine, record_property):
    d = result(block, "drc")
    errs = [v for v in d["first"] if v.startswith(engine)]
    record_property("signoff", (f"block DRC {engine}", "block", d[engine], errs[0] if errs else ""))
    assert d[engine] == 0, d["by_rule"]


def test_block_lvs_matches(block, record_property):
    r = result(block, "lvs")
    record_property("signoff", ("block LVS", "block", 0 if r["ok"] else 1, r["reason"]))
    assert r["ok"], r


@pytest.mark.parametrize("corner", CORNERS)
def test_block_timing_met(block, corner, record_property):
    s = result(block, "sta")
    c = s["corners"][corner]
    assert "error" not in c, c
    fails = int(c["setup_margin"] < 0 or c["hold_slack"] < 0 or c["slew_slack"] < 0 or c["capacitance_slack"] < 0)
    record_property("signoff", (f"block STA {corner}", "block", fails,
                                f"setup margin {c['setup_margin']} hold {c['hold_slack']} slew/cap slack "
                                f"{c['slew_slack']}/{c['capacitance_slack']}"))
    assert not fails and c["ok"], c


@pytest.mark.parametrize("corner", CORNERS)
def test_sdc_read_back_matches_spec(block, corner, record_property):
    """What OpenSTA holds at each corner (read back by getters and reports) equals the spec, and it
    timed with the parasitics of the spec's RC corner."""
    c = result(block, "sta")["corners"][corner]
    record_property("signoff", (f"block SDC read back {corner}", "block", len(c["spec_mismatches"]),
                                "; ".join(c["spec_mismatches"][:2])))
    assert c["spec_mismatches"] == [] and c["rc"] == SPEC.corner(corner).rc, c


def test_router_left_no_violations(block):
    out, _ = block
    m = dict(line.split() for line in (out / "route_metrics.txt").read_text().splitlines())
    assert float(m["route_violations"]) == 0


def test_tap_distance_comes_from_the_rule_table(block):
    out, _ = block
    cfg = (out / "config.tcl").read_text()
    assert f"set ebp(tap_distance) {derive().tap_distance}" in cfg
    assert derive().tap_distance == round(tech().tap_pitch_max / 2, 3)


# -- damaged copies -----------------------------------------------------------------------------

def _longest_top_wire(ly: kdb.Layout, top: kdb.Cell, layer: tuple[int, int]) -> tuple[int, kdb.Polygon]:
    li = ly.find_layer(*layer)
    reg = kdb.Region(top.shapes(li)).merged()
    best = max(reg.each(), key=lambda p: max(p.bbox().width(), p.bbox().height()))
    return li, best


def test_cut_wire_fails_lvs(block, scratch, record_property):
    """A routed met2 wire cut in two (a 0.5 um gap across its middle) must fail LVS."""
    out, _ = block
    t = tech()
    ly = kdb.Layout()
    ly.read(str(out / "block.gds"))
    top = ly.cell("block")
    li, wire = _longest_top_wire(ly, top, t.layer("met2"))
    b = wire.bbox()
    gap = t.dbu(0.5, "gap")
    if b.width() >= b.height():
        cut = kdb.Box(b.center().x - gap // 2, b.bottom - gap, b.center().x + gap // 2, b.top + gap)
    else:
        cut = kdb.Box(b.left - gap, b.center().y - gap // 2, b.right + gap, b.center().y + gap // 2)
    reg = kdb.Region(top.shapes(li)) - kdb.Region(cut)
    top.shapes(li).clear()
    top.shapes(li).insert(reg)
    dmg = scratch / "block_damage_cut" / "block.gds"
    dmg.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(dmg))
    r = S.lvs(dmg, out / "block.v", ROOT / "schematics", dmg.parent / "lvs")
    record_property("damage", ("routed met2 wire cut", "block", "LVS", not r["ok"]))
    assert not r["ok"], r


def test_swapped_inputs_fail_lvs(block, scratch, record_property):
    """Two inverters' input nets swapped in the netlist must fail LVS against the unchanged layout."""
    out, _ = block
    inv = derive().inverters[0]
    text = (out / "block.v").read_text()
    insts = list(re.finditer(rf"^\s*{re.escape(inv)}\s+\S+\s*\((.*?)\);", text, re.M | re.S))
    nets = [re.search(r"\.A\(([^)]*)\)", m.group(1)) for m in insts]
    pairs = [(i, j) for i in range(len(nets)) for j in range(i + 1, len(nets))
             if nets[i] and nets[j] and nets[i].group(1) != nets[j].group(1)]
    assert pairs, f"need two {inv} with different inputs in block.v"
    i, j = pairs[0]
    a, b = nets[i], nets[j]
    s_i, s_j = insts[i].start(1) + a.start(1), insts[j].start(1) + b.start(1)
    e_i, e_j = insts[i].start(1) + a.end(1), insts[j].start(1) + b.end(1)
    dmg_text = text[:s_i] + b.group(1) + text[e_i:s_j] + a.group(1) + text[e_j:]
    d = scratch / "block_damage_swap"
    d.mkdir(parents=True, exist_ok=True)
    (d / "block.v").write_text(dmg_text)
    r = S.lvs(out / "block.gds", d / "block.v", ROOT / "schematics", d / "lvs")
    record_property("damage", ("two inverter inputs swapped in the netlist", "block", "LVS", not r["ok"]))
    assert not r["ok"], r


@pytest.fixture(scope="module")
def drc_damage(block, scratch):
    """One DRC run on two damaged copies of the routed block: all tap cells removed, and a met2
    sliver one grid step narrower than the rule table's minimum met2 width."""
    out, _ = block
    t = tech()
    tap = derive().tap_cell
    targets = {}
    ly = kdb.Layout()
    ly.read(str(out / "block.gds"))
    base = ly.cell("block")
    for name in ("no_taps", "m2_sliver"):
        c = ly.create_cell(name)
        c.copy_shapes(base)
        for inst in base.each_inst():
            if not (name == "no_taps" and inst.cell.name == tap):
                c.insert(inst.cell_inst)
        targets[name] = (ly, c)
    assert sum(1 for i in targets["no_taps"][1].each_inst()) < sum(1 for i in base.each_inst())
    sl = targets["m2_sliver"][1]
    bb = sl.bbox()
    w = t.r("m2.1") - t.grid_dbu
    x = bb.left + t.dbu(1.0, "x")
    sl.shapes(ly.layer(*t.layer("met2"))).insert(kdb.Box(x, bb.bottom + t.dbu(1.0, "y"), x + w, bb.bottom + t.dbu(3.0, "y")))
    return run_drc(targets, scratch / "block_damage_drc")


def test_removed_taps_caught_by_magic(drc_damage, record_property):
    rules = {v.rule for v in drc_damage.errors("no_taps", "magic")}
    hit = any("LU" in r for r in rules)
    record_property("damage", ("all tap cells removed", "block", "DRC magic", hit))
    assert hit, rules


@pytest.mark.parametrize("engine", ["magic", "klayout"])
def test_met2_sliver_caught(drc_damage, engine, record_property):
    rules = {v.rule for v in drc_damage.errors("m2_sliver", engine)}
    hit = any("m2.1" in r or "met2.1" in r for r in rules)
    record_property("damage", ("met2 sliver under m2.1", "block", f"DRC {engine}", hit))
    assert hit, rules


def test_missing_and_foreign_cells_caught_by_census(block, scratch, record_property):
    out, _ = block
    d = scratch / "block_damage_census"
    d.mkdir(parents=True, exist_ok=True)
    victim = sorted(c.name for c in row_cells().values() if c.kind == "comb")[-1]
    v, df = (out / "block.v").read_text(), (out / "block.def").read_text()
    (d / "missing.v").write_text(re.sub(rf"^\s*{re.escape(victim)}\s.*?\);\n", "", v, flags=re.M | re.S))
    (d / "missing.def").write_text(re.sub(rf"^\s*-\s+\S+\s+{re.escape(victim)}\s.*\n", "", df, flags=re.M))
    r = S.census(d / "missing.v", d / "missing.def")
    record_property("damage", (f"every {victim} removed", "block", "census", not r["ok"]))
    assert not r["ok"] and victim in r["missing"], r
    kit = "sky130_fd_sc_hd__inv_1"
    (d / "foreign.v").write_text(v.replace(f"{victim} ", f"{kit} ", 1))
    (d / "foreign.def").write_text(re.sub(rf"(^\s*-\s+\S+\s+){re.escape(victim)}\b", rf"\g<1>{kit}", df, count=1, flags=re.M))
    r = S.census(d / "foreign.v", d / "foreign.def")
    record_property("damage", ("a kit cell in the netlist", "block", "census", not r["ok"]))
    assert not r["ok"] and kit in r["foreign"], r


def test_removed_row_taps_caught_by_coverage(block, record_property):
    """Remove the taps of every row but the first: rows beyond its reach must fail."""
    out, _ = block
    df = (out / "block.def").read_text()
    tap = derive().tap_cell
    rows, taps = S.def_rows_and_taps(df, tap)
    keep_y = rows[0][0]
    dmg = re.sub(rf"^\s*-\s+\S+\s+{re.escape(tap)}\s+.*?\(\s*-?\d+\s+(-?\d+)\s*\).*\n",
                 lambda m: m.group(0) if int(m.group(1)) == keep_y else "", df, flags=re.M)
    r = S.tap_coverage(dmg)
    record_property("damage", ("taps of all rows but the first removed", "block", "tap coverage", not r["ok"]))
    assert not r["ok"], r


def test_missing_macro_layout_refused_by_merge(block, scratch, record_property):
    out, _ = block
    v = views()
    ly = kdb.Layout()
    ly.read(str(v["gds"]))
    victim = derive().inverters[0]
    ly.delete_cell(ly.cell(victim).cell_index())
    d = scratch / "block_damage_merge"
    d.mkdir(parents=True, exist_ok=True)
    ly.write(str(d / "cells.gds"))
    with pytest.raises(RuntimeError) as e:
        merge(out / "block.def", [tlef(), v["lef"]], d / "cells.gds", d / "block.gds")
    record_property("damage", (f"{victim} missing from the cell GDS", "block", "merge", True))
    assert victim in str(e.value) and not (d / "block.gds").exists()


def test_unroutable_placement_fails_route_step(block, scratch, record_property):
    """Two cells placed on top of each other: the detailed router cannot clear the violations and
    the route step must fail (not write its database)."""
    out, _ = block
    v = views()
    d = (scratch / "block_damage_route").resolve()
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    for f in ("3_cts.odb", "config.tcl"):
        shutil.copy(out / f, d / f)
    cfg = derive()
    a, b = f"u_every.keep_{cfg.inverters[-1].split('__')[-1]}", f"u_every.keep_{cfg.buffers[-1].split('__')[-1]}"
    (d / "overlap.tcl").write_text(f"""read_lef {{{tlef()}}}
read_lef {{{v['lef']}}}
read_db {d}/3_cts.odb
set blk [ord::get_db_block]
set a [$blk findInst {{{a}}}]
set b [$blk findInst {{{b}}}]
$a setLocation {{*}}[$b getLocation]
$a setOrient [$b getOrient]
write_db {d}/3_cts.odb
""")
    r0 = tools.run(["openroad", "-exit", "-no_init", str(d / "overlap.tcl")])
    assert r0.returncode == 0, r0.stdout[-2000:]
    env = dict(EBP_OUT=str(d), EBP_TLEF=str(tlef()), EBP_LEF=str(v["lef"]),
               EBP_LIB_TT=str(v[SPEC.pnr_corner]), EBP_SDC=str(P.sdc_path(out, SPEC.pnr_corner)),
               EBP_DRT_END_ITER="2")   # the overlap is never cleared; 8 iterations took 342 s on 2 cores
    r = tools.run(["openroad", "-exit", "-no_init", str(ROOT / "block" / "scripts" / "route.tcl")], env=env, cwd=d)
    caught = r.returncode != 0 and not (d / "4_route.odb").exists()
    record_property("damage", ("two cells overlapping", "block", "router violations", caught))
    assert caught and "violations" in r.stdout, r.stdout[-2000:]


# -- the timing spec as OpenSTA reads it, and the timing gates at their limits ------------------
# Each case re-times the routed block (its Verilog and SPEFs from the flow) with one changed SDC or
# SPEF: one OpenSTA run, a fraction of a second.

def sta_case(block, scratch, corner: str, name: str, spec=SPEC, sdc_text: str | None = None,
             spef_rc: str | None = None) -> dict:
    """OpenSTA at `corner` on the flow's block with the SDC generated from `spec` (or `sdc_text`)
    and the SPEF of `spef_rc` (default: the spec's), judged against `spec`."""
    out, _ = block
    runs = S.sta_inputs(SPEC, views()["dir"], out)
    d = scratch / "block_sta" / name
    d.mkdir(parents=True, exist_ok=True)
    files = dict(runs[corner], sdc=d / f"{corner}.sdc")
    files["sdc"].write_text(P.sdc(spec, corner) if sdc_text is None else sdc_text)
    if spef_rc:
        files["spef"] = P.spef_path(out, spef_rc)
    rb, log = S.sta_corner(out / "block.v", files, d, STA_TCL, corner)
    assert rb, log[-2000:]
    return S.judge_corner(spec, corner, rb, log, S.rc_totals_of(runs), d / f"sta_{corner}.rpt")


def _f(v: float) -> str:
    return f"{v:g}"


# (what the mismatch names, the SDC command whose first number is planted, step): one step is the
# least change that matters (1 ps, 0.1 fF, 0.001 of a derate); planted up and down
PLANTS = [("clock period", r"-period ", 0.001), ("setup uncertainty", r"set_clock_uncertainty -setup ", 0.001),
          ("hold uncertainty", r"set_clock_uncertainty -hold ", 0.001), ("input delay", r"set_input_delay ", 0.001),
          ("output delay", r"set_output_delay ", 0.001), ("load", r"set_load ", 0.0001),
          ("max transition", r"set_max_transition ", 0.001), ("max capacitance", r"set_max_capacitance ", 0.0001),
          ("early derate", r"set_timing_derate -early ", 0.001), ("late derate", r"set_timing_derate -late ", 0.001)]
PLANT_CORNER = CORNERS[0]


def _plant_id(what, cmd, step, sign):
    m = re.search(re.escape(cmd) + r"(\S+)", P.sdc(SPEC, PLANT_CORNER))
    was = float(m.group(1))
    return f"{what.replace(' ', '_')}_{_f(was)}_planted_{_f(was + sign * step)}_caught"


@pytest.mark.parametrize("what,cmd,step,sign", [(w, c, st, sg) for w, c, st in PLANTS for sg in (1, -1)],
                         ids=[_plant_id(w, c, st, sg) for w, c, st in PLANTS for sg in (1, -1)])
def test_planted_sdc_value_caught_by_read_back(block, scratch, what, cmd, step, sign, record_property):
    """One value of the generated SDC changed by one step: OpenSTA reads it back and the comparison
    with the spec names it."""
    text = P.sdc(SPEC, PLANT_CORNER)
    planted, n = re.subn(re.escape(cmd) + r"(\S+)", lambda m: cmd + repr(float(m.group(1)) + sign * step), text)
    assert n >= 1 and planted != text
    v = sta_case(block, scratch, PLANT_CORNER, f"plant_{what.replace(' ', '_')}_{sign}", sdc_text=planted)
    caught = any(m.startswith(what) or f" {what} " in f" {m}" for m in v["spec_mismatches"])
    record_property("damage", (f"SDC {what} {'+' if sign > 0 else '-'}{_f(step)}", "block", "STA read back", caught))
    assert caught and not v["ok"], v["spec_mismatches"]


def test_generated_sdc_read_back_matches(block, scratch):
    """The inside case of the planted ones: the SDC as generated reads back equal to the spec."""
    v = sta_case(block, scratch, PLANT_CORNER, "plant_none")
    assert v["spec_mismatches"] == [], v["spec_mismatches"]


WRONG_RC = [(c, rc) for c in CORNERS for rc in SPEC.rc_corners() if rc != SPEC.corner(c).rc]


@pytest.mark.parametrize("corner,rc", WRONG_RC, ids=[f"{c}_spec_{SPEC.corner(c).rc}_given_{rc}_caught" for c, rc in WRONG_RC])
def test_wrong_corner_rc_pair_caught(block, scratch, corner, rc, record_property):
    v = sta_case(block, scratch, corner, f"rc_{corner}_{rc}", spef_rc=rc)
    caught = v["rc"] == rc and any(m.startswith("RC corner") for m in v["spec_mismatches"])
    record_property("damage", (f"{corner} timed with the {rc} SPEF", "block", "STA RC corner", caught))
    assert caught and not v["ok"], v


# Gates at their limits: a changed spec (period, hold uncertainty, limits) gives the measured
# quantity 1 ps (0.1 fF) past the limit on one side and inside it on the other.
PS = 0.001


@pytest.fixture(scope="module")
def zero_margin(block, scratch):
    """Per corner: the clock period at which the setup margin is 0 and the margin's slope there
    (ns/ns), found by secant steps on measured margins (the margin is piecewise linear in the
    period: 1 for paths to flops and outputs, 1/2 for a latch's borrow left)."""
    found = {}

    def get(corner):
        if corner not in found:
            c = result(block, "sta")["corners"][corner]
            pts = [(SPEC.period, c["setup_margin"])]
            p = SPEC.period - c["setup_margin"]
            for i in range(12):                       # a count, not a time: it converges in 2-3
                m = sta_case(block, scratch, corner, f"period_search_{corner}_{i}",
                             spec=replace(SPEC, period=p))["setup_margin"]
                pts.append((p, m))
                (p0, m0), (p1, m1) = pts[-2], pts[-1]
                slope = (m1 - m0) / (p1 - p0)
                if abs(m1) <= 1e-6:
                    break
                p = p1 - m1 / slope
            assert abs(pts[-1][1]) <= 1e-6, pts
            found[corner] = (pts[-1][0], slope)
        return found[corner]
    return get


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("delta,passes", [(-PS, False), (PS, True)],
                         ids=["setup_margin_-1ps_under_0ps_fails", "setup_margin_+1ps_over_0ps_passes"])
def test_setup_gate_at_its_limit(block, scratch, zero_margin, corner, delta, passes):
    """The clock period that puts the setup margin (see ebpcell.block.signoff.setup_margin) 1 ps
    below / above 0: the gate fails / passes."""
    p0, slope = zero_margin(corner)
    period = p0 + delta / slope
    v = sta_case(block, scratch, corner, f"setup_{corner}_{delta}", spec=replace(SPEC, period=period))
    assert abs(v["setup_margin"] - delta) < 0.1 * PS, v
    assert v["ok"] is passes, v


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("delta,passes", [(-PS, False), (PS, True)],
                         ids=["hold_slack_-1ps_under_0ps_fails", "hold_slack_+1ps_over_0ps_passes"])
def test_hold_gate_at_its_limit(block, scratch, corner, delta, passes):
    """The hold uncertainty that puts the worst hold slack 1 ps below / above 0."""
    c = result(block, "sta")["corners"][corner]
    u = SPEC.uncertainty_hold + c["hold_slack"] - delta
    v = sta_case(block, scratch, corner, f"hold_{corner}_{delta}", spec=replace(SPEC, uncertainty_hold=u))
    assert abs(v["hold_slack"] - delta) < 0.1 * PS, v
    assert v["ok"] is passes, v


LIMITS = [("max_transition", "worst_slew", "slew_slack", PS, "ns"),
          ("max_capacitance", "worst_capacitance", "capacitance_slack", 0.0001, "pF")]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("limit,worst,slack,step,unit,delta,passes",
                         [(*x, sg * x[3], sg > 0) for x in LIMITS for sg in (-1, 1)],
                         ids=[f"{x[0]}_{_f(x[3])}{x[4]}_{'under' if sg < 0 else 'over'}_{x[1]}_"
                              f"{'fails' if sg < 0 else 'passes'}" for x in LIMITS for sg in (-1, 1)])
def test_design_limit_gate(block, scratch, corner, limit, worst, slack, step, unit, delta, passes):
    """Max transition / max capacitance set one step below / above the worst measured on the block:
    the worst check's slack is then minus / plus that step and the gate fails / passes."""
    c = result(block, "sta")["corners"][corner]
    v = sta_case(block, scratch, corner, f"{limit}_{corner}_{delta}",
                 spec=replace(SPEC, **{limit: c[worst] + delta}))
    assert abs(v[slack] - delta) < 0.1 * step, v
    assert v["ok"] is passes, v
