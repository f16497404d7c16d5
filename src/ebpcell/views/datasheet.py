"""One-page datasheets of the sequential cells, generated from a build.

    python -m ebpcell.views.datasheet --build build --out reports/datasheets edff_1 ...

Each cell gets <out>/<name>.svg: one page with the pin table (direction, input capacitance at
tt), the function (Liberty group and the error behaviour), a timing diagram drawn from the cell's
function, the key numbers at tt and ss read from the build's Liberty at one point (slew and
load of POINT, bilinear in the tables), the area and transistor count, and the same numbers of
the kit's sky130_fd_sc_hd__dfxtp_1 taken the same way: its extraction from the kit's GDS (the
build's build/kit/, ebpcell.kit) characterised at tt by the same code into a Liberty of its own
(<build>/work/datasheet_kit), read at the same point. A number the Liberty does not hold is an
error, not a blank.
"""
from __future__ import annotations

import argparse
from pathlib import Path
from xml.sax.saxutils import escape

from .. import kit as K

POINT = (0.1, 0.005)                 # ns, pF: on our table grid (nldm.SLEWS, LOADS)
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
KIT_FLOP = K.FLOP
W, LINE = 800, 16                    # page width (px), text line height

# text styles as attributes (not CSS): every SVG renderer, ImageMagick's included, draws them
STYLE = {"h": 'font-family="DejaVu Sans" font-size="20" font-weight="bold"',
         "b": 'font-family="DejaVu Sans" font-size="13" font-weight="bold"',
         "m": 'font-family="DejaVu Sans Mono" font-size="12"',
         "s": 'font-family="DejaVu Sans" font-size="11" fill="#444"'}

FUNCTION = {
    "after": "ERR rises when D changes after the active clock edge, inside the detection window, "
             "and reads high through the low phase (cleared by the next capture).",
    "before": "ERR rises when D changes shortly before the active edge, later than the canary's "
              "delay margin: the delayed copy of D misses the edge the main flop still makes.",
    "upset": "ERR flags a disagreement of the interlocked DICE storage nodes (an upset caught in "
             "hold); it stays low in normal operation.",
}


def _interp(g, x: float, y: float) -> float:
    from ..char.report_release1 import interp
    from .liberty import table
    return interp(*table(g), x, y)


def _constraint(cell, pin: str, kind: str) -> tuple[float, float]:
    """(D rise, D fall) setup or hold at POINT (both pins at POINT's slew), ns."""
    from .liberty import table
    for tg in cell.one("pin", pin).find("timing"):
        if tg.attrs.get("timing_type", "").startswith(kind):
            out = []
            for q in ("rise_constraint", "fall_constraint"):
                i1, i2, v = table(tg.one(q))
                out.append(_interp(tg.one(q), POINT[0], POINT[0]) if len(i2) > 1 else v[0][0])
            return out[0], out[1]
    raise ValueError(f"{cell.args[0]}: no {kind} constraint on pin {pin}")


def numbers(cell, seq) -> dict:
    """Key numbers of one Liberty cell group at POINT."""
    from .liberty import timing_group
    d = {"area": float(cell.attrs["area"]), "leakage_nW": float(cell.attrs["cell_leakage_power"])}
    q = timing_group(cell, seq.q, seq.clock)
    d["clk_q"] = (_interp(q.one("cell_rise"), *POINT), _interp(q.one("cell_fall"), *POINT))
    d["setup"] = _constraint(cell, seq.data, "setup")
    d["hold"] = _constraint(cell, seq.data, "hold")
    d["cin"] = {p.args[0]: float(p.attrs["capacitance"]) for p in cell.find("pin")
                if p.attrs.get("direction") == "input"}
    return d


def _wave(x0: float, y: float, events: list[tuple[float, int]], start: int, label: str, span: float) -> list[str]:
    """A digital waveform: events (time 0..1, level) scaled to span px from x0."""
    h = 18
    pts, lv = [(x0, y + (0 if start else h))], start
    for t, new in events:
        x = x0 + t * span
        pts += [(x, y + (0 if lv else h)), (x + 4, y + (0 if new else h))]
        lv = new
    pts.append((x0 + span, y + (0 if lv else h)))
    segs = [f'<line x1="{a[0]:.1f}" y1="{a[1]:.1f}" x2="{b[0]:.1f}" y2="{b[1]:.1f}" stroke="black" stroke-width="1.5"/>'
            for a, b in zip(pts, pts[1:])]
    return [f'<text x="{x0 - 10}" y="{y + 14}" text-anchor="end" {STYLE["m"]}>{escape(label)}</text>'] + segs


