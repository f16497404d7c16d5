"""The Liberty view: a deterministic writer, a small reader, and build_liberty.

Writer: cells sorted by name, pins sorted (pg pins, inputs, outputs), arcs sorted by related pin;
numbers printed with fixed decimals (ROUNDING, stated in the file header); no time stamps, host
names or paths in the file, so the same characterisation gives the same bytes.
Reader: a tokeniser + recursive parser for the Liberty subset we and the kit write (groups,
simple and complex attributes, /* */ comments, backslash line continuation).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..char.corners import corner as get_corner
from ..char.nldm import (CAP_POINT, CURRENT_SETTLE, DELAY_TH, LOADS, SLEW_HI, SLEW_LO, SLEWS, STATIC_AVG,
                         WINDOW_DOUBLINGS)
from ..char.spice import LEAKAGE_ABSTOL, LEAKAGE_GMIN
from ..char.errwindow import CLOSING as WINDOW_CLOSING, RESOLUTION as WINDOW_RESOLUTION
from ..char.seqbench import ERR_SAMPLE, FUNC_LOAD, FUNC_SLEW
from ..char.seqchar import BRACKET, CONSTRAINT_LOAD, CONSTRAINT_SLEWS, DEGRADE, GLITCH, GUARD, RESOLUTION, SEARCH, TAIL

# decimals per quantity (units: ns, pF, pJ, nW, um^2)
ROUNDING = {"time": 5, "cap": 6, "energy": 6, "leakage": 6, "area": 4}
DELAY_TEMPLATE = "delay_template_{}x{}"
POWER_TEMPLATE = "energy_template_{}x{}"
PIN_POWER_TEMPLATE = "energy_template_{}"              # 1-D: input pin energy over its slew
CONSTRAINT_TEMPLATE = "constraint_template_{}x{}"
# the ERR detection window of an error cell, in its ERR pin: user attributes declared by `define`
# (the Liberty's own way to add one; OpenSTA and Yosys read them and pass over them)
ERR_WINDOW_KIND = "err_window"
ERR_WINDOW_ENDS = tuple(f"err_window_{side}_{edge}" for edge in ("rise", "fall") for side in ("start", "end"))
# a "before" (canary) window's start after a cycle that ended with ERR high (char/errwindow.py)
ERR_WINDOW_AFTER_ERR = tuple(f"err_window_start_after_err_{edge}" for edge in ("rise", "fall"))
PG_PINS = (("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None),
           ("VPB", "nwell", None), ("VPWR", "primary_power", "VPB"))
MAX_TRANSITION = max(SLEWS)


def fmt(x: float, kind: str) -> str:
    s = f"{x:.{ROUNDING[kind]}f}"
    return s[1:] if s.startswith("-") and float(s) == 0 else s


def _q(s: str) -> str:
    return f'"{s}"'


def _row(xs, kind) -> str:
    return _q(", ".join(fmt(x, kind) for x in xs))


class _W:
    def __init__(self):
        self.lines: list[str] = []
        self.depth = 0

    def line(self, s: str):
        self.lines.append("  " * self.depth + s)

    def attr(self, k: str, v):
        self.line(f"{k} : {v};")

    def open(self, head: str):
        self.line(head + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def table(self, name: str, template: str, idx1, idx2, values, kind: str, idx2_kind: str = "cap"):
        self.open(f"{name} ({template})")
        self.line(f"index_1 ({_row(idx1, 'time')});")
        if idx2 is None:                       # a 1-D table: one row
            self.line(f"values ({_row(values, kind)});")
            self.close()
            return
        self.line(f"index_2 ({_row(idx2, idx2_kind)});")
        rows = [_row(r, kind) for r in values]
        self.line("values ( \\")
        for i, r in enumerate(rows):
            self.line("  " + r + (", \\" if i < len(rows) - 1 else " \\"))
        self.line(");")
        self.close()


def header_comment(corner_name: str, sequential: bool = False) -> list[str]:
    c = get_corner(corner_name)
    return [
        "/*",
        f" * ebpcell__{c.name}: ebpcell 12-track SKY130 library, corner {c.name}",
        f" * (models {c.models}, VDD {c.vdd:g} V, {c.temp:g} C). Characterised with ngspice on Magic",
        " * extractions with parasitic capacitance (ebpcell.char).",
        f" * Delays: input {DELAY_TH * 100:g} % to output {DELAY_TH * 100:g} %. Transitions: "
        f"{SLEW_LO * 100:g}-{SLEW_HI * 100:g} %, slew_derate 1.0;",
        " * the input is a linear ramp whose 20-80 % time is the index_1 value.",
        " * Internal power: energy per transition from VPWR, less static current, less C_load*VDD^2",
        " * on output rise (pJ), over a window that ends settled: output at its rail, supply current",
        f" * steady (its last-{STATIC_AVG:g}-ns drift times the window within {CURRENT_SETTLE * 100:g} % of the energy); a",
        f" * window that had not settled was run again twice as long (at most {WINDOW_DOUBLINGS} times, else no library).",
        f" * Input capacitance: input-source charge / VDD at slew {CAP_POINT[0]:g} ns, load {CAP_POINT[1]:g} pF.",
        " * non_unate arcs: each table holds the worse of both input edges (larger delay, transition",
        " * and energy per output edge).",
        f" * Leakage: VDD * VPWR current per input state (nW), simulated with gmin {LEAKAGE_GMIN:g} S and abstol",
        f" * {LEAKAGE_ABSTOL:g} A: ngspice's default gmin, 1e-12 S across every junction (1.8 pA each), would",
        " * be most of it; cell_leakage_power = mean over states.",
        " * Area: sites * site width * cell height. Rounding (decimals): "
        + ", ".join(f"{k} {v}" for k, v in ROUNDING.items()) + ".",
    ] + ([
        " * Sequential cells (ebpcell.char.seqchar): GATE/CLK->Q from a stored state; input pin",
        " * energy with Q unchanged; leakage per stored state. Setup/hold: bisection to "
        f"{BRACKET * 1e3:g} ps on the D-to-clock",
        f" * 50 % offset; fail = Q not settled at the intended rail {TAIL:g} ns after the later edge (tail",
        f" * doubled while Q is between the rails), or its delay pushed out more than {DEGRADE * 100:g} % over its delay",
        f" * with D {SEARCH:g} ns on the safe side (latch hold: held Q moves more than {GLITCH * 100:g} % of VDD); the",
        f" * table holds the passing end + {GUARD * 1e3:g} ps, so that it passes and {RESOLUTION * 1e3:g} ps past it fails,",
        f" * each with {GUARD * 1e3:g} ps to spare.",
        " * Error cells' ERR window (ebpcell.char.errwindow), pin ERR: err_window \"before\" (canary: D",
        " * changing shortly before CLK rises raises ERR) or \"after\" (D changing after the opening edge);",
        " * err_window_start_<D edge> = the earliest D 50 % time that raises ERR, from the active edge's 50 %",
        " * point; err_window_end_<D edge> = the latest, from the active edge (before) or from the closing",
        " * edge, CLK/GATE falling (after); a before window also has err_window_start_after_err_<D edge>,",
        " * its start when the cycle before ended with ERR high (the canary holding the new D value).",
        " * D changes once (after_err: once more, err_late before the edge before); ERR read "
        f"{ERR_SAMPLE:g} ns before the next active edge; slews {FUNC_SLEW:g} ns,",
        f" * {FUNC_LOAD:g} pF on each output; both ends by bisection to {WINDOW_RESOLUTION * 1e3:g} ps (the last offset that raises ERR).",
    ] if sequential else []) + [
        f" * Outputs not measured carry {CONSTRAINT_LOAD:g} pF on the sequential benches, none on the combinational (and latch D->Q).",
        " */"]


def write_liberty(chars: dict, corner_name: str) -> str:
    """Liberty text for characterised cells (base -> CellChar) at one corner."""
    c = get_corner(corner_name)
    lib = f"ebpcell__{c.name}"
    ns, nl = len(SLEWS), len(LOADS)
    dt, pt = DELAY_TEMPLATE.format(ns, nl), POWER_TEMPLATE.format(ns, nl)
    seq = any(getattr(ch, "seq", None) for ch in chars.values())
    w = _W()
    w.lines += header_comment(corner_name, seq)
    w.open(f"library ({lib})")
    w.line("technology (cmos);")
    if any(getattr(ch, "err_windows", None) for ch in chars.values()):
        w.line(f"define ({ERR_WINDOW_KIND}, pin, string);")
        for a in ERR_WINDOW_ENDS + ERR_WINDOW_AFTER_ERR:
            w.line(f"define ({a}, pin, float);")
    w.attr("delay_model", "table_lookup")
    w.attr("time_unit", _q("1ns"))
    w.attr("voltage_unit", _q("1V"))
    w.attr("current_unit", _q("1mA"))
    w.attr("leakage_power_unit", _q("1nW"))
    w.attr("pulling_resistance_unit", _q("1kohm"))
    w.line('capacitive_load_unit (1, pf);')
    for edge in ("rise", "fall"):
        w.attr(f"input_threshold_pct_{edge}", fmt(DELAY_TH * 100, "time"))
        w.attr(f"output_threshold_pct_{edge}", fmt(DELAY_TH * 100, "time"))
        w.attr(f"slew_lower_threshold_pct_{edge}", fmt(SLEW_LO * 100, "time"))
        w.attr(f"slew_upper_threshold_pct_{edge}", fmt(SLEW_HI * 100, "time"))
    w.attr("slew_derate_from_library", "1.0")
    w.attr("default_max_transition", fmt(MAX_TRANSITION, "time"))
    w.attr("default_input_pin_cap", "0")
    w.attr("default_output_pin_cap", "0")
    w.attr("default_inout_pin_cap", "0")
    w.attr("default_cell_leakage_power", "0")
    w.attr("default_leakage_power_density", "0")
    w.attr("default_fanout_load", "1")
    w.attr("nom_process", "1")
    w.attr("nom_voltage", fmt(c.vdd, "time"))
    w.attr("nom_temperature", fmt(c.temp, "time"))
    w.open(f"operating_conditions ({c.name})")
    w.attr("process", "1")
    w.attr("voltage", fmt(c.vdd, "time"))
    w.attr("temperature", fmt(c.temp, "time"))
    w.close()
    w.attr("default_operating_conditions", c.name)
    for name, _, _ in PG_PINS:
        v = c.vdd if name in ("VPWR", "VPB") else 0.0
        w.line(f"voltage_map ({name}, {fmt(v, 'time')});")
    # one delay and one energy template per table shape (Q arcs 6x6; the ERR arcs are smaller)
    shapes = {(tuple(SLEWS), tuple(LOADS))} | {(tuple(a.slews), tuple(a.loads)) for ch in chars.values() for a in ch.arcs}
    for sl, ld in sorted(shapes, key=lambda x: (-len(x[0]), -len(x[1]), x)):
        _template(w, "lu_table_template", DELAY_TEMPLATE.format(len(sl), len(ld)),
                  ("input_net_transition", "total_output_net_capacitance"), ((sl, "time"), (ld, "cap")))
        _template(w, "power_lut_template", POWER_TEMPLATE.format(len(sl), len(ld)),
                  ("input_transition_time", "total_output_net_capacitance"), ((sl, "time"), (ld, "cap")))
    if seq:
        nc = len(CONSTRAINT_SLEWS)
        _template(w, "lu_table_template", CONSTRAINT_TEMPLATE.format(nc, nc),
                  ("related_pin_transition", "constrained_pin_transition"),
                  ((CONSTRAINT_SLEWS, "time"), (CONSTRAINT_SLEWS, "time")))
        _template(w, "power_lut_template", PIN_POWER_TEMPLATE.format(ns), ("input_transition_time",), ((SLEWS, "time"),))
    for base in sorted(chars, key=lambda b: chars[b].name):
        _cell(w, chars[base], dt, pt)
    w.close()
    return "\n".join(w.lines) + "\n"


def _template(w: _W, group: str, name: str, variables, indices) -> None:
    """A table template group: its variables and index rows ((values, unit) each)."""
    w.open(f"{group} ({name})")
    for k, v in enumerate(variables, 1):
        w.attr(f"variable_{k}", v)
    for k, (vals, unit) in enumerate(indices, 1):
        w.line(f"index_{k} ({_row(vals, unit)});")
    w.close()


def _state_group(w: _W, sq):
    """latch / ff / statetable group of a sequential cell (internal node IQ)."""
    if sq.type == "latch":
        w.open('latch ("IQ","IQ_N")')
        w.attr("enable", _q(sq.clock))
        w.attr("data_in", _q(sq.data))
        w.close()
    elif sq.type == "ff":
        w.open('ff ("IQ","IQ_N")')
        w.attr("clocked_on", _q(sq.clock))
        w.attr("next_state", _q(sq.data))
        w.close()
    else:
        # C-element: IQ (the output) takes the agreed value (inverted for an inverting cell) and
        # holds while the inputs disagree
        hi, lo = ("L", "H") if sq.inverting else ("H", "L")
        ins = list(sq.inputs)
        rows = []
        for bits in ((0, 0), (1, 1), (0, 1), (1, 0)):
            lv = " ".join("H" if b else "L" for b in bits)
            nxt = (hi if bits[0] else lo) if bits[0] == bits[1] else "N"
            rows.append(f"{lv} : - : {nxt}")
        w.open(f'statetable ("{" ".join(ins)}", "IQ")')
        w.attr("table", _q(", ".join(rows)))
        w.close()


def _cell(w: _W, ch, dt: str, pt: str):
    sq = getattr(ch, "seq", None)
    w.open(f"cell ({ch.name})")
    w.attr("area", fmt(ch.area, "area"))
    if ch.kind in ("tap", "fill"):
        w.attr("dont_use", "true")
        w.attr("dont_touch", "true")
    if ch.leakage:
        w.attr("cell_leakage_power", fmt(ch.cell_leakage, "leakage"))
        if ch.inputs:
            for cond, val in ch.leakage:
                w.open("leakage_power ()")
                w.attr("when", _q(cond))
                w.attr("value", fmt(val, "leakage"))
                w.close()
    if sq:
        _state_group(w, sq)
    for name, typ, bias in PG_PINS:
        w.open(f"pg_pin ({name})")
        w.attr("pg_type", typ)
        w.attr("voltage_name", name)
        if bias:
            w.attr("related_bias_pin", bias)
        w.close()
    ns = len(SLEWS)
    for p in sorted(ch.inputs):
        w.open(f"pin ({p})")
        w.attr("direction", "input")
        if sq and sq.type in ("latch", "ff"):
            w.attr("clock", "true" if p == sq.clock else "false")
        rise, fall = ch.pin_caps.get(p, (0.0, 0.0))
        w.attr("capacitance", fmt((rise + fall) / 2, "cap"))
        w.attr("rise_capacitance", fmt(rise, "cap"))
        w.attr("fall_capacitance", fmt(fall, "cap"))
        w.attr("max_transition", fmt(MAX_TRANSITION, "time"))
        w.attr("related_power_pin", "VPWR")
        w.attr("related_ground_pin", "VGND")
        for pp in (x for x in getattr(ch, "pin_power", []) if x.pin == p):
            w.open("internal_power ()")
            w.table("rise_power", PIN_POWER_TEMPLATE.format(ns), pp.slews, None, pp.rise, "energy")
            w.table("fall_power", PIN_POWER_TEMPLATE.format(ns), pp.slews, None, pp.fall, "energy")
            w.close()
        for con in (x for x in getattr(ch, "constraints", []) if x.pin == p):
            nc = len(con.slews)
            w.open("timing ()")
            for note in con.notes:         # searches that were not monotone, resolved above the failure
                w.line(f"/* {note} */")
            w.attr("related_pin", _q(con.related))
            w.attr("timing_type", con.timing_type)
            w.table("rise_constraint", CONSTRAINT_TEMPLATE.format(nc, nc), con.slews, con.slews, con.rise, "time", "time")
            w.table("fall_constraint", CONSTRAINT_TEMPLATE.format(nc, nc), con.slews, con.slews, con.fall, "time", "time")
            w.close()
        w.close()
    for p in sorted(ch.outputs):
        w.open(f"pin ({p})")
        w.attr("direction", "output")
        if sq and p == sq.q:
            w.attr("function", _q("IQ"))
        elif p in ch.functions:
            w.attr("function", _q(ch.functions[p]))
        w.attr("related_power_pin", "VPWR")
        w.attr("related_ground_pin", "VGND")
        if sq and p == sq.err and getattr(ch, "err_windows", None):
            w.attr(ERR_WINDOW_KIND, _q(sq.err_window))
            for win in ch.err_windows:
                edge = "rise" if win.d_rise else "fall"
                w.attr(f"err_window_start_{edge}", fmt(win.start, "time"))
                w.attr(f"err_window_end_{edge}", fmt(win.liberty_end(sq.err_window), "time"))
                if win.start_after_err is not None:
                    w.attr(f"err_window_start_after_err_{edge}", fmt(win.start_after_err, "time"))
        arcs = sorted((a for a in ch.arcs if a.pin == p), key=lambda a: a.related)
        if arcs:
            w.attr("max_capacitance", fmt(max(LOADS), "cap"))
        for a in arcs:
            w.open("timing ()")
            w.attr("related_pin", _q(a.related))
            w.attr("timing_sense", a.sense)
            w.attr("timing_type", a.timing_type)
            for q in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                if q in a.tables:
                    w.table(q, DELAY_TEMPLATE.format(len(a.slews), len(a.loads)), a.slews, a.loads, a.tables[q], "time")
            w.close()
        for a in arcs:
            w.open("internal_power ()")
            w.attr("related_pin", _q(a.related))
            for q in ("rise_power", "fall_power"):
                if q in a.tables:
                    w.table(q, POWER_TEMPLATE.format(len(a.slews), len(a.loads)), a.slews, a.loads, a.tables[q], "energy")
            w.close()
        w.close()
    w.close()


def library_path(out: Path, corner: str) -> Path:
    """`out` is the .lib file itself or the folder for it; the file is named ebpcell__<corner>.lib."""
    c = get_corner(corner)
    out = Path(out)
    fname = f"ebpcell__{c.name}.lib"
    path = out if out.suffix == ".lib" else out / fname
    if path.name != fname:
        raise ValueError(f"out={out}: the library file must be named {fname} (library name = file name)")
    return path


def build_liberty(cells: dict, spice: dict[str, Path], corner: str, out: Path,
                  workdir: Path | None = None, areas: dict[str, float] | None = None) -> Path:
    """Characterise `cells` (base -> Cell) from their extracted netlists and write
    ebpcell__<corner>.lib atomically. `out` is the file or the folder to write it in."""
    path = library_path(out, corner)
    return build_libraries(cells, spice, [corner], path.parent, workdir, areas=areas)[get_corner(corner).name]


def build_libraries(cells: dict, spice: dict[str, Path], corners: list[str], outdir: Path,
                    workdir: Path | None = None, jobs: int | None = None,
                    areas: dict[str, float] | None = None, log=None, hints: dict | None = None) -> dict[str, Path]:
    """build_liberty for several corners with one shared pool of ngspice processes (faster than
    one call per corner). areas: base -> um^2, else from drawing each cell. log: progress lines
    (characterize_corners). hints: constraint_hints of the committed views (or none)."""
    from ..char.characterize import characterize_corners
    from ..files import atomic_write
    paths = {get_corner(c).name: library_path(outdir, c) for c in corners}
    wd = Path(workdir) if workdir else Path(outdir) / ".char"
    chars = characterize_corners(cells, spice, list(paths), wd, areas=areas, jobs=jobs, log=log, hints=hints)
    for name, path in paths.items():
        text = write_liberty(chars[name], name)
        atomic_write(path, lambda p, t=text: p.write_text(t))
    return paths


def constraint_hints(folder: Path | None, corners: list[str]) -> dict[str, dict[str, dict[tuple, float]]]:
    """Setup/hold entries of the Liberty files in `folder` (the committed views), as hints for the
    constraint searches: corner -> cell name -> {(check, d_rise, i, j): ns}, and the ERR window
    ends, as hints for the window searches: {("window", d_rise, side): ns from the active edge}
    (char/errwindow.py). A hint only decides where a search looks first, never its result
    (leafsearch, errwindow.window_deck), so a corner or cell without a file or table has none; a
    table over another index is not used. A file that cannot be read is an error naming it."""
    out: dict[str, dict[str, dict[tuple, float]]] = {}
    if folder is None:
        return out
    for c in corners:
        name = get_corner(c).name
        path = library_path(Path(folder), name)
        if not path.is_file():
            continue
        try:
            lib = read_library(path)
            cells = {}
            for cell in lib.find("cell"):
                got = {}
                for pin in cell.find("pin"):
                    for t in pin.find("timing"):
                        check, _, _ = str(t.attrs.get("timing_type", "")).partition("_")
                        if check not in ("setup", "hold"):
                            continue
                        for edge, d_rise in (("rise", True), ("fall", False)):
                            g = t.find(f"{edge}_constraint")
                            if not g:
                                continue
                            i1, i2, vals = table(g[0])
                            if (tuple(i1), tuple(i2)) != (tuple(CONSTRAINT_SLEWS), tuple(CONSTRAINT_SLEWS)):
                                continue
                            got.update({(check, d_rise, i, j): vals[i][j]
                                        for i in range(len(i1)) for j in range(len(i2))})
                for pin in cell.find("pin"):
                    if ERR_WINDOW_KIND in pin.attrs:
                        kind, w = err_window(cell, pin.args[0], f"{path}: {cell.args[0]}")
                        for key, ns in w.items():
                            side, _, edge = key.rpartition("_")
                            shift = WINDOW_CLOSING if (kind == "after" and side == "end") else 0.0
                            got[("window", edge == "rise", side)] = ns + shift
                if got:
                    cells[cell.args[0]] = got
        except (ValueError, IndexError) as e:
            raise ValueError(f"constraint hints: {path} cannot be read ({e})") from None
        out[name] = cells
    return out


def sta_read(paths: list[Path], workdir: Path) -> tuple[bool, str]:
    """OpenSTA reads each Liberty file; ok only if sta exits 0, prints no Error/Warning line and
    reports every file's library back (so a file sta silently skipped is not a pass)."""
    from ..signoff import tools
    tools.require("sta")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    script = workdir / "read_liberty.tcl"
    lines = []
    for p in paths:
        lines.append(f"read_liberty {Path(p).resolve()}")
    for p in paths:
        lines.append(f"puts \"LIBRARY [get_full_name [get_libs {Path(p).stem}]]\"")
    script.write_text("\n".join(lines + ["exit", ""]))
    r = tools.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=workdir)
    out = r.stdout + r.stderr
    bad = [l for l in out.splitlines() if re.match(r"\s*(error|warning)", l, re.I)]
    missing = [Path(p).stem for p in paths if f"LIBRARY {Path(p).stem}" not in out]
    ok = r.returncode == 0 and not bad and not missing
    detail = "read cleanly" if ok else (f"sta status {r.returncode}; " + "; ".join(bad[:10])
                                        + (f"; libraries not read: {', '.join(missing)}" if missing else ""))
    return ok, detail


