"""Extraction with Magic and LVS with netgen.

Magic extracts each target cell (one magic run for a batch); netgen compares each extracted netlist
with its reference in a process of its own (they are cheap and run in parallel).

netgen set-up: our own file `netgen_setup.tcl` beside this module. It follows the kit's
sky130A_setup.tcl for the four MOSFETs we draw (S/D permutable, parallel devices merged, W and L
within 1%) but does NOT drop nf: parallel fingers add their nf, and nf must then match exactly. The
kit's set-up deletes nf, so a 3-finger layout would match a 1-finger device of the same total W.
Magic writes one device per finger and no nf; each extracted device line is therefore annotated
nf=1 (a fact of the extraction: one gate region, one finger) before the comparison.

A comparison passes only if netgen says the circuits match uniquely AND reports no property
errors AND the pins matched (netgen prints "match uniquely" even with wrong device sizes) AND the
reference's .subckt line lists the layout's declared ports in the declared order. netgen pairs pins
by name and never looks at their order, but a positional instance of the reference (`X1 a x ...
ebpcell__buf_2`) connects by it: a reference with two ports swapped no longer describes the cell.
The layout declares its order on its pin texts (ebpcell.geom.declare_ports; the library's cells
and the labelled PCells do); a layout that declares none, or a garbled declaration, fails, since
the order cannot then be checked.
"""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from ..geom import declared_ports
from . import tools
from .target import check_target

SETUP = Path(__file__).with_name("netgen_setup.tcl")

EXTRACT_TCL = r"""
gds read {gds}
foreach c {{{cells}}} {{
  puts stderr "@@ebpcell extract $c"
  load $c
  select top cell
  extract path {extdir}
  extract all
  {ext2spice_opts}
  ext2spice -p {extdir} -o {outdir}/$c.spice
}}
quit -noprompt
"""

MODES = {
    "lvs": "ext2spice lvs",
    # capacitance to substrate and coupling; devices as for LVS
    "c": "ext2spice lvs\n  ext2spice cthresh 0",
}


def extract(gds: Path, cells: list[str], workdir: Path, mode: str = "lvs") -> dict[str, Path]:
    """Extract `cells` of `gds` with Magic; returns cell -> SPICE path."""
    if mode not in MODES:
        raise ValueError(f"mode={mode!r}; known: {', '.join(MODES)}")
    tools.require("magic")
    workdir = workdir.resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    extdir = workdir / "ext"
    extdir.mkdir(exist_ok=True)
    outs = {c: workdir / f"{c}.spice" for c in cells}
    for p in outs.values():
        if p.exists():
            p.unlink()
    script = workdir / f"extract_{mode}.tcl"
    script.write_text(EXTRACT_TCL.format(gds=gds.resolve(), cells=" ".join(cells), extdir=extdir.resolve(),
                                         outdir=workdir.resolve(), ext2spice_opts=MODES[mode]))
    r = tools.run(["magic", "-dnull", "-noconsole", "-rcfile", str(tools.magicrc()), str(script.resolve())], cwd=workdir)
    missing = [c for c, p in outs.items() if not p.exists()]
    # Magic says so when a cell has nothing it extracts (e.g. only a boundary or marker layer): the
    # layout is bad input, not a failed tool. The script names each cell before its extraction on
    # stderr, where Magic's warnings go (both unbuffered, so in order).
    said = dict(re.findall(r"^@@ebpcell extract (\S+)\n(.*?)(?=^@@ebpcell extract |\Z)", r.stderr, re.M | re.S))
    empty = [c for c in missing if "There is nothing here to extract" in said.get(c, "")
             and "couldn't be read" not in said[c] and "Cannot open" not in r.stderr]
    if empty:
        raise ValueError(f"layout cell {', '.join(map(repr, empty))}: Magic found nothing to extract (no device, "
                         f"wire or label on a layer it extracts)")
    if missing:
        raise RuntimeError(f"Magic extraction made no netlist for {', '.join(missing)}:\n{r.stdout[-3000:]}\n{r.stderr[-2000:]}")
    for p in outs.values():
        p.write_text(canonical_caps(p.read_text()))
    return outs


