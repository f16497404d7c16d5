"""The block's timing spec (block/spec.toml), read once and turned into what the tools read.

    <out>/sdc/<corner>.sdc   the constraints OpenSTA reads at that corner (OpenROAD reads the one of
                             the corner it places and routes with)
    <out>/rcx.tcl            the RC corners OpenRCX extracts (name -> the kit's rule file)

The corners are those the library is built at (ebpcell.build.CORNERS): the spec must give each of
them its derates and RC corner, and may name no other. `python -m ebpcell.block.spec [SPEC]` prints
the implementation corner and then every corner (block/Makefile reads them).
"""
from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

SPEC = Path(__file__).resolve().parents[3] / "block" / "spec.toml"


@dataclass(frozen=True)
class CornerSpec:
    name: str
    derate_early: float
    derate_late: float
    rc: str


@dataclass(frozen=True)
class Spec:
    clock: str
    period: float                # ns
    uncertainty_setup: float     # ns
    uncertainty_hold: float      # ns
    input_delay: float           # ns
    output_delay: float          # ns
    output_load: float           # pF
    max_transition: float        # ns
    max_capacitance: float       # pF
    corners: dict[str, CornerSpec]
    rc_rules: dict[str, str]     # RC corner -> rule file below $PDK_ROOT/sky130A
    pnr_corner: str              # the corner OpenROAD places, sizes and routes at

    def corner(self, name: str) -> CornerSpec:
        if name not in self.corners:
            raise ValueError(f"corner {name!r} is not in the timing spec; its corners: {', '.join(self.corners)}")
        return self.corners[name]

    def rc_corners(self) -> list[str]:
        """The RC corners some timing corner uses, in the order of the spec's [rc] tables."""
        used = {c.rc for c in self.corners.values()}
        return [r for r in self.rc_rules if r in used]


def _number(table: dict, key: str, where: str, lo: float, hi: float) -> float:
    if key not in table:
        raise ValueError(f"timing spec: {where} has no {key}")
    v = table[key]
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise ValueError(f"timing spec: {where} {key}={v!r} is not a number")
    if not (lo <= v <= hi):
        raise ValueError(f"timing spec: {where} {key}={v:g} is outside the limit [{lo:g}, {hi:g}]")
    return float(v)


def _table(data: dict, key: str) -> dict:
    t = data.get(key)
    if not isinstance(t, dict):
        raise ValueError(f"timing spec: no [{key}] table")
    return t


def parse(data: dict, corners: tuple[str, ...] | None = None) -> Spec:
    """The spec from its TOML tables, checked against the library's corners (default
    ebpcell.build.CORNERS). Bad values raise ValueError naming the value and its limit."""
    if corners is None:
        from ..build import CORNERS as corners
    clk, io, lim = _table(data, "clock"), _table(data, "io"), _table(data, "limits")
    rc = _table(data, "rc")
    rules = {}
    for name, t in rc.items():
        if not isinstance(t, dict) or not isinstance(t.get("rules"), str):
            raise ValueError(f"timing spec: [rc.{name}] has no rules (a file below $PDK_ROOT/sky130A)")
        rules[name] = t["rules"]
    given = _table(data, "corners")
    unknown = [c for c in given if c not in corners]
    if unknown:
        raise ValueError(f"timing spec: corner {unknown[0]!r} is not one the library is built at "
                         f"(ebpcell.build.CORNERS: {', '.join(corners)})")
    missing = [c for c in corners if c not in given]
    if missing:
        raise ValueError(f"timing spec: corner {missing[0]!r}, which the library is built at, has no "
                         f"[corners.{missing[0]}] table")
    cs = {}
    for name in corners:
        t = given[name]
        where = f"[corners.{name}]"
        if t.get("rc") not in rules:
            raise ValueError(f"timing spec: {where} rc={t.get('rc')!r} is not an RC corner of the spec "
                             f"([rc]: {', '.join(rules)})")
        cs[name] = CornerSpec(name, _number(t, "derate_early", where, 0.5, 1.0),
                              _number(t, "derate_late", where, 1.0, 2.0), t["rc"])
    pnr = _table(data, "implementation").get("corner")
    if pnr not in cs:
        raise ValueError(f"timing spec: [implementation] corner={pnr!r} is not one of its corners ({', '.join(cs)})")
    name = clk.get("name")
    if not isinstance(name, str) or not name.isidentifier():
        raise ValueError(f"timing spec: [clock] name={name!r} is not a port name")
    period = _number(clk, "period_ns", "[clock]", 0.01, 1e6)
    return Spec(
        clock=name, period=period,
        uncertainty_setup=_number(clk, "uncertainty_setup_ns", "[clock]", 0.0, period),
        uncertainty_hold=_number(clk, "uncertainty_hold_ns", "[clock]", 0.0, period),
        input_delay=_number(io, "input_delay_ns", "[io]", 0.0, period),
        output_delay=_number(io, "output_delay_ns", "[io]", 0.0, period),
        output_load=_number(io, "output_load_pf", "[io]", 0.0, 1.0),
        max_transition=_number(lim, "max_transition_ns", "[limits]", 1e-3, 10.0),
        max_capacitance=_number(lim, "max_capacitance_pf", "[limits]", 1e-4, 10.0),
        corners=cs, rc_rules=rules, pnr_corner=pnr)


