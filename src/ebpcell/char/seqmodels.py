"""Behavioural Verilog bodies, specify arcs and timing checks of the sequential cells.

views/verilog.py writes them from Cell.seq["verilog"], Cell.seq["arcs"] and Cell.seq["checks"];
the registry takes them from `fields(base)` (merge into the cell's seq dict). Path delays and
check limits are 0 here, as in the kit's models: timing comes from the Liberty (or SDF from it).
A timing-check violation (with an SDF) toggles `notifier`, which sets Q to X.

Error outputs model the detection mechanism, so a simulation shows ERR exactly where the cell
raises it (tests/test_seqchar_verilog.py runs them in iverilog):
  edff (Razor-type, schematic header): a shadow latch transparent while CLK = 1 follows D after
      the edge; ERR = main xor shadow (ungated, as the cell's SS xor HS): high from a late D
      change in the high phase through the low phase, valid while CLK = 0;
  canarydff: a canary flop samples D delayed by CANARY_NS (the start of the cell's measured ERR
      window at tt, 0.78 ns before the edge for D rising: reports/release3.md; the delay element
      alone is 0.39/0.57 ns, the canary flop's own setup adds the rest); ERR = main xor canary,
      valid after the edge for the whole cycle;
  tdlat: ERR rises when D changes while GATE = 1 later than MASK_NS after the opening edge (the
      cell masks its own transition at the edge; MASK_NS = the earliest start of its measured ERR
      window at tt, 0.17 ns for D falling, 0.43 ns for D rising: reports/release3.md, so the model
      flags no less than the cell), holds through the low phase and clears at the next opening edge;
  dicedff: ERR flags an upset of the interlocked storage, which a logic simulation never has:
      it is 0.
The delays are parameters (ns) so that a simulation can use the measured windows.
"""
from __future__ import annotations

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

EDFF = """    reg q_r, s_r;
    reg notifier;
    always @(posedge CLK) q_r <= D;
    // shadow latch, transparent while CLK = 1: a late D reaches it but not the main flop
    always @(CLK or D)
        if (CLK) s_r <= D;
    always @(notifier) q_r <= 1'bx;
    assign Q = q_r;
    assign ERR = q_r !== s_r;"""

CANARY = """    parameter CANARY_NS = 0.78;         // ns: the canary's ERR window at tt (set to the measured one)
    reg q_r, c_r;
    reg notifier;
    wire d_late;
    assign #(CANARY_NS) d_late = D;
    always @(posedge CLK) begin
        q_r <= D;
        c_r <= d_late;
    end
    always @(notifier) q_r <= 1'bx;
    assign Q = q_r;
    assign ERR = q_r !== c_r;"""

TDLAT = """    parameter MASK_NS = 0.17;           // ns after GATE rises during which transitions are masked (measured, tt)
    reg q_r, e_r;
    reg notifier;
    reg open_r;
    always @(GATE or D)
        if (GATE) q_r <= D;
    // detection window: GATE = 1 and MASK_NS after its rising edge (the cell's delayed clock)
    always @(posedge GATE) begin
        e_r <= 1'b0;
        open_r <= 1'b0;
        open_r <= #(MASK_NS) 1'b1;
    end
    always @(negedge GATE) open_r <= 1'b0;
    always @(D)
        if (GATE === 1'b1 && open_r === 1'b1) e_r <= 1'b1;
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
    **{b: {"verilog": EDFF, "arcs": _FF_ARCS + [("D", "ERR"), ("CLK", "(ERR : D)", "posedge")], "checks": _FF_CHECKS}
       for b in ("edff_1", "edff_2")},
    "canarydff_1": {"verilog": CANARY, "arcs": _FF_ARCS + [("CLK", "(ERR : D)", "posedge")], "checks": _FF_CHECKS},
    "tdlat_1": {"verilog": TDLAT, "arcs": _LATCH_ARCS + [("D", "ERR"), ("GATE", "(ERR : D)", "posedge")],
                "checks": _LATCH_CHECKS},
}


def fields(base: str) -> dict:
    """{"verilog", "arcs", "checks"} of a sequential cell, to merge into its Cell.seq."""
    if base not in MODELS:
        raise ValueError(f"no sequential Verilog model for {base!r}; known: {', '.join(sorted(MODELS))}")
    m = MODELS[base]
    return {"verilog": m["verilog"], "arcs": [tuple(a) for a in m["arcs"]], "checks": list(m["checks"])}


def testbench(seq, module_name: str | None = None, tb: str = "tb") -> str:
    """A Verilog testbench applying the transistor benches' stimuli (seqbench.stimuli: the same
    events and the same check windows) to the model; each check samples its window at the start,
    middle and end and prints 'CHECK <ok> <copy>: <what> @<t>'. Inputs switch at the event time
    (the model has no delays)."""
    from .seqbench import stimuli
    name = module_name or seq.name
    lines = ["`timescale 1ns / 1ps", f"module {tb};"]
    for k, (tag, st) in enumerate(stimuli(seq)):
        ins = {p: f"i{k}_{p}" for p in seq.inputs}
        outs = {p: f"o{k}_{p}" for p in seq.outputs}
        lines += [f"    reg {', '.join(ins.values())};", f"    wire {', '.join(outs.values())};",
                  f"    {name} u{k} (" + ", ".join(f".{p}({n})" for p, n in {**ins, **outs}.items()) + ");"]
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


def run_model(seq, library_text: str, workdir, module_name: str | None = None) -> tuple[bool, list[str]]:
    """Compile the model library with the testbench of `seq` in iverilog and run it: (all checks
    pass, failing check lines). A missing check line (the bench did not run) is a failure."""
    import re
    from pathlib import Path
    from ..signoff import tools
    import shutil
    for t in ("iverilog", "vvp"):      # not in signoff.tools.TOOLS (owned elsewhere): checked here
        if not shutil.which(t):
            raise tools.ToolMissing(f"missing tool: '{t}' is not on PATH (needed to simulate the Verilog models)")
    wd = Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    (wd / "models.v").write_text(library_text)
    tbt = testbench(seq, module_name)
    (wd / "tb.v").write_text(tbt)
    r = tools.run(["iverilog", "-gspecify", "-o", "sim", "tb.v", "models.v"], cwd=wd)
    if r.returncode != 0:
        return False, [f"iverilog failed: {r.stderr.strip()[-800:]}"]
    r = tools.run(["vvp", "-n", "sim"], cwd=wd)
    checks = re.findall(r"^CHECK (\d) (.*)$", r.stdout, re.M)
    expected = tbt.count("$display(\"CHECK")
    bad = [f"{line}" for ok, line in checks if ok != "1"]
    if len(checks) != expected:
        bad.append(f"{len(checks)} of {expected} checks ran (vvp status {r.returncode})")
    return not bad, bad
