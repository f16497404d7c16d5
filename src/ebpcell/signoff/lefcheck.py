"""LEF against layout: every pin rectangle of the LEF must lie on a GDS shape of the same layer
that belongs to the net of the same name (metal pins: by KLayout connectivity and the pin
labels; well pins: on the well shape that carries the label), and every metal shape of the
layout must be in the LEF, as a pin or an obstruction: metal the LEF leaves out is metal a
router may route another net over. (Measured: with the first rule alone, every pin rectangle
shrunk by one 5 nm grid step passed, and so did one moved 5 nm onto the rest of its own net.)
The cell size must equal the layout's boundary."""
from __future__ import annotations

import re

import klayout.db as kdb

from ..tech import tech
from ..views.layout_nets import METALS, cell_nets


def parse_lef(text: str) -> dict[str, dict]:
    macros = {}
    for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1\s*$", text, re.M | re.S):
        name, body = m.group(1), m.group(2)
        size = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", body)
        pins, obs = {}, []
        for o in re.finditer(r"^  OBS\n(.*?)^  END\s*$", body, re.M | re.S):
            obs += _rects(o.group(1))
        for p in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1\s*$", body, re.M | re.S):
            pins[p.group(1)] = _rects(p.group(2))
        macros[name] = {"size": (float(size.group(1)), float(size.group(2))) if size else None,
                        "pins": pins, "obs": obs}
    return macros


def _rects(text: str) -> list[tuple[str, kdb.Box]]:
    """(layer, box in nm) of each RECT of a PORT or OBS block."""
    rects, layer = [], None
    for line in text.splitlines():
        s = line.split()
        if s[:1] == ["LAYER"]:
            layer = s[1]
        elif s[:1] == ["RECT"]:
            x1, y1, x2, y2 = (round(float(v) * 1000) for v in s[1:5])
            rects.append((layer, kdb.Box(x1, y1, x2, y2)))
    return rects


def check_macro(macro: dict, layout: kdb.Layout, cell: kdb.Cell) -> list[str]:
    """Problems (empty when the LEF macro agrees with the layout)."""
    t = tech()
    errs = []
    bnd = cell.bbox(layout.layer(*t.layer("prBoundary")))
    if macro["size"] is None or (round(macro["size"][0] * 1000), round(macro["size"][1] * 1000)) != (bnd.width(), bnd.height()):
        errs.append(f"{cell.name}: SIZE {macro['size']} differs from the boundary {bnd}")
    nets = cell_nets(layout, cell)
    for pin, rects in macro["pins"].items():
        if not rects:
            errs.append(f"{cell.name}: pin {pin} has no shapes")
        for layer, box in rects:
            if layer in METALS:
                on = nets.shapes(pin, layer)
            elif layer in ("nwell", "pwell"):
                lbl = [s.text.position() for s in cell.shapes(layout.layer(*t.layer(layer, "label"))).each()
                       if s.is_text() and s.text.string == pin]
                purpose = "drawing" if layer == "nwell" else "pin"
                reg = kdb.Region(cell.begin_shapes_rec(layout.layer(*t.layer(layer, purpose)))).merged()
                on = kdb.Region([p for p in reg.each() if any(p.inside(q) or p.bbox().contains(q) for q in lbl)])
            else:
                errs.append(f"{cell.name}: pin {pin} on unknown layer {layer}")
                continue
            off = kdb.Region(box) - on
            if not off.is_empty():
                errs.append(f"{cell.name}: pin {pin} rect {box} on {layer} is not on a {layer} shape of net {pin}")
    for m in METALS:
        in_lef = kdb.Region([box for rects in macro["pins"].values() for layer, box in rects if layer == m]
                            + [box for layer, box in macro["obs"] if layer == m])
        left_out = kdb.Region(cell.begin_shapes_rec(layout.layer(*t.layer(m)))) - in_lef
        if not left_out.is_empty():
            errs.append(f"{cell.name}: {m} at {left_out.bbox()} is in no pin and no OBS of the LEF")
    return errs
