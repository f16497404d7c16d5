"""The Liberty files: OpenSTA reads them, their content matches the cells; damaged copies must be
caught. Table entries against an independent bench: test_liberty_bench.py."""
from __future__ import annotations

import re

import pytest

from ebpcell.cells.library import cells
from ebpcell.char.nldm import LOADS, SLEWS
from ebpcell.tech import tech
from ebpcell.views.liberty import read_library, sta_read, table, timing_group
from test_char_shared import CORNERS, extracted, libraries

CELLS = cells()
COMB = sorted(b for b, c in CELLS.items() if c.kind == "comb" and not c.seq)   # sequential: test_seqchar_*


@pytest.fixture(scope="module")
def libs():
    return libraries()


@pytest.fixture(scope="module")
def spice():
    return extracted()


@pytest.fixture(scope="module")
def parsed(libs):
    return {k: read_library(p) for k, p in libs.items()}


def test_sta_reads_every_library(libs, scratch, record_property):
    ok, detail = sta_read(list(libs.values()), scratch / "sta_read")
    record_property("signoff", ("sta read_liberty", "all corners", 0 if ok else 1, "" if ok else detail))
    assert ok, detail


@pytest.mark.parametrize("damage,edit", [
    ("misspelt timing_sense", lambda t: t.replace("timing_sense : negative_unate", "timing_sense : negatve_unate", 1)),
    ("truncated file", lambda t: t[: len(t) * 2 // 3]),
    ("table row missing", lambda t: re.sub(r'(values \( \\\n\s*"[^"]*", \\\n)\s*"[^"]*", \\\n', r"\1", t, count=1)),
])
def test_sta_catches_a_damaged_library(libs, scratch, damage, edit, record_property):
    src = libs[CORNERS[0]]
    d = scratch / "sta_damaged" / re.sub(r"\W+", "_", damage)
    d.mkdir(parents=True, exist_ok=True)
    text = src.read_text()
    bad = edit(text)
    assert bad != text
    (d / src.name).write_text(bad)
    ok, detail = sta_read([d / src.name], d)
    record_property("damage", (damage, src.name, "sta read_liberty", not ok))
    assert not ok, f"sta accepted a library with {damage}"


@pytest.fixture(scope="module")
def boundary_areas():
    """um2 inside each cell's prBoundary in the build's GDS (the layout, not a view of it; read,
    not drawn again: drawing cgclat_1 alone takes 100 s)."""
    import klayout.db as kdb

    from ebpcell.signoff import library as L
    ly = kdb.Layout()
    ly.read(str(L.require(L.build_dir() / "gds" / "ebpcell.gds")))
    li = ly.layer(*tech().layer("prBoundary"))
    out = {}
    for b, c in CELLS.items():
        cell = ly.cell(c.name)
        assert cell is not None, f"{c.name} is not in the build's GDS"
        out[b] = cell.dbbox(li).area()
    return out


@pytest.mark.parametrize("corner_name", CORNERS)
def test_library_holds_every_cell_with_its_area(parsed, boundary_areas, corner_name):
    lib = parsed[corner_name]
    assert lib.args == [f"ebpcell__{corner_name}"]
    for b, c in CELLS.items():
        g = lib.one("cell", c.name)
        assert boundary_areas[b] > 0, b
        assert float(g.attrs["area"]) == pytest.approx(boundary_areas[b], abs=1e-4), b
        if c.kind in ("tap", "fill"):
            assert g.attrs.get("dont_use") == "true" and not g.find("pin"), b
        if c.kind == "tie":
            (pin,) = g.find("pin")
            assert pin.attrs["function"] == c.functions[pin.args[0]] and not pin.find("timing"), b


@pytest.mark.parametrize("corner_name", CORNERS)
@pytest.mark.parametrize("base", COMB)
def test_tables_are_complete_and_physical(parsed, base, corner_name):
    c = CELLS[base]
    g = parsed[corner_name].one("cell", c.name)
    assert len(g.find("leakage_power")) == 2 ** len(c.inputs)
    for p in c.inputs:
        pin = g.one("pin", p)
        assert 0.0005 < float(pin.attrs["rise_capacitance"]) < 0.05
        assert 0.0005 < float(pin.attrs["fall_capacitance"]) < 0.05
    for out in c.outputs:
        pin = g.one("pin", out)
        assert pin.attrs["function"] == c.functions[out]
        for inp in c.inputs:
            tg = timing_group(g, out, inp)
            assert tg.attrs["timing_sense"] in ("positive_unate", "negative_unate")
            for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                i1, i2, vals = table(tg.one(q))
                assert (i1, i2) == (list(SLEWS), list(LOADS)) and len(vals) == len(SLEWS)
                for row in vals:
                    # more load, more time; transitions are positive
                    assert all(b > a for a, b in zip(row, row[1:])), (q, row)
                    if "transition" in q:
                        assert min(row) > 0, (q, row)
            assert pin.find("internal_power"), (base, out)
