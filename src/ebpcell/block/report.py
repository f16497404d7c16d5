"""reports/block.md from the results of one run of the block flow (all numbers read from files
the run wrote: census/drc/lvs/sta JSON, route metrics, the route log, step times)."""
from __future__ import annotations

import json
import re
from pathlib import Path

STEPS = ("synth", "floorplan", "place", "cts", "route", "rcx", "merge", "census", "drc", "lvs", "sta")


def _json(out: Path, name: str) -> dict:
    p = out / f"{name}.json"
    if not p.is_file():
        raise ValueError(f"{p} is missing: run the block flow first (make -C block)")
    return json.loads(p.read_text())


def route_metrics(out: Path) -> dict:
    m = {}
    for line in (out / "route_metrics.txt").read_text().splitlines():
        k, v = line.split()
        m[k] = float(v)
    log = (out / "logs" / "route.log").read_text()
    wl = re.findall(r"^Total wire length = ([\d.]+) um\.", log, re.M)
    if not wl:
        raise ValueError("route log has no detailed-route wire length")
    m["wirelength"] = float(wl[-1])
    m["wirelength_by_layer"] = {k: float(v) for k, v in
                                re.findall(r"^Total wire length on LAYER (\S+) = ([\d.]+) um\.", log, re.M)}
    return m


def times(out: Path) -> dict[str, float]:
    t = {}
    for s in STEPS:
        p = out / "times" / f"{s}.s"
        if p.is_file():
            t[s] = float(p.read_text())
    return t


def render(out: Path) -> str:
    out = Path(out)
    cen, drc, lvs, sta = (_json(out, n) for n in ("census", "drc", "lvs", "sta"))
    m = route_metrics(out)
    t = times(out)
    util = 100 * (m["logic_area"] + m["tap_area"]) / m["core_area"]
    ok = all(x["ok"] for x in (cen, drc, lvs, sta)) and m["route_violations"] == 0
    L = ["# Block: a routed, signed-off layout from ebpcell cells only", "",
         f"**Sign-off: {'PASS' if ok else 'FAIL'}**", "",
         "Written by `make -C block` (ebpcell.block.report) from the files of one run; the flow is "
         "block/Makefile (yosys, OpenROAD, KLayout merge, Magic + KLayout DRC, netgen LVS, OpenSTA).", "",
         "## Result", "",
         "| check | result |", "|---|---|",
         f"| every row cell in the routed netlist | {'yes' if not cen['missing'] else 'NO: missing ' + ', '.join(cen['missing'])} |",
         f"| taps: farthest row point from a tap (limit {cen['tap_coverage']['limit_um']} um) | {cen['tap_coverage']['worst_um']} um |",
         f"| detailed-route violations | {int(m['route_violations'])} |",
         f"| Magic DRC (full) errors | {drc['magic']} |",
         f"| KLayout deck (feol, beol, offgrid, floating_met) errors | {drc['klayout']} |",
         f"| LVS (netgen, extracted vs routed Verilog + schematics) | {'match' if lvs['ok'] else 'FAIL: ' + lvs['reason']} |"]
    for c in sta["corner_order"]:               # the spec's order (the JSON's keys are sorted)
        v = sta["corners"][c]
        if "error" in v:
            L.append(f"| STA {c} | ERROR |")
        else:
            L.append(f"| STA {c} (RC {v['rc']}): setup margin, worst setup / hold slack, TNS (ns) | "
                     f"{v['setup_margin']:.3f}, {v['setup_slack']:.3f} / {v['hold_slack']:.3f}, {v['tns']:.3f} |")
    if not drc["ok"]:
        L += ["", "DRC errors by rule: " + ", ".join(f"{k} x{v}" for k, v in drc["by_rule"].items())]
    if not cen["ok"]:
        L += ["", f"Census: missing {cen['missing']}, foreign {cen['foreign']}, "
                  f"Verilog/DEF differ {cen['verilog_def_differ']}, taps {cen['tap_coverage']}"]
    L += timing_section(sta)
    L += ["", "## Size", "", "| quantity | value |", "|---|---:|",
          f"| die | {m['die_width']:.2f} x {m['die_height']:.2f} um ({m['die_area']:.1f} um^2) |",
          f"| core area | {m['core_area']:.1f} um^2 |",
          f"| logic cells | {int(m['logic_count'])} ({m['logic_area']:.1f} um^2) |",
          f"| tap cells | {int(m['tap_count'])} ({m['tap_area']:.1f} um^2) |",
          f"| fill cells | {int(m['fill_count'])} ({m['fill_area']:.1f} um^2) |",
          f"| utilisation (logic + taps) / core | {util:.1f} % |",
          f"| routed wire length | {m['wirelength']:.0f} um |"]
    for layer, wl in m["wirelength_by_layer"].items():
        if wl:
            L.append(f"| ... on {layer} | {wl:.0f} um |")
    L += ["", "## Cells (placed, from the routed DEF)", "", "| cell | count |", "|---|---:|"]
    L += [f"| {n} | {c} |" for n, c in cen["cells"].items()]
    L += ["", "## Run time (wall, this run)", "", "| step | seconds |", "|---|---:|"]
    L += [f"| {s} | {v:.1f} |" for s, v in t.items()]
    L.append(f"| total | {sum(t.values()):.1f} |")
    return "\n".join(L) + "\n"


