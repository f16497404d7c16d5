"""Pin access: can OpenROAD's detailed router reach every signal pin of every macro of a LEF?

Each macro is placed alone in three rows (orientations N, FS, FN: the row flips and the mirror
the placer uses), every signal pin on a net of its own with a block pin, and OpenROAD's
`pin_access` (the detailed router's first step) runs over the kit's technology LEF. A pin it
finds no access point for is DRT-0073, which stops a block's routing; this check names the
macro and pin before a block meets it. (Found so: canarydff_1's CLK pad, walled in by other
nets' met1, passed the cell generator's own pad check and stopped the block at DRT-0073.)
"""
from __future__ import annotations

import re
from pathlib import Path

from ..tech import tech
from . import tools
from .lefcheck import parse_lef

TLEF = "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
ORIENTS = ("N", "FS", "FN")


def _def(macros: dict[str, tuple[float, list[str]]]) -> str:
    """Every macro in each orientation, one per row, each signal pin on a net of its own."""
    t = tech().template
    dbu = 1000
    site = round(t.site_width * dbu)
    h = round(t.height * dbu)
    margin = 4 * site
    w = round(max(wd for wd, _ in macros.values()) * dbu) + 2 * margin
    w += -w % site
    comps = [(f"u{k}_{o}", m, o) for k, m in enumerate(macros) for o in ORIENTS]
    rows = len(comps) + 2
    out = ["VERSION 5.8 ;", "DESIGN pinaccess ;", f"UNITS DISTANCE MICRONS {dbu} ;",
           f"DIEAREA ( 0 0 ) ( {w} {rows * h} ) ;"]
    out += [f"ROW row{r} {t.site_name} 0 {r * h} {'N' if r % 2 == 0 else 'FS'} DO {w // site} BY 1 STEP {site} 0 ;"
            for r in range(rows)]
    out.append(f"COMPONENTS {len(comps)} ;")
    out += [f"- {n} {m} + PLACED ( {margin} {(r + 1) * h} ) {o} ;" for r, (n, m, o) in enumerate(comps)]
    out.append("END COMPONENTS")
    nets = [(f"{n}_{p}", n, p) for n, m, _ in comps for p in macros[m][1]]
    out.append(f"NETS {len(nets)} ;")
    out += [f"- {nn} ( {n} {p} ) ;" for nn, n, p in nets]
    out += ["END NETS", "END DESIGN", ""]
    return "\n".join(out)


def signal_pins(lef_text: str) -> dict[str, tuple[float, list[str]]]:
    """macro -> (width um, its signal pins), from the LEF text."""
    out = {}
    sizes = {n: m["size"] for n, m in parse_lef(lef_text).items()}
    for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1\s*$", lef_text, re.M | re.S):
        pins = re.findall(r"^  PIN (\S+)\n(?:(?!^  END).)*?USE SIGNAL", m.group(2), re.M | re.S)
        if pins:
            out[m.group(1)] = (sizes[m.group(1)][0], pins)
    return out


def check_pin_access(lef: Path, workdir: Path, macros: list[str] | None = None) -> dict[str, list[str]]:
    """macro -> pins without an access point (empty list: all reachable). One openroad run places
    every macro (DRT reports each unreachable pin of each unique instance, then stops)."""
    tools.require("openroad")
    lef = Path(lef).resolve()
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    pins = signal_pins(lef.read_text())
    todo = macros if macros is not None else sorted(pins)
    unknown = [m for m in todo if m not in pins]
    if unknown:
        raise ValueError(f"pin access: {', '.join(unknown)} not in {lef} (macros with signal pins: {', '.join(sorted(pins))})")
    (workdir / "pa.def").write_text(_def({m: pins[m] for m in todo}))
    (workdir / "pa.tcl").write_text(f"read_lef {tools.kit(TLEF)}\nread_lef {lef}\nread_def {workdir / 'pa.def'}\n"
                                    "make_tracks\nset_routing_layers -signal met1-met5\n"
                                    "if {[catch {pin_access} e]} { puts \"EBP_PA_FAIL $e\" } else { puts \"EBP_PA_OK\" }\n")
    r = tools.run(["openroad", "-exit", "-no_init", str(workdir / "pa.tcl")], cwd=workdir)
    text = r.stdout + r.stderr
    (workdir / "pa.log").write_text(text)
    ok = "EBP_PA_OK" in text and r.returncode == 0
    if not ok and "EBP_PA_FAIL" not in text:
        raise RuntimeError(f"pin access: openroad did not run (status {r.returncode}): {text[-1500:]}")
    inst = {f"u{k}": m for k, m in enumerate(todo)}
    out = {m: set() for m in todo}
    for i, pin in re.findall(r"No access point for (u\d+)_\w+/(\S+) ", text):
        out[inst[i]].add(pin)
    if not ok and not any(out.values()):
        raise RuntimeError(f"pin access: pin_access failed without naming a pin: {text[-1500:]}")
    return {m: sorted(v) for m, v in out.items()}
