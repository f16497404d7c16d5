"""SDF from a corner's Liberty, for instances of the library's cells: what the Verilog models
(views/verilog.py) need to run at that corner.

For every instance of a cell:
  IOPATH    each specify path of the cell's model (views.verilog.specify_paths) gets the cell_rise and
            cell_fall of the Liberty timing group of its output pin and related pin (an edge path,
            `posedge CLK`, the group of that edge), read at ONE input slew and output load by bilinear
            interpolation (char.report_release1.interp: it refuses to extrapolate). A table the group
            does not hold (e.g. tdlat's GATE->ERR only clears ERR: no cell_rise) is written `()`: no
            annotation for that edge. Real designs get their per-instance slews and loads from
            STA (OpenSTA's write_sdf gives these IOPATHs); this writer serves a cell in a bench.
  windows   an error cell's model (char.seqmodels) holds each end of its ERR window as the delay of
            one WINDOW_DELAY sub-instance (w_<end>), which the model times once at the start; they
            get the window the Liberty's pin ERR states (err_window, err_window_start/end_rise/fall),
            through seqmodels.window_delays.
The windows are measured at the slew and load the defaults here name (char.seqbench FUNC_SLEW,
FUNC_LOAD): the same for the IOPATHs, so that one SDF describes one bench. No TIMINGCHECK is
written: Icarus Verilog, the simulator of this project, does not apply one (it warns "TIMINGCHECK not
supported"), and an SDF whose checks no simulator here reads would be untested.
An entry the Liberty lacks (a path with no timing group, an error cell with no window) is an error
naming the cell, the pin and what is missing: an SDF with a hole would simulate as zero delay.
"""
from __future__ import annotations

from pathlib import Path

from ..cells.library import cells
from ..char.report_release1 import interp
from ..char.seqbench import FUNC_LOAD, FUNC_SLEW
from ..char.seqmodels import WINDOW_DELAY, window_delays
from ..files import atomic_write
from ..limits import Limit
from .liberty import Group, err_window, read_library, table
from .verilog import path_output, specify_paths

DELAYS = (("cell_rise", "rise"), ("cell_fall", "fall"))


# finite and > 0 here; the upper limit is the Liberty table's index, checked where each table is read
SLEW_LIMIT = Limit("--slew", 0.0, None, "ns", lo_open=True)
LOAD_LIMIT = Limit("--load", 0.0, None, "pF", lo_open=True)


def _by_name() -> dict:
    return {c.name: c for c in cells().values()}


def _timing(cg: Group, pin: str, related: str, edge: str, where: str) -> Group:
    """The timing group of `pin` related to `related` (for an edge path, the one of that edge)."""
    pins = cg.find("pin", pin)
    if not pins:
        raise ValueError(f"{where}: the Liberty has no pin {pin}")
    hits = [g for g in pins[0].find("timing") if g.attrs.get("related_pin") == related]
    if edge:
        want = {"posedge": "rising_edge", "negedge": "falling_edge"}[edge]
        hits = [g for g in hits if g.attrs.get("timing_type") == want]
    if len(hits) != 1:
        raise ValueError(f"{where}: the Liberty has {len(hits)} timing groups of pin {pin} related to "
                         f"{edge + ' ' if edge else ''}{related} (need one)")
    return hits[0]


def _value(g: Group, name: str, slew: float, load: float, where: str) -> float | None:
    if not g.find(name):
        return None
    i1, i2, vals = table(g.one(name))
    try:
        return interp(i1, i2, vals, slew, load)
    except ValueError as e:
        raise ValueError(f"{where} {name}: {e}") from None


def _delay(x: float | None) -> str:
    return "()" if x is None else f"({x:.5f})"


def cell_entries(cell, cg: Group, path: str, slew: float, load: float) -> list[str]:
    """The SDF CELL entries of one instance (hierarchical `path` below the annotated scope; "" for
    the scope itself) of library cell `cell`, from its Liberty group `cg`."""
    where = f"{cell.name}{' (' + path + ')' if path else ''}"
    paths = []
    for src, dst, edge in specify_paths(cell):
        out = path_output(dst)
        g = _timing(cg, out, src, edge, where)
        r, f = (_value(g, q, slew, load, f"{where} {src}->{out}") for q, _ in DELAYS)
        if r is None and f is None:
            raise ValueError(f"{where}: the Liberty's {src}->{out} timing group has neither cell_rise nor cell_fall")
        port = f"({edge} {src})" if edge else src
        paths.append(f"      (IOPATH {port} {out} {_delay(r)} {_delay(f)})")
    out = []
    if paths:
        out.append("\n".join([f'  (CELL (CELLTYPE "{cell.name}") (INSTANCE {path})', "    (DELAY (ABSOLUTE",
                              *paths, "    ))", "  )"]))
    model = (cell.seq or {}).get("window_model")
    if model:
        kind, w = err_window(cg, cell.seq["err"], where)
        for inst, (r, f) in window_delays(model, kind, w, where).items():
            sub = f"{path}.{inst}" if path else inst
            out.append(f'  (CELL (CELLTYPE "{WINDOW_DELAY}") (INSTANCE {sub})\n    (DELAY (ABSOLUTE\n'
                       f"      (IOPATH A Y ({r:.5f}) ({f:.5f}))\n    ))\n  )")
    return out


def sdf_text(liberty: Path, instances: list[tuple[str, str]], slew: float = FUNC_SLEW, load: float = FUNC_LOAD) -> str:
    """SDF for `instances` ((path below the annotated scope, "" for the scope itself; cell name))
    from the Liberty file of one corner."""
    liberty = Path(liberty)
    if not liberty.is_file():
        raise ValueError(f"Liberty {liberty} " + ("is a folder" if liberty.is_dir() else "does not exist"))
    if not instances:
        raise ValueError("no instance to write an SDF for")
    SLEW_LIMIT(slew)
    LOAD_LIMIT(load)
    known = _by_name()
    unknown = sorted({c for _, c in instances if c not in known})
    if unknown:
        raise ValueError(f"cell {', '.join(unknown)} is not in the library (ebpcell cells lists them)")
    seen = [p for p, _ in instances]
    dup = sorted({p for p in seen if seen.count(p) > 1})
    if dup:
        raise ValueError(f"instance path {dup[0]!r} given twice")
    try:
        lib = read_library(liberty, sorted({c for _, c in instances}))
    except (ValueError, IndexError, UnicodeDecodeError) as e:
        raise ValueError(f"Liberty {liberty}: {e}") from None
    design = liberty.stem
    body = []
    for path, name in instances:
        body += cell_entries(known[name], lib.one("cell", name), path, slew, load)
    return "\n".join(['(DELAYFILE', '  (SDFVERSION "3.0")', f'  (DESIGN "{design}")', '  (VENDOR "ebpcell")',
                      '  (PROGRAM "ebpcell.views.sdf")', '  (DIVIDER .)', '  (TIMESCALE 1ns)',
                      *body, ")", ""])


def write_sdf(liberty: Path, instances: list[tuple[str, str]], out: Path, slew: float = FUNC_SLEW,
              load: float = FUNC_LOAD) -> Path:
    text = sdf_text(liberty, instances, slew, load)
    atomic_write(Path(out), lambda p: p.write_text(text))
    return Path(out)
