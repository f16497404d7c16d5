"""Bad input stops before anything runs (issue 41): one stderr line naming the parameter or the
file, the value and the limit; exit 2; no tool started, nothing written.

Case c-bad-input (tests/fixtures/c-bad-input, copied from the shared cases; its GDS, which the
project does not commit, is written at test time as empty_top_cell.md says): an empty-top-cell GDS
and four commands. At a771f04 `ebpcell lvs` on the layout printed a 40-line traceback and exited 1;
`qcrit --tau nan` and `--tau inf` ran ngspice; `qcrit --cap nan` failed without naming --cap.

The cause, mended where every command meets it:
- numbers: argparse's `type=float` takes nan and inf, and a nan passes every `<`/`>` test. Every
  numeric option of `ebpcell` is parsed by an ebpcell.limits.Limit, which names the option, the
  value and its range (the parser scan below fails on any option that is not);
- layouts: a cell with no shape, only texts, or shapes on a layer the kit does not define is read
  by Magic and the KLayout deck as nothing (DRC "clean" on a box on 999/0, measured; extraction
  "There is nothing here to extract"). ebpcell.signoff.target.check_target refuses it before any
  tool runs; what Magic alone can tell (a cell with nothing it extracts) is refused after its run,
  and a --workdir the run made is removed again.
The command-line table of tests/test_cli.py holds the other bad values of each kind (nan, inf,
-inf, 1e400, a word, just past each limit; each layout kind).
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from ebpcell import cli
from ebpcell.char import seu, seu_cells
from ebpcell.limits import Limit, LimitError
from ebpcell.pcells import coerce, draw_pcell
from ebpcell.signoff import lvs, target, tools
from ebpcell.signoff.drc import run_drc
from ebpcell.signoff.target import check_target

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "fixtures" / "c-bad-input"
INV = ROOT / "schematics" / "ebpcell__inv_1.spice"
PROBED = ("ngspice", "magic", "netgen", "klayout")


def probe_path(where: Path) -> tuple[str, Path]:
    """A PATH whose first folder holds, for each tool, a script that notes its name in a log and
    then runs the real tool: a tool started by a command shows in the log."""
    bin_, log = where / "probe_bin", where / "probe.log"
    bin_.mkdir(parents=True, exist_ok=True)
    for t in PROBED:
        real = tools.require(t)
        (bin_ / t).write_text(f'#!/bin/sh\necho {t} >> "{log}"\nexec "{real}" "$@"\n')
        (bin_ / t).chmod(0o755)
    return f"{bin_}{os.pathsep}{os.environ['PATH']}", log


def run(args, where: Path):
    """`ebpcell ARGS` from the checkout, in an empty TMPDIR, with the tool probe on PATH. Returns
    (result, tools started, whatever the run left in TMPDIR)."""
    tmp = where / "tmpdir"
    tmp.mkdir(parents=True, exist_ok=True)
    path, log = probe_path(where)
    if log.exists():
        log.unlink()
    r = subprocess.run([sys.executable, "-m", "ebpcell.cli", *map(str, args)], capture_output=True, text=True,
                       cwd=ROOT, env=dict(os.environ, PATH=path, TMPDIR=str(tmp)))
    started = log.read_text().split() if log.exists() else []
    return r, started, sorted(p.name for p in tmp.iterdir())


# -- the case, as its README gives it ---------------------------------------------------------------
def case_layout(where: Path) -> Path:
    """The case's empty_top_cell.gds, written as tests/fixtures/c-bad-input/empty_top_cell.md says."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    ly.create_cell("EMPTY")
    where.mkdir(parents=True, exist_ok=True)
    ly.write(str(where / "empty_top_cell.gds"))
    return where / "empty_top_cell.gds"


LAYOUT = "{case_layout}"
CASE_COMMANDS = [
    ("lvs-empty-top-cell", ["lvs", LAYOUT, INV],
     [r"layout cell 'EMPTY' \(in \S+/empty_top_cell.gds\) is empty: it holds no shape"]),
    ("qcrit-tau-nan", ["qcrit", "dlat_1", "--tau", "nan"], [r"--tau='nan': must be a finite number >= 10 ps and <= 1000 ps"]),
    ("qcrit-tau-inf", ["qcrit", "dlat_1", "--tau", "inf", "--node", "M", "--state", "1"],
     [r"--tau='inf': must be a finite number >= 10 ps and <= 1000 ps"]),
    ("qcrit-cap-nan", ["qcrit", "dlat_1", "--cap", "nan", "--node", "M", "--state", "1"],
     [r"--cap='nan': must be a finite number > 0.5 fC and <= 1000 fC"]),
    # the case's controls: the same refusals for drc on the layout, --tau 0 and --cap -5
    ("drc-empty-top-cell", ["drc", LAYOUT], [r"layout cell 'EMPTY' \(in \S+\) is empty"]),
    ("qcrit-tau-0", ["qcrit", "dlat_1", "--tau", "0"], [r"--tau='0': must be"]),
    ("qcrit-cap-minus-5", ["qcrit", "dlat_1", "--cap=-5"], [r"--cap='-5': must be"]),
]