def canonical_caps(spice: str) -> str:
    """The parasitic capacitors of each subckt in one order (by nets and value) and renumbered,
    each with its two nets in name order. Magic writes the same capacitors in an order, and with
    terminals in an order, that change from run to run (measured: inv_1's ten reordered; dlat_1's
    'CK DB' written 'DB CK' by another run), and ngspice's results move in the fifth digit with
    the element order, which would make the Liberty differ between two builds of the same source."""
    out, caps = [], []
    for line in spice.splitlines():
        toks = line.split()
        if toks and toks[0][:1] in "Cc" and len(toks) >= 4 and not toks[0].startswith("*"):
            caps.append(sorted(toks[1:3]) + toks[3:])      # a capacitor is symmetric
            continue
        if caps and toks and toks[0].lower() == ".ends":
            out += [" ".join([f"C{k}"] + c) for k, c in enumerate(sorted(caps))]
            caps = []
        out.append(line)
    if caps:
        raise ValueError("capacitors outside a .subckt: not an extraction this flow writes")
    return "\n".join(out) + "\n"


_DEV = re.compile(r"^(X\S*\s.*\ssky130_fd_pr__\S+\s.*)$", re.M)


def annotate_fingers(spice: str) -> str:
    """Mark every extracted sky130_fd_pr device line as one finger (nf=1) unless it says nf."""
    def add(m):
        line = m.group(1)
        return line if re.search(r"\bnf=", line) else line + " nf=1"
    # continuation lines ('+') are joined first so a device line is whole
    spice = re.sub(r"\n\+", " ", spice)
    return _DEV.sub(add, spice)


@dataclass
class LvsResult:
    cell: str
    ok: bool
    reason: str
    report: Path
    order: str | None = None        # why the port order fails (None: the declared order holds)

    def __bool__(self) -> bool:
        return self.ok


def judge(text: str) -> tuple[bool, str]:
    """Pass only on a unique match with no property errors and matched pins."""
    low = text.lower()
    if "netlists do not match" in low or "circuits do not match" in low:
        m = re.search(r"^(.*(?:mismatch|do not match).*)$", text, re.M | re.I)
        return False, "netlists do not match" + (f": {m.group(1).strip()}" if m else "")
    if "property errors" in low:
        m = re.search(r"^\s*(\w+ circuit1: .*)$", text, re.M)
        return False, "property errors" + (f": {m.group(1).strip()}" if m else "")
    if "failed pin matching" in low or "pin mismatch" in low:
        return False, "pins do not match"
    if "circuits match uniquely" not in low:
        return False, "no unique match"
    return True, "match"


def netgen_lvs(layout_spice: Path, layout_cell: str, ref_spice: Path, ref_cell: str, out: Path,
               setup: Path = SETUP) -> LvsResult:
    tools.require("netgen")
    out, layout_spice, ref_spice = out.resolve(), layout_spice.resolve(), ref_spice.resolve()
    ann = out.with_suffix(".layout.spice")
    ann.write_text(annotate_fingers(layout_spice.read_text()))
    if out.exists():
        out.unlink()
    r = tools.run(["netgen", "-batch", "lvs", f"{ann} {layout_cell}", f"{ref_spice} {ref_cell}",
                   str(setup), str(out)], cwd=out.parent)
    if not out.exists():
        return LvsResult(layout_cell, False, f"netgen wrote no report: {r.stdout[-500:]}", out)
    ok, reason = judge(out.read_text() + "\n" + r.stdout)
    return LvsResult(layout_cell, ok, reason, out)


def port_order(declared: list[str], ref_ports: list[str]) -> str | None:
    """Why the reference's ports are not the layout's declared ports in the declared order
    (None when they are). Names the ports out of place, or missing on either side."""
    if not declared:
        return "the layout declares no port order (no pin text carries one), so the reference's cannot be checked"
    if ref_ports == declared:
        return None
    only_ref = [p for p in ref_ports if p not in declared]
    only_lay = [p for p in declared if p not in ref_ports]
    if only_ref or only_lay:
        parts = ([f"reference ports {' '.join(only_ref)} not declared by the layout"] if only_ref else []) + \
                ([f"declared ports {' '.join(only_lay)} missing from the reference"] if only_lay else [])
        return "; ".join(parts)
    moved = [r for r, d in zip(ref_ports, declared) if r != d]
    return (f"port order differs from the layout's declared order: {', '.join(moved)} out of place "
            f"(reference {' '.join(ref_ports)}; layout {' '.join(declared)})")


