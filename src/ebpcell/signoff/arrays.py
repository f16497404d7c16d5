"""Test placements of library cells, as a placer would make them.

between_taps: tap, cell, tap abutted in one row (a lone cell has no taps, so Magic's full style
    reports LU/nwell.4 on it by design).
abutment_array: every cell side by side in a row, with tap cells at the latch-up spacing, and
    several such rows stacked with every other row flipped about its bottom edge (MX), so rails,
    wells and implants meet as they do in a placed block. Each row starts with a different cell
    (rotated order) so that every pair of neighbours and both orientations get exercised. Then, for
    every cell, three rows where it meets itself corner to corner across both the VPWR and the
    VGND row boundary, with fill (and, for the tap, taps) beside it: the arrangement in which
    shapes of two cells touch only at a corner.
mirror_stacks: every cell stacked right on top of its own mirror image and of every other cell,
    at the shared VPWR rail (an unflipped row under a flipped one) and at the shared VGND rail (a
    flipped row under an unflipped one), the cells' left edges aligned: the placement of two
    neighbouring rows of a block, where the shapes near a cell's top or bottom edge meet those of
    the cell above or below it shape for shape.
"""
from __future__ import annotations

import klayout.db as kdb

from ..tech import tech


def _place(top: kdb.Cell, cell: kdb.Cell, x: int, row: int, H: int) -> None:
    if row % 2 == 0:
        tr = kdb.Trans(kdb.Trans.R0, x, row * H)
    else:
        tr = kdb.Trans(kdb.Trans.M0, x, (row + 1) * H)    # mirrored about the x axis, rails shared
    top.insert(kdb.CellInstArray(cell.cell_index(), tr))


def width(cell: kdb.Cell, layout: kdb.Layout) -> int:
    t = tech()
    b = cell.bbox(layout.layer(*t.layer("prBoundary")))
    return b.width()


def between_taps(layout: kdb.Layout, cell: kdb.Cell, tap: kdb.Cell, name: str | None = None) -> kdb.Cell:
    H = tech().frame.height
    top = layout.create_cell(name or f"TAPS_{cell.name}")
    x = 0
    for c in (tap, cell, tap):
        _place(top, c, x, 0, H)
        x += width(c, layout)
    return top


def _fill_to(layout: kdb.Layout, fills: list[kdb.Cell], w: int) -> list[kdb.Cell]:
    """Fill cells that add up to width w (largest first)."""
    out = []
    for f in sorted(fills, key=lambda c: -width(c, layout)):
        fw = width(f, layout)
        while w >= fw:
            out.append(f)
            w -= fw
    if w:
        raise ValueError(f"fills cannot make up {w} dbu")
    return out


def abutment_array(layout: kdb.Layout, cells: list[kdb.Cell], tap: kdb.Cell, rows: int = 3,
                   name: str = "ABUT", fills: list[kdb.Cell] | None = None) -> kdb.Cell:
    t = tech()
    H = t.frame.height
    pitch = t.dbu(t.tap_pitch_max, "tap pitch")
    top = layout.create_cell(name)
    for r in range(rows):
        order = cells[r % len(cells):] + cells[:r % len(cells)]
        x = 0
        last_tap = None
        _place(top, tap, x, r, H)
        last_tap = x
        x += width(tap, layout)
        for c in order:
            w = width(c, layout)
            if x + w - last_tap > pitch - width(tap, layout):
                _place(top, tap, x, r, H)
                last_tap = x
                x += width(tap, layout)
            _place(top, c, x, r, H)
            x += w
        _place(top, tap, x, r, H)
    if fills:
        r0 = rows + (rows % 2)          # start on an unflipped row
        tw = width(tap, layout)
        site = min(width(f, layout) for f in fills)
        for k, c in enumerate(cells):
            w = width(c, layout)
            # fill as wide as the cell, or what the tap pitch leaves beside a wide cell
            room = max(0, min(w, pitch - 2 * tw - w)) // site * site
            pad = _fill_to(layout, fills, room)
            for r, seq in enumerate(([c] + pad, pad + [c], [c] + pad)):
                x = 0
                row = r0 + 3 * k + r
                # every strip of three rows keeps the unflipped/flipped alternation of a block
                for cc in [tap] + seq + [tap]:
                    _place(top, cc, x, row, H)
                    x += width(cc, layout)
    return top


def stack_sequence(k: int, n: int) -> list[int]:
    """Tower k of mirror_stacks, bottom row first: cell k on its own mirror image at both rails
    (k, k, k), then every later cell j between two copies of k. Consecutive rows share a rail,
    VPWR and VGND in turn, so over all towers every unordered pair of cells (a cell with itself
    too) faces across the VPWR rail once and across the VGND rail once, whichever the first row's
    orientation."""
    seq = [k, k, k]
    for j in range(k + 1, n):
        seq += [j, k]
    return seq


def mirror_stacks(layout: kdb.Layout, cells: list[kdb.Cell], tap: kdb.Cell,
                  name: str = "MIRROR_STACKS") -> kdb.Cell:
    """The towers of stack_sequence one above the other in one column of rows (row 0 unflipped,
    then alternating); each row is tap, cell, tap, so every cell sits between two taps as a
    placer leaves it, its left edge aligned with the cells above and below."""
    H = tech().frame.height
    top = layout.create_cell(name)
    row = 0
    for k in range(len(cells)):
        for c in stack_sequence(k, len(cells)):
            x = 0
            for part in (tap, cells[c], tap):
                _place(top, part, x, row, H)
                x += width(part, layout)
            row += 1
    return top