def test_case_layout_is_the_cases_layout(tmp_path):
    """What case_layout writes holds what the fixture's note says of the case's file: 108 bytes,
    database unit 0.001 um, one cell EMPTY, no layer, no shape."""
    path = case_layout(tmp_path)
    ly = kdb.Layout()
    ly.read(str(path))
    assert path.stat().st_size == 108 and ly.dbu == 0.001 and ly.layers() == 0
    assert [c.name for c in ly.each_cell()] == ["EMPTY"] and ly.top_cells()[0].bbox().empty()
    note = (CASE / "empty_top_cell.md").read_text()
    assert "108 bytes" in note and "`EMPTY`" in note and "empty_top_cell.gds" in (CASE / "README.md").read_text()


@pytest.mark.parametrize("args,msgs", [c[1:] for c in CASE_COMMANDS], ids=[c[0] for c in CASE_COMMANDS])
def test_case_bad_input_stops_before_any_tool(args, msgs, scratch):
    where = scratch / "case_bad_input" / args[0] / re.sub(r"\W", "_", "_".join(map(str, args[1:])))[-60:]
    args = [case_layout(where / "case") if a == LAYOUT else a for a in args]
    r, started, left = run(args, where)
    assert r.returncode == 2, (r.returncode, r.stdout, r.stderr[-2000:])
    lines = r.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"ebpcell {args[0]}: error: "), r.stderr[-2000:]
    for m in msgs:
        assert re.search(m, lines[0]), lines[0]
    assert r.stdout == "", r.stdout                 # qcrit printed "netlist: ..." before it ran ngspice
    assert started == [], f"tools started: {started}"
    assert left == [], f"left in TMPDIR: {left}"


def test_a_good_command_shows_in_the_probe(scratch):
    """The probe's other side: the same qcrit with a good T starts ngspice, and the log shows it."""
    r, started, left = run(["qcrit", "dlat_1", "--tau", "10", "--node", "M", "--state", "1"],
                           scratch / "case_bad_input" / "good")
    assert r.returncode == 0, r.stderr[-2000:]
    assert started == ["ngspice"] and left == [], (started, left)


# -- every numeric option is a Limit -----------------------------------------------------------------
def options():
    """(subcommand, action) for every option of every `ebpcell` subcommand."""
    ap = cli.parser()
    sub = next(a for a in ap._actions if a.choices and isinstance(a.choices, dict))
    return [(name, a) for name, p in sub.choices.items() for a in p._actions if a.option_strings]


def test_every_numeric_option_is_parsed_by_a_limit():
    """A numeric option parsed by float or int (or not parsed: a number kept as text) would take nan,
    inf or any size. Only a fixed set of choices may do without a Limit."""
    found, loose = [], []
    for name, a in options():
        numeric = a.type in (int, float) or (isinstance(a.default, (int, float)) and not isinstance(a.default, bool))
        if isinstance(a.type, Limit):
            found.append(f"{name} {a.dest}")
        elif numeric and not a.choices and a.nargs != 0:
            loose.append(f"{name} {'/'.join(a.option_strings)}")
    assert loose == [], f"numeric options without a Limit: {loose}"
    assert sorted(found) == ["drc show", "qcrit cap", "qcrit tau", "sdf load", "sdf slew"], found


def test_the_scan_finds_a_float_option():
    """The scan's other side: a parser with a `type=float` option is found loose."""
    p = cli.OneLineParser(prog="x")
    p.add_argument("--v", type=float, default=1.0)
    a = next(x for x in p._actions if x.dest == "v")
    assert a.type is float and not isinstance(a.type, Limit)


def _past(lim: Limit) -> list[str]:
    """Values just past each side of a Limit, and the kinds every number must refuse."""
    if lim.whole:
        out = [str(int(lim.lo) - 1)] + ([str(int(lim.hi) + 1)] if lim.hi is not None else []) + ["1.5", "1e3"]
    else:
        out = [repr(lim.lo) if lim.lo_open else repr(lim.lo - max(abs(lim.lo), 1.0) * 1e-6)]
        out += [repr(lim.hi + max(abs(lim.hi), 1.0) * 1e-6)] if lim.hi is not None else []
    return out + ["nan", "inf", "-inf", "1e400", "ten", ""]


LIMITED = [(n, a) for n, a in options() if isinstance(a.type, Limit)]