def timing_section(sta: dict) -> list[str]:
    """Timing per corner against block/spec.toml, and why the worst setup slack reads what it does."""
    spec = sta["spec"]
    L = ["", "## Timing (OpenSTA; constraints from block/spec.toml, read back from OpenSTA and compared)", "",
         f"Clock {spec['clock']} {spec['period']:g} ns (uncertainty {spec['uncertainty_setup']:g} ns setup, "
         f"{spec['uncertainty_hold']:g} ns hold); input / output delay {spec['input_delay']:g} / {spec['output_delay']:g} ns; "
         f"output load {spec['output_load'] * 1e3:g} fF; max transition {spec['max_transition']:g} ns, "
         f"max capacitance {spec['max_capacitance'] * 1e3:g} fF. Parasitics: OpenRCX on the detailed routes with "
         "the kit's rule file of each corner's RC corner.", "",
         "| corner | RC corner (wire C) | derate early / late | setup margin | worst non-borrowing path | "
         "least borrow left | most borrowed | hold slack | worst slew / cap | spec read back |",
         "|---|---|---|---:|---|---|---|---:|---|---|"]
    for c in sta["corner_order"]:
        v = sta["corners"][c]
        if "error" in v:
            L.append(f"| {c} | ERROR | | | | | | | | |")
            continue
        cs = spec["corners"][c]
        wp, wb, mb = v["worst_path"], v["worst_borrow"], v["most_borrowed"]
        L.append(f"| {c} | {v['rc']} ({v['wire_capacitance_pf'] * 1e3:.1f} fF) | {cs['derate_early']:g} / {cs['derate_late']:g} | "
                 f"{v['setup_margin']:.3f} ns ({v['setup_limited_by']}) | "
                 + (f"{wp['pin']}: {wp['slack']:.3f} ns | " if wp else "none | ")
                 + (f"{wb['pin']}: {wb['left']:.3f} ns of {wb['max_borrow']:.3f} | "
                    f"{mb['pin']}: {mb['borrow']:.3f} ns | " if wb else "none | none | ")
                 + f"{v['hold_slack']:.3f} ns | {v['worst_slew']:.3f} ns / {v['worst_capacitance'] * 1e3:.1f} fF | "
                 + ("matches" if not v["spec_mismatches"] else f"{len(v['spec_mismatches'])} differences: "
                    + "; ".join(v["spec_mismatches"][:3])) + " |")
    borrowing = [(c, sta["corners"][c]) for c in sta["corner_order"]
                 if "error" not in sta["corners"][c] and sta["corners"][c]["most_borrowed"]
                 and sta["corners"][c]["setup_slack"] == 0]
    if borrowing:
        c, v = borrowing[0]
        mb, wp = v["most_borrowed"], v["worst_path"]
        L += ["", f"Why the worst setup slack reads {v['setup_slack']:.3f} ns: latch time borrowing. A level-sensitive "
              f"latch whose data arrive while it is open borrows the difference from the next stage, and OpenSTA "
              f"then reports its slack as 0 whatever room is left: at {c}, {mb['pin']} borrows {mb['borrow']:.3f} ns "
              f"(of at most {mb['max_borrow']:.3f} ns). The setup gate therefore acts on the setup margin: the "
              f"least of every non-borrowing path's slack (worst: {wp['pin']}, {wp['slack']:.3f} ns) and every "
              f"borrowing latch's borrow left (max time borrow - actual borrow)."]
    return L


def write_report(out: Path, report: Path) -> Path:
    from ..files import atomic_write
    text = render(out)
    atomic_write(Path(report), lambda p: p.write_text(text))
    return Path(report)
