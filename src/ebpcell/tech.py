"""The rule table: layers, design rules, template and devices, loaded from sky130.toml.

Everything that draws or checks reads its numbers here; no design-rule value is written anywhere
else in the package. Values are kept in um (floats) and converted to database units (integers,
1 nm) by :func:`dbu`, which also refuses a value off the manufacturing grid.
"""
from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

TABLE = Path(__file__).with_name("sky130.toml")


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    polarity: str          # "n" or "p"
    implant: str           # nsdm / psdm
    well: str              # "" or nwell
    vt_layer: str          # "" / lvtn / hvtp
    w_min: float           # per finger (difftap.2)
    l_min: float           # poly.1a
    w_total_max: float     # w x nf: the widest of the kit's model bins
    l_max: float           # the longest of the kit's model bins


@dataclass(frozen=True)
class Template:
    prefix: str
    site_name: str
    site_width: float
    tracks: int
    track_pitch: float
    track_offset: float
    column_offset: float
    rail_layer: str
    rail_width: float
    tap_sites: int
    well_boundary: float
    gate_rows: list
    ndiff_bottom: float
    pdiff_top: float

    @property
    def height(self) -> float:
        return round(self.tracks * self.track_pitch, 6)


class Tech:
    def __init__(self, path: Path = TABLE):
        with open(path, "rb") as f:
            self.data = tomllib.load(f)
        self.path = path
        proc = self.data["process"]
        self.dbu_um: float = proc["dbu"]
        self.grid: float = proc["grid"]
        self.grid_dbu = round(self.grid / self.dbu_um)
        self.coord_max: int = proc["coord_max"]
        self.port_attribute: int = proc["port_attribute"]
        self.rules: dict[str, tuple[float, str]] = {k: (float(v[0]), v[1]) for k, v in self.data["rules"].items()}
        self.devices: dict[str, Device] = {k: Device(name=k, **v) for k, v in self.data["devices"].items()}
        self.template = Template(**self.data["template"])
        self.latchup = self.data["latchup"]

    # -- layers ---------------------------------------------------------------------------------
    def layer(self, name: str, purpose: str = "drawing") -> tuple[int, int]:
        layers = self.data["layers"]
        if name not in layers:
            raise ValueError(f"unknown layer {name!r}; known layers: {', '.join(sorted(layers))}")
        if purpose not in layers[name]:
            raise ValueError(f"layer {name!r} has no {purpose!r} purpose; it has {', '.join(layers[name])}")
        ld = layers[name][purpose]
        return int(ld[0]), int(ld[1])

    @property
    def layer_names(self) -> list[str]:
        return list(self.data["layers"])

    # -- rules ----------------------------------------------------------------------------------
    def rule(self, name: str) -> float:
        if name not in self.rules:
            raise KeyError(f"rule {name!r} is not in the rule table {self.path.name}")
        return self.rules[name][0]

    def r(self, name: str) -> int:
        """A rule value in database units."""
        return self.dbu(self.rule(name), name)

    def device(self, name: str) -> Device:
        if name not in self.devices:
            raise ValueError(f"device={name!r} is not a known device; known: {', '.join(self.devices)}")
        return self.devices[name]

    # -- units ----------------------------------------------------------------------------------
    def dbu(self, um: float, what: str = "value") -> int:
        """um -> database units; raises ValueError naming `what` if the value is not a finite number,
        lies beyond the database's coordinate range or is off the manufacturing grid."""
        finite(um, what)
        d = um / self.dbu_um
        if abs(d) > self.coord_max:
            raise ValueError(f"{what}={um:.12g} um is beyond the layout's coordinate range "
                             f"+-{self.um(self.coord_max):.3f} um (32-bit coordinates of {self.dbu_um:g} um)")
        di = round(d)
        if abs(d - di) > 1e-6 or di % self.grid_dbu:
            raise ValueError(f"{what}={um:g} um is off the {self.grid:g} um manufacturing grid (x.1b)")
        return di

    def extent(self, dbu: int, what: str) -> int:
        """A drawn extent (dbu) that must stay inside the database's coordinate range; `what` says
        which parameters made it."""
        if abs(dbu) > self.coord_max:
            raise ValueError(f"{what} makes an extent of {self.um(dbu):.12g} um, beyond the layout's coordinate "
                             f"range +-{self.um(self.coord_max):.3f} um (32-bit coordinates of {self.dbu_um:g} um)")
        return dbu

    def snap_up(self, dbu: int | float) -> int:
        """Round a database-unit length up to the manufacturing grid."""
        g = self.grid_dbu
        return int(math.ceil(round(dbu, 6) / g) * g)

    def um(self, dbu: int) -> float:
        return round(dbu * self.dbu_um, 6)

    # -- derived template numbers (all from rules) ----------------------------------------------
    @cached_property
    def edge_keepout(self) -> dict[str, int]:
        """Keep-out of each layer from the left/right cell edges, so abutting cells stay legal:
        half the layer's spacing rule, rounded up to the grid."""
        half = lambda r: self.snap_up(self.r(r) / 2)
        return {
            "diff": half("difftap.3"),
            "tap": half("difftap.3"),
            "poly": half("poly.2"),
            "li1": half("li.3"),
            "met1": half("m1.2"),
            "met2": half("m2.2"),
            # diffusion that an implant island must still enclose by nsd.5a
            "diff_in_implant": self.frame.implant_inset + self.r("nsd.5a"),
            "licon1": half("licon.2"),
            "mcon": half("ct.2"),
        }

    @cached_property
    def tap_pitch_max(self) -> float:
        """Largest horizontal distance (um) between tap cells in a row, from the latch-up rule.

        A point of the row lies at most half the pitch from the nearest tap cell; that half must
        stay below the rule's distance less the margin (sites) kept for the tap cell's width."""
        t = self.template
        half = self.latchup["max_distance"] - self.latchup["margin_sites"] * t.site_width
        sites = int(math.floor(2 * half / t.site_width))
        return round(sites * t.site_width, 6)

    @cached_property
    def cell_width_max(self) -> float:
        """Widest logic cell (um): what a row keeps between two tap cells tap_pitch_max apart."""
        t = self.template
        return round(self.tap_pitch_max - t.tap_sites * t.site_width, 6)


    @cached_property
    def frame(self) -> "Frame":
        return Frame.derive(self)


