"""Regenerate reports/release1.md: our Release-1 cells beside the kit's sky130_fd_sc_hd cells.

    python -m ebpcell.char.report_release1 --out reports/release1.md [--jobs 2] [--build build/release1]

Steps (all measured here): draw every Release-1 cell, extract with Magic (mode "c": devices + parasitic
C), functional check and characterisation at tt_025C_1v80 and ss_100C_1v60 in one pool of
ngspice processes (timed, wall clock), write both
Liberty files, have OpenSTA read them, re-simulate one table entry per logic cell, and compare
at one point with the kit's cells. The kit's cells are simulated from their Magic extraction with
parasitic C (ebpcell.kit: build/kit/ of the library build $EBPCELL_BUILD, default build/) through
the same characterisation code at tt (the same decks, functional check and measurements, written
to a Liberty file of their own and read back the same way); the point lies on our grid, so both
are table values. A reference row per kit cell gives the kit's own tt Liberty at the point
(bilinear interpolation in slew and load between the surrounding index points of its 7x7 tables).
"""
from __future__ import annotations

import os
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import kit as K
from ..signoff import tools
from .report_check import Resolution, run_stamp

CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
POINT = (0.1, 0.005)                # ns, pF: on our grid (nldm.SLEWS / LOADS)
KIT_TLEF = "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
PAIRS = [  # our base, kit cell, kit output pin
    ("inv_1", K.name("inv_1"), "Y"), ("inv_2", K.name("inv_2"), "Y"), ("inv_4", K.name("inv_4"), "Y"),
    ("buf_2", K.name("buf_2"), "X"), ("buf_4", K.name("buf_4"), "X"), ("tiehi", K.name("conb_1"), "HI"),
    ("tielo", K.name("conb_1"), "LO"),
]
KIT_CELLS = tuple(dict.fromkeys(k for _, k, _ in PAIRS))
RELEASE1 = tuple(dict.fromkeys(b for b, _, _ in PAIRS))   # the Release-1 cells (the library has grown since)
REPORT_RESOLUTION = Resolution(exact=(("our sites|hd sites", "site counts"),))


def kit_site() -> tuple[float, float]:
    """(width, height) of the kit's unithd site, read from its tech LEF."""
    import re
    m = re.search(r"SITE unithd\s.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", tools.kit(KIT_TLEF).read_text(), re.S)
    if not m:
        raise ValueError(f"{KIT_TLEF}: no SITE unithd SIZE")
    return float(m.group(1)), float(m.group(2))


def interp(idx1: list[float], idx2: list[float], vals: list[list[float]], x: float, y: float) -> float:
    """Bilinear interpolation (linear in both axes); refuses to extrapolate."""
    def seg(idx, v, what):
        if not (idx[0] <= v <= idx[-1]):
            raise ValueError(f"{what}={v} is outside the table index [{idx[0]}, {idx[-1]}]")
        for k in range(len(idx) - 1):
            if idx[k] <= v <= idx[k + 1]:
                return k, (v - idx[k]) / (idx[k + 1] - idx[k])
        return len(idx) - 2, 1.0
    i, fx = seg(idx1, x, "slew")
    j, fy = seg(idx2, y, "load")
    a = vals[i][j] * (1 - fy) + vals[i][j + 1] * fy
    b = vals[i + 1][j] * (1 - fy) + vals[i + 1][j + 1] * fy
    return a * (1 - fx) + b * fx


def point_values(cell, pin: str | None) -> dict[str, float]:
    """Area, input cap, delays, transitions, switching energy and leakage of a Liberty cell group."""
    from ..views.liberty import table
    d = {"area": float(cell.attrs["area"]), "leak": float(cell.attrs.get("cell_leakage_power", "nan"))}
    ins = [p for p in cell.find("pin") if p.attrs.get("direction") == "input"]
    if ins:
        d["cin"] = float(ins[0].attrs["capacitance"])
    if pin is None:
        return d
    pg = cell.one("pin", pin)
    tims = pg.find("timing")
    if tims:
        for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            d[q] = interp(*table(tims[0].one(q)), *POINT)
        pw = pg.find("internal_power")[0]
        d["energy"] = sum(interp(*table(pw.one(q)), *POINT) for q in ("rise_power", "fall_power"))
    return d


