"""Sign-off of the routed block: cell census, DRC (Magic full + the kit's KLayout deck), LVS
(Magic extraction against the routed Verilog expanded with the cells' schematics,
compared by netgen) and OpenSTA at each Liberty corner.

Each check returns a JSON-able dict with "ok"; the CLI writes it to <out>/<check>.json and exits 1
when it is not ok.
"""
from __future__ import annotations

import collections
import dataclasses
import re
from pathlib import Path

import klayout.db as kdb

from ..signoff import tools
from ..signoff.lvs import SETUP, annotate_fingers, extract, judge
from .config import row_cells

TOP = "block"

# -- census -------------------------------------------------------------------------------------



def verilog_instances(text: str, module: str = TOP) -> collections.Counter:
    """Cell -> count of the instances in one module of a structural Verilog netlist."""
    m = re.search(rf"^\s*module\s+{re.escape(module)}\b(.*?)^\s*endmodule", text, re.M | re.S)
    if not m:
        raise ValueError(f"netlist has no module {module!r}")
    body = re.sub(r"/\*.*?\*/|//[^\n]*", "", m.group(1), flags=re.S)
    keywords = {"module", "input", "output", "inout", "wire", "assign", "reg", "supply0", "supply1"}
    cnt = collections.Counter()
    for stmt in body.split(";"):
        mm = re.match(r"\s*(\\\S+|[A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(", stmt)
        if mm and mm.group(1) not in keywords:
            cnt[mm.group(1)] += 1
    return cnt


