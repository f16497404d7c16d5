"""Behavioural Verilog bodies, specify arcs and timing checks of the sequential cells.

views/verilog.py writes them from Cell.seq["verilog"], Cell.seq["arcs"] and Cell.seq["checks"];
the registry takes them from `fields(base)` (merge into the cell's seq dict). Path delays and
check limits are 0 here, as in the kit's models: an SDF written from a corner's Liberty
(views/sdf.py) sets the path delays and the error windows. The checks' limits stay 0 (that SDF
writes no TIMINGCHECK and Icarus Verilog applies none): `notifier`, which sets Q to X on a
violation, moves only in a simulator that applies checks from another SDF.

Error outputs model the detection mechanism, with the cell's ERR window (the Liberty of a corner
holds it: pin ERR, err_window_start_<D edge> / err_window_end_<D edge>, measured by
char/errwindow.py). Each end reaches the model as the delay of one WINDOW_DELAY sub-instance
(w_<end>), which an SDF written from that Liberty sets (views/sdf.py, `ebpcell sdf`; WINDOW_ENDS
says which entry sets which end): the model times each once, from a step at CAL ns, and then
judges D's last change by its time: ONE model serves every corner, the corner's SDF giving its
windows and its path delays. Annotate at time 0. Without an SDF every end is 0 (an ideal cell:
canarydff's ERR never rises). An end not timed yet counts as longer than the time so far. The
models judge D's LAST change (one change per cycle, as the window bench; a second one sees the
value before the last).
  edff (Razor-type): the main flop takes D as it was -start before the edge (start < 0: D later
      than that misses the main flop); a shadow latch, transparent while CLK = 1, takes every D
      change up to end after CLK falls (a change later than that, end < 0, is undone when CLK
      falls); ERR = main xor shadow (ungated, as the cell's SS xor HS): high from a late D change
      through the low phase;
  canarydff: the main flop takes D as it was -end before the edge, the canary flop D as it was
      -start before it (start < end < 0: the canary, fed through the cell's delay element, needs D
      earlier), or -start_after_err when it already holds D's new value (the cycle before flagged:
      char/errwindow.py); ERR = main xor canary, valid after the edge for the whole cycle;
  tdlat: ERR rises when D changes while GATE = 1 at least start after GATE rose (the cell masks
      its own transition at the edge) and no later than end after GATE falls (end < 0: a change
      closer to the closing edge is undone when GATE falls); it holds through the low phase and
      clears at the next opening edge;
  dicedff: ERR flags an upset of the interlocked storage, which a logic simulation never has:
      it is 0.
"""
from __future__ import annotations

from ..tech import tech

# the delay sub-module of the error models (not a cell: no layout, Liberty or LEF of its own):
# its delay, set by the SDF, is one window end, timed by the model
WINDOW_DELAY = tech().template.prefix + "err_window_delay"
WINDOW_DELAY_MODULE = f"""`celldefine
// not a library cell: a delay inside the error cells' models, set to an ERR window end by an SDF
// written from the corner's Liberty (ebpcell.views.sdf)
module {WINDOW_DELAY} (Y, A);
    output Y;
    input A;
    buf (Y, A);
    specify
        (A => Y) = (0:0:0, 0:0:0);
    endspecify
endmodule
`endcelldefine
"""

LATCH = """    reg q_r;
    reg notifier;
    always @(GATE or D)
        if (GATE) q_r <= D;
    always @(notifier) q_r <= 1'bx;
    assign Q = q_r;"""

FF = """    reg q_r;
    reg notifier;
    always @(posedge CLK) q_r <= D;
    always @(notifier) q_r <= 1'bx;
    assign Q = q_r;"""

CELEM_INV = """    reg y_r;
    // Y takes !A when the inputs agree and holds while they differ
    always @(A or B)
        if (A === B) y_r <= ~A;
    assign Y = y_r;"""

CAL = 0.001     # ns: the models time their window ends from a step at this time (after $sdf_annotate at 0)

