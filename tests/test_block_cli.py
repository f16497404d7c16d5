"""The block flow's Python steps without the layout tools: generated settings, the timing spec and
bad input."""
import re
import tomllib

import pytest

from ebpcell.block import spec as P
from ebpcell.block.__main__ import main
from ebpcell.block.config import DESIGN_KINDS, derive, every_cell_verilog, row_cells, write_config
from ebpcell.block.signoff import def_components, tap_coverage, verilog_instances
from ebpcell.build import CORNERS
from ebpcell.cells.library import cells
from ebpcell.tech import tech


def test_config_is_derived_and_deterministic(tmp_path):
    a = write_config(tmp_path / "a")
    b = write_config(tmp_path / "b")
    for name in a:
        assert a[name].read_text() == b[name].read_text(), name
    cfg = a["config.tcl"].read_text()
    t = tech()
    assert f"set ebp(site) {t.template.site_name}" in cfg
    assert f"set ebp(row_height) {t.template.height}" in cfg
    assert f"set ebp(rail_width) {t.template.rail_width}" in cfg
    assert f"set ebp(tap_distance) {round(t.tap_pitch_max / 2, 3)}" in cfg


def test_every_cell_module_instantiates_every_design_cell():
    text = every_cell_verilog()
    want = sorted(c.name for c in cells().values() if c.kind in DESIGN_KINDS)
    assert sorted(verilog_instances(text, "ebpcell_every_cell")) == want


def test_row_cells_cover_tap_and_fill():
    kinds = {c.kind for c in row_cells().values()}
    assert {"tap", "fill", "comb", "tie"} <= kinds
    assert derive().tap_cell in {c.name for c in row_cells().values()}


DEF = """VERSION 5.8 ;
DESIGN block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 100000 20000 ) ;
ROW ROW_0 ebpcell_12t 0 0 N DO 200 BY 1 STEP 460 0 ;
ROW ROW_1 ebpcell_12t 0 4080 FS DO 200 BY 1 STEP 460 0 ;
COMPONENTS {n} ;
{comps}END COMPONENTS
END DESIGN
"""


def _def(xs):
    tap = derive().tap_cell
    comps = "".join(f"    - T{i} {tap} + PLACED ( {x} {y} ) N ;\n" for i, (x, y) in enumerate(xs))
    return DEF.format(n=len(xs), comps=comps)


def test_tap_coverage_measures_the_row_gap():
    # 92 um rows; taps 28 um apart alternate between the rows: covered
    ok = tap_coverage(_def([(x, 0) for x in (13800, 41400, 69000)] + [(x, 4080) for x in (27600, 55200, 82800)]))
    assert ok["ok"] and ok["worst_um"] < tech().latchup["max_distance"], ok
    # one tap per row at the left: the right end is far beyond the rule's distance
    bad = tap_coverage(_def([(0, 0), (0, 4080)]))
    assert not bad["ok"] and bad["worst_um"] > tech().latchup["max_distance"], bad


def test_def_components_and_verilog_instances_parse():
    assert def_components(_def([(0, 0), (0, 4080)])) == {derive().tap_cell: 2}
    v = "module block (a, y);\n input a;\n output y;\n ebpcell__inv_1 \\u.x  (.A(a),\n .Y(y));\nendmodule\n"
    assert verilog_instances(v) == {"ebpcell__inv_1": 1}


@pytest.mark.parametrize("argv", [
    ["merge", "--out", "{d}", "--def", "{d}/none.def", "--lef", "{d}/x.lef", "--gds", "{d}/x.gds", "--output", "{d}/block.gds"],
    ["census", "--out", "{d}", "--verilog", "{d}/none.v", "--def", "{d}/none.def"],
    ["sta", "--out", "{d}", "--verilog", "{d}/none.v", "--libdir", "{d}"],
    ["spec", "--out", "{d}", "--spec", "{d}/none.toml"],
    ["report", "--out", "{d}", "--report", "{d}/block.md"],
    ["gate", "--out", "{d}"],
])
def test_bad_input_exits_2_and_writes_nothing(tmp_path, capsys, argv):
    args = [a.format(d=tmp_path) for a in argv]
    assert main(args) == 2
    err = capsys.readouterr().err
    assert re.search(r"error: .+", err), err
    assert not (tmp_path / "block.gds").exists() and not (tmp_path / "block.md").exists()
    assert not list(tmp_path.glob("*.json"))


# -- the timing spec (block/spec.toml) ----------------------------------------------------------

