"""LVS holds the reference's .subckt line to the layout's declared port order (issue 36).

netgen pairs pins by name and never looks at their order, so a reference with two ports swapped
in its .subckt line used to match, though a positional instance of it (`X1 a x ... ebpcell__buf_2`)
drives the buffer's output. The layout declares its port order on its pin texts (ebpcell.geom);
run_lvs fails a reference that lists the ports in another order, or other ports, and names them.

Case c-lvs-portswap (tests/fixtures/c-lvs-portswap, copied from the shared cases): the committed
references of buf_2 and dicelat_1 with two ports exchanged, run by the issue's own command.
"""
import itertools
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from ebpcell.cells.library import cells
from ebpcell.cells.schematic import read_schematic, schematic_path
from ebpcell.geom import declare_ports, declared_ports
from ebpcell.pcells import coerce, draw_pcell, fet_netlist
from ebpcell.pcells.fet import FET_PORTS
from ebpcell.signoff import library as L
from ebpcell.signoff.damage import copy_flat
from ebpcell.signoff.lvs import port_order, run_lvs
from ebpcell.tech import tech

CASE = Path(__file__).parent / "fixtures" / "c-lvs-portswap"
ALL = cells()
KEY = tech().port_attribute


@pytest.fixture(scope="module")
def lib():
    return L.load()


def _swap(ports, i, j):
    p = list(ports)
    p[i], p[j] = p[j], p[i]
    return p


def _with_ports(text: str, cell: str, ports) -> str:
    """`text` with the .subckt line of `cell` listing `ports` (nothing else changed)."""
    lines = text.splitlines()
    k = [n for n, l in enumerate(lines) if l.split()[:2] == [".subckt", cell]]
    assert len(k) == 1, f"{cell}: no single .subckt line"
    lines[k[0]] = f".subckt {cell} {' '.join(ports)}"
    return "\n".join(lines) + "\n"


def _texts(layout, cell):
    return [s for li in layout.layer_indexes() for s in cell.shapes(li).each() if s.is_text()]


# -- the case, by the command --------------------------------------------------------------
CASE_ROWS = [("buf_2", "buf_2_ports_swapped.spice", ("X", "A")),
             ("dicelat_1", "dicelat_1_ports_swapped.spice", ("GATE", "D"))]


def _cli_lvs(gds: Path, ref: Path) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "ebpcell.cli", "lvs", str(gds), str(ref)],
                          capture_output=True, text=True, timeout=600)


@pytest.mark.parametrize("base,name,moved", CASE_ROWS, ids=[r[0] for r in CASE_ROWS])
def test_case_fixture_is_the_committed_reference_with_two_ports_swapped(base, name, moved):
    """The fixture is what the case says: the committed reference, its .subckt line alone changed,
    the two named ports exchanged."""
    cell = ALL[base].name
    committed = schematic_path(cell).read_text().splitlines()
    swapped = (CASE / name).read_text().splitlines()
    differ = [(a, b) for a, b in zip(committed, swapped) if a != b]
    assert len(committed) == len(swapped) and len(differ) == 1, differ
    a, b = (l.split()[2:] for l in differ[0])
    i, j = a.index(moved[0]), a.index(moved[1])
    assert b == _swap(a, i, j)


@pytest.mark.parametrize("base,name,moved", CASE_ROWS, ids=[r[0] for r in CASE_ROWS])
def test_case_swapped_reference_fails_naming_the_ports(base, name, moved):
    cell = ALL[base].name
    gds = L.require(L.build_dir() / "gds" / f"{cell}.gds")
    r = _cli_lvs(gds, CASE / name)
    assert r.returncode == 1, r.stdout + r.stderr
    assert "FAILED" in r.stdout and f"{moved[0]}, {moved[1]} out of place" in r.stdout, r.stdout
    assert "Traceback" not in r.stderr, r.stderr


@pytest.mark.parametrize("base", [r[0] for r in CASE_ROWS])
def test_case_committed_reference_still_matches(base):
    cell = ALL[base].name
    r = _cli_lvs(L.require(L.build_dir() / "gds" / f"{cell}.gds"), schematic_path(cell))
    assert r.returncode == 0 and "match" in r.stdout, r.stdout + r.stderr


# -- every cell: its declared order is its reference's, and every single swap is named ---------------
@pytest.mark.parametrize("base", list(ALL))
def test_declared_order_is_the_committed_references(lib, base):
    declared = declared_ports(lib.layout, lib.cell(base))
    assert declared == ALL[base].ports
    ports = read_schematic(ALL[base].name, allow_empty=ALL[base].kind in ("tap", "fill")).ports
    assert port_order(declared, ports) is None


@pytest.mark.parametrize("base", list(ALL))
def test_every_swap_of_two_ports_is_named(lib, base):
    """Every pair of the cell's ports exchanged (not only neighbours): the verdict fails and names
    exactly the two, in the reference's order."""
    declared = declared_ports(lib.layout, lib.cell(base))
    for i, j in itertools.combinations(range(len(declared)), 2):
        why = port_order(declared, _swap(declared, i, j))
        assert why is not None and f": {declared[j]}, {declared[i]} out of place" in why, (i, j, why)


# -- through the tools: one batch of Magic + netgen, each kind of difference, and the controls ---------
def _strip(layout, cell, names=None):
    for s in _texts(layout, cell):
        if (names is None or s.text.string in names) and s.property(KEY) is not None:
            s.delete_property(KEY)


def _set(layout, cell, name, value):
    for s in _texts(layout, cell):
        if s.text.string == name:
            s.set_property(KEY, value)


