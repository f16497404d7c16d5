"""Shared inputs of the characterisation and Liberty tests (this file holds no tests).

The tests sign off what the build wrote: build/spice (Magic extraction with C) and build/lib
(Liberty), from the folder EBPCELL_BUILD names (make check sets it; default build/). Nothing is
built here: what every worker reads is made once by `make` before pytest starts, so no two
workers ever share a scratch folder.
"""
from __future__ import annotations

from pathlib import Path

from ebpcell.build import CORNERS          # noqa: F401  (the corners the build characterises)


def extracted() -> dict[str, Path]:
    """base -> extracted (mode "c") netlist of every cell, from the build."""
    from ebpcell.cells.library import cells
    from ebpcell.signoff.library import build_dir, require
    return {b: require(build_dir() / "spice" / f"{c.name}.spice") for b, c in cells().items()}


def libraries() -> dict[str, Path]:
    """corner -> the build's Liberty file of every cell."""
    from ebpcell.signoff.library import build_dir, require
    return {c: require(build_dir() / "lib" / f"ebpcell__{c}.lib") for c in CORNERS}
