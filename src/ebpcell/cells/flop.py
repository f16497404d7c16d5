"""Error-detecting sequential cells (Release 3): Razor-style shadow-latch flops, the
transition-detecting latch, the canary flop and the DICE flop with error output.

Same scheme as latch.py: a column placement per cell over its schematic. A clocked
stage's n and p devices with the same clock net are paired in one column (e.g. the master
transmission gate's nfet, gated by CKB, with the master feedback's pfet, also gated by CKB) so
that they share one poly instead of needing two gate contacts in one column.
"""
from .gen import CellSpec, column_spec, generate
from ..char.seqmodels import fields as seq_model   # Verilog body, specify arcs and checks
from .library import Cell, register

FF_SEQ = {"type": "ff", "clock": "CLK", "data": "D", "q": "Q", "err": "ERR"}


def _main_flop(p: str = "") -> list[tuple[str | None, str | None]]:
    """Columns of a master-slave flop built by the schematic's naming (prefix p: "" or "C")."""
    return [(f"XMN{p}MT", f"XMP{p}MFb"), (f"XMN{p}MFb", f"XMP{p}MT"),      # CKB, CK pairs
            (f"XMN{p}MFa", f"XMP{p}MFa"), (f"XMN{p}MI", f"XMP{p}MI"),
            (f"XMN{p}ST", f"XMP{p}SFb"), (f"XMN{p}SFb", f"XMP{p}ST"),
            (f"XMN{p}SFa", f"XMP{p}SFa"), (f"XMN{p}SI", f"XMP{p}SI")]


def _xor(a: str) -> list[tuple[str, str]]:
    """The ERR xor gate, n and p paired by gate net (schematic order: PE1/NE3, PE2/NE2, ...)."""
    return [(f"XMN{a}3", f"XMP{a}1"), (f"XMN{a}1", f"XMP{a}3"), (f"XMN{a}2", f"XMP{a}2"),
            (f"XMN{a}4", f"XMP{a}4")]


CLOCK = [("XMN1", "XMP1"), ("XMN2", "XMP2")]

SPECS: dict[str, tuple] = {}
SPECS["edff_1"] = (
    # the annealed placement (columns="auto", seed 1), fixed here: 38 sites against 42 for the
    # signal-flow order (clock, D, main flop, Q, xor, shadow latch), which now routes with a met1 sliver
    # (met1.1) near the clock columns
    [("XMN3", "XMP3"), ("XMNMI", "XMPMI"), ("XMNMFb", "XMPMT"), ("XMNMT", "XMPMFb"),
     ("XMNMFa", "XMPMFa"), ("XMNSFa", "XMPSFa"), ("XMNST", "XMPSFb"), ("XMNSFb", "XMPST"),
     ("XMN2", "XMP2"), ("XMN1", "XMP1"), ("XMNHT", "XMPHFb"), ("XMNHFb", "XMPHT"),
     ("XMNHFa", "XMPHFa"), ("XMNQ", "XMPQ"), ("XMNSI", "XMPSI"), ("XMNHI", "XMPHI"),
     ("XMNE4", "XMPE4"), ("XMNE2", "XMPE2"), ("XMNE1", "XMPE3"), ("XMNE3", "XMPE1")],
    ["D", "CLK"], ["Q", "ERR"], "flop", {}, FF_SEQ,
    "Razor-style error-detecting flip-flop (shadow latch, ERR), drive 1",
    # CLK first: routed in no order, its li1 pad ended between other nets' met1 and met2 and the
    # block's detailed router left spacing violations on the clock net there
    {"net_order": ["CLK"]})
SPECS["edff_2"] = (
    # the annealed placement (columns="auto", seed 1), fixed here: the signal-flow order with a second
    # Q finger routed but left a met1 hole below 0.14 um2 (KLayout m1.7)
    [("XMNMI", "XMPMI"), ("XMNMFa", "XMPMFa"), ("XMNMFb", "XMPMT"), ("XMNMT", "XMPMFb"),
     ("XMN2", "XMP2"), ("XMN1", "XMP1"), ("XMNST", "XMPSFb"), ("XMNSFb", "XMPST"),
     ("XMNHT", "XMPHFb"), ("XMNHFb", "XMPHT"), ("XMNHFa", "XMPHFa"), ("XMNSFa", "XMPSFa"),
     ("XMN3", "XMP3"), ("XMNHI", "XMPHI"), ("XMNE4", "XMPE4"), ("XMNE2", "XMPE2"),
     ("XMNE3", "XMPE1"), ("XMNE1", "XMPE3"), ("XMNSI", "XMPSI"), ("XMNQ", "XMPQ"), ("XMNQ", "XMPQ")],
    ["D", "CLK"], ["Q", "ERR"], "flop", {}, FF_SEQ,
    "Razor-style error-detecting flip-flop (shadow latch, ERR), drive 2",
    # CLK first: routed in no order, its li1 pad ended between other nets' met1 and met2 and the
    # block's detailed router left spacing violations on the clock net there
    {"net_order": ["CLK"]})