def _ref_info(ref: Path, cell: str) -> tuple[bool, list[set[str]], list[str]]:
    """(has devices, expected port groups, ports in .subckt order) of a reference subckt. A
    device-less reference (tap, fill) states which of the layout's port labels are one net with
    '* equiv: A B' lines."""
    text = ref.read_text()
    body, ports, inside = [], [], False
    for line in re.sub(r"\n\+", " ", text).splitlines():
        toks = line.split()
        if toks and toks[0].lower() == ".subckt" and toks[1] == cell:
            ports, inside = toks[2:], True
        elif toks and toks[0].lower().startswith(".ends"):
            inside = False
        elif inside and toks and toks[0][0] in "XxMm":
            body.append(line)
    groups = [{p} for p in ports]
    for m in re.finditer(r"^\*\s*equiv:\s*(.+)$", text, re.M):
        names = set(m.group(1).split())
        hit = [g for g in groups if g & names]
        merged = set(names).union(*hit) if hit else set(names)
        groups = [g for g in groups if not (g & names)] + [merged]
    return bool(body), groups, ports


def ext_port_groups(ext: Path) -> list[set[str]]:
    """Port labels of a Magic .ext file grouped by the net they are on (from its equiv lines)."""
    ports, equiv = [], []
    for line in ext.read_text().splitlines():
        toks = line.split()
        if toks and toks[0] == "port":
            ports.append(toks[1].strip('"'))
        elif toks and toks[0] == "equiv":
            equiv.append({toks[1].strip('"'), toks[2].strip('"')})
    groups = [{p} for p in ports]
    for e in equiv:
        hit = [g for g in groups if g & e]
        merged = set(e).union(*hit)
        groups = [g for g in groups if not (g & e)] + [merged]
    return groups


def check_deviceless(ext: Path, cell: str, groups: list[set[str]], report: Path) -> LvsResult:
    """A cell with no devices matches when its port labels fall into the expected nets."""
    got = sorted(sorted(g) for g in ext_port_groups(ext))
    want = sorted(sorted(g) for g in groups)
    report.write_text(f"device-less cell {cell}\nlayout port groups: {got}\nreference port groups: {want}\n")
    if got == want:
        return LvsResult(cell, True, "match (port connectivity of a device-less cell)", report)
    return LvsResult(cell, False, f"port groups differ: layout {got} vs reference {want}", report)


def run_lvs(targets: dict[str, tuple[kdb.Layout, kdb.Cell, Path, str]], workdir: Path) -> dict[str, LvsResult]:
    """targets: name -> (layout, cell, reference SPICE path, reference subckt name)."""
    for name, (src, cell, _, _) in targets.items():     # before anything is written
        check_target(src, cell, f"LVS target {name}")
    workdir = workdir.resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    ly = kdb.Layout()
    first = next(iter(targets.values()))[0]
    ly.dbu = first.dbu
    names = []
    for name, (src, cell, _, _) in targets.items():
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
            raise ValueError(f"LVS target name {name!r} must be a plain identifier")
        c = ly.create_cell(name)
        c.copy_tree(cell)
        c.flatten(True)
        names.append(name)
    gds = workdir / "lvs.gds"
    ly.write(str(gds))
    spices = extract(gds, names, workdir, "lvs")
    out, order = {}, {}
    with ThreadPoolExecutor(max_workers=tools.nproc()) as ex:
        futs = {}
        for n in names:
            src, cell, ref, refcell = targets[n][0], targets[n][1], Path(targets[n][2]), targets[n][3]
            has_dev, groups, ref_ports = _ref_info(ref, refcell)
            try:
                order[n] = port_order(declared_ports(src, cell), ref_ports)
            except ValueError as e:          # a garbled declaration: no order to hold the reference to
                order[n] = f"the layout's port declaration is garbled: {e}"
            if not has_dev:
                out[n] = check_deviceless(workdir / "ext" / f"{n}.ext", n, groups, workdir / f"{n}.lvs.txt")
            else:
                futs[n] = ex.submit(netgen_lvs, spices[n], n, ref, refcell, workdir / f"{n}.lvs.txt")
        out.update({n: f.result() for n, f in futs.items()})
    for n, why in order.items():
        if why is not None:
            r = out[n]
            out[n] = LvsResult(n, False, why if r.ok else f"{r.reason}; {why}", r.report, order=why)
    return {n: out[n] for n in names}
