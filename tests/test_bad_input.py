"""Bad parameters raise ValueError naming the parameter, value and rule; the CLI exits 2 with one
line and leaves nothing half-written (an existing file at the output path survives)."""
import subprocess
import sys

import klayout.db as kdb
import pytest

from ebpcell.pcells import coerce, draw_pcell

CASES = [
    ("fet", {"device": "nfet_01v8", "w": "0.3"}, r"w=0.3 um is below the nfet_01v8 minimum width 0.42 um \(difftap.2\)"),
    ("fet", {"device": "pfet_01v8_hvt", "l": "0.1"}, r"l=0.1 um is below the pfet_01v8_hvt minimum length 0.15 um \(poly.1a\)"),
    ("fet", {"w": "0.4225"}, r"w=0.4225 um is off the 0.005 um manufacturing grid"),
    ("fet", {"l": "0.152"}, r"l=0.152 um is off the 0.005 um manufacturing grid"),
    ("fet", {"nf": "0"}, r"nf=0 must be a whole number of fingers >= 1"),
    ("fet", {"nf": "two"}, r"nf='two' must be a whole number"),
    ("fet", {"device": "nfet_05v0"}, r"device='nfet_05v0' is not a known device"),
    ("fet", {"w": "0.42", "contacts": "2"}, r"contacts=2 do not fit in w=0.42 um: at most 1"),
    ("fet", {"contacts": "0"}, r"contacts=0 must be a count >= 1 or 'max'"),
    ("fet", {"gate": "left"}, r"gate='left' must be one of"),
    ("fet", {"colour": "red"}, r"fet has no parameter 'colour'"),
    ("tap", {"w": "0.2", "h": "1"}, r"tap 0.2 x 1 um is too small"),
    ("tap", {"kind": "x"}, r"kind='x' must be 'p'"),
    ("guard_ring", {"width": "0.2"}, r"width=0.2 um is below the ring minimum 0.29 um"),
    ("poly_contact", {"rows": "0"}, r"rows=0 must be a whole number >= 1"),
    ("via_stack", {"bottom": "met2", "top": "met1"}, r"bottom='met2' must be li1 or met1"),
    ("via_stack", {"bottom": "met1", "top": "met1"}, r"top='met1' must be above bottom='met1'"),
    # upper limits: the kit's model bins (w x nf, l), the layout's 32-bit coordinates; nan and inf by name
    ("fet", {"w": "1010.005"}, r"w=1010.005 um is above the nfet_01v8 maximum width 1010 um \(the widest of the kit's model bins\)"),
    ("fet", {"device": "pfet_01v8", "l": "20.205"}, r"l=20.205 um is above the pfet_01v8 maximum length 20.2 um \(the longest of the kit's model bins\)"),
    ("fet", {"w": "10.1", "nf": "101"}, r"nf=101 with w=10.1 um is a total width of 1020.1 um, above the nfet_01v8 maximum 1010 um"),
    ("fet", {"w": "1e9"}, r"w=1000000000 um is above the nfet_01v8 maximum width 1010 um"),
    ("fet", {"w": "inf"}, r"w='inf' must be a finite number"),
    ("fet", {"w": "nan"}, r"w='nan' must be a finite number"),
    ("fet", {"l": "-inf"}, r"l='-inf' must be a finite number"),
    ("fet", {"pitch": "100000", "nf": "2000"}, r"nf=2000 at pitch=100000 um makes an extent of 200000002.22 um, beyond the layout's coordinate range \+-2147483.647 um"),
    ("tap", {"w": "1e9"}, r"w=1000000000 um is beyond the layout's coordinate range \+-2147483.647 um"),
    ("tap", {"h": "nan"}, r"h='nan' must be a finite number"),
    ("guard_ring", {"inner_w": "2147482.71"}, r"a ring of width=0.29 um around inner_w x inner_h = 2147482.71 x 1.84 um makes an extent of 2147483.65 um"),
    ("guard_ring", {"width": "inf"}, r"width='inf' must be a finite number"),
    ("poly_contact", {"rows": "6316129"}, r"rows=6316129 makes an extent of 2147483.89 um, beyond the layout's coordinate range"),
    ("via_stack", {"cols": "5965233"}, r"cols=5965233 makes an extent of 2147483.81 um, beyond the layout's coordinate range"),
]


@pytest.mark.parametrize("name,params,msg", CASES, ids=[f"{c[0]}-{'-'.join(f'{k}{v}' for k, v in c[1].items())}" for c in CASES])
def test_value_error_names_parameter_and_rule(name, params, msg):
    ly = kdb.Layout()
    with pytest.raises(ValueError, match=msg):
        draw_pcell(name, ly, ly.create_cell("X"), coerce(name, params))


# just inside each upper limit above (one 5 nm step, or one finger or cut, less): drawn without error
INSIDE = [
    ("fet", {"w": "1010"}),                                   # model bins: 1010 um total width
    ("fet", {"device": "pfet_01v8", "l": "20.2"}),            # 20.2 um length
    ("fet", {"w": "10.1", "nf": "100"}),                      # 1010 um total width
    ("fet", {"pitch": "1073740.71", "nf": "2"}),              # coordinate range: 2147483.63 um
]


@pytest.mark.parametrize("name,params", INSIDE, ids=[f"{c[0]}-{'-'.join(f'{k}{v}' for k, v in c[1].items())}" for c in INSIDE])
def test_just_inside_the_upper_limits_draws(name, params):
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("X")
    draw_pcell(name, ly, c, coerce(name, params))
    assert not c.bbox().empty()


