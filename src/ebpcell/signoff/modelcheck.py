"""The Verilog models against the extracted cells: the SAME input events into ngspice (the Magic
extraction with C, the corner's models) and into Icarus Verilog (build/verilog/ebpcell.v with an SDF
written from the corner's Liberty, views/sdf.py), outputs read at the same times.

Events: `time_ns pin value` per line (# starts a comment), every input 0 at time 0. In ngspice each
event is a linear edge whose 20-80 % time is FUNC_SLEW, centred on the event time, and each output
carries FUNC_LOAD: the conditions the Liberty's windows and the SDF's delays are read at. An output
reads 1 at or above HIGH x VDD, 0 at or below LOW x VDD, and '-' in between (a value no model gives:
an output caught between the rails disagrees).
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..cells.library import get
from ..char.corners import corner as get_corner
from ..char.nldm import ramp
from ..char.seqbench import FUNC_LOAD, FUNC_SLEW
from ..views.sdf import write_sdf
from . import tools
from .libcheck import OPTIONS, TSTEP, simulate

HIGH, LOW = 0.9, 0.1        # fractions of VDD: an output at a rail
TAIL = 0.5                  # ns simulated after the last read


@dataclass(frozen=True)
class Event:
    t: float                # ns
    pin: str
    value: int


def read_events(path: Path, inputs: list[str]) -> list[Event]:
    """The events of a file; a line that is not `time pin 0|1` (time >= 0, finite, an input of the
    cell, in time order) is an error naming the file, line and the limit."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"events file {path} " + ("is a folder" if path.is_dir() else "does not exist"))
    out: list[Event] = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        parts = text.split()
        where = f"{path}:{n}: {line.strip()!r}"
        if len(parts) != 3 or parts[2] not in ("0", "1"):
            raise ValueError(f"{where}: must be 'time_ns pin 0|1'")
        try:
            t = float(parts[0])
        except ValueError:
            raise ValueError(f"{where}: time {parts[0]!r} is not a number") from None
        if not math.isfinite(t) or t < 0:
            raise ValueError(f"{where}: time {t} ns must be finite and >= 0")
        if parts[1] not in inputs:
            raise ValueError(f"{where}: pin {parts[1]!r} is not an input ({', '.join(inputs)})")
        if out and t < out[-1].t:
            raise ValueError(f"{where}: time {t} ns is before the line above ({out[-1].t} ns)")
        out.append(Event(t, parts[1], int(parts[2])))
    if not out:
        raise ValueError(f"events file {path} holds no event")
    return out


def spice_outputs(base: str, spice: Path, corner: str, events: list[Event], reads: list[float],
                  workdir: Path) -> tuple[dict[str, list[str]], dict[str, np.ndarray]]:
    """ngspice on the extraction: each output's logic value at each read time ('-' between the
    rails), and the waveforms (libcheck.simulate: t in s, v per pin)."""
    cell = get(base)
    c = get_corner(corner)
    r = ramp(FUNC_SLEW)
    drives = {p: (0, [(e.t - r / 2, e.value, r) for e in events if e.pin == p]) for p in cell.inputs}
    t_end = max(reads + [e.t for e in events]) + TAIL
    w = simulate(base, str(spice), c, drives, {o: FUNC_LOAD for o in cell.outputs},
                 f".tran {TSTEP:g}n {t_end:.6g}n", OPTIONS, Path(workdir), f"mc_{base}_{c.name}")
    out = {}
    for o in cell.outputs:
        vals = []
        for t in reads:
            v = float(np.interp(t * 1e-9, w["t"], w[o])) / c.vdd
            vals.append("1" if v >= HIGH else "0" if v <= LOW else "-")
        out[o] = vals
    return out, w


