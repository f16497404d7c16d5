"""Read the SPICE schematics in schematics/ (the LVS references).

A schematic is one .subckt of sky130_fd_pr devices, written directly as SPICE and not derived from
the layout:

    * ebpcell__inv_1 -- inverter, drive 1 (header comments: purpose, sizing, storage nodes)
    * storage: Q QB          (latches: the storage nodes the SEU tools strike)
    .subckt ebpcell__inv_1 A Y VGND VNB VPB VPWR
    XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1
    .ends

w is the total width (nf fingers of w/nf each), as ngspice and netgen read it.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..tech import tech
from .library import SUPPLIES, TAP_SUPPLIES

SCHEMATICS = Path(__file__).resolve().parents[3] / "schematics"


@dataclass(frozen=True)
class Mos:
    name: str
    d: str
    g: str
    s: str
    b: str
    device: str        # nfet_01v8, ...
    w: float           # total width, um
    l: float
    nf: int

    @property
    def polarity(self) -> str:
        return tech().device(self.device).polarity

    @property
    def w_finger(self) -> float:
        return round(self.w / self.nf, 6)


@dataclass
class Schematic:
    name: str
    ports: list[str]
    devices: list[Mos]
    path: Path
    storage: list[str] = field(default_factory=list)
    header: str = ""

    def device(self, name: str) -> Mos:
        for m in self.devices:
            if m.name == name:
                return m
        raise ValueError(f"{self.name}: no device {name!r} in {self.path.name}")

    @property
    def nets(self) -> set[str]:
        return {n for m in self.devices for n in (m.d, m.g, m.s, m.b)}


def schematic_path(cell: str) -> Path:
    return SCHEMATICS / f"{cell}.spice"


def read_schematic(cell: str, path: Path | None = None, allow_empty: bool = False) -> Schematic:
    """Parse the schematic of `cell` (full name, with the library prefix). allow_empty: a cell
    with no devices (tap, fill) is legal."""
    p = path or schematic_path(cell)
    if not p.is_file():
        raise ValueError(f"cell {cell!r} has no schematic: {p} is missing")
    text = p.read_text()
    lines = re.sub(r"\n\+", " ", text).splitlines()
    header = "\n".join(l for l in lines if l.startswith("*"))
    storage = []
    for l in lines:
        m = re.match(r"\*\s*storage:\s*(.*)", l, re.I)
        if m:
            storage = m.group(1).split()
    sub = [l for l in lines if l.lower().startswith(".subckt")]
    if len(sub) != 1:
        raise ValueError(f"{p.name}: expected one .subckt, found {len(sub)}")
    toks = sub[0].split()
    name, ports = toks[1], toks[2:]
    if name != cell:
        raise ValueError(f"{p.name}: subckt is named {name!r}, expected {cell!r}")
    for s in (SUPPLIES if not allow_empty else TAP_SUPPLIES):
        if s not in ports:
            raise ValueError(f"{p.name}: supply pin {s} missing from the port list")
    t = tech()
    models = {d.model: k for k, d in t.devices.items()}
    devs = []
    for l in lines:
        if not l or l[0] in "*." or not l.strip():
            continue
        toks = l.split()
        if toks[0][0].upper() != "X":
            raise ValueError(f"{p.name}: only X (subcircuit) device lines are allowed: {l!r}")
        if len(toks) < 6 or toks[5] not in models:
            raise ValueError(f"{p.name}: {toks[0]} is not one of {', '.join(models)}")
        params = dict(kv.split("=", 1) for kv in toks[6:])
        for k in ("w", "l"):
            if k not in params:
                raise ValueError(f"{p.name}: {toks[0]} has no {k}=")
        m = Mos(name=toks[0], d=toks[1], g=toks[2], s=toks[3], b=toks[4], device=models[toks[5]],
                w=float(params["w"]), l=float(params["l"]), nf=int(params.get("nf", 1)))
        body = "VNB" if m.polarity == "n" else "VPB"
        if m.b != body:
            raise ValueError(f"{p.name}: {m.name} body is {m.b}, must be {body}")
        devs.append(m)
    if not devs and not allow_empty:
        raise ValueError(f"{p.name}: no devices")
    missing = [n for n in storage if n not in {x for m in devs for x in (m.d, m.g, m.s)}]
    if missing:
        raise ValueError(f"{p.name}: storage node(s) {', '.join(missing)} are not nets of the schematic")
    return Schematic(name=name, ports=ports, devices=devs, path=p, storage=storage, header=header)