def load(path: Path = SPEC, corners: tuple[str, ...] | None = None) -> Spec:
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"timing spec {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise ValueError(f"timing spec {path}: {e}") from None
    return parse(data, corners)


def _n(v: float) -> str:
    return repr(float(v))


def sdc(spec: Spec, corner: str) -> str:
    """The SDC of one corner. Without storage the block has no clock port: its paths are then
    timed against a virtual clock of the same period."""
    c = spec.corner(corner)
    clk, half = spec.clock, _n(spec.period / 2)
    return "\n".join([
        f"# Generated by ebpcell.block.spec from block/spec.toml for corner {corner}; do not edit.",
        f"if {{[llength [get_ports -quiet {clk}]]}} {{",
        f"    create_clock -name {clk} -period {_n(spec.period)} -waveform {{0.0 {half}}} [get_ports {clk}]",
        f"    set data_inputs [delete_from_list [all_inputs] [get_ports {clk}]]",
        "} else {",
        f"    create_clock -name {clk} -period {_n(spec.period)} -waveform {{0.0 {half}}}",
        "    set data_inputs [all_inputs]",
        "}",
        f"set_clock_uncertainty -setup {_n(spec.uncertainty_setup)} [get_clocks {clk}]",
        f"set_clock_uncertainty -hold {_n(spec.uncertainty_hold)} [get_clocks {clk}]",
        f"set_input_delay {_n(spec.input_delay)} -clock {clk} $data_inputs",
        f"set_output_delay {_n(spec.output_delay)} -clock {clk} [all_outputs]",
        f"set_load {_n(spec.output_load)} [all_outputs]",
        f"set_max_transition {_n(spec.max_transition)} [current_design]",
        f"set_max_capacitance {_n(spec.max_capacitance)} [current_design]",
        f"set_timing_derate -early {_n(c.derate_early)}",
        f"set_timing_derate -late {_n(c.derate_late)}",
    ]) + "\n"


def rcx_tcl(spec: Spec) -> str:
    """The RC corners to extract, for block/scripts/rcx.tcl: ebp_rc(<rc corner>) = rule file."""
    from ..signoff.tools import kit
    lines = ["# Generated by ebpcell.block.spec from block/spec.toml; do not edit.",
             "# RC corner -> the kit's OpenRCX rule file (each is extracted to spef/<rc corner>.spef)"]
    lines += [f"set ebp_rc({r}) {{{kit(spec.rc_rules[r])}}}" for r in spec.rc_corners()]
    return "\n".join(lines) + "\n"


def sdc_path(out: Path, corner: str) -> Path:
    return Path(out) / "sdc" / f"{corner}.sdc"


def spef_path(out: Path, rc: str) -> Path:
    return Path(out) / "spef" / f"{rc}.spef"


def write(spec: Spec, out: Path) -> dict[str, Path]:
    """Write every corner's SDC and rcx.tcl; a file whose text is unchanged keeps its time (make)."""
    from ..files import atomic_write
    files = {sdc_path(out, c): sdc(spec, c) for c in spec.corners}
    files[Path(out) / "rcx.tcl"] = rcx_tcl(spec)
    for p, text in files.items():
        if not p.exists() or p.read_text() != text:
            atomic_write(p, lambda f, text=text: f.write_text(text))
    return {p.name: p for p in files}


def main(argv: list[str] | None = None) -> int:
    """`python -m ebpcell.block.spec [SPEC]`: the implementation corner, then every corner (for
    block/Makefile); a bad spec is one line on stderr and exit 2."""
    import sys
    argv = sys.argv[1:] if argv is None else argv
    try:
        s = load(Path(argv[0]) if argv else SPEC)
    except ValueError as e:
        print(f"ebpcell.block.spec: error: {e}", file=sys.stderr)
        return 2
    print(s.pnr_corner, *s.corners)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