@pytest.fixture(scope="module")
def batch(lib, scratch):
    work = scratch / "lvs_port_order"
    refs = work / "refs"
    refs.mkdir(parents=True, exist_ok=True)
    ly = kdb.Layout()
    ly.dbu = lib.layout.dbu
    targets, want = {}, {}

    def add(tag, base, ports=None, damage=None):
        cell = ALL[base].name
        c = copy_flat(lib.layout, lib.cell(base), ly, f"po_{tag}")
        if damage:
            damage(ly, c)
        text = schematic_path(cell).read_text()
        if ports is not None:
            text = _with_ports(text, cell, ports)
        ref = refs / f"{tag}.spice"
        ref.write_text(text.replace(cell, c.name))
        targets[tag] = (ly, c, ref, c.name)

    buf = ALL["buf_2"].ports                                 # A X VGND VNB VPB VPWR
    add("control_buf_2", "buf_2")
    add("control_tap", "tap")
    add("output_and_ground_inv_1", "inv_1", _swap(ALL["inv_1"].ports, 1, 2))
    add("wells_dlat_1", "dlat_1", _swap(ALL["dlat_1"].ports, -3, -2))
    add("supplies_fill_1", "fill_1", _swap(ALL["fill_1"].ports, 0, 1))      # device-less: no netgen
    add("rails_tap", "tap", _swap(ALL["tap"].ports, 0, 1))
    add("extra_port_buf_2", "buf_2", buf + ["Z"])
    add("missing_port_buf_2", "buf_2", [p for p in buf if p != "VPB"])
    add("undeclared_buf_2", "buf_2", damage=lambda ly, c: _strip(ly, c))
    add("one_undeclared_buf_2", "buf_2", damage=lambda ly, c: _strip(ly, c, {"VPWR"}))
    add("clash_buf_2", "buf_2", damage=lambda ly, c: _set(ly, c, "X", "1"))
    add("gap_buf_2", "buf_2", damage=lambda ly, c: _set(ly, c, "VPWR", "9"))
    add("not_a_number_buf_2", "buf_2", damage=lambda ly, c: _set(ly, c, "A", "first"))
    # a labelled lone fet declares D G S B (fet_netlist's order); gate and drain swapped must fail
    t = tech()
    for tag, ports in (("control_fet", FET_PORTS), ("gate_drain_fet", ("G", "D", "S", "B"))):
        c = ly.create_cell(f"po_{tag}")
        p = coerce("fet", {"device": "nfet_01v8", "w": "0.65", "nf": "2", "guard": "1", "labels": "1"})
        draw_pcell("fet", ly, c, p)
        ref = refs / f"{tag}.spice"
        ref.write_text(_with_ports(fet_netlist(c.name, p["device"], p["w"], p["l"], p["nf"]), c.name, ports))
        targets[tag] = (ly, c, ref, c.name)
    assert t.port_attribute == KEY
    return run_lvs(targets, work)


CONTROLS = ["control_buf_2", "control_tap", "control_fet"]
# tag -> (the cell, text the failing verdict must hold, whether netgen alone matches: then the
# order check alone catches it)
ORDER_FAILS = {
    "output_and_ground_inv_1": ("inv_1", "VGND, Y out of place", True),
    "wells_dlat_1": ("dlat_1", "VPB, VNB out of place", True),
    "supplies_fill_1": ("fill_1", "VNB, VGND out of place", True),
    "rails_tap": ("tap", "VPWR, VGND out of place", True),
    "gate_drain_fet": ("fet PCell", "G, D out of place", True),
    "extra_port_buf_2": ("buf_2", "reference ports Z not declared by the layout", False),
    "missing_port_buf_2": ("buf_2", "declared ports VPB missing from the reference", False),
    "undeclared_buf_2": ("buf_2", "the layout declares no port order", True),
    "one_undeclared_buf_2": ("buf_2", "reference ports VPWR not declared by the layout", True),
    "clash_buf_2": ("buf_2", "garbled", True),
    "gap_buf_2": ("buf_2", "garbled", True),
    "not_a_number_buf_2": ("buf_2", "garbled", True),
}


@pytest.mark.parametrize("tag", CONTROLS)
def test_declared_order_matches(batch, tag):
    assert batch[tag].ok and batch[tag].order is None, batch[tag].reason


@pytest.mark.parametrize("tag", list(ORDER_FAILS))
def test_order_difference_fails_and_is_named(batch, tag, record_property):
    r = batch[tag]
    base, text, alone = ORDER_FAILS[tag]
    record_property("damage", (f"LVS reference port order: {tag}", base, "LVS", not r.ok))
    assert not r.ok and r.order is not None and text in r.order, r.reason
    if alone:
        assert r.reason == r.order, f"more than the order failed: {r.reason}"


# -- the declaration itself -------------------------------------------------------------------------
def test_declare_ports_refuses_a_port_twice_or_without_text(lib):
    ly = kdb.Layout()
    ly.dbu = lib.layout.dbu
    c = copy_flat(lib.layout, lib.cell("inv_1"), ly, "decl")
    with pytest.raises(ValueError, match="named twice"):
        declare_ports(ly, c, ["A", "Y", "A"])
    with pytest.raises(ValueError, match="Z has no text"):
        declare_ports(ly, c, ["A", "Y", "Z"])
    declare_ports(ly, c, ["Y", "A"])           # a new declaration replaces the old one whole
    assert declared_ports(ly, c) == ["Y", "A"]


def test_declaration_survives_gds(lib, scratch):
    """Written and read back: the positions travel in the GDS file itself."""
    ly = kdb.Layout()
    ly.dbu = lib.layout.dbu
    c = copy_flat(lib.layout, lib.cell("dicelat_1"), ly, "round_trip")
    path = scratch / "port_order_round_trip.gds"
    ly.write(str(path))
    back = kdb.Layout()
    back.read(str(path))
    assert declared_ports(back, back.cell("round_trip")) == ALL["dicelat_1"].ports
