"""One Liberty table entry against the independent bench (ebpcell.signoff.libcheck).

Kept for char/report_release1.py, which calls check_entry; everything else uses libcheck itself
(its single-copy decks, its tolerance, and the input edge from the cell's function).
"""
from __future__ import annotations

from pathlib import Path


def check_entry(cell_base: str, spice_path: Path, corner: str, liberty_path: Path,
                arc: str = "A->Y:cell_rise", index: tuple[int, int] = (2, 2),
                workdir: Path | None = None) -> tuple[bool, str]:
    """arc: 'RELATED->PIN:table' (cell_rise, cell_fall, rise/fall_transition, rise/fall_power);
    index: (slew index, load index). Returns (within libcheck.TOLERANCE, what was compared)."""
    from ..cells.library import get
    from ..signoff import libcheck as L
    from .corners import corner as get_corner
    try:
        pins, q = arc.split(":")
        rel, pin = (x.strip() for x in pins.split("->"))
    except ValueError:
        raise ValueError(f"arc={arc!r}: write it as 'RELATED->PIN:table'") from None
    if q not in L.ARC_QUANTITIES:
        raise ValueError(f"arc table {q!r}; known: {', '.join(L.ARC_QUANTITIES)}")
    cell = get(cell_base)
    found = [a for a in L.arcs_of(cell) if (a.related, a.pin) == (rel, pin)]
    if not found:
        raise ValueError(f"{cell.name}: the function has no arc {rel}->{pin}")
    c = get_corner(corner).name
    probe = L.Probe("arc", cell.base, c, str(spice_path), found[0], i=index[0], j=index[1])
    checks = L.evaluate_probe(probe, L.cell_group(Path(liberty_path), cell.base),
                              L.thresholds(L.library_head(Path(liberty_path))),
                              Path(workdir) if workdir else Path(spice_path).parent / "resim")
    ch = next((x for x in checks if x.table == q), None)
    if ch is None:
        raise ValueError(f"{cell.name} {rel}->{pin}: the arc makes no {q}")
    return ch.ok, ch.detail
