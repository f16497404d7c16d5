"""Every figure the tables of reports/release1.md, release2.md, release3.md, seu.md, variation.md,
mc.md and kit_netlists.md print is regenerated here from the build (EBPCELL_BUILD, by the report's
own functions, decks in this worker's scratch folder) and compared with the committed report within
the resolution the report states (ebpcell.char.report_check): a figure missing, a row extra or
missing, or a value outside its resolution fails and is named.

The gate at its limit: one figure of each report moved by just over its resolution (1.01 units, on
each side) must fail, by just under (0.99 units) must pass, on a copy of the committed text; a
count moved by one fails; rows, figures, tables and the resolution sentence removed fail.
Each report is regenerated once per worker (loadfile keeps this file on one worker).
"""
from __future__ import annotations

import math
import resource
import time
from pathlib import Path

import pytest

from ebpcell.char import report_check as rc

ROOT = Path(__file__).resolve().parents[1]
REPORTS = ROOT / "reports"
NAMES = ("release1", "release2", "release3", "seu", "variation", "mc", "kit_netlists")


def _build() -> Path:
    from ebpcell.signoff.library import build_dir
    return build_dir().resolve()


def _release(module):
    def regen(build: Path, work: Path) -> str:
        return module.render(module.build(build, None, work))
    return regen


def _release1(build: Path, work: Path) -> str:
    # release1 draws, extracts and characterises its seven cells itself; the kit's from the build's
    # build/kit (EBPCELL_BUILD, set by `regenerated`)
    from ebpcell.char import report_release1 as r1
    return r1.render(r1.build(work, None))


def _seu(build: Path, work: Path) -> str:
    from ebpcell.char import seu_report
    return seu_report.seu_markdown(seu_report.seu_study(work, extracted=True), "tests/test_reports.py")


def _variation(build: Path, work: Path) -> str:
    from ebpcell.char import seu_report
    res, n_runs = seu_report.variation_study(work, extracted=True)
    return seu_report.variation_markdown(res, "ebpcell__dlat_1", "variation.png", "tests/test_reports.py", 0.0, n_runs,
                                         extracted=True)


def _mc(build: Path, work: Path) -> str:
    from ebpcell.char import mc, seu_cells
    res = mc.run_mc(seu_cells.resolve_all(seu_cells.LATCHES, True, work), mc.N_SEEDS, work)
    return mc.mc_markdown(res, mc.N_SEEDS, "tests/test_reports.py", 0.0)


def _regenerators():
    from ebpcell.char import report_kit_netlists, report_release2, report_release3
    return {"release1": _release1, "release2": _release(report_release2), "release3": _release(report_release3),
            "seu": _seu, "variation": _variation, "mc": _mc, "kit_netlists": _release(report_kit_netlists)}


def resolution(name: str) -> rc.Resolution:
    from ebpcell.char import mc, report_kit_netlists, report_release1, report_release2, report_release3, seu_report
    return {"release1": report_release1.REPORT_RESOLUTION, "release2": report_release2.REPORT_RESOLUTION,
            "release3": report_release3.REPORT_RESOLUTION, "seu": seu_report.SEU_RESOLUTION,
            "variation": seu_report.VARIATION_RESOLUTION, "mc": mc.RESOLUTION,
            "kit_netlists": report_kit_netlists.RESOLUTION}[name]


def _cpu() -> float:
    me, ch = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return me.ru_utime + me.ru_stime + ch.ru_utime + ch.ru_stime


@pytest.fixture(scope="module")
def regenerated(scratch):
    """name -> (regenerated text, CPU seconds of the regeneration, wall seconds); each once."""
    cache = {}

    def get(name: str):
        if name not in cache:
            work = scratch / "reports" / name
            c0, t0 = _cpu(), time.monotonic()
            with pytest.MonkeyPatch.context() as mp:
                mp.setenv("EBPCELL_BUILD", str(_build()))     # the build's extractions, ours and the kit's
                text = _regenerators()[name](_build(), work)
            cache[name] = (text, _cpu() - c0, time.monotonic() - t0)
        return cache[name]
    return get


def committed(name: str) -> str:
    return (REPORTS / f"{name}.md").read_text()


@pytest.mark.parametrize("name", NAMES)
def test_report_figures_match_the_build(name, regenerated, record_property):
    fresh, cpu, wall = regenerated(name)
    record_property("stage", (f"reports: regenerate {name} (CPU s)", cpu))
    assert resolution(name).sentence() in fresh, f"{name}: the writer does not state its resolution"
    bad = rc.compare(committed(name), fresh, resolution(name), f"reports/{name}.md")
    assert not bad, (f"reports/{name}.md differs from its regeneration from the build ({len(bad)} problems; "
                     "regenerate it by the command its first lines name):\n" + "\n".join(bad))


