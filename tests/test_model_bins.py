"""Every transistor size the schematics use must simulate at every corner we characterise: some of
the kit's model bins fail ngspice's BSIM4 parameter check at some corners (pfet_01v8_hvt, W =
0.42 um, L = 0.5 um at ss: negative Dsub and Pclm), which aborts every deck holding the device."""
from __future__ import annotations

import pytest

from ebpcell.build import CORNERS
from ebpcell.cells.library import cells
from ebpcell.cells.schematic import read_schematic
from ebpcell.char.models import bin_errors


def _sizes() -> list[tuple[str, float, float]]:
    out = set()
    for c in cells().values():
        for m in read_schematic(c.name, allow_empty=c.kind in ("tap", "fill")).devices:
            out.add((f"sky130_fd_pr__{m.device}", m.w_finger, m.l))
    return sorted(out)


@pytest.mark.parametrize("corner", CORNERS)
def test_every_schematic_size_passes_the_model_check(corner, scratch):
    sizes = _sizes()
    assert len(sizes) >= 8          # every registered cell read (21 cells share 10 sizes today)
    assert bin_errors(sizes, corner, scratch / "bins") == []


@pytest.mark.parametrize("corner,expect", [("ss_100C_1v60", True), ("tt_025C_1v80", False)])
def test_planted_bad_bin_is_reported(corner, expect, scratch):
    """Planted: the size the Release-3 delay inverters first had (hvt pfet 0.42/0.5) among good ones."""
    bad = ("sky130_fd_pr__pfet_01v8_hvt", 0.42, 0.5)
    good = [("sky130_fd_pr__pfet_01v8_hvt", 0.55, 0.5), ("sky130_fd_pr__nfet_01v8", 0.42, 0.5)]
    assert bin_errors(good + [bad], corner, scratch / "bins_planted") == ([bad] if expect else [])


def test_deck_models_follow_the_instantiated_subckts():
    """A deck of one kit cell loads the lean MOSFET files although the kit's netlist file names
    other models elsewhere; a planted diode in the deck brings back the kit's whole section."""
    from ebpcell.char.models import deck_models, models_used
    from ebpcell.signoff import tools
    kit = tools.kit("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    cell = ["Xdut clk d 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1"]
    assert models_used(cell, [kit]) == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt",
                                        "sky130_fd_pr__special_nfet_01v8"}
    assert ".lib " not in deck_models("tt", cell, [kit])
    assert ".lib " in deck_models("tt", cell + ["X1 q 0 sky130_fd_pr__diode_pw2nd_05v5 area=1"], [kit])


# -- the fet PCell's upper limits (rule table: w_total_max, l_max) are the kit's model bins --------
from ebpcell.char.models import model_bins, no_bin          # noqa: E402
from ebpcell.tech import tech                               # noqa: E402

DEVICES = list(tech().devices.values())


@pytest.mark.parametrize("dev", DEVICES, ids=[d.name for d in DEVICES])
def test_table_limits_are_the_kit_model_bins(dev):
    """The table's W/L range is exactly the union of the kit's bins, and the bins tile it (every
    size inside has a bin)."""
    bins = model_bins(dev.model)
    ls = sorted({b[0] for b in bins} | {b[1] for b in bins})
    ws = sorted({b[2] for b in bins} | {b[3] for b in bins})
    assert (ls[0], ls[-1], ws[0], ws[-1]) == (dev.l_min, dev.l_max, dev.w_min, dev.w_total_max)
    holes = [(l0, w0) for l0, l1 in zip(ls, ls[1:]) for w0, w1 in zip(ws, ws[1:])
             if not any(b[0] <= l0 and l1 <= b[1] and b[2] <= w0 and w1 <= b[3] for b in bins)]
    assert holes == []


def test_ngspice_bins_the_limits_and_nothing_one_grid_step_past(scratch):
    """Each device at the four corners of the table's W/L range has a bin in ngspice; one 5 nm
    step past any edge has none (the edges are inside)."""
    g = tech().grid
    inside = [(d.model, w, l) for d in DEVICES for w in (d.w_min, d.w_total_max) for l in (d.l_min, d.l_max)]
    past = [x for d in DEVICES for x in ((d.model, round(d.w_total_max + g, 6), d.l_max),
                                         (d.model, d.w_total_max, round(d.l_max + g, 6)),
                                         (d.model, round(d.w_min - g, 6), d.l_min),
                                         (d.model, d.w_min, round(d.l_min - g, 6)))]
    assert no_bin(inside + past, "tt_025C_1v80", scratch / "bin_limits") == sorted(past)


@pytest.mark.parametrize("w,binned", [(505.0, True), (505.005, False)], ids=["w505-nf2-total1010-inside",
                                                                               "w505.005-nf2-total1010.01-past"])
def test_pcell_netlist_is_binned_by_total_width(w, binned, scratch):
    """ngspice bins the PCell's netlist (w = total width) by w x nf: nf=2 at w=505 um is the widest
    bin's edge and simulates; one grid step wider per finger has no bin. The PCell's own gate agrees."""
    import klayout.db as kdb
    from ebpcell.char.models import model_lib
    from ebpcell.pcells import draw_fet, fet_netlist
    from ebpcell.signoff import tools
    wd = scratch / f"bin_nf_{w:g}"
    wd.mkdir(parents=True, exist_ok=True)
    deck = wd / "fet.sp"
    deck.write_text("\n".join(["* fet PCell netlist", model_lib("tt"), fet_netlist("dut", "nfet_01v8", w, 0.15, 2),
                               "Vdd d 0 1.8", "Xd d d 0 0 dut", ".op", ".end", ""]))
    r = tools.ngspice_batch(deck.name, wd)
    out = r.stdout + r.stderr
    assert ("could not find a valid modelname" not in out) == binned, out[-1500:]
    if binned:
        assert r.returncode == 0 and "Fatal" not in out, out[-1500:]
    ly = kdb.Layout()
    if binned:
        draw_fet(ly, ly.create_cell("F"), device="nfet_01v8", w=w, l=0.15, nf=2)
    else:
        with pytest.raises(ValueError, match=r"nf=2 with w=505.005 um is a total width of 1010.01 um, above"):
            draw_fet(ly, ly.create_cell("F"), device="nfet_01v8", w=w, l=0.15, nf=2)