@dataclass(frozen=True)
class Frame:
    """The vertical plan of every logic cell, in dbu, derived from the template and the rules."""
    height: int
    rail_half: int          # met1 rail half width
    li_rail_half: int       # li1 rail half width (li.1 / 2)
    nwell_bottom: int
    nwell_top: int          # beyond the cell top by difftap.8, so p+ diff near the top stays enclosed
    nsdm_top: int
    psdm_bottom: int        # psdm slab bottom: licon.9 clear of every gate contact
    hvtp_bottom: int        # hvtp slab bottom: hvtp.3 below the lowest p diffusion
    npc_bottom: int
    npc_top: int
    ndiff_bottom: int
    ndiff_top_max: int      # npc.4 below the npc band
    pdiff_bottom_min: int   # licon.9 + psd.5a above every gate contact
    pdiff_top: int
    implant_inset: int      # nsdm/psdm/hvtp stay this far inside every cell edge (half of nsd.2/hvtp.2)
    npc_inset: int          # the npc band stays this far inside the left/right edges (half of npc.2)
    row_pitch: int          # router grid (half a track) and column pitch (half a site)
    col_pitch: int
    gate_rows: tuple[int, int]

    @staticmethod
    def derive(t: "Tech") -> "Frame":
        tp = t.template
        H = t.dbu(tp.height, "height")
        row = t.dbu(tp.track_pitch / 2, "row pitch")
        col = t.dbu(tp.site_width / 2, "column pitch")
        cw = t.r("licon.1")
        r0, r1 = tp.gate_rows
        npc_b = r0 * row - cw // 2 - t.r("licon.15")
        npc_t = r1 * row + cw // 2 + t.r("licon.15")
        licon_top = r1 * row + cw // 2
        f = Frame(height=H, rail_half=t.dbu(tp.rail_width, "rail_width") // 2, li_rail_half=t.r("li.1") // 2,
                  nwell_bottom=t.dbu(tp.well_boundary, "well_boundary"), nwell_top=H + t.r("difftap.8"),
                  nsdm_top=t.dbu(tp.well_boundary, "well_boundary"),
                  psdm_bottom=licon_top + t.r("licon.9"),
                  hvtp_bottom=licon_top + t.r("licon.9") + t.r("nsd.5a") - t.r("hvtp.3"),
                  npc_bottom=npc_b, npc_top=npc_t,
                  ndiff_bottom=t.dbu(tp.ndiff_bottom, "ndiff_bottom"),
                  ndiff_top_max=npc_b - t.r("npc.4"),
                  pdiff_bottom_min=licon_top + t.r("licon.9") + t.r("nsd.5a"),
                  pdiff_top=t.dbu(tp.pdiff_top, "pdiff_top"),
                  implant_inset=t.snap_up(max(t.r("nsd.2"), t.r("hvtp.2"), t.r("lvtn.2")) / 2),
                  npc_inset=t.snap_up(t.r("npc.2") / 2),
                  row_pitch=row, col_pitch=col, gate_rows=(r0, r1))
        # the plan must respect the well rules it relies on
        if f.ndiff_top_max + t.r("difftap.9") > f.nwell_bottom:
            raise ValueError("template: n diffusion may come closer to the nwell than difftap.9")
        if f.pdiff_bottom_min - t.r("difftap.8") < f.nwell_bottom:
            raise ValueError("template: p diffusion may lie less than difftap.8 inside the nwell")
        if f.nsdm_top > f.psdm_bottom:
            raise ValueError("template: nsdm and psdm slabs overlap")
        # implant and threshold islands stay inside the cell by implant_inset, so the islands of
        # any two placed cells are at least nsd.2/hvtp.2 apart, whatever the neighbours are
        if f.ndiff_bottom - t.r("nsd.5a") < f.implant_inset:
            raise ValueError("template: ndiff_bottom leaves no room for nsd.5a inside the implant inset")
        if f.pdiff_top + max(t.r("nsd.5a"), t.r("hvtp.3")) > H - f.implant_inset:
            raise ValueError("template: pdiff_top leaves no room for psd.5a/hvtp.3 inside the implant inset")
        return f


def finite(v, what: str) -> float:
    """v as a float; nan and inf are refused naming `what` (they would pass a < or > check)."""
    if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v):
        raise ValueError(f"{what}={v!r} must be a finite number")
    return float(v)


_TECH: Tech | None = None


def tech() -> Tech:
    global _TECH
    if _TECH is None:
        _TECH = Tech()
    return _TECH
