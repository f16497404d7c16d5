"""The sequential cells' Verilog models (ebpcell.char.seqmodels through views/verilog.py): they
compile in iverilog with their specify blocks and behave on the SAME stimuli and check windows as
the transistor benches (seqbench.stimuli), including ERR inside / outside the detection window, at
every corner built: each run annotates an SDF written from that corner's Liberty (views/sdf.py),
which gives the paths their delays and the error models their windows; damaged models must fail.
(tests/test_verilog_err.py compares the models with the extracted cells event by event.)"""
from __future__ import annotations

import re

import pytest

from ebpcell.cells.library import Cell
from ebpcell.char import seqmodels
from ebpcell.char.seqcells import DEFAULTS, describe
from ebpcell.views.sdf import write_sdf
from ebpcell.views.verilog import library_verilog, module
from test_char_shared import CORNERS, libraries

MODELLED = sorted(seqmodels.MODELS)


def _sdf(c: Cell, corner: str, folder) -> object:
    """An SDF for one instance of the cell from the build's Liberty of the corner."""
    folder.mkdir(parents=True, exist_ok=True)
    return write_sdf(libraries()[corner], [("", c.name)], folder / f"{c.base}_{corner}.sdf")


def _cell(base: str, body: str | None = None) -> Cell:
    d = DEFAULTS[base]
    if d["type"] == "celem":
        ins, outs = list(d["inputs"]), [d["out"]]
    else:
        ins = [d["enable"] if d["type"] == "latch" else d["clock"], d["data"]]
        outs = [d["q"]] + ([d["err"]] if d.get("err") else [])
    f = seqmodels.fields(base)
    if body is not None:
        f["verilog"] = body
    return Cell(base, "celem" if d["type"] == "celem" else ("latch" if d["type"] == "latch" else "flop"),
                None, ins, outs, {}, seq={**d, **f})


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("base", MODELLED)
def test_model_behaves_like_the_cell_bench(base, corner, scratch, record_property):
    c = _cell(base)
    wd = scratch / "seqchar_verilog" / f"{base}_{corner}"
    ok, bad = seqmodels.run_model(describe(c), library_verilog([c]), wd, sdf=_sdf(c, corner, wd))
    record_property("signoff", ("Verilog model (iverilog, seq stimuli, SDF from the Liberty)", f"{base} {corner}",
                                0 if ok else 1, "; ".join(bad[:3])))
    assert ok, "\n".join(bad)


@pytest.mark.parametrize("base", MODELLED)
def test_specify_block_has_arcs_and_checks(base):
    text = module(_cell(base))
    spec = text[text.index("specify"):text.index("endspecify")]
    d = DEFAULTS[base]
    if d["type"] == "celem":
        assert all(f"({p} => {d['out']})" in spec for p in d["inputs"]), spec
        return
    clk, edge = (d["enable"], "negedge") if d["type"] == "latch" else (d["clock"], "posedge")
    assert re.search(rf"\(posedge {clk} => \({d['q']} \+: {d['data']}\)\)", spec), spec
    assert f"$setuphold({edge} {clk}, {d['data']}," in spec, spec
    if d.get("err_window") in ("after", "before"):      # an "upset" ERR has no timing arc
        assert re.search(rf"=> \(?{d['err']}\b", spec), spec


# damaged models: (name, cell, body edit, the failing check's text)
DAMAGE = [
    ("ERR never rises", "edff_1", lambda b: b.replace("assign ERR = q_r !== s_r;", "assign ERR = 1'b0;"),
     r"late, D rises: .*ERR"),
    ("ERR on every edge", "canarydff_1", lambda b: b.replace("assign ERR = q_r !== c_r;", "assign ERR = CLK;"),
     r"in time: D in time: ERR stays low"),
    ("latch made edge-triggered", "dlat_1", lambda b: b.replace("always @(GATE or D)", "always @(posedge GATE)"),
     r"transparent"),
    ("C-element without hold", "celem2_1", lambda b: b.replace("if (A === B) y_r <= ~A;", "y_r <= ~(A & B);"),
     r"hold"),
]


@pytest.mark.parametrize("name,base,edit,why", DAMAGE, ids=[d[0] for d in DAMAGE])
def test_damaged_model_is_caught(name, base, edit, why, scratch, record_property):
    body = seqmodels.fields(base)["verilog"]
    bad_body = edit(body)
    assert bad_body != body
    c = _cell(base, bad_body)
    wd = scratch / "seqchar_verilog_damage" / re.sub(r"\W+", "_", name)
    ok, bad = seqmodels.run_model(describe(c), library_verilog([c]), wd, sdf=_sdf(c, CORNERS[0], wd))
    record_property("damage", (name, base, "Verilog model (iverilog)", not ok))
    assert not ok, f"{name} was not caught"
    assert any(re.search(why, l) for l in bad), bad


def test_unknown_model_is_refused():
    with pytest.raises(ValueError, match=r"no sequential Verilog model for 'inv_1'; known: .*dlat_1"):
        seqmodels.fields("inv_1")