@pytest.mark.parametrize("name,action", LIMITED, ids=[f"{n}-{a.dest}" for n, a in LIMITED])
def test_each_numeric_option_refuses_every_bad_kind_in_one_line(name, action, capsys):
    lim, opt = action.type, action.option_strings[-1]
    positional = {"drc": ["x.gds"], "qcrit": ["dlat_1"], "sdf": ["x.lib", "ebpcell__inv_1", "-o", "x.sdf"]}[name]
    for v in _past(lim):
        capsys.readouterr()
        with pytest.raises(SystemExit) as e:
            cli.main([name, *positional, f"{opt}={v}"])
        err = capsys.readouterr().err.splitlines()
        assert e.value.code == 2 and len(err) == 1, (v, err)
        assert err[0].startswith(f"ebpcell {name}: error: {opt}={v!r}: must be {lim.range_text()}"), (v, err)


# -- Limit itself --------------------------------------------------------------------------------------
TAU = seu.TAU_LIMIT


@pytest.mark.parametrize("v", [10, 10.0, "10", "1000", 1000.0, "5.5e2", " 50 "])
def test_tau_limit_takes_values_inside_and_at_its_ends(v):
    assert TAU(v) == float(v)


@pytest.mark.parametrize("v", [9.999999, "9.999999", 1000.000001, "nan", float("nan"), float("inf"), "-inf", "1e400",
                               10 ** 400, None, True, "", "10 ps", [10]])
def test_tau_limit_refuses_past_its_ends_and_every_non_number(v):
    with pytest.raises(LimitError, match=r"^--tau=.*: must be a finite number >= 10 ps and <= 1000 ps$"):
        TAU(v)


def test_limit_open_and_closed_ends_and_whole_numbers():
    cap = seu.CAP_LIMIT
    assert cap(1000) == 1000.0 and cap(0.5000001) == 0.5000001
    for v in (0.5, 1000.0000001):
        with pytest.raises(ValueError, match=r"--cap="):          # a LimitError is a ValueError
            cap(v)
    show = cli.SHOW
    assert show("0") == 0 and show(7) == 7 and show("+3") == 3
    for v in ("-1", "1.5", "1e3", 2.0, "nan", ""):
        with pytest.raises(LimitError, match=r"--show=.*: must be a whole number >= 0$"):
            show(v)


@pytest.mark.parametrize("tau,cap", [(9.99, 100.0), (1000.01, 100.0), (10.0, 1000.01), (10.0, 0.5), (float("nan"), 10.0),
                                     (10.0, float("nan"))])
def test_qcrit_job_refuses_a_pulse_past_its_limits_before_ngspice(tau, cap, scratch):
    """The library call refuses too: nan or a value past a limit never reaches a deck."""
    work = scratch / "qcrit_job_limits" / f"{tau}_{cap}"
    with pytest.raises(ValueError, match=r"--(tau|cap)="):
        seu.qcrit_job(seu_cells.resolve("dlat_1"), ["M"], (1,), tau, "tt", work, cap=cap)
    assert not work.exists()


@pytest.mark.parametrize("tau", [TAU.lo, TAU.hi], ids=["T10", "T1000"])
def test_qcrit_runs_at_each_end_of_the_limits(tau, scratch):
    """Just inside: T at each end with the largest cap runs, finds a bracket and injects its charge."""
    [q] = seu.qcrit([seu_cells.resolve("dlat_1")], scratch / "qcrit_limits" / f"t{tau:g}", nodes=["M"], states=(1,),
                    taus=(tau,), cap=seu.CAP_LIMIT.hi)
    assert q.result == "bracket" and q.delivered_err <= seu.CHARGE_TOL, q


# -- layouts ---------------------------------------------------------------------------------------------
def _layout(shapes=(), fet=False):
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("T")
    if fet:
        draw_pcell("fet", ly, c, coerce("fet", {"labels": "1"}))
    for (layer, dt), s in shapes:
        c.shapes(ly.layer(layer, dt)).insert(s)
    return ly, c


BOX = kdb.Box(0, 0, 1000, 1000)
LAYOUTS = [
    ("empty", dict(), r"is empty: it holds no shape"),
    ("texts-only", dict(shapes=[((67, 5), kdb.Text("A", 0, 0))]), r"is empty: it holds texts and no shape"),
    ("unknown-layer", dict(shapes=[((999, 0), BOX)]), r"layer 999/0 \(1 shape\(s\)\) is not a layer of the kit"),
    ("unknown-datatype-of-a-kit-layer", dict(shapes=[((68, 99), BOX)], fet=True), r"layer 68/99 \(1 shape\(s\)\)"),
    ("one-unknown-among-kit-shapes", dict(shapes=[((999, 0), BOX)], fet=True), r"layer 999/0 \(1 shape\(s\)\)"),
    ("two-unknown", dict(shapes=[((998, 0), BOX), ((999, 0), BOX)], fet=True), r"layer 998/0 .* and 1 more layer"),
]


