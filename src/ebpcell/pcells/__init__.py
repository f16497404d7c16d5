"""ebpcell's own SKY130 primitives as klayout.db PCells, registered in the `ebpcell` library.

Each PCell is a thin PCellDeclarationHelper around a plain drawing function (the function is what
cells and tests call). `PCELLS` maps the PCell name to its declaration class; `draw_pcell` draws any
of them from a parameter dict, checking names and types the same way for the CLI and for Python.
"""
from __future__ import annotations

import math

import klayout.db as kdb

from .fet import GATE_SIDES, draw_fet, draw_fet_guarded, fet_netlist
from .guard_ring import draw_guard_ring
from .poly_contact import draw_poly_contact
from .tap import draw_tap, tap_limits
from .via_stack import draw_via_stack
from ..tech import tech

H = kdb.PCellDeclarationHelper


class FetPCell(H):
    """MOSFET: device, W per finger, L, fingers, dummies, contacts per stripe, gate contact side."""

    def __init__(self):
        super().__init__()
        self.param("device", H.TypeString, "Device", default="nfet_01v8",
                   choices=[(d, d) for d in tech().devices])
        d = tech().device("nfet_01v8")
        self.param("w", H.TypeDouble, "W per finger (um)", default=d.w_min)
        self.param("l", H.TypeDouble, "L (um)", default=d.l_min)
        self.param("nf", H.TypeInt, "Fingers", default=1)
        self.param("dummy", H.TypeBoolean, "Dummy poly at both ends", default=False)
        self.param("contacts", H.TypeString, "Contacts per stripe (count or max)", default="max")
        self.param("gate", H.TypeString, "Gate contact side", default="top",
                   choices=[(s, s) for s in GATE_SIDES])
        self.param("strap", H.TypeBoolean, "Join fingers (li1 source, met1 drain)", default=True)
        self.param("pitch", H.TypeDouble, "Gate pitch (um, 0 = smallest contacted)", default=0)
        self.param("align", H.TypeString, "Contact rows", default="centre",
                   choices=[(a, a) for a in ("centre", "bottom", "top")])
        self.param("guard", H.TypeBoolean, "Guard ring", default=False)
        self.param("labels", H.TypeBoolean, "Pin labels D G S B", default=False)

    def display_text_impl(self):
        return f"fet({self.device} w={self.w:g} l={self.l:g} nf={self.nf})"

    def produce_impl(self):
        draw_fet_guarded(self.layout, self.cell, guard=self.guard, labels=self.labels,
                         device=self.device, w=self.w, l=self.l, nf=self.nf, dummy=self.dummy,
                         contacts=_contacts(self.contacts), gate=self.gate, strap=self.strap,
                         pitch=self.pitch or None, align=self.align)


class TapPCell(H):
    """Substrate tap (kind p: p+ in p-substrate) or well tap (kind n: n+ in n-well)."""

    def __init__(self):
        super().__init__()
        self.param("kind", H.TypeString, "p (substrate) or n (well)", default="p",
                   choices=[("p", "p"), ("n", "n")])
        t = tech()
        side = t.um(max(tap_limits(t)))
        self.param("w", H.TypeDouble, "Width (um)", default=side)
        self.param("h", H.TypeDouble, "Height (um)", default=side)
        self.param("label", H.TypeString, "Pin label", default="")

    def produce_impl(self):
        draw_tap(self.layout, self.cell, kind=self.kind, w=self.w, h=self.h, label=self.label or None)


class GuardRingPCell(H):
    """p+ or n+ (in n-well) contacted ring around an inner box."""

    def __init__(self):
        super().__init__()
        self.param("kind", H.TypeString, "p or n", default="p", choices=[("p", "p"), ("n", "n")])
        site = tech().template.site_width       # default inner box: a few sites square
        self.param("inner_w", H.TypeDouble, "Inner width (um)", default=4 * site)
        self.param("inner_h", H.TypeDouble, "Inner height (um)", default=4 * site)
        self.param("width", H.TypeDouble, "Ring width (um, 0 = minimum)", default=0)
        self.param("label", H.TypeString, "Pin label", default="")

    def produce_impl(self):
        draw_guard_ring_params(self.layout, self.cell, self.kind, self.inner_w, self.inner_h,
                               self.width, self.label)


class PolyContactPCell(H):
    """licon array on a poly pad with npc and li1."""

    def __init__(self):
        super().__init__()
        self.param("rows", H.TypeInt, "Rows", default=1)
        self.param("cols", H.TypeInt, "Columns", default=1)
        self.param("label", H.TypeString, "Pin label", default="")

    def produce_impl(self):
        draw_poly_contact(self.layout, self.cell, rows=self.rows, cols=self.cols, label=self.label or None)


class ViaStackPCell(H):
    """li1 -> met1 -> met2 via stack between a chosen bottom and top layer."""

    def __init__(self):
        super().__init__()
        self.param("bottom", H.TypeString, "Bottom layer", default="li1",
                   choices=[("li1", "li1"), ("met1", "met1")])
        self.param("top", H.TypeString, "Top layer", default="met1",
                   choices=[("met1", "met1"), ("met2", "met2")])
        self.param("rows", H.TypeInt, "Rows", default=1)
        self.param("cols", H.TypeInt, "Columns", default=1)
        self.param("label", H.TypeString, "Pin label", default="")

    def produce_impl(self):
        draw_via_stack(self.layout, self.cell, bottom=self.bottom, top=self.top, rows=self.rows,
                       cols=self.cols, label=self.label or None)