SPECS["canarydff_1"] = (
    CLOCK + [("XMN3", "XMP3")] + _main_flop() + [("XMNQ", "XMPQ")] + _xor("E")
    + [("XMNCD1", "XMPCD1"), ("XMNCD2", "XMPCD2"), ("XMNCD3", "XMPCD3")] + _main_flop("C"),
    ["D", "CLK"], ["Q", "ERR"], "flop", {}, FF_SEQ,
    "Canary flip-flop: main flop and delayed-input canary flop, ERR when they disagree",
    # CLK first: routed in no order, its pin pad ended walled in by other nets' met1 and
    # OpenROAD found no access point (DRT-0073; signoff/pinaccess.py)
    {"net_order": ["CLK"]})

SPECS["tdlat_1"] = (
    # the annealed placement (columns="auto", seed 3: 50 sites), fixed here, with the XOR's s3
    # inverter (XMNS3/XMPS3) put beside the SD inverter (53 sites); the signal-flow order (clock, latch,
    # detector, flag, delay line) took 61 sites once ERR got its own inverter, too wide to stand
    # between two taps
    [("XMNG2", "XMPG2"), ("XMNG3", "XMPG3"), ("XMNG1", "XMPG1"), ("XMNG4", "XMPG4"), ("XMN1", "XMP1"),
     ("XMN3", "XMP3"), ("XMN4", "XMP7"), ("XMN7", "XMP4"), ("XMN2", "XMP2"), (None, "XMPR1"),
     ("XMNF3", "XMPR2"), ("XMNF2", None), ("XMNF1", None), ("XMNK", "XMPK"), ("XMN6", "XMP6"),
     ("XMNE", "XMPE"), ("XMN5", "XMP5"), ("XMNO", "XMPO"), ("XMN8", "XMP8"), ("XMNX3", "XMPX1"),
     ("XMNX1", "XMPX3"), ("XMNX4", "XMPX4"), ("XMNX2", "XMPX2"), ("XMNS3", "XMPS3"), ("XMNS2", "XMPS2"), ("XMNS1", "XMPS1")],
    ["D", "GATE"], ["Q", "ERR"], "latch", {},
    {"type": "latch", "enable": "GATE", "data": "D", "q": "Q", "err": "ERR"},
    "Latch with transition detector (Razor II style), ERR on late data")

SPECS["dicedff_1"] = (
    # the annealed placement (columns="auto", seed 2: 59 sites), fixed here, routed with Y1, CK
    # and Q first (70 s; in no order CK clashes with Q, X1, X2). Once met2 kept off the edge
    # tracks the seed-1 order (58 sites) no longer routed in any order tried, and the loose form
    # (66 sites, 30.4 um) is wider than the latch-up tap pitch allows; signal-flow orders did not route
    [('XMN1', 'XMP1'), ('XMN5', 'XMP5'), ('XMN4', 'XMP4'), ('XMN2', 'XMP2'), ('XMN3', 'XMP3'),
     ('XMNMT2', None), ('XMNMT4', None), ('XMNM4', 'XMPM2'), ('XMNM1', 'XMPM3'), ('XMNMT1', None),
     ('XMNMT3', None), ('XMNM3', 'XMPM1'), ('XMNM2', 'XMPM4'), ('XMNST2', None),
     ('XMNB2', 'XMPB2'), ('XMNB4', 'XMPB4'), ('XMNST4', None), ('XMNS2', 'XMPS4'),
     ('XMNB3', 'XMPB3'), ('XMNST3', None), ('XMNS3', 'XMPS1'), ('XMNS1', 'XMPS3'),
     ('XMNST1', None), ('XMNB1', 'XMPB1'), ('XMNS4', 'XMPS2'), ('XMNZ1c', 'XMPQ'),
     ('XMNZ1a', 'XMPZ1a'), ('XMNZ1b', 'XMPZ1b'), ('XMNQ', 'XMPZ1d'), ('XMNZ0d', None),
     ('XMNZ0c', 'XMPZ1c'), ('XMNZ0a', 'XMPZ0a'), ('XMNZ0b', 'XMPZ0b'), ('XMNZI', 'XMPZI'),
     ('XMNE2', 'XMPE2'), ('XMNE1', 'XMPE1'), ('XMNZ1d', 'XMPZ0d'), (None, 'XMPZ0c')],
    ["D", "CLK"], ["Q", "ERR"], "flop", {}, FF_SEQ,
    "Master-slave flip-flop on DICE storage, ERR on interlocked-pair disagreement",
    {"net_order": ["Y1", "CK", "Q"]})


def spec(base: str) -> CellSpec:
    return column_spec(SPECS, base)


for _base, (_cols, _ins, _outs, _kind, _fn, _seq, _desc, *_) in SPECS.items():
    register(Cell(_base, _kind, lambda ly, s=spec(_base): generate(s, ly), _ins, _outs, _fn,
                  seq={**_seq, **seq_model(_base)}, description=_desc))
