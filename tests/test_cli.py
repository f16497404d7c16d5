"""What a user meets first (issue 14): the `ebpcell` command run as a user runs it.

Every bad input exits 2 with exactly one stderr line naming the parameter, the value and the limit,
writes nothing in the output folder (not even a temporary) and leaves no folder in TMPDIR (each run
gets a fresh, empty TMPDIR that must stay empty); files have the permissions open() gives; `ebpcell
cells` lists the registry; every subcommand's --help says what it does; a build prints its progress;
`qcrit --extracted` reads the build's extraction and says which netlist it read."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from ebpcell.pcells import coerce, draw_pcell

CASES = Path(__file__).resolve().parent / "cases" / "cli"
SCHEMATICS = Path(__file__).resolve().parents[1] / "schematics"


def run(args, tmp_path: Path, env: dict | None = None, umask: int | None = None, cwd: Path | None = None):
    """The CLI in a fresh TMPDIR (tmp_path/tmpdir), which must be empty again afterwards."""
    tmpdir = tmp_path / "tmpdir"
    tmpdir.mkdir(exist_ok=True)
    e = dict(os.environ, TMPDIR=str(tmpdir), **(env or {}))
    r = subprocess.run([sys.executable, "-m", "ebpcell.cli", *map(str, args)], capture_output=True, text=True,
                       env=e, cwd=cwd, preexec_fn=(lambda: os.umask(umask)) if umask is not None else None)
    assert list(tmpdir.iterdir()) == [], f"left in TMPDIR: {list(tmpdir.iterdir())}"
    return r


def one_error_line(r, cmd: str) -> str:
    assert r.returncode == 2, (r.returncode, r.stdout, r.stderr)
    lines = r.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"ebpcell {cmd}: error: "), r.stderr
    return lines[0]


def test_unknown_command_is_one_line(tmp_path):
    r = run(["route"], tmp_path)
    assert r.returncode == 2 and len(r.stderr.splitlines()) == 1, r.stderr
    assert re.match(r"ebpcell: error: argument cmd: invalid choice: 'route' \(choose from 'pcell', ", r.stderr), r.stderr


def tree(p: Path) -> list[str]:
    return sorted(str(x.relative_to(p)) for x in p.rglob("*")) if p.exists() else []


# -- bad input: (id, argv with {out} for the output folder and {cases} for tests/cases/cli, the
#    message: the parameter, the value and the limit) --------------------------------------------
BAD = [
    ("pcell-fet-w1e9", "pcell fet w=1e9 -o {out}/f.gds --netlist {out}/f.spice",
     r"w=1000000000 um is above the nfet_01v8 maximum width 1010 um \(the widest of the kit's model bins\)"),
    ("pcell-fet-winf", "pcell fet w=inf -o {out}/f.gds --netlist {out}/f.spice", r"w='inf' must be a finite number"),
    ("pcell-fet-wnan", "pcell fet w=nan -o {out}/f.gds --netlist {out}/f.spice", r"w='nan' must be a finite number"),
    ("pcell-fet-w1010.005", "pcell fet w=1010.005 -o {out}/f.gds",
     r"w=1010.005 um is above the nfet_01v8 maximum width 1010 um"),
    ("pcell-fet-l20.205", "pcell fet device=pfet_01v8_hvt l=20.205 -o {out}/f.gds",
     r"l=20.205 um is above the pfet_01v8_hvt maximum length 20.2 um \(the longest of the kit's model bins\)"),
    ("pcell-fet-nf101-w10.1", "pcell fet w=10.1 nf=101 -o {out}/f.gds",
     r"nf=101 with w=10.1 um is a total width of 1020.1 um, above the nfet_01v8 maximum 1010 um"),
    ("pcell-tap-w1e9", "pcell tap w=1e9 -o {out}/t.gds",
     r"w=1000000000 um is beyond the layout's coordinate range \+-2147483.647 um"),
    ("pcell-netlist-is-a-folder", "pcell fet -o {out}/f.gds --netlist {out}/sub",
     r"--netlist=\S+/sub: is a folder; it must name a file"),
    ("pcell-output-is-a-folder", "pcell fet -o {out}/sub", r"-o=\S+/sub: is a folder; it must name a file"),
    ("pcell-output-under-a-file", "pcell fet -o {out}/keep.txt/f.gds", r"-o=\S+: \S+/keep.txt is a file, not a folder"),
    ("pcell-output-no-format", "pcell fet -o {out}/f", r"-o=\S+/f: klayout cannot tell a layout format from the name"),
    ("pcell-same-file", "pcell fet -o {out}/f.gds --netlist {out}/f.gds", r"-o and --netlist name the same file"),
    ("drc-text-file", "drc {cases}/not_a_layout.txt",
     r"not_a_layout.txt is not a layout file klayout can read \(GDS, OASIS, ...\): Stream has unknown format"),
    ("drc-text-named-gds", "drc {out}/text.gds", r"text.gds is not a layout file klayout can read"),
    ("drc-empty-file", "drc {out}/empty.gds", r"empty.gds is not a layout file klayout can read"),
    ("drc-folder", "drc {out}/sub", r"layout file '\S+/sub' is a folder"),
    ("lvs-text-file", "lvs {cases}/not_a_layout.txt {cases}/not_a_layout.txt", r"not_a_layout.txt is not a layout file"),
    ("build-unknown-cell", "build nope_1 --out {out}/build", r"unknown cell 'nope_1'; known cells: inv_1, "),
    ("build-unknown-step", "build inv_1 --steps gds,route --out {out}/build", r"unknown build step\(s\) route; steps: gds,"),
    ("build-out-is-a-file", "build inv_1 --out {out}/keep.txt", r"--out=\S+/keep.txt: is a file; it must name a folder"),
    ("qcrit-no-extraction", "qcrit dlat_1 --extracted --build {out}/nobuild",
     r"--build=\S+/nobuild has no extraction of ebpcell__dlat_1 \(\S+ is missing\): run `make` first"),
    # a layout the tools would read as nothing (issue 41): refused before any tool runs or any
    # --workdir is made; a --workdir this run made is gone again
    ("lvs-empty-top-cell", "lvs {out}/empty_top.gds {inv} --workdir {out}/wd/a",
     r"layout cell 'EMPTY' \(in \S+/empty_top.gds\) is empty: it holds no shape"),
    ("drc-empty-top-cell", "drc {out}/empty_top.gds --workdir {out}/wd",
     r"layout cell 'EMPTY' \(in \S+/empty_top.gds\) is empty: it holds no shape"),
    ("drc-empty-child", "drc {out}/empty_child.gds", r"layout cell 'TOP' \(in \S+\) is empty: it holds no shape"),
    ("lvs-texts-only", "lvs {out}/texts_only.gds {inv}", r"layout cell 'TXT' \(in \S+\) is empty: it holds texts and no shape"),
    ("drc-unknown-layer", "drc {out}/layer_999.gds",
     r"layout cell 'UNK' \(in \S+\): layer 999/0 \(1 shape\(s\)\) is not a layer of the kit \(\d+ layers in "
     r"\$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp\)"),
    ("lvs-one-unknown-layer-among-kit-shapes", "lvs {out}/fet_and_999.gds {inv} --workdir {out}/wd",
     r"layout cell 'FET' \(in \S+\): layer 999/0 \(1 shape\(s\)\) is not a layer of the kit"),
    ("lvs-unknown-text-layer", "lvs {out}/fet_and_text_999.gds {inv}", r"layer 999/5 \(1 shape\(s\)\) is not a layer of the kit"),
    ("lvs-boundary-only", "lvs {out}/boundary_only.gds {inv} --workdir {out}/wd/b",
     r"layout cell 'PRB': Magic found nothing to extract \(no device, wire or label on a layer it extracts\)"),
    # numbers (issue 41): nan, inf and a value just past each limit of every numeric option
    ("qcrit-tau-nan", "qcrit dlat_1 --tau nan", r"--tau='nan': must be a finite number >= 10 ps and <= 1000 ps"),
    ("qcrit-tau-inf", "qcrit dlat_1 --tau inf --node M --state 1", r"--tau='inf': must be a finite number >= 10 ps"),
    ("qcrit-tau-minus-inf", "qcrit dlat_1 --tau=-inf", r"--tau='-inf': must be a finite number >= 10 ps"),
    ("qcrit-tau-1e400", "qcrit dlat_1 --tau 1e400", r"--tau='1e400': must be a finite number"),
    ("qcrit-tau-9.999", "qcrit dlat_1 --tau 9.999 --cap 10", r"--tau='9.999': must be a finite number >= 10 ps and <= 1000 ps"),
    ("qcrit-tau-1000.001", "qcrit dlat_1 --tau 1000.001", r"--tau='1000.001': must be a finite number >= 10 ps and <= 1000 ps"),
    ("qcrit-tau-0", "qcrit dlat_1 --tau 0", r"--tau='0': must be a finite number >= 10 ps"),
    ("qcrit-tau-word", "qcrit dlat_1 --tau ten", r"--tau='ten': must be a finite number >= 10 ps"),
    ("qcrit-one-tau-of-two", "qcrit dlat_1 --tau 10 --tau 1000.001 --tau 50", r"--tau='1000.001': must be"),
    ("qcrit-cap-nan", "qcrit dlat_1 --cap nan --node M --state 1", r"--cap='nan': must be a finite number > 0.5 fC and <= 1000 fC"),
    ("qcrit-cap-inf", "qcrit dlat_1 --cap inf", r"--cap='inf': must be a finite number > 0.5 fC and <= 1000 fC"),
    ("qcrit-cap-0.5", "qcrit dlat_1 --cap 0.5", r"--cap='0.5': must be a finite number > 0.5 fC and <= 1000 fC"),
    ("qcrit-cap-1000.001", "qcrit dlat_1 --cap 1000.001", r"--cap='1000.001': must be a finite number > 0.5 fC and <= 1000 fC"),
    ("qcrit-cap-minus-5", "qcrit dlat_1 --cap=-5", r"--cap='-5': must be a finite number > 0.5 fC"),
    ("qcrit-corner-nokit", "qcrit dlat_1 --corner nokit --node M --state 1", r"corner='nokit': one of tt, ss, ff, sf, fs, tt_mm"),
    ("qcrit-netlist-not-text", "qcrit x --netlist {out}/empty_top.gds", r"netlist \S+/empty_top.gds is not a text \(SPICE\) file"),
    ("drc-show-minus-1", "drc {out}/empty_top.gds --show=-1", r"--show='-1': must be a whole number >= 0"),
    ("drc-show-1.5", "drc {out}/empty_top.gds --show 1.5", r"--show='1.5': must be a whole number >= 0"),
    ("sdf-slew-nan", "sdf {out}/none.lib ebpcell__inv_1 -o {out}/x.sdf --slew nan", r"--slew='nan': must be a finite number > 0 ns"),
    ("sdf-slew-0", "sdf {out}/none.lib ebpcell__inv_1 -o {out}/x.sdf --slew 0", r"--slew='0': must be a finite number > 0 ns"),
    ("sdf-load-inf", "sdf {out}/none.lib ebpcell__inv_1 -o {out}/x.sdf --load inf", r"--load='inf': must be a finite number > 0 pF"),
    # argparse's own usage errors, one line too
    ("pcell-no-output", "pcell fet", r"the following arguments are required: -o/--output \(see ebpcell pcell --help\)"),
    ("qcrit-no-cell", "qcrit", r"the following arguments are required: cell \(see ebpcell qcrit --help\)"),
    ("qcrit-state-2", "qcrit dlat_1 --state 2", r"argument --state: invalid choice: 2 \(choose from 0, 1\)"),
]


def bad_layouts(out: Path) -> None:
    """Layouts DRC and LVS must refuse: the case's empty top cell (tests/fixtures/c-bad-input, written
    as its empty_top_cell.md says), texts only, an empty child, a kit-less layer alone, one beside a
    fet's kit shapes (drawing and text), and a boundary alone (Magic reads it and extracts nothing)."""
    def write(name, top, shapes=(), fet=False, child=False):
        ly = kdb.Layout()
        ly.dbu = 0.001
        c = ly.create_cell(top)
        if fet:
            draw_pcell("fet", ly, c, coerce("fet", {"labels": "1"}))
        for (layer, dt), shape in shapes:
            c.shapes(ly.layer(layer, dt)).insert(shape)
        if child:
            c.insert(kdb.CellInstArray(ly.create_cell("CHILD").cell_index(), kdb.Trans()))
        ly.write(str(out / name))
    box = kdb.Box(0, 0, 2000, 2000)
    write("empty_top.gds", "EMPTY")
    write("texts_only.gds", "TXT", [((67, 5), kdb.Text("A", 100, 100))])
    write("empty_child.gds", "TOP", child=True)
    write("layer_999.gds", "UNK", [((999, 0), box)])
    write("fet_and_999.gds", "FET", [((999, 0), box)], fet=True)
    write("fet_and_text_999.gds", "FET", [((999, 5), kdb.Text("X", 0, 0))], fet=True)
    write("boundary_only.gds", "PRB", [((235, 4), box)])