def def_components(text: str) -> collections.Counter:
    """Master -> count of the COMPONENTS of a DEF file."""
    m = re.search(r"^COMPONENTS\s+\d+\s*;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not m:
        raise ValueError("DEF has no COMPONENTS section")
    return collections.Counter(re.findall(r"^\s*-\s+\S+\s+(\S+)", m.group(1), re.M))


def def_rows_and_taps(text: str, tap_cell: str) -> tuple[list[tuple[int, int, int]], list[tuple[int, int]]]:
    """Rows (y, x_start, x_end) and tap placements (x, y), in DEF units."""
    rows = []
    for m in re.finditer(r"^ROW\s+\S+\s+\S+\s+(-?\d+)\s+(-?\d+)\s+\S+\s+DO\s+(\d+)\s+BY\s+1\s+STEP\s+(\d+)\s+0", text, re.M):
        x, y, n, step = (int(v) for v in m.groups())
        rows.append((y, x, x + n * step))
    taps = [(int(x), int(y)) for x, y in re.findall(
        rf"^\s*-\s+\S+\s+{re.escape(tap_cell)}\s+.*?\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)", text, re.M)]
    return sorted(rows), sorted(taps)


def tap_coverage(def_text: str) -> dict:
    """The latch-up rule on the placement: every point of every row lies less than the rule's
    distance (horizontally) from a tap cell in its own row or a row next to it (Magic's LU check
    grows the taps by the distance in x and y alike, and rows are one cell height apart)."""
    from ..tech import tech
    from .config import _sites, derive
    t = tech()
    cfg = derive()
    units = int(re.search(r"^UNITS DISTANCE MICRONS (\d+)", def_text, re.M).group(1))
    tap_w = _sites(row_cells()[cfg.tap_cell[len(t.template.prefix):]]) * round(t.template.site_width * units)
    limit = t.latchup["max_distance"] * units
    rows, taps = def_rows_and_taps(def_text, cfg.tap_cell)
    if not rows:
        raise ValueError("DEF has no rows")
    ys = [r[0] for r in rows]
    worst, where = 0.0, None
    for i, (y, x0, x1) in enumerate(rows):
        near = [ys[j] for j in (i - 1, i, i + 1) if 0 <= j < len(rows)]
        spans = sorted((tx, tx + tap_w) for tx, ty in taps if ty in near)
        if not spans:
            return {"ok": False, "worst_um": None, "where": f"row at y={y / units} has no tap in reach",
                    "limit_um": limit / units, "taps": len(taps)}
        # the farthest point of the row from every tap span: the row ends and the middles of gaps
        cands = [x0, x1] + [(a[1] + b[0]) / 2 for a, b in zip(spans, spans[1:])]
        for x in cands:
            d = min(0 if a <= x <= b else min(abs(x - a), abs(x - b)) for a, b in spans)
            if d > worst:
                worst, where = d, f"x={x / units:.2f} in the row at y={y / units:.2f}"
    return {"ok": worst < limit, "worst_um": round(worst / units, 3), "where": where,
            "limit_um": limit / units, "taps": len(taps)}


def census(verilog: Path, def_path: Path) -> dict:
    """Every row cell of the library must be in the routed netlist and the placed DEF; nothing
    else may be (only ebpcell cells); and the taps must cover every row (tap_coverage)."""
    want = sorted(c.name for c in row_cells().values())
    v = verilog_instances(Path(verilog).read_text())
    def_text = Path(def_path).read_text()
    d = def_components(def_text)
    missing = sorted({n for n in want if not v.get(n)} | {n for n in want if not d.get(n)})
    foreign = sorted(set(v) - set(want) | set(d) - set(want))
    differ = sorted(n for n in set(v) | set(d) if v.get(n, 0) != d.get(n, 0))
    taps = tap_coverage(def_text)
    ok = not missing and not foreign and not differ and taps["ok"]
    return {"ok": ok, "cells": {n: d.get(n, 0) for n in sorted(set(want) | set(d))},
            "verilog_cells": dict(sorted(v.items())), "missing": missing, "foreign": foreign,
            "verilog_def_differ": differ, "tap_coverage": taps}


# -- DRC ----------------------------------------------------------------------------------------

def drc(gds: Path, workdir: Path) -> dict:
    from ..signoff.drc import run_drc
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(TOP)
    if top is None:
        raise ValueError(f"{gds} has no cell {TOP!r}")
    res = run_drc({TOP: (ly, top)}, Path(workdir))
    vs = [v for k in res.violations for v in res.violations[k]]
    by_rule = collections.Counter(f"{v.engine}: {v.rule}" for v in vs)
    return {"ok": not vs, "magic": res.count("magic"), "klayout": res.count("klayout"),
            "by_rule": dict(sorted(by_rule.items())), "first": [str(v) for v in vs[:50]],
            "seconds": {k: round(s, 2) for k, s in res.seconds.items()}}


# -- LVS ----------------------------------------------------------------------------------------

NETGEN_TCL = """set l [readnet spice {layout}]
set r [readnet spice {cells}]
readnet verilog {verilog} $r
lvs "$l {top}" "$r {top}" {setup} {report} -json
"""


def reference_cells(schematics: Path, names: list[str]) -> str:
    """The schematics (LVS references) of the cells the netlist uses, in one SPICE text."""
    parts = []
    for n in sorted(set(names)):
        p = Path(schematics) / f"{n}.spice"
        if not p.is_file():
            raise ValueError(f"no schematic {p} for cell {n} of the netlist")
        parts.append(p.read_text())
    return "\n".join(parts)


def lvs(gds: Path, verilog: Path, schematics: Path, workdir: Path) -> dict:
    """Magic extraction of the merged layout vs the routed Verilog with our cell schematics."""
    tools.require("netgen")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    spice = extract(Path(gds), [TOP], workdir, mode="lvs")[TOP]
    layout = workdir / "layout.spice"
    layout.write_text(annotate_fingers(spice.read_text()))
    used = list(verilog_instances(Path(verilog).read_text()))
    cells = workdir / "reference_cells.spice"
    cells.write_text(reference_cells(schematics, used))
    report = workdir / "lvs.out"
    for p in (report, report.with_suffix(".json")):
        if p.exists():
            p.unlink()
    script = workdir / "lvs.tcl"
    script.write_text(NETGEN_TCL.format(layout=layout, cells=cells, verilog=Path(verilog).resolve(),
                                        top=TOP, setup=SETUP, report=report))
    r = tools.run(["netgen", "-batch", "source", str(script)], cwd=workdir)
    (workdir / "netgen.log").write_text(r.stdout + r.stderr)
    if not report.exists():
        return {"ok": False, "reason": f"netgen wrote no report: {r.stdout[-500:]}", "report": str(report)}
    text = report.read_text()
    ok, reason = judge(text + "\n" + r.stdout)
    # the top level must have been compared and matched (not only the cells)
    final = re.findall(r"^Final result:\s*(.*)$", text, re.M)
    if ok and not (final and "match uniquely" in final[-1].lower()):
        ok, reason = False, f"no final unique match of {TOP}"
    counts = re.findall(r"Circuit 1 contains (\d+) devices, Circuit 2 contains (\d+) devices", text)
    return {"ok": ok, "reason": reason, "report": str(report),
            "devices": [int(x) for x in counts[-1]] if counts else None}


# -- STA ----------------------------------------------------------------------------------------
# Every corner of the timing spec (block/spec.toml) is timed with its Liberty, its generated SDC
# and the SPEF of its RC corner. sta.tcl writes a readback of what OpenSTA holds (getters, path
# ends, reports; never the SDC text); it is compared with the spec, and the RC corner OpenSTA
# annotated is told from the wire capacitance it read.

F32 = 2.0 ** -23          # OpenSTA keeps times and capacitances as 32-bit floats
GETTER = 0.5e-6           # get_property prints 6 decimals


def same(read: float, want: float, resolution: float = 0.0) -> bool:
    """Equal up to OpenSTA's float storage and the digits it printed."""
    return abs(read - want) <= abs(want) * F32 + resolution


def parse_readback(text: str) -> dict:
    rb = {"input_delay": {}, "output_delay": {}, "load": {}, "uncertainty": {}, "derate_arc": {}, "ends": []}
    for line in text.splitlines():
        w = line.split()
        if not w:
            continue
        k = w[0]
        if k == "clock":
            # clock NAME period P waveform_si RISE FALL virtual 0|1
            wave = w[w.index("waveform_si") + 1:w.index("virtual")]
            rb["clock"] = {"name": w[1], "period": float(w[w.index("period") + 1]),
                           "waveform": [float(x) * 1e9 for x in wave], "virtual": w[-1] == "1"}
        elif k == "uncertainty":       # the path's own line: subtracted for setup, added for hold
            rb["uncertainty"][w[1]] = float(w[2]) * (-1 if w[1] == "max" else 1)
        elif k == "input_delay":
            rb["input_delay"][w[1]] = {w[2]: float(w[3]), w[4]: float(w[5])}
        elif k == "output_delay_si":
            # the margin of the check: the output delay for setup, its negative for hold
            rb["output_delay"][w[1]] = {mm: float(v) * 1e9 * (1 if mm == "max" else -1) for mm, v in zip(w[2::2], w[3::2])}
        elif k == "load_si":
            rb["load"][w[1]] = float(w[2]) * 1e12
        elif k == "derate_arc":
            rb["derate_arc"][w[1]] = {"from_pin": w[2], "to_pin": w[3], "delay": float(w[5]),
                                      "from": float(w[7]), "to": float(w[9])}
        elif k == "wire_capacitance_si":
            rb["wire_capacitance"] = float(w[1]) * 1e12
        elif k == "end":
            e = {"pin": w[1], "slack": float(w[3]) * 1e9, "latch": w[5] == "1"}
            if "max_borrow" in w:
                e["max_borrow"], e["borrow"] = float(w[7]), float(w[9])
            rb["ends"].append(e)
        elif k == "hold_end":
            rb["hold"] = {"pin": w[1], "slack": float(w[3]) * 1e9}
        elif k == "clocks":
            rb[k] = int(w[1])
        else:
            rb[k] = float(w[1])
    return rb


def measured_derates(rb: dict) -> dict[str, tuple[float, float]]:
    """Late and early derate measured on one arc: (value, bound of its rounding)."""
    out = {}
    for mm, key in (("max", "late"), ("min", "early")):
        a = rb["derate_arc"].get(mm)
        if a and a["delay"] > 0:
            v = (a["to"] - a["from"]) / a["delay"]
            out[key] = (v, GETTER * (2 + abs(v)) / a["delay"])
    return out


def spef_wire_capacitance(spef: Path) -> tuple[float, float]:
    """Total wire capacitance of a SPEF (pF: the sum of its *D_NET totals) and the bound of the
    rounding of the printed values."""
    text = Path(spef).read_text()
    unit = re.search(r"^\*C_UNIT\s+([\d.eE+-]+)\s+(\w+)", text, re.M)
    scale = float(unit.group(1)) * {"PF": 1.0, "FF": 1e-3}[unit.group(2).upper()]
    total = res = 0.0
    for v in re.findall(r"^\*D_NET\s+\S+\s+(\S+)", text, re.M):
        total += float(v)
        dec = len(v.split(".")[1]) if "." in v and "e" not in v.lower() else 6
        res += 0.5 * 10 ** -dec
    return total * scale, res * scale


def rc_corner_read(rb: dict, rc_totals: dict[str, tuple[float, float]]) -> str | None:
    """The RC corner whose extraction OpenSTA annotated: the one whose SPEF total equals the wire
    capacitance read (None when none does)."""
    got = rb.get("wire_capacitance")
    for rc, (total, res) in rc_totals.items():
        if got is not None and same(got, total, res):
            return rc
    return None


def compare_with_spec(spec, corner: str, rb: dict) -> list[str]:
    """What OpenSTA read at one corner against the spec: a list of the differences."""
    c = spec.corner(corner)
    bad = []

    def chk(what, read, want, res=GETTER):
        if read is None or not same(read, want, res):
            bad.append(f"{what}: OpenSTA has {read}, the spec {want}")

    clk = rb.get("clock")
    if rb.get("clocks") != 1 or not clk or clk["name"] != spec.clock:
        bad.append(f"clocks: OpenSTA has {rb.get('clocks')} ({clk and clk['name']}), the spec one named {spec.clock}")
        return bad
    chk("clock period", clk["period"], spec.period)
    chk("clock waveform rise", clk["waveform"][0], 0.0)
    chk("clock waveform fall", clk["waveform"][1], spec.period / 2)
    chk("setup uncertainty", rb["uncertainty"].get("max"), spec.uncertainty_setup)
    chk("hold uncertainty", rb["uncertainty"].get("min"), spec.uncertainty_hold)
    if not rb["input_delay"] or not any(rb["output_delay"].values()):
        bad.append("no data input or timed output port read back")
    for port, d in sorted(rb["input_delay"].items()):
        for mm in ("max", "min"):
            chk(f"input delay {mm} of {port}", d.get(mm), spec.input_delay)
    # an output driven by a tie cell is a constant: it has no path, so no output-delay check to read
    for port, d in sorted(rb["output_delay"].items()):
        if d:
            for mm in ("max", "min"):
                chk(f"output delay {mm} of {port}", d.get(mm), spec.output_delay, 0.0)
        chk(f"load of {port}", rb["load"].get(port), spec.output_load, 0.0)
    chk("max transition", rb.get("max_transition"), spec.max_transition, 0.0)
    chk("max capacitance", rb.get("max_capacitance"), spec.max_capacitance, 0.0)
    der = measured_derates(rb)
    for key, want in (("late", c.derate_late), ("early", c.derate_early)):
        v, res = der.get(key, (None, 0.0))
        chk(f"{key} derate", v, want, res)
    return bad


def setup_margin(rb: dict) -> dict:
    """The quantity the setup gate acts on, ns: the least of every non-borrowing end's slack and
    every borrowing latch's borrow left (max time borrow - actual). A latch that borrows reads
    slack 0 whatever its margin, so its slack alone says nothing; the borrowed time goes on to the
    paths from the latch, whose own slacks count among the non-borrowing ends."""
    plain = [e for e in rb["ends"] if not ("borrow" in e and e["borrow"] > 0)]
    lent = [dict(e, left=round(e["max_borrow"] - e["borrow"], 6)) for e in rb["ends"] if "borrow" in e and e["borrow"] > 0]
    worst_plain = min(plain, key=lambda e: e["slack"], default=None)
    worst_latch = min(lent, key=lambda e: e["left"], default=None)
    cands = [x for x in ((worst_plain and worst_plain["slack"]), (worst_latch and worst_latch["left"])) if x is not None]
    if not cands:
        raise ValueError("OpenSTA found no setup path end")
    m = min(cands)
    return {"margin": m, "limited_by": "latch borrow" if worst_latch and m == worst_latch["left"] else "path slack",
            "worst_path": worst_plain, "worst_borrow": worst_latch,
            "most_borrowed": max(lent, key=lambda e: e["borrow"], default=None)}


def sta_inputs(spec, libdir: Path, out: Path) -> dict[str, dict[str, Path]]:
    """Per corner of the spec: its Liberty, SDC and SPEF (they must exist)."""
    from .spec import sdc_path, spef_path
    runs = {}
    for corner, c in spec.corners.items():
        files = {"lib": Path(libdir) / "lib" / f"ebpcell__{corner}.lib", "sdc": sdc_path(out, corner),
                 "spef": spef_path(out, c.rc)}
        for what, p in files.items():
            if not p.is_file():
                raise ValueError(f"corner {corner}: its {what} {p} does not exist")
        runs[corner] = files
    return runs


def sta_corner(verilog: Path, files: dict[str, Path], workdir: Path, script: Path, corner: str) -> tuple[dict, str]:
    """One OpenSTA run: (readback, log). The log holds the worst-slack lines."""
    rpt, rbf = workdir / f"sta_{corner}.rpt", workdir / f"sta_{corner}.readback"
    if rbf.exists():
        rbf.unlink()
    env = {"EBP_STA_LIB": str(Path(files["lib"]).resolve()), "EBP_STA_V": str(Path(verilog).resolve()),
           "EBP_STA_SPEF": str(Path(files["spef"]).resolve()), "EBP_STA_SDC": str(Path(files["sdc"]).resolve()),
           "EBP_STA_OUT": str(rpt), "EBP_STA_READBACK": str(rbf)}
    r = tools.run(["sta", "-no_init", "-exit", str(Path(script).resolve())], cwd=workdir, env=env)
    log = r.stdout + r.stderr
    (workdir / f"sta_{corner}.log").write_text(log)
    if r.returncode != 0 or not rbf.is_file() or re.search(r"^(Error|Warning)", log, re.M):
        return {}, log
    return parse_readback(rbf.read_text()), log


def judge_corner(spec, corner: str, rb: dict, log: str, rc_totals: dict[str, tuple[float, float]], report: Path) -> dict:
    """One corner's result: its readback against the spec (constraints and RC corner) and the gates:
    setup margin >= 0, hold slack >= 0, no max transition or max capacitance violation."""
    mism = compare_with_spec(spec, corner, rb)
    rc = rc_corner_read(rb, rc_totals)
    want_rc = spec.corner(corner).rc
    if rc != want_rc:
        mism.append(f"RC corner: OpenSTA read the parasitics of {rc}, the spec pairs {corner} with {want_rc}")
    sm = setup_margin(rb)
    hold = rb.get("hold", {}).get("slack")
    v = {"setup_slack": min(e["slack"] for e in rb["ends"]), "setup_margin": round(sm["margin"], 6),
         "setup_limited_by": sm["limited_by"], "worst_path": sm["worst_path"], "worst_borrow": sm["worst_borrow"],
         "most_borrowed": sm["most_borrowed"], "hold_slack": hold, "hold_end": rb.get("hold", {}).get("pin"),
         "tns": float(re.search(r"^tns max\s+(\S+)", log, re.M).group(1)),
         "slew_slack": rb["worst_slew_slack"], "capacitance_slack": rb["worst_capacitance_slack"],
         "worst_slew": round(rb["max_transition"] - rb["worst_slew_slack"], 6),
         "worst_capacitance": round(rb["max_capacitance"] - rb["worst_capacitance_slack"], 6),
         "rc": rc, "wire_capacitance_pf": rb.get("wire_capacitance"), "spec_mismatches": mism, "report": str(report)}
    v["ok"] = (not mism and sm["margin"] >= 0 and hold is not None and hold >= 0
               and v["slew_slack"] >= 0 and v["capacitance_slack"] >= 0)
    return v


def rc_totals_of(runs: dict[str, dict[str, Path]]) -> dict[str, tuple[float, float]]:
    """Wire capacitance of every SPEF the runs read, by RC corner (the SPEF is named after it)."""
    return {f["spef"].stem: spef_wire_capacitance(f["spef"]) for f in runs.values()}


def sta(verilog: Path, spec, runs: dict[str, dict[str, Path]], workdir: Path, script: Path) -> dict:
    """OpenSTA at every corner of the spec (judge_corner). Passes when every corner ran without an error
    or warning and passed judge_corner."""
    tools.require("sta")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    rc_totals = rc_totals_of(runs)
    out = {"ok": True, "corners": {}, "spec": dataclasses.asdict(spec), "corner_order": list(spec.corners),
           "rc_totals_pf": {rc: round(t, 6) for rc, (t, _) in rc_totals.items()}}
    for corner, files in runs.items():
        rb, log = sta_corner(verilog, files, workdir, script, corner)
        if not rb:
            out["ok"] = False
            out["corners"][corner] = {"error": log[-1500:]}
            continue
        v = judge_corner(spec, corner, rb, log, rc_totals, workdir / f"sta_{corner}.rpt")
        out["ok"] &= v["ok"]
        out["corners"][corner] = v
    return out