def build(build_dir: Path, jobs: int | None) -> dict:
    import klayout.db as kdb
    from ..cells.library import cells
    from ..signoff.lvs import extract
    from ..views.liberty import build_libraries, sta_read
    from . import spice as S
    from .dc import run_dc
    from .resim import check_entry
    build_dir = build_dir.resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    cs = {b: c for b, c in cells().items() if b in RELEASE1}
    ly = kdb.Layout()
    ly.dbu = 0.001
    drawn = {b: c.draw(ly) for b, c in cs.items()}
    gds = build_dir / "release1.gds"
    ly.write(str(gds))
    t0 = time.perf_counter()
    sp = extract(gds, [d.cell.name for d in drawn.values()], build_dir / "ext", mode="c")
    t_ext = time.perf_counter() - t0
    S.CPU_SECONDS.clear()
    load0 = os.getloadavg()[0]
    t0 = time.perf_counter()
    libs = build_libraries(cs, sp, list(CORNERS), build_dir / "lib", build_dir / "char", jobs=jobs)
    t_char = time.perf_counter() - t0
    n_decks = len(S.CPU_SECONDS)
    load1 = os.getloadavg()[0]
    sta_ok, sta_detail = sta_read(list(libs.values()), build_dir / "sta")
    logic = [b for b, c in cs.items() if c.kind in ("comb", "tie")]
    with ThreadPoolExecutor(max_workers=jobs or tools.nproc()) as ex:
        rs = {b: ex.submit(check_entry, b, sp[cs[b].name], CORNERS[0], libs[CORNERS[0]],
                           f"{cs[b].inputs[0]}->{cs[b].outputs[0]}:cell_rise", (2, 2), build_dir / "resim")
              for b in logic if cs[b].kind == "comb"}
        # the functional check of check_function, all cells of a corner in one process
        fs = {k: ex.submit(run_dc, [(cs[b], sp[cs[b].name]) for b in logic], k, build_dir / "function" / k)
              for k in CORNERS}
        resim = [(b, *f.result()) for b, f in rs.items()]
        funcs = {(b, k): r.ok for k, f in fs.items() for b, r in f.result().items()}
    # the kit's cells: their extraction (the library build's), the same characterisation at tt
    kcells = {n: K.cell(n) for n in KIT_CELLS}
    t0 = time.perf_counter()
    kit_lib = build_libraries(kcells, {n: K.spice(n) for n in kcells}, [CORNERS[0]], build_dir / "kit_lib",
                              build_dir / "kit_char", jobs=jobs, areas={n: c.area for n, c in kcells.items()})[CORNERS[0]]
    t_kit = time.perf_counter() - t0
    return dict(cells=cs, sites={b: d.sites for b, d in drawn.items()}, libs=libs, t_ext=t_ext, t_char=t_char,
                decks=n_decks, load=(load0, load1), sta=(sta_ok, sta_detail), resim=resim,
                funcs=funcs, jobs=jobs or tools.nproc(), kit_lib=kit_lib, t_kit=t_kit)


