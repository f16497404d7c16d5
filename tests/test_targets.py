"""The unmet-target list: the area targets measured on the build, the list's own checks, and
`ebpcell release`, which refuses while the list holds a row."""
from __future__ import annotations

import subprocess
import sys
import tarfile
from pathlib import Path

import klayout.db as kdb
import pytest

from ebpcell import targets
from ebpcell.cells.library import cells
from ebpcell.signoff.library import build_dir, require
from ebpcell.tech import tech

ROOT = Path(__file__).resolve().parents[1]
# Issue 21's width targets (sites) and the total of the 21 cells of Releases 1-3 (0.75 x 424)
WIDTH_TARGETS = {"inv_2": 3, "buf_2": 4, "dlat_1": 12, "dicelat_1": 19, "edff_1": 28}
RELEASE1_3_SITES, TOTAL_FACTOR = 424, 0.75


@pytest.fixture(scope="module")
def sites() -> dict[str, float]:
    """base -> width in sites, from the prBoundary of the build's GDS."""
    t = tech()
    ly = kdb.Layout()
    ly.read(str(require(build_dir() / "gds" / "ebpcell.gds")))
    li = ly.layer(*t.layer("prBoundary"))
    return {b: ly.cell(c.name).dbbox(li).width() / t.template.site_width for b, c in cells().items()}


def within(width_sites: float, limit_sites: float) -> bool:
    """A width meets its limit when it is no wider (widths are whole 5 nm grid steps, far above 1e-9)."""
    return width_sites <= limit_sites + 1e-9


@pytest.mark.parametrize("base", sorted(WIDTH_TARGETS))
def test_cell_width(sites, base, target):
    w = sites[base]
    target.check(f"area.{base}", measured=round(w, 3), met=within(w, WIDTH_TARGETS[base]),
                 detail=f"limit {WIDTH_TARGETS[base]} sites")


def test_release1_3_total_width(sites, target):
    total = sum(sites.values())
    assert len(sites) == 21, "the total target is over the 21 cells of Releases 1-3; new cells need their own"
    limit = TOTAL_FACTOR * RELEASE1_3_SITES
    target.check("area.release1_3_total", measured=round(total, 3), met=within(total, limit),
                 detail=f"limit {limit:g} sites")


GRID_SITES = 0.005 / 0.46          # one 5 nm grid step in sites


@pytest.mark.parametrize("width,met", [(3.0, True), (3.0 - GRID_SITES, True), (3.0 + GRID_SITES, False)],
                         ids=["3sites_at_3_limit_met", "one_grid_step_under_3_limit_met",
                              "one_grid_step_over_3_limit_not_met"])
def test_width_limit_bites_one_grid_step_over(width, met):
    assert within(width, 3) is met


def _listing(tmp_path: Path, ids: list[str]) -> Path:
    p = tmp_path / "list.toml"
    p.write_text("".join(f'[[target]]\nid = "{i}"\nissue = 1\ntarget = "t"\nlimit = 1\nunit = "u"\n'
                         f'measured = 2\ntest = "x"\n' for i in ids))
    return p


@pytest.mark.parametrize("listed,met,passes", [
    (True, False, True), (True, True, False), (False, True, True), (False, False, False)],
    ids=["listed_not_met_reports", "listed_met_fails_row_must_go", "unlisted_met_passes", "unlisted_not_met_fails"])
def test_target_check_decides_by_the_list(tmp_path, monkeypatch, listed, met, passes):
    from conftest import TargetCheck
    monkeypatch.setenv("EBPCELL_TARGETS", str(_listing(tmp_path, ["t.listed"])))
    got = []
    chk = TargetCheck(lambda k, v: got.append((k, v)))
    tid = "t.listed" if listed else "t.unlisted"
    if passes:
        chk.check(tid, measured=7, met=met)
    else:
        with pytest.raises(AssertionError, match="remove its row" if listed else "no row"):
            chk.check(tid, measured=7, met=met)
    assert got == [("target", (tid, "7"))]


