"""Shared inputs of the sequential characterisation tests (this file holds no tests).

The sequential cells are the registry's cells with a Cell.seq "type"; their extraction and
Liberty are the build's (test_char_shared). Kit cells (error-flop benches) are simulated from the
kit's netlist by its $PDK_ROOT path; tests/cases/seqchar holds the small netlists we wrote
around them.
"""
from __future__ import annotations

from pathlib import Path

from test_char_shared import CORNERS, extracted, libraries   # noqa: F401

CASES = Path(__file__).resolve().parent / "cases" / "seqchar"
FF = {"type": "ff", "clock": "CLK", "data": "D", "q": "Q"}


def kit_netlist() -> Path:
    from ebpcell.signoff import tools
    return tools.kit("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def seq_cells() -> dict:
    """base -> Cell of every sequential cell of the library."""
    from ebpcell.cells.library import cells
    from ebpcell.char.characterize import is_sequential
    return {b: c for b, c in cells().items() if is_sequential(c)}


def seq_extracted() -> dict[str, Path]:
    """base -> the build's extracted (mode "c") netlist of every sequential cell."""
    sp = extracted()
    return {b: sp[b] for b in seq_cells()}


def seq_libraries() -> dict[str, Path]:
    """corner -> the build's Liberty file (it holds the sequential cells)."""
    return libraries()