def timing_diagram(seq, x0: float, y0: float) -> list[str]:
    """CLK (or GATE), D, Q and ERR over three cycles: D in time, then D late (inside the window)."""
    span = W - x0 - 40
    out = []
    latch = seq.type == "latch"
    out += _wave(x0, y0, [(1 / 6, 0), (1 / 3, 1), (1 / 2, 0), (2 / 3, 1), (5 / 6, 0)], 1, seq.clock, span)
    # D: changes well before the 2nd edge (in time); then late: just after the 3rd edge, or for a
    # canary ("before" window) just before it, later than the canary's margin
    before = seq.err_window == "before"
    late = 2 / 3 - 0.03 if before else 2 / 3 + 0.04
    out += _wave(x0, y0 + 30, [(0.25, 1), (late, 0)], 0, seq.data, span)
    q_ev = [(1 / 3 + 0.02, 1)]                       # captured (flop) / followed (latch) at the edge
    if latch:
        q_ev.append((late + 0.02, 0))                # a transparent latch follows the late D
    elif before:
        q_ev.append((2 / 3 + 0.02, 0))               # the main flop still captures it
    out += _wave(x0, y0 + 60, q_ev, 0, seq.q, span)
    if seq.err:
        err_ev = [] if seq.err_window == "upset" else [(max(late, 2 / 3) + 0.05, 1)]
        out += _wave(x0, y0 + 90, err_ev, 0, seq.err, span)
    for t, txt in ((1 / 3, "D in time"), (2 / 3, "D late" if seq.err_window != "upset" else "")):
        x = x0 + t * span
        out.append(f'<line x1="{x:.1f}" y1="{y0 - 6}" x2="{x:.1f}" y2="{y0 + 115}" stroke="#999" stroke-dasharray="3,3"/>')
        out.append(f'<text x="{x + 4:.1f}" y="{y0 - 8}" {STYLE["s"]}>{escape(txt)}</text>')
    return out


def page(cell, seq, ours: dict, kit: dict, transistors: int, sites: int) -> str:
    """The SVG page of one cell."""
    rows: list[str] = []
    y = 40

    def text(s: str, cls: str = "m", x: int = 30):
        nonlocal y
        rows.append(f'<text x="{x}" y="{y}" {STYLE[cls]}>{escape(s)}</text>')
        y += LINE

    text(f"{cell.name}", "h")
    y += 4
    text(cell.description or "")
    y += 6
    text("Pins", "b")
    for p in cell.inputs:
        role = "clock" if p == seq.clock else ("data" if p == seq.data else "input")
        text(f"  {p:<6} input  ({role})   C = {ours[CORNERS[0]]['cin'][p] * 1e3:.2f} fF at tt")
    for p in cell.outputs:
        text(f"  {p:<6} output ({'error flag' if p == seq.err else 'stored data'})")
    text("  VPWR, VGND supply; VPB, VNB wells")
    y += 6
    text("Function", "b")
    grp = "latch (enable GATE, data_in D), positive level" if seq.type == "latch" else \
        f"ff (clocked_on {seq.clock}, next_state {seq.data}), positive edge"
    text(f"  Liberty {grp}; {seq.q} = stored value.")
    if seq.err:
        words = FUNCTION[seq.err_window].split()
        line = "  "
        for w_ in words:
            if len(line) + len(w_) > 96:
                text(line)
                line = "  "
            line += w_ + " "
        text(line)
    y += 10
    rows += timing_diagram(seq, 120, y + 10)
    y += 150
    text(f"Key numbers (Liberty of this build at slew {POINT[0]} ns, load {POINT[1] * 1e3:g} fF)", "b")
    cols = (30, 230, 350, 470, 590, 690)
    clk = seq.clock if seq.type == "latch" else "CLK"
    def row(cells, cls="m"):
        nonlocal y
        for x, c in zip(cols, cells):
            rows.append(f'<text x="{x}" y="{y}" {STYLE[cls]}>{escape(c)}</text>')
        y += LINE
    def fmt(n):
        return [f"{n['clk_q'][0] * 1e3:.0f} / {n['clk_q'][1] * 1e3:.0f}", f"{n['setup'][0] * 1e3:.0f} / {n['setup'][1] * 1e3:.0f}",
                f"{n['hold'][0] * 1e3:.0f} / {n['hold'][1] * 1e3:.0f}", f"{n['leakage_nW'] * 1e3:.1f}", f"{n['area']:.2f}"]
    row(["", f"{clk}->Q r/f ps", "setup r/f ps", "hold r/f ps", "leakage pW", "area um2"], "s")
    for k in CORNERS:
        row([f"ours {k}"] + fmt(ours[k]))
    row(["hd dfxtp_1 tt (extracted)"] + fmt(kit))
    y += 4
    text(f"  {sites} sites x 12 tracks ({cell.name}); {transistors} transistors. Kit row: the kit's dfxtp_1 extracted "
         "from its GDS with C, characterised by our code at tt.", "s")
    text("  Generated by ebpcell.views.datasheet from the build; reports/release3.md compares on one bench.", "s")
    hgt = y + 20
    return (f'<svg xmlns="http://www.w3.org/2000/svg" width="{W}" height="{hgt}" viewBox="0 0 {W} {hgt}">'
            f'<rect width="{W}" height="{hgt}" fill="white"/>' + "\n".join(rows) + "</svg>\n")


