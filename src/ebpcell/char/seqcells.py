"""What a sequential cell is, for the benches: its pins and how it stores.

A cell's behaviour comes from Cell.seq of the registry (ebpcell.cells.library). Accepted forms:

  latch:  {"type": "latch", "enable": "GATE", "data": "D", "q": "Q"}            positive level
  ff:     {"type": "ff", "clock": "CLK", "data": "D", "q": "Q"}                 positive edge
  celem:  {"type": "celem", "inputs": ["A", "B"], "out": "Y", "inverting": True}
          (the registry's current spelling {"type": "celement", ..., "q": "Y"} is read too)

Error-detecting cells add  "err": "ERR", "err_window": "after" | "before" | "upset":
  after  -- ERR rises when D changes AFTER the clock's active edge (GATE/CLK rising), inside the
            detection window (Razor-type edff: until CLK falls; transition-detecting tdlat:
            after its mask delay, until GATE falls), and reads high through the low phase;
  before -- ERR rises when D changes shortly BEFORE the active edge, later than the canary's
            margin (canary flop: a delayed copy of D misses the edge the main flop still makes);
  upset  -- ERR reports a disagreement of interlocked storage nodes (dicedff), not a timing
            event: the benches only check that it stays low in normal operation;
and "err_late": ns from the edge at which D is certainly inside the window (negative = before);
the functional bench changes D there and expects ERR (defaults: DEFAULTS, else LATE_DEFAULT).
A registered seq with "err" but no "err_window"/"err_late" takes them from DEFAULTS.

Until the lead registers a cell, its description comes from DEFAULTS below and its pins from
its schematic (schematics/ebpcell__<base>.spice), so the benches run on unregistered cells too.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..tech import tech

TYPES = ("latch", "ff", "celem")
SUPPLY_PINS = ("VGND", "VNB", "VPB", "VPWR")
# ns from the active edge at which a late D change is certainly inside the ERR window
LATE_DEFAULT = {"after": 0.3, "before": -0.05, "upset": 0.0}

_LATCH = {"type": "latch", "enable": "GATE", "data": "D", "q": "Q"}
_FF = {"type": "ff", "clock": "CLK", "data": "D", "q": "Q"}
DEFAULTS: dict[str, dict] = {
    "dlat_1": _LATCH, "dicelat_1": _LATCH, "tpdicelat_1": _LATCH, "cgclat_1": _LATCH,
    "celem2_1": {"type": "celem", "inputs": ["A", "B"], "out": "Y", "inverting": True},
    # from the schematics' headers: edff's shadow window is the high phase (late = 0.3 ns after
    # the edge); canarydff's delay element is 0.39/0.57 ns (late = 0.45 ns before the edge: inside its
    # measured ERR window at tt and ss, -0.80..-0.13 and -1.33..-0.21 ns, and after
    # the main flop's setup); tdlat masks transitions for a delay after GATE rises (four
    # long-channel inverters, ~1 ns) and detects until GATE falls (late = 2.5 ns)
    "dicedff_1": {**_FF, "err": "ERR", "err_window": "upset"},
    "edff_1": {**_FF, "err": "ERR", "err_window": "after", "err_late": 0.3},
    "edff_2": {**_FF, "err": "ERR", "err_window": "after", "err_late": 0.3},
    "canarydff_1": {**_FF, "err": "ERR", "err_window": "before", "err_late": -0.45},
    "tdlat_1": {**_LATCH, "err": "ERR", "err_window": "after", "err_late": 2.5},
}


@dataclass(frozen=True)
class Seq:
    base: str
    type: str                   # latch | ff | celem
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    q: str                      # the stored output
    data: str = ""              # latch/ff
    clock: str = ""             # latch: enable; ff: clock
    err: str = ""               # error output, if any
    err_window: str = ""        # after | before
    err_late: float = 0.0       # ns from the active edge
    inverting: bool = False     # celem: Y = !A when the inputs agree
    cell_name: str = ""         # subckt name when it is not ours (a kit cell on the same bench)

    @property
    def name(self) -> str:
        return self.cell_name or tech().template.prefix + self.base

    @property
    def kind(self) -> str:
        return {"latch": "latch", "ff": "flop", "celem": "celem"}[self.type]


def normalise(base: str, seq: dict, inputs: list[str], outputs: list[str]) -> Seq:
    """A Seq from a Cell.seq dict; any missing or unknown field is an error naming it."""
    typ = {"celement": "celem"}.get(seq.get("type"), seq.get("type"))
    if typ not in TYPES:
        raise ValueError(f"cell {base}: seq type {seq.get('type')!r}; known: {', '.join(TYPES)}")
    ins, outs = tuple(inputs), tuple(outputs)

    def pin(key, among, what):
        p = seq.get(key)
        if p not in among:
            raise ValueError(f"cell {base}: seq[{key!r}]={p!r} is not one of its {what} ({', '.join(among)})")
        return p
    if typ == "celem":
        cin = tuple(seq.get("inputs", ()))
        if len(cin) < 2 or any(p not in ins for p in cin):
            raise ValueError(f"cell {base}: seq['inputs']={list(cin)} must name two or more of its inputs ({', '.join(ins)})")
        q = pin("out" if "out" in seq else "q", outs, "outputs")
        return Seq(base, typ, ins, outs, q, inverting=bool(seq.get("inverting", False)))
    clock = pin("enable" if typ == "latch" else "clock", ins, "inputs")
    data = pin("data", ins, "inputs")
    q = pin("q", outs, "outputs")
    err = seq.get("err", "")
    win, late = "", 0.0
    if err:
        pin("err", outs, "outputs")
        known = DEFAULTS.get(base, {})
        win = seq.get("err_window", known.get("err_window") if known.get("err") == err else None)
        if win not in LATE_DEFAULT:
            raise ValueError(f"cell {base}: seq['err_window']={win!r}; known: {', '.join(LATE_DEFAULT)}")
        late = float(seq.get("err_late", known.get("err_late", LATE_DEFAULT[win])))
        if win != "upset" and (late > 0) != (win == "after"):
            raise ValueError(f"cell {base}: seq['err_late']={late} ns must be {'after (>0)' if win == 'after' else 'before (<0)'} "
                             "the active edge for its err_window")
    extra = sorted(set(ins) - {clock, data})
    if extra:
        raise ValueError(f"cell {base}: inputs {', '.join(extra)} have no role in its seq description")
    return Seq(base, typ, ins, outs, q, data, clock, err, win, late)


def describe(base_or_cell) -> Seq:
    """The Seq of a registered cell (a Cell or a base/full name), else of an unregistered cell
    from DEFAULTS and its schematic's port list."""
    from ..cells import library
    if not isinstance(base_or_cell, str):
        from dataclasses import replace
        c = base_or_cell
        s = normalise(c.base, c.seq or DEFAULTS.get(c.base, {}), c.inputs, c.outputs)
        return s if c.name == s.name else replace(s, cell_name=c.name)
    prefix = tech().template.prefix
    base = base_or_cell[len(prefix):] if base_or_cell.startswith(prefix) else base_or_cell
    reg = library.cells()
    if base in reg and reg[base].seq:
        return describe(reg[base])
    if base not in DEFAULTS:
        known = sorted(set(DEFAULTS) | {b for b, c in reg.items() if c.seq})
        raise ValueError(f"cell {base_or_cell!r} is not a sequential cell; known: {', '.join(known)}")
    ins, outs = schematic_pins(base)
    return normalise(base, DEFAULTS[base], ins, outs)


def schematic_pins(base: str) -> tuple[list[str], list[str]]:
    """(inputs, outputs) of a cell from its schematic: port order is inputs,
    outputs, supplies; the seq description says which are outputs."""
    from ..cells.schematic import read_schematic
    ports = [p for p in read_schematic(tech().template.prefix + base).ports if p not in SUPPLY_PINS]
    d = DEFAULTS[base]
    outs = [p for p in ports if p in (d.get("q"), d.get("out"), d.get("err"))]
    return [p for p in ports if p not in outs], outs


def foreign(cell_name: str, seq: dict, inputs: list[str], outputs: list[str]) -> Seq:
    """The Seq of a cell that is not ours (e.g. a kit cell simulated as a reference) under its
    own subckt name."""
    from dataclasses import replace
    return replace(normalise(cell_name, seq, inputs, outputs), cell_name=cell_name)