# ---- the gate at its limit ---------------------------------------------------------------------
# case -> (table heading, table index under it, row's first cells, column, figure index in the cell,
# resolution: ("printed", unit) or ("ratio", r) or ("exact", 0), label, unit); the case's report is
# the longest name of NAMES the case's name starts with (report_of)
FIGURES = {
    "release1": ("Release 1: characterisation and comparison with sky130_fd_sc_hd", 0, ("ebpcell__inv_1",),
                 "rise ps", 0, ("printed", 0.1), "inv_1_rise", "ps"),
    "release2": ("tt_025C_1v80", 0, ("dlat_1",), "D->Q rise/fall ps", 1, ("printed", 1.0), "dlat_1_tt_DQ_fall", "ps"),
    "release3": ("Error windows", 0, ("canarydff_1", "tt_025C_1v80"), "D rise: window ps", 1, ("printed", 1.0),
                 "canarydff_1_tt_Drise_window_end", "ps"),
    "seu": ("Critical charge (fC, delivered)", 0, ("ebpcell__dlat_1", "M", "0"), "worst charge error", 0,
            ("printed", 0.01), "dlat_1_M_0_charge_error", "pct"),
    "variation": ("W/L variation", 0, ("ebpcell__dlat_1", "16 %"), "std delay", 0, ("printed", 0.0001),
                  "dlat_1_wl16_std_delay", ""),
    "mc": ("Monte Carlo with the kit's mismatch models", 0, ("ebpcell__dlat_1",), "std power", 0,
           ("printed", 0.0001), "dlat_1_std_power", ""),
    "seu_ratio": ("Critical charge (fC, delivered)", 0, ("ebpcell__dlat_1", "M", "0"), "T=10 ps", 0,
                  ("ratio", 1.02), "dlat_1_M_0_qcrit_T10", "fC"),
    "seu_pass_ratio": ("Pass mark", 0, ("10",), "pass charge (fC)", 0, ("ratio", 1.02), "pass_charge_T10", "fC"),
    "release3_ratio": ("DICE flop critical charge (ebpcell.char.seu, tt, extracted netlist)", 0, ("10",),
                       "lowest Qcrit fC (node, held state)", 0, ("ratio", 1.02), "dicedff_1_qcrit_T10", "fC"),
    "release2_exact": ("Netlists", 0, ("dlat_1",), "transistors", 0, ("exact", 0.0), "dlat_1_transistors", ""),
    "release1_exact": ("Area", 0, ("inv_2",), "our sites", 0, ("exact", 0.0), "inv_2_sites", ""),
    "kit_netlists": ("The kit's libs.ref netlist beside its extraction", 0, ("inv_1",), "libs.ref rise ps", 0,
                     ("printed", 0.1), "inv_1_libs_ref_rise", "ps"),
    "kit_netlists_kind": ("By kind", 0, ("latch and flop",), "libs.ref faster, most %", 0, ("printed", 0.1),
                          "latch_and_flop_most_faster", "pct"),
}


def report_of(fig: str) -> str:
    """The report a FIGURES case moves a figure of: the longest name of NAMES the case starts with."""
    return max((n for n in NAMES if fig == n or fig.startswith(n + "_")), key=len)


def locate(text: str, heading: str, index: int, key: tuple[str, ...], column: str):
    """(table, row index, column index) of a figure's cell in `text`."""
    t = next((t for t in rc.tables(text) if t.heading == heading and t.index == index), None)
    assert t is not None, f"no table under '{heading}'"
    col = t.header.index(column)
    row = next((i for i, r in enumerate(t.rows) if tuple(r[:len(key)]) == key), None)
    assert row is not None, f"table '{heading}' has no row {key}"
    return t, row, col


def moved(value: float, how: tuple[str, float], units: float) -> float:
    """`value` moved by `units` resolutions (negative: down)."""
    kind, r = how
    if kind == "ratio":
        return value * r ** units
    return value + units * (1 if kind == "exact" else r)     # a count's step is one