# the window ends each error model holds, as magnitudes (ns >= 0): the quantity -> (its Liberty
# entry, sign): the model holds sign * entry, so it must be >= 0 ("late": max(0, end), "early":
# max(0, -end), both held for an end that may lie on either side of its edge)
WINDOW_ENDS = {
    "edff": {"main_rise": ("start_rise", -1), "main_fall": ("start_fall", -1),
             "late_rise": ("end_rise", "late"), "late_fall": ("end_fall", "late"),
             "early_rise": ("end_rise", "early"), "early_fall": ("end_fall", "early")},
    "canarydff": {"main_rise": ("end_rise", -1), "main_fall": ("end_fall", -1),
                  "canary_rise": ("start_rise", -1), "canary_fall": ("start_fall", -1),
                  "flagged_rise": ("start_after_err_rise", -1), "flagged_fall": ("start_after_err_fall", -1)},
    "tdlat": {"mask_rise": ("start_rise", 1), "mask_fall": ("start_fall", 1),
              "late_rise": ("end_rise", "late"), "late_fall": ("end_fall", "late"),
              "early_rise": ("end_rise", "early"), "early_fall": ("end_fall", "early")},
}
WINDOW_KIND = {"edff": "after", "canarydff": "before", "tdlat": "after"}


def _timed_ends(model: str) -> str:
    """The Verilog that times each window end of a model: a WINDOW_DELAY instance per end, stepped
    at CAL; `<end>` (realtime) holds its delay once `ok_<end>` is 1. Until then the end is longer
    than the time so far, which the rules below read as "later than any D change"."""
    lines = ["    // the ERR window's ends: each the delay of one WINDOW_DELAY instance (set by the SDF:",
             "    // views/sdf.py), timed once from a step at CAL ns",
             "    reg cal;",
             f"    initial #({CAL}) cal = 1'b1;"]
    for name in WINDOW_ENDS[model]:
        lines += [f"    wire y_{name};", f"    realtime {name};",
                  f"    {WINDOW_DELAY} w_{name} (.A(cal), .Y(y_{name}));",
                  f"    always @(posedge y_{name}) {name} = $realtime - {CAL};"]
    return "\n".join(lines)


# D's last change: its time t_d (-1e9 for D's first value) and the value before it, d_old; and
# the rule every model applies: a change at t_d is later than the end m before t_ref, an end not
# timed yet (ok = 0) being later than any change
_D_TRACK = """    realtime t_d;
    reg d_now, d_old;
    function late;
        input real t_chg, t_ref, m;
        input ok;
        late = t_chg > -1.0e8 && (ok !== 1'b1 || t_chg > t_ref - m);
    endfunction"""
_D_EVENT = """        d_old = d_now;
        t_d = (d_now === 1'b0 || d_now === 1'b1) ? $realtime : -1.0e9;
        d_now = D;"""

EDFF = f"""    reg q_r, s_r;
    reg notifier;
    realtime t_close;
{_timed_ends("edff")}
{_D_TRACK}
    initial t_close = -1.0e9;
    // main flop: D as it was main_<edge> before the edge; the shadow latch opens with CLK
    always @(posedge CLK) begin
        q_r <= late(t_d, $realtime, d_now ? main_rise : main_fall, d_now ? y_main_rise : y_main_fall) ? d_old : d_now;
        s_r <= d_now;
    end
    // the shadow latch follows D while CLK = 1, and late_<edge> after CLK falls
    always @(D) begin
{_D_EVENT}
        if (CLK === 1'b1 || (CLK === 1'b0 && !late($realtime, t_close, -(d_now ? late_rise : late_fall),
                                                   d_now ? y_late_rise : y_late_fall)))
            s_r = d_now;
    end
    // a change less than early_<edge> before CLK falls did not get into the shadow latch
    always @(negedge CLK) begin
        t_close = $realtime;
        if (late(t_d, $realtime, d_now ? early_rise : early_fall, d_now ? y_early_rise : y_early_fall))
            s_r <= d_old;
    end
    always @(notifier) q_r <= 1'bx;
    assign Q = q_r;
    assign ERR = q_r !== s_r;"""

CANARY = f"""    reg q_r, c_r;
    reg notifier;
{_timed_ends("canarydff")}
{_D_TRACK}
    always @(D) begin
{_D_EVENT}
    end
    // at the edge the main flop takes D as it was main_<edge> before it, the canary as it was
    // canary_<edge> before it, or flagged_<edge> when it already holds D's new value (the
    // cycle before flagged)
    always @(posedge CLK) begin
        q_r <= late(t_d, $realtime, d_now ? main_rise : main_fall, d_now ? y_main_rise : y_main_fall) ? d_old : d_now;
        if (c_r === d_now)
            c_r <= late(t_d, $realtime, d_now ? flagged_rise : flagged_fall, d_now ? y_flagged_rise : y_flagged_fall) ? d_old : d_now;
        else
            c_r <= late(t_d, $realtime, d_now ? canary_rise : canary_fall, d_now ? y_canary_rise : y_canary_fall) ? d_old : d_now;
    end
    always @(notifier) q_r <= 1'bx;
    assign Q = q_r;
    assign ERR = q_r !== c_r;"""

