"""LEF of the library, made from the drawn layout: our SITE, then one MACRO per cell with its
pins (every li1/met1/met2 shape of the pin's net, as the layout connects them) and OBS (every
other metal shape). Coordinates in um with three decimals; order is fixed, no time stamps.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from ..tech import tech
from .layout_nets import METALS, cell_nets, rectangles

CLASS = {"tap": "CORE WELLTAP", "fill": "CORE SPACER", "tie": "CORE", "comb": "CORE", "latch": "CORE", "flop": "CORE"}
SUPPLY = {"VPWR": "POWER", "VGND": "GROUND", "VPB": "POWER", "VNB": "GROUND"}


def _um(v: int) -> str:
    return f"{v / 1000:.3f}"


def _rect(b: kdb.Box) -> str:
    return f"RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;"


def site_lef() -> str:
    t = tech().template
    return (f"SITE {t.site_name}\n  SYMMETRY Y ;\n  CLASS CORE ;\n"
            f"  SIZE {t.site_width:.3f} BY {t.height:.3f} ;\nEND {t.site_name}\n")


def macro_lef(cell_def, drawn) -> str:
    """cell_def: library Cell; drawn: its drawn object (.layout, .cell)."""
    t = tech()
    ly, cell = drawn.layout, drawn.cell
    bnd = cell.bbox(ly.layer(*t.layer("prBoundary")))
    nets = cell_nets(ly, cell)
    lines = [f"MACRO {cell.name}", f"  CLASS {CLASS[cell_def.kind]} ;", f"  FOREIGN {cell.name} ;",
             "  ORIGIN 0.000 0.000 ;", f"  SIZE {_um(bnd.width())} BY {_um(bnd.height())} ;",
             "  SYMMETRY X Y ;", f"  SITE {t.template.site_name} ;"]
    pin_nets = set()
    signals = list(cell_def.inputs) + list(cell_def.outputs)
    for p in signals:
        if p not in nets.nets:
            raise ValueError(f"{cell.name}: pin {p} has no labelled shape in the layout")
        direction = "INPUT" if p in cell_def.inputs else "OUTPUT"
        lines += [f"  PIN {p}", f"    DIRECTION {direction} ;", "    USE SIGNAL ;", "    PORT"]
        for m in METALS:
            rs = rectangles(nets.shapes(p, m))
            if rs:
                lines.append(f"      LAYER {m} ;")
                lines += [f"        {_rect(b)}" for b in rs]
        lines += ["    END", f"  END {p}"]
        pin_nets.add(p)
    # supplies: the met1 rails (VPWR, VGND) and the wells (VPB on nwell, VNB on pwell)
    for s in ("VGND", "VNB", "VPB", "VPWR"):
        if s in ("VPWR", "VGND"):
            rail = kdb.Region(cell.begin_shapes_rec(ly.layer(*t.layer("met1", "pin"))))
            lbl = [sh for sh in cell.shapes(ly.layer(*t.layer("met1", "label"))).each() if sh.is_text() and sh.text.string == s]
            if not lbl:
                raise ValueError(f"{cell.name}: no {s} label")
            pt = lbl[0].text.position()
            shapes = [b for b in rectangles(rail) if b.contains(pt)]
            layer = "met1"
        else:
            if cell_def.kind == "tap":
                continue              # the tap joins its wells to the rails: no separate well pins
            lname = "nwell" if s == "VPB" else "pwell"
            lbl = [sh for sh in cell.shapes(ly.layer(*t.layer(lname, "label"))).each() if sh.is_text() and sh.text.string == s]
            if not lbl:
                raise ValueError(f"{cell.name}: no {s} label on {lname}")
            shapes = rectangles(kdb.Region(cell.begin_shapes_rec(ly.layer(*t.layer(lname, "pin")))))
            layer = lname
        lines += [f"  PIN {s}", "    DIRECTION INOUT ;", f"    USE {SUPPLY[s]} ;", "    PORT",
                  f"      LAYER {layer} ;"] + [f"        {_rect(b)}" for b in shapes] + ["    END", f"  END {s}"]
    # obstructions: all metal that is not part of a signal pin or a rail pin shape
    obs = []
    rails = kdb.Region(cell.begin_shapes_rec(ly.layer(*t.layer("met1", "pin"))))
    for m in METALS:
        reg = kdb.Region()
        for name, layers in sorted(nets.nets.items()):
            if name in pin_nets or m not in layers:
                continue
            reg += layers[m]
        if m == "met1":
            reg -= rails
        rs = rectangles(reg)
        if rs:
            obs.append(f"    LAYER {m} ;")
            obs += [f"      {_rect(b)}" for b in rs]
    # cuts (mcon, via) of every net: the router must keep its own vias at cut spacing (mcon.2,
    # via.2) from them, and it sees only what the LEF shows
    for cut in ("mcon", "via"):
        rs = rectangles(kdb.Region(cell.begin_shapes_rec(ly.layer(*t.layer(cut)))))
        if rs:
            obs.append(f"    LAYER {cut} ;")
            obs += [f"      {_rect(b)}" for b in rs]
    if obs:
        lines += ["  OBS"] + obs + ["  END"]
    lines.append(f"END {cell.name}")
    return "\n".join(lines) + "\n"


def library_lef(entries: list[tuple[object, object]]) -> str:
    head = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
            "# ebpcell: SKY130 12-track hardened-sequential library. Generated from the layout by",
            "# ebpcell.views.lef; use with the kit's technology LEF (sky130_fd_sc_hd__nom.tlef).", ""]
    body = [site_lef()] + [macro_lef(c, d) for c, d in entries]
    return "\n".join(head) + "\n".join(body) + "\nEND LIBRARY\n"


def write_lef(entries, path: Path) -> Path:
    from ..files import atomic_write
    text = library_lef(entries)
    atomic_write(Path(path), lambda p: p.write_text(text))
    return Path(path)