def model_outputs(base: str, verilog: Path, sdf: Path | None, events: list[Event], reads: list[float],
                  workdir: Path) -> tuple[dict[str, list[str]], dict[str, list[tuple[float, str]]]]:
    """Icarus Verilog on the library models (the SDF annotated on the instance when given): each
    output's value at each read time, and every change of each output ((ns, value), in order)."""
    for t in ("iverilog", "vvp"):
        tools.require(t)
    cell = get(base)
    wd = Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    ins, outs = list(cell.inputs), list(cell.outputs)
    tb = ["`timescale 1ns / 1ps", "module tb;", f"    reg {', '.join(ins)};", f"    wire {', '.join(outs)};",
          f"    {cell.name} dut (" + ", ".join(f".{p}({p})" for p in ins + outs) + ");"]
    if sdf is not None:
        tb.append(f'    initial $sdf_annotate("{Path(sdf).resolve()}", tb.dut);')
    body, now = [f"{p} = 1'b0;" for p in ins], 0.0
    for e in events:
        body.append(f"#({e.t - now:.6f}) {e.pin} = 1'b{e.value};")
        now = e.t
    tb.append("    initial begin " + " ".join(body) + " end")
    for k, t in enumerate(reads):
        tb.append(f'    initial begin #({t:.6f}) $display("READ {k} ' + " ".join(f"{o}=%b" for o in outs)
                  + '", ' + ", ".join(outs) + "); end")
    for o in outs:
        tb.append(f'    always @({o}) $display("CHANGE {o} %0.4f %b", $realtime, {o});')
    tb += [f"    initial #({max(reads + [now]) + TAIL:.6f}) $finish;", "endmodule", ""]
    (wd / "tb.v").write_text("\n".join(tb))
    r = tools.run(["iverilog", "-gspecify", "-o", "sim", "tb.v", str(Path(verilog).resolve())], cwd=wd)
    if r.returncode != 0:
        raise RuntimeError(f"iverilog failed on {wd / 'tb.v'}: {(r.stdout + r.stderr).strip()[-800:]}")
    r = tools.run(["vvp", "-n", "sim"], cwd=wd)
    text = r.stdout + r.stderr
    if r.returncode != 0 or re.search(r"SDF (ERROR|WARNING)", text):
        raise RuntimeError(f"vvp on {wd / 'tb.v'} (status {r.returncode}): {text.strip()[-800:]}")
    out: dict[str, list[str]] = {o: [] for o in outs}
    for k in range(len(reads)):
        m = re.search(rf"^READ {k} (.*)$", r.stdout, re.M)
        if not m:
            raise RuntimeError(f"vvp on {wd / 'tb.v'}: no read {k} at {reads[k]} ns in its output")
        got = dict(x.split("=") for x in m.group(1).split())
        for o in outs:
            out[o].append(got[o].lower())
    changes = {o: [(float(t), v.lower()) for t, v in re.findall(rf"^CHANGE {o} (\S+) (\S+)$", r.stdout, re.M)]
               for o in outs}
    return out, changes


@dataclass
class Comparison:
    base: str
    corner: str
    tag: str
    reads: list[float]
    spice: dict[str, list[str]]
    model: dict[str, list[str]]

    def disagree(self, pins=None) -> list[str]:
        return [f"{o} at {t:g} ns: extracted {s}, model {m}" for o in (pins or sorted(self.spice))
                for t, s, m in zip(self.reads, self.spice[o], self.model[o]) if s != m]


def compare(base: str, corner: str, events: list[Event], reads: list[float], spice: Path, verilog: Path,
            liberty: Path | None, workdir: Path, tag: str) -> tuple[Comparison, dict, dict]:
    """The same events into ngspice and into the model (with an SDF written from `liberty`, the
    corner's, for the instance; None: no SDF). Returns the comparison, the ngspice waveforms and the
    model's output changes."""
    c = get_corner(corner)
    wd = Path(workdir) / c.name / tag
    wd.mkdir(parents=True, exist_ok=True)
    sdf = write_sdf(Path(liberty), [("", get(base).name)], wd / "dut.sdf") if liberty is not None else None
    s, waves = spice_outputs(base, spice, c.name, events, reads, Path(workdir) / c.name)
    m, changes = model_outputs(base, verilog, sdf, events, reads, wd)
    return Comparison(base, c.name, tag, list(reads), s, m), waves, changes