TDLAT = f"""    reg q_r, e_r, e_before;
    reg notifier;
    realtime t_open, t_close;
{_timed_ends("tdlat")}
{_D_TRACK}
    initial begin t_open = -1.0e9; t_close = -1.0e9; end
    always @(GATE or D)
        if (GATE) q_r <= D;
    always @(posedge GATE) begin
        t_open = $realtime;
        e_r <= 1'b0;
    end
    // a D change mask_<edge> or more after GATE rose, while GATE = 1 or up to late_<edge> after
    // it fell, raises ERR
    always @(D) begin
{_D_EVENT}
        e_before = e_r;
        if ((GATE === 1'b1 && t_d > -1.0e8 && (d_now ? y_mask_rise : y_mask_fall) === 1'b1
             && $realtime - t_open >= (d_now ? mask_rise : mask_fall))
            || (GATE === 1'b0 && !late($realtime, t_close, -(d_now ? late_rise : late_fall),
                                       d_now ? y_late_rise : y_late_fall)))
            e_r = 1'b1;
    end
    // a change less than early_<edge> before GATE falls was not detected
    always @(negedge GATE) begin
        t_close = $realtime;
        if (late(t_d, $realtime, d_now ? early_rise : early_fall, d_now ? y_early_rise : y_early_fall))
            e_r <= e_before;
    end
    always @(notifier) q_r <= 1'bx;
    assign Q = q_r;
    assign ERR = e_r;"""


# an edge-sensitive path names its data source: (posedge CLK => (Q +: D)) (iverilog needs it)
_LATCH_ARCS = [("D", "Q"), ("GATE", "(Q +: D)", "posedge")]
_LATCH_CHECKS = ["$setuphold(negedge GATE, D, 0:0:0, 0:0:0, notifier);", "$width(posedge GATE, 0:0:0, 0, notifier);"]
_FF_ARCS = [("CLK", "(Q +: D)", "posedge")]
_FF_CHECKS = ["$setuphold(posedge CLK, D, 0:0:0, 0:0:0, notifier);", "$width(posedge CLK, 0:0:0, 0, notifier);",
              "$width(negedge CLK, 0:0:0, 0, notifier);"]

MODELS: dict[str, dict] = {
    **{b: {"verilog": LATCH, "arcs": _LATCH_ARCS, "checks": _LATCH_CHECKS}
       for b in ("dlat_1", "dicelat_1", "tpdicelat_1", "cgclat_1")},
    "celem2_1": {"verilog": CELEM_INV, "arcs": [("A", "Y"), ("B", "Y")], "checks": []},
    "dicedff_1": {"verilog": FF + "\n    assign ERR = 1'b0;          // upsets only: none in a logic simulation",
                  "arcs": _FF_ARCS, "checks": _FF_CHECKS},
    **{b: {"verilog": EDFF, "arcs": _FF_ARCS + [("D", "ERR"), ("CLK", "(ERR : D)", "posedge")], "checks": _FF_CHECKS,
           "window": "edff"} for b in ("edff_1", "edff_2")},
    "canarydff_1": {"verilog": CANARY, "arcs": _FF_ARCS + [("CLK", "(ERR : D)", "posedge")], "checks": _FF_CHECKS,
                    "window": "canarydff"},
    "tdlat_1": {"verilog": TDLAT, "arcs": _LATCH_ARCS + [("D", "ERR"), ("GATE", "(ERR : D)", "posedge")],
                "checks": _LATCH_CHECKS, "window": "tdlat"},
}


def fields(base: str) -> dict:
    """{"verilog", "arcs", "checks"} of a sequential cell, to merge into its Cell.seq, and
    "window_model" (a key of WINDOW_ENDS) for an error cell whose model holds an ERR window."""
    if base not in MODELS:
        raise ValueError(f"no sequential Verilog model for {base!r}; known: {', '.join(sorted(MODELS))}")
    m = MODELS[base]
    out = {"verilog": m["verilog"], "arcs": [tuple(a) for a in m["arcs"]], "checks": list(m["checks"])}
    if "window" in m:
        out["window_model"] = m["window"]
    return out


