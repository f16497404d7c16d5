"""Release sign-off, DRC: every cell between two tap cells, the abutment array (all cells in a
row at the latch-up tap spacing; rows stacked, every other one flipped) and the mirror stacks
(every cell right on top of its own mirror image and of every other cell, at both shared rails),
in Magic drc(full) and the kit's KLayout deck. Zero errors in each engine."""
import pytest

from ebpcell.cells.library import cells
from ebpcell.signoff import library as L

CELLS = list(cells())


@pytest.fixture(scope="module")
def drc(scratch):
    lib = L.load()
    return L.drc_library(lib, scratch / "library_drc")


@pytest.mark.parametrize("engine", ["magic", "klayout"])
@pytest.mark.parametrize("base", CELLS)
def test_cell_between_taps(drc, base, engine, record_property):
    errs = drc.errors(f"taps_{base}", engine)
    record_property("signoff", ("DRC " + engine, base, len(errs), str(errs[0]) if errs else ""))
    assert not errs, f"{base}: {len(errs)} {engine} errors, first: {errs[0]}"


@pytest.mark.parametrize("engine", ["magic", "klayout"])
@pytest.mark.parametrize("array", ["abutment_array", "mirror_stacks"])
def test_abutment_array(drc, array, engine, record_property):
    errs = drc.errors(array, engine)
    record_property("signoff", ("DRC " + engine, array.replace("_", " "), len(errs), str(errs[0]) if errs else ""))
    assert not errs, f"{array}: {len(errs)} {engine} errors, first: {errs[0]}"


@pytest.mark.parametrize("engine", ["magic", "klayout"])
def test_nothing_unplaced(drc, engine):
    errs = drc.errors("<unplaced>", engine)
    assert not errs, f"{len(errs)} {engine} errors the runner could not place in a target, first: {errs[0]}"


def test_drc_times(drc, record_property):
    for e, s in drc.seconds.items():
        record_property("stage", (f"library DRC {e}", s))
    assert set(drc.seconds) == {"magic", "klayout"}