def _contacts(v):
    return v if v == "max" else int(v) if str(v).lstrip("-").isdigit() else v


def draw_guard_ring_params(layout, cell, kind, inner_w, inner_h, width=0, label=""):
    t = tech()
    W, Hh = t.dbu(inner_w, "inner_w"), t.dbu(inner_h, "inner_h")
    return draw_guard_ring(layout, cell, kdb.Box(0, 0, W, Hh), kind=kind,
                           width=None if not width else width, label=label or None)


PCELLS: dict[str, type[H]] = {
    "fet": FetPCell,
    "tap": TapPCell,
    "guard_ring": GuardRingPCell,
    "poly_contact": PolyContactPCell,
    "via_stack": ViaStackPCell,
}


class EbpcellLibrary(kdb.Library):
    """The `ebpcell` PCell library."""

    def __init__(self):
        super().__init__()
        self.description = "ebpcell SKY130 primitives"
        for name, cls in PCELLS.items():
            self.layout().register_pcell(name, cls())
        self.register("ebpcell")


_LIB: EbpcellLibrary | None = None


def library() -> EbpcellLibrary:
    global _LIB
    if _LIB is None:
        _LIB = EbpcellLibrary()
    return _LIB


def parameter_types(name: str) -> dict[str, tuple[int, object]]:
    """name -> {param: (type, default)} of a PCell."""
    if name not in PCELLS:
        raise ValueError(f"unknown PCell {name!r}; known: {', '.join(PCELLS)}")
    return {p.name: (p.type, p.default) for p in PCELLS[name]().get_parameters()}


def coerce(name: str, raw: dict[str, str]) -> dict[str, object]:
    """Turn key=value strings into typed PCell parameters, naming any unknown or malformed key."""
    types = parameter_types(name)
    out = {k: d for k, (_, d) in types.items()}
    for k, v in raw.items():
        if k not in types:
            raise ValueError(f"{name} has no parameter {k!r}; its parameters: {', '.join(types)}")
        ty = types[k][0]
        try:
            if ty == H.TypeDouble:
                out[k] = float(v)
            elif ty == H.TypeInt:
                if str(v).strip().lstrip("-").isdigit():
                    out[k] = int(v)
                else:
                    raise ValueError
            elif ty == H.TypeBoolean:
                if str(v).lower() in ("1", "true", "yes", "on"):
                    out[k] = True
                elif str(v).lower() in ("0", "false", "no", "off"):
                    out[k] = False
                else:
                    raise ValueError
            else:
                out[k] = str(v)
        except ValueError:
            kind = {H.TypeDouble: "a number", H.TypeInt: "a whole number",
                    H.TypeBoolean: "0 or 1"}.get(ty, "a string")
            raise ValueError(f"{k}={v!r} must be {kind}") from None
        if ty == H.TypeDouble and not math.isfinite(out[k]):       # float() takes nan and inf
            raise ValueError(f"{k}={v!r} must be a finite number")
    return out


def draw_pcell(name: str, layout: kdb.Layout, cell: kdb.Cell, params: dict[str, object]):
    """Draw PCell `name` with typed parameters into `cell` through the plain drawing functions."""
    p = dict(params)
    if name == "fet":
        return draw_fet_guarded(layout, cell, guard=p.pop("guard"), labels=p.pop("labels"),
                                device=p["device"], w=p["w"], l=p["l"], nf=p["nf"], dummy=p["dummy"],
                                contacts=_contacts(p["contacts"]), gate=p["gate"], strap=p["strap"],
                                pitch=p["pitch"] or None, align=p["align"])
    if name == "tap":
        return draw_tap(layout, cell, kind=p["kind"], w=p["w"], h=p["h"], label=p["label"] or None)
    if name == "guard_ring":
        return draw_guard_ring_params(layout, cell, p["kind"], p["inner_w"], p["inner_h"], p["width"], p["label"])
    if name == "poly_contact":
        return draw_poly_contact(layout, cell, rows=p["rows"], cols=p["cols"], label=p["label"] or None)
    if name == "via_stack":
        return draw_via_stack(layout, cell, bottom=p["bottom"], top=p["top"], rows=p["rows"],
                              cols=p["cols"], label=p["label"] or None)
    raise ValueError(f"unknown PCell {name!r}; known: {', '.join(PCELLS)}")


def cell_name(name: str, params: dict[str, object]) -> str:
    """A top-cell name made of the PCell name and its parameters (no characters Magic dislikes)."""
    def fmt(v):
        if isinstance(v, bool):
            return str(int(v))
        if isinstance(v, float):
            return f"{v:g}".replace(".", "p").replace("-", "m")
        return str(v).replace(".", "p")
    keys = [k for k in params if k not in ("labels", "label") and not (k in ("pitch", "align") and params[k] in (0, "centre"))]
    return name + "_" + "_".join(f"{k}{fmt(params[k])}" for k in keys)


__all__ = ["PCELLS", "library", "draw_pcell", "coerce", "cell_name", "fet_netlist", "draw_fet",
           "draw_fet_guarded", "draw_tap", "draw_guard_ring", "draw_poly_contact", "draw_via_stack"]
