"""Behavioural Verilog bodies, specify arcs and timing checks of the sequential cells.

views/verilog.py writes them from Cell.seq["verilog"], Cell.seq["arcs"] and Cell.seq["checks"];
the registry takes them from `fields(base)` (merge into the cell's seq dict). Path delays and
check limits are 0 here, as in the kit's models: an SDF written from a corner's Liberty
(views/sdf.py) sets the path delays and the error windows. The checks' limits stay 0 (that SDF
writes no TIMINGCHECK and Icarus Verilog applies none): `notifier`, which sets Q to X on a
violation, moves only in a simulator that applies checks from another SDF.

Error outputs model the detection mechanism, with the cell's ERR window (the Liberty of a corner
holds it: pin ERR, err_window_start_<D edge> / err_window_end_<D edge>, measured by
char/errwindow.py). The window reaches a model as the delays of small sub-instances of
WINDOW_DELAY ("D as the main flop sees it", ...), which an SDF written from that Liberty sets
(views/sdf.py, `ebpcell sdf`; WINDOW_DELAYS says which end sets which delay): ONE model serves every
corner, the corner's SDF giving its windows and its path delays. Without an SDF the windows are
zero (an ideal cell: canarydff's ERR never rises). A D pulse shorter than such a delay does not get
through it (Verilog's inertial path delay).
  edff (Razor-type): the main flop takes D as it was -start before the edge (start < 0: D later
      than that misses the main flop); a shadow latch, transparent while CLK = 1, takes every D
      change up to end after CLK falls (a change later than that, end < 0, is undone when CLK
      falls); ERR = main xor shadow (ungated, as the cell's SS xor HS): high from a late D change
      through the low phase;
  canarydff: the main flop takes D as it was -end before the edge, the canary flop D as it was
      -start before it (start < end < 0: the canary, fed through the cell's delay element, needs D
      earlier), or -start_after_err when it already holds D's new value (the cycle before flagged:
      char/errwindow.py); ERR = main xor canary, valid after the edge for the whole cycle. The main
      flop is taken to hold the old value (one D change per cycle);
  tdlat: ERR rises when D changes while GATE = 1 at least start after GATE rose (the cell masks
      its own transition at the edge) and no later than end after GATE falls (end < 0: a change
      closer to the closing edge is undone when GATE falls); it holds through the low phase and
      clears at the next opening edge;
  dicedff: ERR flags an upset of the interlocked storage, which a logic simulation never has:
      it is 0.
"""
from __future__ import annotations

from ..tech import tech

# the delay sub-module of the error models (not a cell: no layout, Liberty or LEF of its own)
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

EDFF = f"""    reg q_r, s_r;
    reg notifier;
    wire d_main, shadow_open_rise, shadow_open_fall, d_early;
    // D as the main flop sees it at the edge; how long the shadow latch stays open after CLK
    // falls, per D edge; D as it was the window's end before CLK falls (SDF: WINDOW_DELAYS)
    {WINDOW_DELAY} main_sample (.A(D), .Y(d_main));
    {WINDOW_DELAY} shadow_close_rise (.A(CLK), .Y(shadow_open_rise));
    {WINDOW_DELAY} shadow_close_fall (.A(CLK), .Y(shadow_open_fall));
    {WINDOW_DELAY} shadow_early (.A(D), .Y(d_early));
    always @(posedge CLK) begin
        q_r <= d_main;
        s_r <= D;
    end
    // the shadow latch, transparent while CLK = 1 (and the window's end past CLK falling)
    always @(D)
        if ((D === 1'b1 ? shadow_open_rise : shadow_open_fall) === 1'b1) s_r <= D;
    // a change too close to CLK falling (end < 0) did not get into the shadow latch
    always @(negedge CLK)
        if (d_early !== D) s_r <= d_early;
    always @(notifier) q_r <= 1'bx;
    assign Q = q_r;
    assign ERR = q_r !== s_r;"""

CANARY = f"""    reg q_r, c_r;
    reg notifier;
    wire d_main, d_canary, d_canary_after_err;
    // D as the main flop and as the canary flop see it at the edge, the canary holding the old
    // value or (the cycle before flagged) the new one (SDF: WINDOW_DELAYS)
    {WINDOW_DELAY} main_sample (.A(D), .Y(d_main));
    {WINDOW_DELAY} canary_sample (.A(D), .Y(d_canary));
    {WINDOW_DELAY} canary_sample_after_err (.A(D), .Y(d_canary_after_err));
    always @(posedge CLK) begin
        q_r <= d_main;
        c_r <= (c_r === D) ? d_canary_after_err : d_canary;
    end
    always @(notifier) q_r <= 1'bx;
    assign Q = q_r;
    assign ERR = q_r !== c_r;"""

