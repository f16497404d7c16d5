"""Small drawing helpers on top of klayout.db: a canvas that puts rectangles and labels on the
kit's layers by name, and contact-array arithmetic. All lengths here are database units (1 nm)."""
from __future__ import annotations

import klayout.db as kdb

from .tech import Tech, tech


def box(x1: int, y1: int, x2: int, y2: int) -> kdb.Box:
    return kdb.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


class Canvas:
    """Draws into one cell of a layout, by kit layer name."""

    def __init__(self, layout: kdb.Layout, cell: kdb.Cell, t: Tech | None = None):
        self.layout = layout
        self.cell = cell
        self.t = t or tech()

    def li(self, name: str, purpose: str = "drawing") -> int:
        l, d = self.t.layer(name, purpose)
        return self.layout.layer(l, d)

    def rect(self, name: str, b: kdb.Box, purpose: str = "drawing") -> kdb.Box:
        if b.empty() or b.width() <= 0 or b.height() <= 0:
            raise ValueError(f"empty {name} rectangle {b}")
        self.cell.shapes(self.li(name, purpose)).insert(b)
        return b

    def region(self, name: str, purpose: str = "drawing") -> kdb.Region:
        return kdb.Region(self.cell.begin_shapes_rec(self.li(name, purpose)))

    def pin(self, name: str, b: kdb.Box, text: str) -> None:
        """A pin as the kit draws it: the shape on the pin purpose and a text on the label purpose."""
        self.rect(name, b, "pin")
        self.label(name, text, b.center())

    def label(self, name: str, text: str, at: kdb.Point) -> None:
        self.cell.shapes(self.li(name, "label")).insert(kdb.Text(text, kdb.Trans(at)))

    def bbox(self, name: str | None = None) -> kdb.Box:
        if name is None:
            return self.cell.bbox()
        return self.cell.bbox(self.li(name))


def _top_texts(layout: kdb.Layout, cell: kdb.Cell) -> list[kdb.Shape]:
    """Every text of `cell` itself, on any layer (texts in child cells belong to those cells)."""
    return [s for li in layout.layer_indexes() for s in cell.shapes(li).each() if s.is_text()]


def text_names(layout: kdb.Layout, cell: kdb.Cell) -> set[str]:
    """The strings of the cell's own texts."""
    return {s.text.string for s in _top_texts(layout, cell)}


def declare_ports(layout: kdb.Layout, cell: kdb.Cell, order: list[str] | tuple[str, ...],
                  t: Tech | None = None) -> None:
    """Declare `order` as the cell's ports, in that order: every text of the cell that names a
    port carries GDS property `port_attribute` (the rule table's) = the port's position, 1 first;
    every other text of the cell loses it. A port named twice, or with no text, is an error."""
    key = (t or tech()).port_attribute
    if len(set(order)) != len(order):
        raise ValueError(f"{cell.name}: a port is named twice in {' '.join(order)}")
    texts = _top_texts(layout, cell)
    missing = [p for p in order if not any(s.text.string == p for s in texts)]
    if missing:
        raise ValueError(f"{cell.name}: port {', '.join(missing)} has no text to declare it on")
    pos = {p: k + 1 for k, p in enumerate(order)}
    for s in texts:
        if s.text.string in pos:
            s.set_property(key, str(pos[s.text.string]))
        elif s.property(key) is not None:
            s.delete_property(key)


def declared_ports(layout: kdb.Layout, cell: kdb.Cell, t: Tech | None = None) -> list[str]:
    """The cell's ports in the order its texts declare them (see declare_ports); [] when no text
    declares one. Two names at one position, one name at two positions, a gap in the positions or
    a position that is not a whole number from 1 is an error (ValueError): the declaration is
    garbled, and no order can be read from it."""
    key = (t or tech()).port_attribute
    at: dict[int, set[str]] = {}
    of: dict[str, set[int]] = {}
    for s in _top_texts(layout, cell):
        v = s.property(key)
        if v is None:
            continue
        try:
            k = int(str(v))
        except ValueError:
            raise ValueError(f"{cell.name}: text {s.text.string!r} declares port position {v!r}, "
                             f"not a whole number") from None
        if k < 1:
            raise ValueError(f"{cell.name}: text {s.text.string!r} declares port position {k}; positions start at 1")
        at.setdefault(k, set()).add(s.text.string)
        of.setdefault(s.text.string, set()).add(k)
    clash = {k: sorted(v) for k, v in at.items() if len(v) > 1}
    if clash:
        raise ValueError(f"{cell.name}: texts {' and '.join(', '.join(v) for v in clash.values())} "
                         f"declare one port position ({', '.join(map(str, sorted(clash)))})")
    twice = {p: sorted(v) for p, v in of.items() if len(v) > 1}
    if twice:
        raise ValueError(f"{cell.name}: port {', '.join(twice)} is declared at positions "
                         f"{'; '.join(', '.join(map(str, v)) for v in twice.values())}")
    gap = [k for k in range(1, len(at) + 1) if k not in at]
    if gap:
        raise ValueError(f"{cell.name}: the declared port positions {', '.join(map(str, sorted(at)))} "
                         f"leave out {', '.join(map(str, gap))}")
    return [next(iter(at[k])) for k in sorted(at)]


def fit_count(span: int, size: int, space: int) -> int:
    """How many cuts of `size` at `space` fit in `span` (0 if none)."""
    if span < size:
        return 0
    return (span - size) // (size + space) + 1


def centred_positions(start: int, span: int, n: int, size: int, pitch: int, grid: int) -> list[int]:
    """Lower-left coordinates of n cuts centred in [start, start+span], snapped to the grid."""
    used = size + (n - 1) * pitch
    off = (span - used) // 2
    off -= off % grid
    return [start + off + i * pitch for i in range(n)]


def min_width(b: kdb.Box, wmin: int, grid: int) -> kdb.Box:
    """Grow a box symmetrically until both sides reach wmin."""
    dx = max(0, wmin - b.width())
    dy = max(0, wmin - b.height())
    ex = -(-dx // 2)
    ey = -(-dy // 2)
    ex += (-ex) % grid
    ey += (-ey) % grid
    return b.enlarged(ex, ey)