def _spec_data() -> dict:
    return tomllib.loads(P.SPEC.read_text())


def test_spec_names_every_library_corner_and_no_other():
    s = P.load()
    assert list(s.corners) == list(CORNERS)
    assert all(c.rc in s.rc_rules for c in s.corners.values())


def test_unknown_corner_is_an_error_naming_it():
    data = _spec_data()
    data["corners"]["ff_n40C_1v95"] = dict(data["corners"][CORNERS[0]])
    with pytest.raises(ValueError, match="'ff_n40C_1v95' is not one the library is built at"):
        P.parse(data)


@pytest.mark.parametrize("corner", CORNERS)
def test_missing_corner_is_an_error_naming_it(corner):
    data = _spec_data()
    del data["corners"][corner]
    with pytest.raises(ValueError, match=rf"corner '{corner}'.*has no \[corners.{corner}\] table"):
        P.parse(data)


def test_unknown_rc_corner_is_an_error_naming_it():
    data = _spec_data()
    data["corners"][CORNERS[0]]["rc"] = "typical"
    with pytest.raises(ValueError, match="rc='typical' is not an RC corner"):
        P.parse(data)


# each bound of a spec value: just past it is refused (one line naming value and limit), on it is taken
BOUNDS = [("corners", "derate_early", 1.0, 0.001), ("corners", "derate_late", 1.0, -0.001),
          ("corners", "derate_early", 0.5, -0.001), ("clock", "uncertainty_hold_ns", 0.0, -0.001),
          ("io", "input_delay_ns", 0.0, -0.001), ("io", "output_load_pf", 0.0, -0.0001),
          ("clock", "period_ns", 0.01, -0.001)]


def _set(data, table, key, value):
    if table == "corners":
        data["corners"][CORNERS[0]][key] = value
    else:
        data[table][key] = value


@pytest.mark.parametrize("table,key,bound,past", BOUNDS,
                         ids=[f"{k}_{b:g}_limit_{b + p:g}_refused" for _, k, b, p in BOUNDS])
def test_spec_value_past_its_bound_refused(table, key, bound, past):
    data = _spec_data()
    _set(data, table, key, round(bound + past, 6))
    with pytest.raises(ValueError, match=rf"{key}={round(bound + past, 6):g} is outside the limit"):
        P.parse(data)


@pytest.mark.parametrize("table,key,bound,past", BOUNDS, ids=[f"{k}_{b:g}_limit_{b:g}_taken" for _, k, b, _ in BOUNDS])
def test_spec_value_on_its_bound_taken(table, key, bound, past):
    data = _spec_data()
    _set(data, table, key, bound)
    if key == "period_ns":          # delays and uncertainties may not exceed the period
        data["clock"].update(uncertainty_setup_ns=0.0, uncertainty_hold_ns=0.0)
        data["io"].update(input_delay_ns=0.0, output_delay_ns=0.0)
    P.parse(data)


def test_sdc_is_generated_from_the_spec():
    s = P.load()
    for corner, c in s.corners.items():
        text = P.sdc(s, corner)
        assert f"-period {s.period!r}" in text
        assert f"set_timing_derate -early {c.derate_early!r}" in text
        assert f"set_timing_derate -late {c.derate_late!r}" in text
        assert text == P.sdc(P.load(), corner)           # deterministic


def test_spec_cli_bad_spec_exits_2_and_writes_nothing(tmp_path, capsys):
    bad = tmp_path / "spec.toml"
    data = P.SPEC.read_text().replace('[corners.ss_100C_1v60]', '[corners.nokit_corner]')
    bad.write_text(data)
    assert main(["spec", "--out", str(tmp_path / "out"), "--spec", str(bad)]) == 2
    err = capsys.readouterr().err
    assert "nokit_corner" in err
    assert not (tmp_path / "out").exists()


def test_implementation_corner_must_be_a_spec_corner():
    data = _spec_data()
    data["implementation"]["corner"] = "nokit_corner"
    with pytest.raises(ValueError, match=r"\[implementation\] corner='nokit_corner' is not one of its corners"):
        P.parse(data)


def test_spec_corner_list_for_make(tmp_path, capsys):
    assert P.main([str(P.SPEC)]) == 0
    assert capsys.readouterr().out.split() == [P.load().pnr_corner, *CORNERS]
    assert P.main([str(tmp_path / "none.toml")]) == 2
    assert "none.toml does not exist" in capsys.readouterr().err