def window_delays(model: str, kind: str, window: dict[str, float], where: str) -> dict[str, tuple[float, float]]:
    """The (rise, fall) delay of every WINDOW_DELAY instance (w_<end>) of an error model from the
    window its Liberty states (kind "before" / "after"; ends as WINDOW_ENDS reads them): the end's
    magnitude in both. A window the model cannot hold (another kind, an end on the other side of
    its edge) is an error naming `where`."""
    if model not in WINDOW_ENDS:
        raise ValueError(f"{where}: no error model {model!r}; known: {', '.join(sorted(WINDOW_ENDS))}")
    if kind != WINDOW_KIND[model]:
        raise ValueError(f"{where}: err_window {kind!r}, but the {model} model holds an {WINDOW_KIND[model]!r} window")
    out = {}
    for name, (entry, sign) in WINDOW_ENDS[model].items():
        v = window[entry]
        m = max(0.0, v) if sign == "late" else max(0.0, -v) if sign == "early" else sign * v
        if m < 0:
            raise ValueError(f"{where}: err_window_{entry} = {v:g} ns; the {model} model needs it "
                             f"{'>=' if sign > 0 else '<='} 0 (an end on the other side of its edge)")
        out[f"w_{name}"] = (m, m)
    return out


def testbench(seq, module_name: str | None = None, tb: str = "tb", sdf: str | None = None) -> str:
    """A Verilog testbench applying the transistor benches' stimuli (seqbench.stimuli: the same
    events and the same check windows) to the model; each check samples its window at the start,
    middle and end and prints 'CHECK <ok> <copy>: <what> @<t>'. Inputs switch at the event time.
    `sdf`: an SDF for ONE instance of the cell at the annotated scope (views/sdf.py), annotated on
    every copy (without it the model runs with zero delays and zero ERR windows)."""
    from .seqbench import stimuli
    name = module_name or seq.name
    lines = ["`timescale 1ns / 1ps", f"module {tb};"]
    for k, (tag, st) in enumerate(stimuli(seq)):
        ins = {p: f"i{k}_{p}" for p in seq.inputs}
        outs = {p: f"o{k}_{p}" for p in seq.outputs}
        lines += [f"    reg {', '.join(ins.values())};", f"    wire {', '.join(outs.values())};",
                  f"    {name} u{k} (" + ", ".join(f".{p}({n})" for p, n in {**ins, **outs}.items()) + ");"]
        if sdf:
            lines.append(f'    initial $sdf_annotate("{sdf}", {tb}.u{k});')
        ev = sorted((t, p, v) for p, es in st.events.items() for t, v in es)
        body = [f"{ins[p]} = 1'b{st.start[p]};" for p in seq.inputs]
        now = 0.0
        for t, p, v in ev:
            body.append(f"#({t - now:.4f}) {ins[p]} = 1'b{v};")
            now = t
        lines.append("    initial begin " + " ".join(body) + " end")
        for c, (what, pin, t0, t1, want) in enumerate(st.checks):
            for t in sorted({t0, (t0 + t1) / 2, max(t0, t1 - 0.01)}):
                lines.append(f"    initial begin #({t:.4f}) $display(\"CHECK %0d {tag}: {what}: {pin}=%b @{t:g}\", "
                             f"{outs[pin]} === 1'b{want}, {outs[pin]}); end")
    end = max(st.end for _, st in stimuli(seq))
    lines += [f"    initial begin #({end + 1:g}) $finish; end", "endmodule", ""]
    return "\n".join(lines)


def run_model(seq, library_text: str, workdir, module_name: str | None = None,
              sdf=None) -> tuple[bool, list[str]]:
    """Compile the model library with the testbench of `seq` in iverilog and run it (annotating
    `sdf`, see testbench): (all checks pass, failing check lines). A missing check line (the bench
    did not run) or an SDF message from the simulator is a failure."""
    import re
    from pathlib import Path
    from ..signoff import tools
    for t in ("iverilog", "vvp"):
        tools.require(t)
    wd = Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    (wd / "models.v").write_text(library_text)
    tbt = testbench(seq, module_name, sdf=str(Path(sdf).resolve()) if sdf else None)
    (wd / "tb.v").write_text(tbt)
    r = tools.run(["iverilog", "-gspecify", "-o", "sim", "tb.v", "models.v"], cwd=wd)
    if r.returncode != 0:
        return False, [f"iverilog failed: {r.stderr.strip()[-800:]}"]
    r = tools.run(["vvp", "-n", "sim"], cwd=wd)
    checks = re.findall(r"^CHECK (\d) (.*)$", r.stdout, re.M)
    expected = tbt.count("$display(\"CHECK")
    bad = [f"{line}" for ok, line in checks if ok != "1"]
    bad += re.findall(r"^SDF (?:ERROR|WARNING).*$", r.stdout + r.stderr, re.M)
    if len(checks) != expected:
        bad.append(f"{len(checks)} of {expected} checks ran (vvp status {r.returncode})")
    return not bad, bad