def test_every_row_is_measured_by_a_test_that_exists():
    """A row names a test that exists (file and function), with the row's id in that file."""
    for t in targets.load().values():
        f, _, func = t.test.partition("::")
        src = (ROOT / f).read_text() if (ROOT / f).is_file() else ""
        assert f"def {func.split('[')[0]}(" in src, f"{t.id}: test {t.test} does not exist"
        stem = t.id.rsplit(".", 1)[0] if "[" in t.test else t.id
        assert stem in src, f"{t.id}: {f} never names the target id"


@pytest.mark.parametrize("case,text,why", [
    ("missing field", '[[target]]\nid = "a"\nissue = 1\n', "missing"),
    ("wrong type", '[[target]]\nid = "a"\nissue = "21"\ntarget = "t"\nlimit = 1\nunit = "u"\nmeasured = 2\ntest = "x"\n',
     "wrong type"),
    ("repeated id", ('[[target]]\nid = "a"\nissue = 1\ntarget = "t"\nlimit = 1\nunit = "u"\nmeasured = 2\ntest = "x"\n') * 2,
     "repeats"),
    ("not TOML", "[[target\n", "not TOML"),
])
def test_malformed_list_is_an_error_naming_it(tmp_path, case, text, why):
    p = tmp_path / "list.toml"
    p.write_text(text)
    with pytest.raises(ValueError, match=why):
        targets.load(p)


def _release(out: Path, listing: Path, *extra: str) -> subprocess.CompletedProcess:
    env = {"EBPCELL_TARGETS": str(listing), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, "-m", "ebpcell.cli", "release", "--out", str(out),
                           "--build", str(build_dir().resolve()), *extra],
                          capture_output=True, text=True, cwd=ROOT, env=env)


@pytest.mark.parametrize("which", ["the_real_list", "a_one_row_list"])
def test_release_refuses_while_the_list_holds_a_row(tmp_path, which):
    """The release is refused, naming every row, and writes nothing."""
    listing = targets.path() if which == "the_real_list" else _listing(tmp_path, ["area.x"])
    rows = targets.load(listing)
    if which == "the_real_list" and not rows:
        listing, rows = _listing(tmp_path, ["area.x"]), {"area.x": None}     # nothing unmet: the one-row case
    r = _release(tmp_path / "dist", listing)
    assert r.returncode == 2 and "release refused" in r.stderr and all(i in r.stderr for i in rows), r.stderr
    assert not (tmp_path / "dist").exists()


def test_release_with_an_empty_list_writes_the_views(tmp_path):
    empty = tmp_path / "none.toml"
    empty.write_text("# no unmet targets\n")
    r = _release(tmp_path / "dist", empty)
    assert r.returncode == 0, r.stderr
    from ebpcell import __version__
    tar = tmp_path / "dist" / f"ebpcell-{__version__}.tar.gz"
    with tarfile.open(tar) as t:
        names = set(t.getnames())
    want = {f"ebpcell-{__version__}/{f.relative_to(ROOT)}" for f in (ROOT / "views").iterdir()}
    want |= {f"ebpcell-{__version__}/verilog/ebpcell.v", f"ebpcell-{__version__}/gds/ebpcell.gds"}
    assert names == want, names ^ want


@pytest.mark.parametrize("measured,rc", [({"a": "1", "b": "2"}, 0), ({"a": "1"}, 1)],
                         ids=["every_row_measured_passes", "one_row_not_measured_fails"])
def test_a_row_not_measured_in_the_run_fails_the_check(tmp_path, measured, rc):
    import json
    m = tmp_path / "m.json"
    m.write_text(json.dumps(measured))
    r = subprocess.run([sys.executable, "-m", "ebpcell.targets", "--measured", str(m), "--require-measured"],
                       capture_output=True, text=True, env={"EBPCELL_TARGETS": str(_listing(tmp_path, ["a", "b"])),
                                                            "PATH": "/usr/bin:/bin"})
    assert r.returncode == rc, r.stderr
    assert ("not measured in this run: b" in r.stderr) == (rc == 1)