TDLAT = f"""    reg q_r, e_r, e_before;
    reg notifier;
    wire open_rise, open_fall, d_early;
    always @(GATE or D)
        if (GATE) q_r <= D;
    // detection opens the window's start after GATE rises and closes its end after GATE falls,
    // per D edge; D as it was the window's end before GATE falls (SDF: WINDOW_DELAYS)
    {WINDOW_DELAY} mask_rise (.A(GATE), .Y(open_rise));
    {WINDOW_DELAY} mask_fall (.A(GATE), .Y(open_fall));
    {WINDOW_DELAY} close_early (.A(D), .Y(d_early));
    always @(posedge GATE) e_r <= 1'b0;
    always @(D) begin
        e_before <= e_r;
        if ((D === 1'b1 ? open_rise : open_fall) === 1'b1) e_r <= 1'b1;
    end
    // a change too close to GATE falling (end < 0) was not detected
    always @(negedge GATE)
        if (d_early !== D) e_r <= e_before;
    always @(notifier) q_r <= 1'bx;
    assign Q = q_r;
    assign ERR = e_r;"""


# per model: its WINDOW_DELAY instance -> (rise, fall) delay (ns) from the Liberty's window
# w = {"start_rise", "end_rise", "start_fall", "end_fall"} (ns, as views/liberty.py states them;
# a "before" window also "start_after_err_rise", "start_after_err_fall")
WINDOW_DELAYS = {
    "edff": {"main_sample": lambda w: (-w["start_rise"], -w["start_fall"]),
             "shadow_close_rise": lambda w: (0.0, max(0.0, w["end_rise"])),
             "shadow_close_fall": lambda w: (0.0, max(0.0, w["end_fall"])),
             "shadow_early": lambda w: (max(0.0, -w["end_rise"]), max(0.0, -w["end_fall"]))},
    "canarydff": {"main_sample": lambda w: (-w["end_rise"], -w["end_fall"]),
                  "canary_sample": lambda w: (-w["start_rise"], -w["start_fall"]),
                  "canary_sample_after_err": lambda w: (-w["start_after_err_rise"], -w["start_after_err_fall"])},
    "tdlat": {"mask_rise": lambda w: (w["start_rise"], max(0.0, w["end_rise"])),
              "mask_fall": lambda w: (w["start_fall"], max(0.0, w["end_fall"])),
              "close_early": lambda w: (max(0.0, -w["end_rise"]), max(0.0, -w["end_fall"]))},
}
WINDOW_KIND = {"edff": "after", "canarydff": "before", "tdlat": "after"}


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
    "window_model" (a key of WINDOW_DELAYS) for an error cell whose model holds an ERR window."""
    if base not in MODELS:
        raise ValueError(f"no sequential Verilog model for {base!r}; known: {', '.join(sorted(MODELS))}")
    m = MODELS[base]
    out = {"verilog": m["verilog"], "arcs": [tuple(a) for a in m["arcs"]], "checks": list(m["checks"])}
    if "window" in m:
        out["window_model"] = m["window"]
    return out


def window_delays(model: str, kind: str, window: dict[str, float], where: str) -> dict[str, tuple[float, float]]:
    """The (rise, fall) delay of every WINDOW_DELAY instance of an error model from the window its
    Liberty states (kind "before" / "after", ends as WINDOW_DELAYS reads them). A window the model
    cannot hold (another kind, or one that needs a negative delay) is an error naming `where`."""
    if model not in WINDOW_DELAYS:
        raise ValueError(f"{where}: no error model {model!r}; known: {', '.join(sorted(WINDOW_DELAYS))}")
    if kind != WINDOW_KIND[model]:
        raise ValueError(f"{where}: err_window {kind!r}, but the {model} model holds an {WINDOW_KIND[model]!r} window")
    out = {}
    for inst, f in WINDOW_DELAYS[model].items():
        rise, fall = f(window)
        if rise < 0 or fall < 0:
            raise ValueError(f"{where}: the window {window} sets {inst} to ({rise:g}, {fall:g}) ns; the {model} model "
                             "needs delays >= 0 (a window end on the other side of its edge)")
        out[inst] = (rise, fall)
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
