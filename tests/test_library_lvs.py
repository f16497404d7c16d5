"""Release sign-off, LVS: each cell's Magic extraction (from build/gds) against its
schematic in schematics/ (devices, W, L, nf, pins)."""
import pytest

from ebpcell.cells.library import cells
from ebpcell.signoff import library as L

CELLS = list(cells())


@pytest.fixture(scope="module")
def lvs(scratch):
    return L.lvs_library(L.load(), scratch / "library_lvs")


@pytest.mark.parametrize("base", CELLS)
def test_cell_lvs(lvs, base, record_property):
    r = lvs[cells()[base].name]
    record_property("signoff", ("LVS", base, 0 if r.ok else 1, r.reason))
    assert r.ok, f"{base}: LVS {r.reason} (report {r.report})"


def test_schematics_are_not_extracted():
    """The references are written directly as SPICE, not derived from the layout: none carries Magic's extraction header or its X0.. naming."""
    from ebpcell.cells.schematic import schematic_path
    for c in cells().values():
        text = schematic_path(c.name).read_text()
        assert "NGSPICE file created" not in text and "\nX0 " not in text, c.name