# ---------------------------------------------------------------------------------- reader

@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: dict[str, object] = field(default_factory=dict)     # simple: str; complex: list[str]
    groups: list["Group"] = field(default_factory=list)

    def find(self, kind: str, arg: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (arg is None or (g.args and g.args[0] == arg))]

    def one(self, kind: str, arg: str | None = None) -> "Group":
        hits = self.find(kind, arg)
        if len(hits) != 1:
            raise ValueError(f"{self.kind}({', '.join(self.args)}): expected one {kind}"
                             f"{'(' + arg + ')' if arg else ''}, found {len(hits)}")
        return hits[0]


_LTOK = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


def _ltokens(text: str) -> list[str]:
    out, pos = [], 0
    while pos < len(text):
        m = _LTOK.match(text, pos)
        if not m:
            raise ValueError(f"Liberty: cannot read at offset {pos}: {text[pos:pos + 40]!r}")
        tok = m.group(0)
        pos = m.end()
        if tok.isspace() or tok.startswith("/*") or tok == "\\\n":
            continue
        out.append(tok)
    return out


def _unq(t: str) -> str:
    return t[1:-1] if len(t) >= 2 and t[0] == '"' and t[-1] == '"' else t


def parse_liberty(text: str) -> Group:
    toks = _ltokens(text)
    i = 0

    def stmt(parent: Group):
        nonlocal i
        name = toks[i]
        i += 1
        if toks[i] == ":":
            i += 1
            vals = []
            while toks[i] != ";":
                vals.append(toks[i])
                i += 1
            i += 1
            parent.attrs[name] = _unq(" ".join(vals))
            return
        if toks[i] != "(":
            raise ValueError(f"Liberty: expected ':' or '(' after {name!r}, got {toks[i]!r}")
        i += 1
        args = []
        while toks[i] != ")":
            if toks[i] != ",":
                args.append(_unq(toks[i]))
            i += 1
        i += 1
        if i < len(toks) and toks[i] == "{":
            i += 1
            g = Group(name, args)
            while toks[i] != "}":
                stmt(g)
            i += 1
            parent.groups.append(g)
        else:
            if i < len(toks) and toks[i] == ";":
                i += 1
            parent.groups.append(Group(name, args))   # a complex attribute: kept like a group

    root = Group("<root>", [])
    while i < len(toks):
        stmt(root)
    return root