def test_fet_one_pitch_step_past_the_coordinate_range_is_refused():
    ly = kdb.Layout()
    with pytest.raises(ValueError, match=r"nf=2 at pitch=1073740.72 um makes an extent of 2147483.66 um"):
        draw_pcell("fet", ly, ly.create_cell("X"), coerce("fet", {"pitch": "1073740.72", "nf": "2"}))


def _ring(w):
    from ebpcell.pcells.guard_ring import check_guard_ring
    from ebpcell.tech import tech
    t = tech()
    return check_guard_ring(t, kdb.Box(0, 0, t.dbu(w, "inner_w"), 1840), "p", None)


# The coordinate-range gates of the tap, ring and contact arrays, at their limit (what lies inside
# would draw millions of contacts: the gate, which runs before any drawing, is called alone).
def _gates():
    from ebpcell.pcells.poly_contact import check_poly_contact
    from ebpcell.pcells.tap import check_tap
    from ebpcell.pcells.via_stack import check_via_stack
    from ebpcell.tech import tech
    t = tech()
    return [
        ("tap-w-2147483.285", lambda: check_tap(t, "p", 2147483.285, 0.41), lambda: check_tap(t, "p", 2147483.29, 0.41),
         r"tap 2147483.29 x 0.41 um makes an extent of 2147483.65 um"),
        ("guard_ring-inner_w-2147482.705", lambda: _ring(2147482.705), lambda: _ring(2147482.71),
         r"inner_w x inner_h = 2147482.71 x 1.84 um makes an extent of 2147483.65 um"),
        ("poly_contact-rows-6316128", lambda: check_poly_contact(t, 6316128, 1), lambda: check_poly_contact(t, 6316129, 1),
         r"rows=6316129 makes an extent of 2147483.89 um"),
        ("via_stack-cols-5965232", lambda: check_via_stack(t, "li1", "met1", 1, 5965232),
         lambda: check_via_stack(t, "li1", "met1", 1, 5965233), r"cols=5965233 makes an extent of 2147483.81 um"),
    ]


@pytest.mark.parametrize("k", range(4), ids=[g[0] for g in _gates()])
def test_coordinate_range_gate_inside_passes_one_step_past_fails(k):
    _, inside, past, msg = _gates()[k]
    inside()
    with pytest.raises(ValueError, match=msg):
        past()


def cli(*args):
    return subprocess.run([sys.executable, "-m", "ebpcell.cli", *args], capture_output=True, text=True)


@pytest.mark.parametrize("name,params,msg", CASES[:8], ids=[f"{c[0]}-{'-'.join(c[1])}" for c in CASES[:8]])
def test_cli_exits_2_and_keeps_existing_output(tmp_path, name, params, msg):
    out = tmp_path / "x.gds"
    out.write_bytes(b"previous good file")
    r = cli("pcell", name, *[f"{k}={v}" for k, v in params.items()], "-o", str(out), "--netlist", str(tmp_path / "x.spice"))
    assert r.returncode == 2
    err = r.stderr.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("ebpcell pcell: error:"), r.stderr
    assert out.read_bytes() == b"previous good file"
    assert not (tmp_path / "x.spice").exists()
    assert [p.name for p in tmp_path.iterdir()] == ["x.gds"]     # no temporary left behind


def test_cli_unknown_pcell(tmp_path):
    r = cli("pcell", "resistor", "-o", str(tmp_path / "r.gds"))
    assert r.returncode == 2 and "unknown PCell 'resistor'" in r.stderr and "fet" in r.stderr


def test_cli_missing_tool_is_named(tmp_path):
    ok = cli("pcell", "fet", "-o", str(tmp_path / "f.gds"))
    assert ok.returncode == 0
    env_path = str(tmp_path / "nothing")
    r = subprocess.run([sys.executable, "-m", "ebpcell.cli", "drc", str(tmp_path / "f.gds")],
                       capture_output=True, text=True, env={"PATH": env_path, "PDK_ROOT": str(tmp_path / "nokit")})
    assert r.returncode == 2 and "missing tool: 'magic'" in r.stderr, r.stderr


def test_cli_missing_pdk_is_named(tmp_path):
    import os
    ok = cli("pcell", "fet", "-o", str(tmp_path / "f.gds"))
    env = dict(os.environ)
    env.pop("PDK_ROOT", None)
    r = subprocess.run([sys.executable, "-m", "ebpcell.cli", "drc", str(tmp_path / "f.gds")],
                       capture_output=True, text=True, env=env)
    assert r.returncode == 2 and "PDK_ROOT" in r.stderr, r.stderr


def test_cell_wider_than_the_room_between_taps_is_refused():
    """A placement wider than a row keeps between two taps (LU.2/LU.3) is refused before routing,
    with a message naming the width and the limit."""
    import dataclasses

    from ebpcell.cells import flop
    from ebpcell.cells.gen import generate
    from ebpcell.tech import tech
    spec = dataclasses.replace(flop.spec("tdlat_1"), extra_sites=20)
    with pytest.raises(ValueError) as e:
        generate(spec)
    assert f"{tech().cell_width_max:g} um" in str(e.value) and "LU.2/LU.3" in str(e.value)


def test_missing_schematic_is_an_error_naming_it():
    """A cell without its schematic (the LVS reference) stops with the path, not a skip."""
    from ebpcell.cells.schematic import read_schematic
    with pytest.raises(ValueError, match=r"ebpcell__nope.*has no schematic: .*schematics/ebpcell__nope\.spice is missing"):
        read_schematic("ebpcell__nope")
    read_schematic("ebpcell__dlat_1")      # the same call on a cell that has one reads it