def _cases():
    """Ids put the move beside the resolution: e.g. release2-dlat_1_tt_DQ_fall_+1.01ps_over_1ps_fails,
    seu-dlat_1_M_0_qcrit_T10_x1.02^-0.99_within_x1.02_passes, release2-dlat_1_transistors_+1_not_equal_fails."""
    out = []
    for fig, (*_, (kind, r), label, unit) in FIGURES.items():
        report = report_of(fig)
        if kind == "exact":
            for step in (1, -1):
                out.append(pytest.param(report, fig, step, False, id=f"{report}-{label}_{step:+d}_not_equal_fails"))
            continue
        for units, ok in ((1.01, False), (0.99, True)):
            for sign in (1, -1):
                word = "within" if ok else "over"
                digits = max(0, -math.floor(math.log10(r))) + 3
                move = f"x{r:g}^{sign * units:+.2f}_{word}_x{r:g}" if kind == "ratio" else \
                    f"{sign * units * r:+.{digits}f}".rstrip("0") + f"{unit}_{word}_{r:g}{unit}"
                out.append(pytest.param(report, fig, sign * units, ok,
                                        id=f"{report}-{label}_{move}_{'passes' if ok else 'fails'}"))
    return out


@pytest.mark.parametrize("name, fig, units, passes", _cases())
def test_figure_moved_at_its_resolution(name, fig, units, passes, regenerated):
    heading, index, key, column, figure, how, *_ = FIGURES[fig]
    fresh = regenerated(name)[0]
    res = resolution(name)
    assert res.rule(column)[0] == how[0], f"{column}: the report's resolution is {res.rule(column)}, the case {how}"
    ft, frow, fcol = locate(fresh, heading, index, key, column)
    value = rc.split_figures(ft.rows[frow][fcol])[1][figure]
    if how[0] == "printed":
        assert 10.0 ** -rc.decimals(value) == pytest.approx(how[1]), f"{column} is printed to {value}, not {how[1]}"
    text = committed(name)
    t, row, col = locate(text, heading, index, key, column)
    new = f"{moved(float(value), how, units):.9g}"
    copy = rc.move_figure(text, t, row, col, figure, new)
    bad = rc.compare(copy, fresh, res, name)
    if passes:
        assert not bad, f"{column} moved {units:+} resolutions to {new} (regenerated {value}):\n" + "\n".join(bad)
    else:
        assert any(f"column '{column}' figure {figure + 1}: committed {new}," in b for b in bad), \
            f"{column} moved {units:+} resolutions to {new} (regenerated {value}) was not caught:\n" + "\n".join(bad)


def _drop_row(text: str, t: rc.Table, row: int) -> str:
    lines = text.splitlines(keepends=True)
    del lines[t.lines[row]]
    return "".join(lines)


def _extra_row(text: str, t: rc.Table, row: int) -> str:
    lines = text.splitlines(keepends=True)
    cells = list(t.rows[row])
    cells[0] = cells[0] + "_extra"
    lines.insert(t.lines[row] + 1, "| " + " | ".join(cells) + " |\n")
    return "".join(lines)


def _dash_figure(text: str, t: rc.Table, row: int, col: int) -> str:
    lines = text.splitlines(keepends=True)
    cells = list(t.rows[row])
    cells[col] = rc.NUMBER.sub("-", cells[col], count=1)
    lines[t.lines[row]] = "| " + " | ".join(cells) + " |\n"
    return "".join(lines)


def _drop_table(text: str, t: rc.Table) -> str:
    lines = text.splitlines(keepends=True)
    first, last = t.lines[0] - 2, t.lines[-1]
    return "".join(lines[:first] + lines[last + 1:])


@pytest.mark.parametrize("damage", ["row_missing", "row_extra", "figure_missing", "table_missing",
                                    "resolution_unstated"])
@pytest.mark.parametrize("name", NAMES)
def test_damaged_report_is_named(name, damage, regenerated):
    heading, index, key, column, *_ = FIGURES[name]
    fresh = regenerated(name)[0]
    text = committed(name)
    t, row, col = locate(text, heading, index, key, column)
    where = " / ".join(t.rows[row][:len(key)])
    if damage == "row_missing":
        copy, expect = _drop_row(text, t, row), f"row {where} missing"
    elif damage == "row_extra":
        copy, expect = _extra_row(text, t, row), "_extra"
    elif damage == "figure_missing":
        copy, expect = _dash_figure(text, t, row, col), f"column '{column}': committed"
    elif damage == "table_missing":
        copy, expect = _drop_table(text, t), f"table {t.name} missing"
    else:
        copy, expect = text.replace(resolution(name).sentence(), ""), "does not state its resolution"
    bad = rc.compare(copy, fresh, resolution(name), name)
    assert any(expect in b for b in bad), f"{damage} not named (expected '{expect}'):\n" + "\n".join(bad)