def render(r: dict) -> str:
    from ..tech import tech
    from ..views.liberty import read_library
    t = tech().template
    kw, kh = kit_site()
    ours = read_library(r["libs"][CORNERS[0]], [f"{t.prefix}{b}" for b, _, _ in PAIRS])
    kit = read_library(r["kit_lib"], list(KIT_CELLS))
    kit_own = read_library(tools.kit(K.LIBERTY), list(KIT_CELLS))
    f3 = lambda x: f"{x:.3f}"
    L = ["# Release 1: characterisation and comparison with sky130_fd_sc_hd", "",
         "Generated by `make release1` (`python -m ebpcell.char.report_release1 --out reports/release1.md"
         + (f" --jobs {r['jobs']}" if r["jobs"] else "") + "`, the kit's extracted cells read from the library "
         "build named by EBPCELL_BUILD); every number below comes from that run. " + run_stamp(), "",
         f"Comparison point (tt_025C_1v80): input slew {POINT[0]} ns (20-80 %), load {POINT[1]} pF. "
         "Ours and the kit's (rows '(extracted)'): Magic extraction with parasitic C (the kit's cells from the "
         f"kit's GDS `$PDK_ROOT/sky130A/{K.GDS}` by path, the same extraction), the same ngspice "
         "characterisation (decks, functional check, measurements), values read back from the Liberty "
         "written from it (the point is on our 6x6 grid). Rows '(kit Liberty)', a reference only: the kit's own "
         "tt Liberty, bilinear interpolation (linear in slew and load) between the four surrounding index "
         "points of its 7x7 tables.", "",
         "Energy = rise_power + fall_power at the point: the cell's internal energy per output rise+fall "
         "pair, excluding the load's C*VDD^2. Leakage = cell_leakage_power (mean over input states). "
         "Cin = pin `capacitance`.", "", REPORT_RESOLUTION.sentence(), "",
         "| cell | area um2 | Cin fF | rise ps | fall ps | rise tr ps | fall tr ps | energy fJ | leak pW |",
         "|---|---|---|---|---|---|---|---|---|"]
    for base, kname, pin in PAIRS:
        hd = f"hd {K.short(kname)}{' ' + pin if base.startswith('tie') else ''}"
        for label, lib, name, p in ((f"ebpcell__{base}", ours, f"{t.prefix}{base}", None),
                                    (f"{hd} (extracted)", kit, kname, pin), (f"{hd} (kit Liberty)", kit_own, kname, pin)):
            cell = lib.one("cell", name)
            outs = [g.args[0] for g in cell.find("pin") if g.attrs.get("direction") == "output"]
            v = point_values(cell, p or outs[0])
            cell_vals = [f3(v["area"]), f"{v['cin'] * 1e3:.2f}" if "cin" in v else "-"]
            for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                cell_vals.append(f"{v[q] * 1e3:.1f}" if q in v else "-")
            cell_vals.append(f"{v['energy'] * 1e3:.2f}" if "energy" in v else "-")
            cell_vals.append(f"{v['leak'] * 1e3:.2f}")
            L.append(f"| {label} | " + " | ".join(cell_vals) + " |")
    L += ["", "## Area", "",
          f"Our template is {t.tracks} tracks of {t.track_pitch} um = {t.height:g} um high; hd's site unithd is "
          f"{kw:g} x {kh:g} um ({kh / t.track_pitch:g} tracks of {t.track_pitch} um); both sites are {t.site_width} um wide.", "",
          "| cell | our sites | hd cell | hd sites | area ratio |", "|---|---|---|---|---|"]
    for base, kname, _ in PAIRS:
        if base == "tielo":
            continue
        a_o = float(ours.one("cell", f"{t.prefix}{base}").attrs["area"])
        a_k = float(kit_own.one("cell", kname).attrs["area"])
        ks = a_k / (kh * kw)
        L.append(f"| {base}{' (and tielo)' if base == 'tiehi' else ''} | {r['sites'][base]} | {K.short(kname)} | "
                 f"{ks:.0f} | {a_o / a_k:.2f} |")
    L += ["", f"The height alone makes every cell {t.height / kh:.2f}x larger at equal width. The library's "
          f"template is {t.tracks} tracks for its hardened latches and flops (more devices and internal nets per "
          "cell than hd's combinational cells need), and the combinational cells share it so that they abut in "
          "the same rows. Widths: our generator places the device fingers in columns on a fixed grid with one "
          "gate-contact band across the template and no packing chosen per cell, which costs one site more on each "
          "multi-finger cell here; the two tie functions are separate cells where hd has one conb_1 for both.",
          "", "## Sign-off of the views", "",
          f"- OpenSTA `read_liberty` of both files: {'clean' if r['sta'][0] else 'FAILED: ' + r['sta'][1]}.",
          "- Functional check on the extracted netlists (DC, every input state; ties: HI >= 0.9*VDD while sourcing "
          "10 uA, LO <= 0.1*VDD while sinking 10 uA): "
          + ", ".join(f"{b}@{k.split('_')[0]} {'pass' if ok else 'FAIL'}" for (b, k), ok in sorted(r["funcs"].items())) + ".",
          "- Re-simulation of cell_rise at (slew 0.1 ns, load 0.005 pF), single-copy bench, 10 % limit:", ""]
    L += [f"  - {d}" for _, _, d in r["resim"]]
    L += ["", "## Speed", "",
          f"Characterisation of the Release-1 cells ({', '.join(RELEASE1)}) at {' and '.join(CORNERS)} "
          f"(functional DC check, leakage, 6x6 NLDM + power tables): {r['t_char']:.1f} s wall, at most {r['jobs']} "
          f"single-threaded ngspice processes at a time ({r['decks']} processes in all), so at most {r['jobs']} cores busy. The machine is shared "
          f"(1-min load average {r['load'][0]:.1f} before, {r['load'][1]:.1f} after), so this is an upper figure. "
          f"Extraction (Magic, all cells, one run): {r['t_ext']:.1f} s. The kit's cells ({', '.join(KIT_CELLS)}) "
          f"through the same characterisation at {CORNERS[0]}: {r['t_kit']:.1f} s wall.", ""]
    return "\n".join(L)


def main(argv: list[str] | None = None) -> int:
    from .report_cli import report_main
    return report_main("ebpcell.char.report_release1", __doc__, build, render, "build/release1", "scratch folder (git-ignored)", argv)


if __name__ == "__main__":
    raise SystemExit(main())