def kit_numbers(build: Path, jobs: int | None = None) -> dict:
    """The kit row: the kit's flop from its extraction in the build, characterised at tt by the same
    code as our Liberty (its own file under <build>/work/datasheet_kit) and read as ours are."""
    from .liberty import build_libraries, read_library
    build = Path(build).resolve()
    c = K.cell(KIT_FLOP)
    work = build / "work" / "datasheet_kit"
    lib = build_libraries({c.name: c}, {c.name: K.spice(c.name, build)}, [CORNERS[0]], work / "lib", work / "char",
                          jobs=jobs, areas={c.name: c.area})[CORNERS[0]]
    return numbers(read_library(lib, [c.name]).one("cell", c.name), K.seq(c.name))


def write(bases: list[str], build: Path, out: Path, jobs: int | None = None) -> list[Path]:
    from ..cells.library import get
    from ..char.seqcells import describe
    from ..char.seqcompare import transistors
    from ..files import atomic_write
    from ..signoff.library import require
    from ..tech import tech
    from .liberty import read_library
    t = tech().template
    build = Path(build)
    libs = {k: require(build / "lib" / f"ebpcell__{k}.lib") for k in CORNERS}
    seqs = {}
    for b in bases:                     # every name checked before the kit's characterisation runs
        seqs[b] = describe(get(b))
        if seqs[b].type not in ("latch", "ff"):
            raise ValueError(f"cell {b}: datasheets are written for latches and flops (it is a {seqs[b].type})")
    kit = kit_numbers(build, jobs)
    written = []
    for b in bases:
        c = get(b)
        seq = seqs[b]
        ours = {k: numbers(read_library(libs[k], [c.name]).one("cell", c.name), seq) for k in CORNERS}
        n_t = transistors(require(build / "spice" / f"{c.name}.spice"), c.name)
        sites = round(ours[CORNERS[0]]["area"] / (t.site_width * t.height))
        svg = page(c, seq, ours, kit, n_t, sites)
        p = Path(out) / f"{c.name}.svg"
        p.parent.mkdir(parents=True, exist_ok=True)
        atomic_write(p, lambda q, s=svg: q.write_text(s))
        written.append(p)
    return written


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ebpcell.views.datasheet", description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="+", help="base names (latches and flops)")
    ap.add_argument("--build", required=True, help="a build holding the cells (lib/, spice/)")
    ap.add_argument("--out", required=True, help="folder for <cell>.svg")
    ap.add_argument("--jobs", type=int, default=None, help="parallel ngspice processes (default: the cores)")
    a = ap.parse_args(argv)
    for p in write(a.cells, Path(a.build), Path(a.out), a.jobs):
        print(f"wrote {p}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
