"""Latches (Release 2): the static reference latch, the C-element, and the hardened latches.

Each is drawn by the generator from its schematic (schematics/ebpcell__<base>.spice)
and a column placement: (n finger, p finger) per column, n and p of one gate net paired in a column
so that they share a poly, and the series stacks of a C-element in order so that their inner nodes
share diffusion. The schematic headers give the topology, storage nodes and sizing.
"""
from .gen import CellSpec, column_spec, generate
from ..char.seqmodels import fields as seq_model   # Verilog body, specify arcs and checks
from .library import Cell, register

LATCH_SEQ = {"type": "latch", "enable": "GATE", "data": "D", "q": "Q"}

# base -> (columns, inputs, outputs, kind, functions, seq, description[, CellSpec options])
SPECS: dict[str, tuple] = {
    "dlat_1": (
        # the annealed placement (columns="auto", seed 1), fixed here: 16 sites against 19 for
        # the signal-flow order (clock, D, TG/feedback pairs, S, M -> S, M -> Q), which the current
        # router no longer completes (CKB against GATE)
        [("XMN1", "XMP1"), ("XMN2", "XMP2"),            # GATE -> CKB -> CK
         ("XMN4", "XMP7"), ("XMN7", "XMP4"),           # input TG and feedback tristate (CK, CKB)
         ("XMN6", "XMP6"),                             # feedback input S
         ("XMN8", "XMP8"), ("XMN5", "XMP5"),           # M -> Q, M -> S
         ("XMN3", "XMP3")],                            # D -> DB
        ["D", "GATE"], ["Q"], "latch", {}, LATCH_SEQ,
        "Static D-latch, positive level (unhardened reference)"),
    "celem2_1": (
        [("XMN1", "XMP1"), ("XMN2", "XMP2"),            # main stack A, B
         ("XMNH", "XMPH"),                             # hold branch YB
         ("XMNHB", "XMPHB"), ("XMNHA", "XMPHA"),       # hold branch A || B
         ("XMN3", "XMP3")],                            # Y -> YB
        ["A", "B"], ["Y"], "comb", {},
        {"type": "celement", "inputs": ["A", "B"], "q": "Y", "inverting": True},
        "Two-input Muller C-element, inverting, static"),
    "dicelat_1": (
        # the annealed placement (columns="auto", seed 1), fixed here; signal-flow orders (clock,
        # inputs, access, ring by gate net, output; or access interleaved with the ring) did not
        # route: X2 and X4 clashed
        [("XMN1", "XMP1"), ("XMN2", "XMP2"), ("XMN14", "XMP12"), ("XMN13", "XMP11"),
         ("XMN9", None), ("XMN7", None), ("XMN11", "XMP13"), ("XMN12", "XMP14"), ("XMN4", None),
         (None, "XMP8"), ("XMN8", None), ("XMN3", "XMP3"), ("XMN5", None), ("XMN6", "XMP6"),
         ("XMN10", "XMP10")],
        ["D", "GATE"], ["Q"], "latch", {}, LATCH_SEQ,
        "DICE latch, positive level (SEU hardened by node interlocking)"),
    "tpdicelat_1": (
        # the annealed placement (columns="auto", seed 4, loose: 45 sites), fixed here; it routed
        # only with a li1 channel beside every gate, and once met2 kept off the edge tracks the
        # seed-1 order left N2 clashing with N6 (also with 2 extra sites)
        [("XMNK1", "XMPK1"), ("XMNC1", "XMPC1"), ("XMNC2", "XMPC2"), ("XMNC3", "XMPC3"),
         ("XMNK2", "XMPK2"), ("XMNH2", "XMPH2"), ("XMNH6", "XMPH6"), ("XMNH4", "XMPH4"),
         ("XMN11", "XMP13"), ("XMN15", "XMP11"), ("XMN13", "XMP15"), ("XMN14", "XMP16"),
         ("XMN12", "XMP14"), ("XMN16", "XMP12"), ("XMNG", "XMPA2"), (None, "XMPA6"), ("XMNA4", None),
         (None, "XMPA4"), ("XMNA6", None), ("XMNA2", "XMPG"), ("XMN2", "XMP2"), ("XMST5", "XMST2"),
         ("XMST6", "XMST3"), ("XMN1", "XMP1"), ("XMST4", "XMST1")],
        ["D", "GATE"], ["Q"], "latch", {}, LATCH_SEQ,
        "TPDICE-based latch: SEU/SEDU hardened, Schmitt-trigger SET filter, output keeper",
        {"loose": True}),
    "cgclat_1": (
        # the annealed placement (columns="auto", seed 6, loose: 42 sites), fixed here; tight
        # placements (seeds 1-5, 37 sites) left CK clashing with CKB, D and X1 after 140 s each
        [("XMN1", "XMP1"), (None, "XMPA3"), ("XMNA3", None), ("XMNA2", "XMPA2"), ("XMNA1", "XMPA1"),
         ("XMNI2", "XMPI2"), ("XMNK1", "XMPK1"), ("XMNK2", "XMPK2"), ("XMNT2", "XMPK3"),
         ("XMNK3", "XMPT2"), ("XMNB3", "XMPT1"), ("XMNT1", "XMPB3"), ("XMNB2", "XMPB2"),
         ("XMNB1", "XMPB1"), ("XMNC1", "XMPC1"), ("XMNC2", "XMPC2"), ("XMND2", "XMPD2"),
         ("XMND1", "XMPD1"), ("XMNI1B", "XMPI1B"), (None, "XMPI1C"), ("XMN2", "XMP2"),
         ("XMNI1C", None), ("XMNI1", "XMPI1")],
        ["D", "GATE"], ["Q"], "latch", {}, LATCH_SEQ,
        "Clock-gated C-element hardened latch (SEU immune, SET filtering)",
        # Q and X4 first: once pins kept a via landing for the block router, Q clashed with X4
        # after 40 rounds in no order (and in the orders Q; X4, Q; D, Q; GATE; or 43 sites)
        {"loose": True, "net_order": ["Q", "X4"]}),
}


def spec(base: str) -> CellSpec:
    return column_spec(SPECS, base)


for _base, (_cols, _ins, _outs, _kind, _fn, _seq, _desc, *_) in SPECS.items():
    register(Cell(_base, _kind, lambda ly, s=spec(_base): generate(s, ly), _ins, _outs, _fn,
                  seq={**_seq, **seq_model(_base)}, description=_desc))