@pytest.mark.parametrize("kw,msg", [c[1:] for c in LAYOUTS], ids=[c[0] for c in LAYOUTS])
def test_check_target_refuses(kw, msg):
    ly, c = _layout(**kw)
    with pytest.raises(ValueError, match=r"^layout cell 'T'.*" + msg):
        check_target(ly, c)


@pytest.mark.parametrize("kw", [dict(fet=True), dict(shapes=[((69, 20), BOX)]), dict(shapes=[((235, 4), BOX)]),
                                dict(shapes=[((69, 20), BOX), ((69, 5), kdb.Text("A", 0, 0))])],
                         ids=["fet", "met2-box", "boundary-box", "met2-box-and-text"])
def test_check_target_takes_kit_shapes(kw):
    ly, c = _layout(**kw)
    check_target(ly, c)


def test_run_drc_and_run_lvs_refuse_an_empty_target_before_writing(scratch):
    ly, c = _layout()
    for fn, args in ((run_drc, ({"T": (ly, c)},)), (lvs.run_lvs, ({"T": (ly, c, INV, "ebpcell__inv_1")},))):
        work = scratch / "empty_target" / fn.__name__
        with pytest.raises(ValueError, match=r"layout cell 'T' \((DRC|LVS) target T\) is empty"):
            fn(*args, work)
        assert not work.exists()


def test_kit_layers_garbled_or_missing_is_an_error(tmp_path, monkeypatch):
    """The kit's layer list read from a garbled copy fails; from a kit without it, names the file."""
    lyp = tmp_path / "nokit" / "sky130A" / target.LAYER_PROPERTIES
    lyp.parent.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    try:
        target.kit_layers.cache_clear()
        with pytest.raises(tools.ToolMissing, match=r"sky130A.lyp"):
            target.kit_layers()
        for text, msg in [("<source>68/20@1</source><source>met1</source>", r"layer source 'met1' is not layer/datatype@1"),
                          ("<layer-properties/>", r"lists no layer")]:
            lyp.write_text(text)
            target.kit_layers.cache_clear()
            with pytest.raises(ValueError, match=msg):
                target.kit_layers()
        lyp.write_text("<source>68/20@1</source>")
        target.kit_layers.cache_clear()
        assert target.kit_layers() == {(68, 20)}
    finally:
        target.kit_layers.cache_clear()


def test_extract_names_only_the_cell_with_nothing_to_extract(scratch):
    """Two cells in one Magic run: a met2 box (extracted) and a boundary alone (nothing to extract).
    Only the second is named, as bad input; a GDS Magic cannot open is a failed tool, not bad input."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    for name, (layer, dt) in (("B", (69, 20)), ("A", (235, 4))):
        ly.create_cell(name).shapes(ly.layer(layer, dt)).insert(BOX)
    work = scratch / "extract_nothing"
    work.mkdir(parents=True, exist_ok=True)
    ly.write(str(work / "ab.gds"))
    with pytest.raises(ValueError, match=r"^layout cell 'A': Magic found nothing to extract"):
        lvs.extract(work / "ab.gds", ["B", "A"], work / "both")
    assert lvs.extract(work / "ab.gds", ["B"], work / "one")["B"].is_file()
    with pytest.raises(RuntimeError, match=r"Magic extraction made no netlist for B"):
        lvs.extract(work / "missing.gds", ["B"], work / "missing")


def test_a_workdir_the_user_had_is_kept_on_bad_input(scratch):
    """Only a --workdir the run made is removed; one that was there stays with what it held."""
    where = scratch / "kept_workdir"
    where.mkdir(parents=True, exist_ok=True)
    ly = kdb.Layout()
    ly.dbu = 0.001
    ly.create_cell("PRB").shapes(ly.layer(235, 4)).insert(BOX)
    ly.write(str(where / "prb.gds"))
    wd = where / "wd"
    wd.mkdir(exist_ok=True)
    (wd / "mine.txt").write_text("the user's\n")
    r, started, _ = run(["lvs", where / "prb.gds", INV, "--workdir", wd], where)
    assert r.returncode == 2 and "Magic found nothing to extract" in r.stderr and started == ["magic"], r.stderr
    assert (wd / "mine.txt").read_text() == "the user's\n"
    r, _, _ = run(["lvs", where / "prb.gds", INV, "--workdir", wd / "new" / "deep"], where)
    assert r.returncode == 2 and not (wd / "new").exists()