def read_library(path: Path, cells: list[str] | None = None) -> Group:
    """Parse a Liberty file; with `cells`, only those cell groups are parsed (fast on big files)."""
    text = Path(path).read_text()
    if cells is None:
        return parse_liberty(text).groups[0]
    lib = Group("library", [])
    for name in cells:
        m = re.search(r'\bcell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{', text)
        if not m:
            raise ValueError(f"{path}: no cell {name}")
        depth, j = 0, m.end() - 1
        while True:
            ch = text[j]
            depth += (ch == "{") - (ch == "}")
            j += 1
            if depth == 0:
                break
        lib.groups += parse_liberty(text[m.start():j]).groups
    return lib


def floats(s) -> list[float]:
    if isinstance(s, list):
        s = ",".join(s)
    return [float(x) for x in str(s).replace('"', "").split(",") if x.strip()]


def table(g: Group) -> tuple[list[float], list[float], list[list[float]]]:
    """(index_1, index_2, values[i1][i2]) of a table group."""
    idx1 = floats(g.one("index_1").args)
    idx2 = floats(g.one("index_2").args)
    vals = [floats(r) for r in g.one("values").args]
    return idx1, idx2, vals


def timing_group(cell: Group, pin: str, related: str) -> Group:
    for t in cell.one("pin", pin).find("timing"):
        if t.attrs.get("related_pin") == related:
            return t
    raise ValueError(f"cell {cell.args[0]}: no timing arc {related} -> {pin}")


def err_window(cg: Group, pin: str, where: str) -> tuple[str, dict[str, float]]:
    """(err_window kind, {"start_rise", "end_rise", "start_fall", "end_fall"} ns, and for a "before"
    window "start_after_err_rise/fall") of an error cell's ERR pin in the Liberty; a missing or
    unreadable attribute is an error naming it."""
    pins = cg.find("pin", pin)
    if not pins:
        raise ValueError(f"{where}: the Liberty has no pin {pin}")
    a = pins[0].attrs
    kind = str(a.get(ERR_WINDOW_KIND, "")).strip('"')
    names = ERR_WINDOW_ENDS + (ERR_WINDOW_AFTER_ERR if kind == "before" else ())
    missing = [k for k in (ERR_WINDOW_KIND,) + names if k not in a]
    if missing:
        raise ValueError(f"{where}: pin {pin} of the Liberty has no {', '.join(missing)} (an error cell's ERR window)")
    w = {}
    for k in names:
        try:
            w[k[len("err_window_"):]] = float(a[k])
        except (TypeError, ValueError):
            raise ValueError(f"{where}: pin {pin} {k} = {a[k]!r} is not a number") from None
    return kind, w