@pytest.mark.parametrize("argv,msg", [c[1:] for c in BAD], ids=[c[0] for c in BAD])
def test_bad_input_is_one_line_exit_2_and_writes_nothing(argv, msg, tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    (out / "sub").mkdir()
    (out / "keep.txt").write_text("a file the user had\n")
    shutil.copyfile(CASES / "not_a_layout.txt", out / "text.gds")
    (out / "empty.gds").write_bytes(b"")
    bad_layouts(out)
    before = tree(out)
    args = argv.format(out=out, cases=CASES, inv=SCHEMATICS / "ebpcell__inv_1.spice").split()
    line = one_error_line(run(args, tmp_path), args[0])
    assert re.search(msg, line), line
    assert tree(out) == before                  # nothing written, no temporary left


def test_build_with_a_wrong_kit_creates_nothing(tmp_path):
    """PDK_ROOT without sky130A: the build stops before it makes any folder under --out."""
    out = tmp_path / "build"
    r = run(["build", "inv_1", "--out", out], tmp_path, env={"PDK_ROOT": str(tmp_path / "nokit")})
    line = one_error_line(r, "build")
    assert re.search(r"missing PDK: PDK_ROOT=\S+/nokit has no sky130A folder", line), line
    assert not out.exists()


def test_drc_with_a_wrong_kit_leaves_no_scratch(tmp_path):
    """A layout that reads, a kit that is missing: one line, and the temporary folder never made."""
    gds = tmp_path / "f.gds"
    assert run(["pcell", "fet", "-o", gds], tmp_path).returncode == 0
    line = one_error_line(run(["drc", gds], tmp_path, env={"PDK_ROOT": str(tmp_path / "nokit")}), "drc")
    assert "nokit has no sky130A folder" in line


def test_existing_outputs_survive_a_refused_pcell(tmp_path):
    """--netlist pointing at a folder: the GDS the user already had stays as it was."""
    out = tmp_path / "out"
    out.mkdir()
    (out / "f.gds").write_bytes(b"previous good file")
    (out / "sub").mkdir()
    one_error_line(run(["pcell", "fet", "-o", out / "f.gds", "--netlist", out / "sub"], tmp_path), "pcell")
    assert (out / "f.gds").read_bytes() == b"previous good file"
    assert tree(out) == ["f.gds", "sub"]


# -- permissions -----------------------------------------------------------------------------------
@pytest.mark.parametrize("umask", [0o022, 0o027, 0o002], ids=lambda u: f"umask{u:03o}")
def test_written_files_have_the_umask_permissions(umask, tmp_path):
    """pcell's GDS and netlist (atomic_write_all) get 0o666 & ~umask, as open() would give."""
    r = run(["pcell", "fet", "-o", tmp_path / "f.gds", "--netlist", tmp_path / "f.spice"], tmp_path, umask=umask)
    assert r.returncode == 0, r.stderr
    for f in ("f.gds", "f.spice"):
        assert (tmp_path / f).stat().st_mode & 0o777 == 0o666 & ~umask, f


@pytest.mark.parametrize("umask", [0o022, 0o077], ids=lambda u: f"umask{u:03o}")
def test_atomic_write_respects_the_umask(umask, tmp_path):
    from ebpcell.files import atomic_write
    old = os.umask(umask)
    try:
        atomic_write(tmp_path / "a" / "x.txt", lambda p: p.write_text("x"))
    finally:
        os.umask(old)
    assert (tmp_path / "a" / "x.txt").stat().st_mode & 0o777 == 0o666 & ~umask
    assert [p.name for p in (tmp_path / "a").iterdir()] == ["x.txt"]


def test_atomic_write_all_is_both_or_neither(tmp_path):
    """A writer that fails: no path changes and no temporary stays."""
    from ebpcell.files import atomic_write_all
    (tmp_path / "a.txt").write_text("old a")

    def boom(p):
        raise RuntimeError("writer failed")
    with pytest.raises(RuntimeError, match="writer failed"):
        atomic_write_all([(tmp_path / "a.txt", lambda p: p.write_text("new a")), (tmp_path / "b.txt", boom)])
    assert tree(tmp_path) == ["a.txt"] and (tmp_path / "a.txt").read_text() == "old a"


# -- discoverability -------------------------------------------------------------------------------
def test_cells_lists_every_registry_cell(tmp_path):
    from ebpcell.cells.library import cells
    r = run(["cells"], tmp_path)
    assert r.returncode == 0, r.stderr
    rows = {line.split()[0]: line for line in r.stdout.splitlines()[1:] if line.strip()}
    for b, c in cells().items():
        assert c.description, f"cell {b} has no description in the registry"
        assert b in rows, f"{b} not listed"
        line = rows[b]
        assert c.kind in line.split() and c.description in line, line
        for pin in c.inputs + c.outputs:
            assert pin in line.split(), (pin, line)
    assert f"{len(cells())} cells" in r.stdout


def _subcommands(tmp_path) -> list[str]:
    r = run(["--help"], tmp_path)
    return re.search(r"\{([a-z_,]+)\}", r.stdout).group(1).split(",")


def test_every_subcommand_help_has_a_description(tmp_path):
    subs = _subcommands(tmp_path)
    assert {"pcell", "drc", "lvs", "qcrit", "cells", "build", "release"} <= set(subs)
    for s in subs:
        r = run([s, "--help"], tmp_path)
        assert r.returncode == 0, r.stderr
        blocks = [b for b in r.stdout.split("\n\n") if b.strip()]
        # argparse: usage, then the description, then the argument lists
        assert len(blocks) > 1 and not blocks[1].lstrip().startswith(("positional arguments:", "options:")), \
            f"`ebpcell {s} --help` has no description:\n{r.stdout}"


# -- long work: progress, scratch under the build --------------------------------------------------
def test_small_build_prints_progress_and_leaves_tmp_empty(tmp_path):
    """inv_1 and tap, every step: one line per cell and step with its count, as they finish, and
    one per characterisation deck (counted 1..N)."""
    out = tmp_path / "build"
    r = run(["build", "inv_1", "tap", "--out", out], tmp_path)
    assert r.returncode == 0, r.stderr
    lines = r.stdout.splitlines()
    for step in ("draw", "gds", "spice", "liberty tt_025C_1v80", "liberty ss_100C_1v60"):
        got = sorted(l for l in lines if re.fullmatch(rf"\[[12]/2\] {step} (inv_1|tap)", l))
        assert len(got) == 2 and {l[:5] for l in got} == {"[1/2]", "[2/2]"}, (step, r.stdout)
    decks = [l for l in lines if re.match(r"\[\d+/\d+ decks\] liberty \S+$", l)]
    n = int(decks[0].split("/")[1].split()[0]) if decks else 0
    assert n > 0 and [int(l[1:].split("/")[0]) for l in decks] == list(range(1, n + 1)), r.stdout
    for step in ("lef", "verilog", "klayout", "kit"):
        assert any(l.startswith(f"{step}: ") for l in lines), (step, r.stdout)
    assert any(re.fullmatch(r"  draw +\d+\.\d s", l) for l in lines), r.stdout       # the seconds table stays
    assert (out / "lib" / "ebpcell__tt_025C_1v80.lib").is_file()
    assert (out / "lib" / "ebpcell__tt_025C_1v80.lib").stat().st_mode & 0o777 == 0o666 & ~_umask()


def _umask() -> int:
    u = os.umask(0)
    os.umask(u)
    return u


def test_qcrit_reads_the_builds_extraction(tmp_path):
    """qcrit --extracted --build DIR reads DIR/spice/<cell>.spice, says so, and leaves no scratch."""
    build = tmp_path / "build"
    r = run(["build", "dlat_1", "--steps", "gds,spice", "--out", build], tmp_path)
    assert r.returncode == 0, r.stderr
    r = run(["qcrit", "dlat_1", "--extracted", "--build", build, "--tau", "10", "--state", "0", "--node", "M"], tmp_path)
    assert r.returncode == 0, r.stderr
    assert f"netlist: {build / 'spice' / 'ebpcell__dlat_1.spice'}" in r.stdout.splitlines()
    assert re.search(r"^M\s+0\s+10\s+\d", r.stdout, re.M), r.stdout


def test_drc_and_lvs_leave_no_scratch(tmp_path):
    """Without --workdir the tool files go to a temporary folder that is removed (run() checks
    TMPDIR is empty); with --workdir they stay there."""
    gds, net = tmp_path / "f.gds", tmp_path / "f.spice"
    assert run(["pcell", "fet", "guard=1", "-o", gds, "--netlist", net], tmp_path).returncode == 0   # a lone device: guarded
    d = run(["drc", gds], tmp_path)
    assert d.returncode == 0 and "DRC clean" in d.stdout, d.stdout + d.stderr
    v = run(["lvs", gds, net], tmp_path)
    assert v.returncode == 0 and ": match (--workdir DIR keeps netgen's report)" in v.stdout, v.stdout + v.stderr
    v = run(["lvs", gds, net, "--workdir", tmp_path / "keep"], tmp_path)
    assert v.returncode == 0 and f"report {tmp_path / 'keep'}" in v.stdout, v.stdout
    assert any((tmp_path / "keep").iterdir())


# -- CI installs or names every program the project runs -------------------------------------------
def _programs_run() -> set[str]:
    """Programs that src/, tests/ and block/ start: literal argv[0]s of subprocess/tools.run calls
    and `cmd = [...]` lists, the tools registry, and block/Makefile's steps and variables."""
    from ebpcell.signoff.tools import TOOLS
    root = Path(__file__).resolve().parents[1]
    call = re.compile(r"(?:subprocess\.(?:run|Popen|check_output|check_call|call)|tools\.run|\bcmd\s*=)\(?\s*\[\s*\"([\w.+-]+)\"")
    progs = set(TOOLS)
    for f in [*(root / "src").rglob("*.py"), *(root / "tests").rglob("*.py")]:
        progs |= set(call.findall(f.read_text()))
    mk = (root / "block" / "Makefile").read_text()
    progs |= set(re.findall(r"\$\(RUN\) \w+ -- ([a-z][\w-]*)", mk)) | set(re.findall(r"^OR := (\S+)", mk, re.M))
    if any(re.search(r"^\s*abc\b", f.read_text(), re.M) for f in (root / "block" / "scripts").glob("*.tcl")):
        progs.add("yosys-abc")                  # yosys's abc pass runs it
    progs |= set(re.findall(r"^PYTHON \?= (\S+)", (root / "Makefile").read_text(), re.M))
    return progs


def test_ci_checks_every_program_the_project_runs():
    text = (Path(__file__).resolve().parents[1] / ".ci" / "run").read_text()
    needed = {e.split(":")[0] for e in re.search(r'NEEDED="([^"]*)"', text).group(1).split()}
    progs = _programs_run()
    assert {"magic", "ngspice", "iverilog", "vvp", "make", "which", "openroad", "yosys-abc"} <= progs   # the scan works
    assert progs - needed == set(), f"programs run but not checked or installed by .ci/run: {sorted(progs - needed)}"
