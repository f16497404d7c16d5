"""Shared fixtures: one scratch folder per pytest-xdist worker (the worker id in its path), and the
sign-off summary with the list of unmet targets printed at the end of the run."""
from __future__ import annotations

import os
import subprocess
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def scratch(tmp_path_factory, worker_id) -> Path:
    """This worker's own run folder: EBPCELL_SCRATCH/<worker id> when set (kept for inspection),
    else one under pytest's per-worker base temp. No two workers write in the same folder."""
    base = os.environ.get("EBPCELL_SCRATCH")
    if base:
        p = Path(base).resolve() / worker_id
        p.mkdir(parents=True, exist_ok=True)
        return p
    return tmp_path_factory.mktemp(f"ebpcell_{worker_id}")


# -- order -----------------------------------------------------------------------------------------
# make check distributes whole files over the workers in collection order: the longest files go
# first, so that no worker is left alone with one of them at the end (measured with -n 6: the
# block flow, pin access, report regeneration, the Liberty bench and the every-net strikes each
# take minutes; most other files seconds).
LONGEST_FIRST = ("test_reports.py", "test_block.py", "test_library_views.py", "test_liberty_bench.py",
                 "test_seu_targets.py", "test_seqchar_function.py", "test_seq_schematics.py", "test_pcell_sweep.py",
                 "test_seu.py", "test_library_drc.py", "test_constraint_search.py", "test_char_accuracy.py")


def pytest_collection_modifyitems(session, config, items):
    rank = {name: k for k, name in enumerate(LONGEST_FIRST)}
    items.sort(key=lambda it: rank.get(it.path.name, len(rank)))      # stable: the rest keep their order


# -- unmet targets ---------------------------------------------------------------------------------
class TargetCheck:
    """`target.check(id, measured, met, detail)`: record a target's measurement (printed at the end
    of the run with the unmet-target list) and decide the test by the list (ebpcell.targets)."""

    def __init__(self, record_property):
        self._record = record_property

    def check(self, id: str, measured, met: bool, detail: str = "") -> None:
        from ebpcell import targets
        rows = targets.load()
        self._record("target", (id, str(measured)))
        if id in rows:
            assert not met, (f"target {id} ({rows[id].target}) is met, measured {measured}: remove its row "
                             f"from {targets.path().name}")
        else:
            assert met, (f"target {id} is not met: measured {measured}" + (f" ({detail})" if detail else "")
                         + f"; it has no row in {targets.path().name}")


@pytest.fixture
def target(record_property) -> TargetCheck:
    return TargetCheck(record_property)


# -- sign-off summary ------------------------------------------------------------------------------
# Tests attach ("signoff", (check, cell, errors, detail)), ("damage", (damage, cell, check, caught))
# and ("stage", (name, seconds)) with record_property; the controller gathers them (also across
# pytest-xdist workers) and prints the summary. With EBPCELL_SIGNOFF_REPORT set (make check), the
# summary without times is written there, headed by the run that made it (commit and date).
import collections

_RESULTS = {"signoff": [], "damage": [], "stage": [], "target": [], "files": collections.defaultdict(float),
            "failed": []}


def pytest_runtest_logreport(report):
    for key, value in report.user_properties:
        if key in ("signoff", "damage", "stage", "target") and report.when == "call":
            _RESULTS[key].append(tuple(value))
    _RESULTS["files"][report.nodeid.split("::")[0]] += report.duration
    if report.failed:
        _RESULTS["failed"].append(report.nodeid)


def _git(*args: str) -> str:
    r = subprocess.run(["git", "-C", str(ROOT), *args], capture_output=True, text=True)
    if r.returncode:
        raise RuntimeError(f"the sign-off report names its run's commit, and `git {' '.join(args)}` failed: "
                           f"{r.stderr.strip()}")
    return r.stdout.strip()


def _run_line() -> str:
    """The run that wrote the report: its command, commit (and tracked files changed from it) and
    date, so that every figure below names the run that made it."""
    changed = [l for l in _git("status", "--porcelain", "--untracked-files=no").splitlines() if l.strip()]
    dirty = f" with {len(changed)} tracked file(s) changed from it" if changed else ""
    return (f"Run: `make check` at commit {_git('rev-parse', '--short=12', 'HEAD')}{dirty}, "
            f"{time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}.")


def _summary_markdown() -> str:
    lines = ["# Sign-off summary", "", _run_line(), "",
             "Written by `make check` (tests/conftest.py). Each row: a check over every cell of the library; "
             "errors = failing cells (or rule hits); details name the first failure.", ""]
    by = collections.OrderedDict()
    for check, cell, n, detail in sorted(_RESULTS["signoff"], key=lambda r: (r[0], str(r[1]))):
        e = by.setdefault(check, {"cells": 0, "failing": [], "hits": 0})
        e["cells"] += 1
        if n:
            e["failing"].append(f"{cell}: {detail}" if detail else str(cell))
            e["hits"] += n if isinstance(n, int) else 1
    lines += ["| check | cells | failing | first failure |", "|---|---:|---:|---|"]
    for check, e in by.items():
        lines.append(f"| {check} | {e['cells']} | {len(e['failing'])} | {e['failing'][0] if e['failing'] else ''} |")
    if _RESULTS["damage"]:
        lines += ["", "## Damaged copies (each must be caught)", "",
                  "| damage | cell | check | caught |", "|---|---|---|---|"]
        for d, cell, check, caught in sorted(_RESULTS["damage"], key=lambda r: tuple(map(str, r))):
            lines.append(f"| {d} | {cell} | {check} | {'yes' if caught else 'NO'} |")
    return "\n".join(lines) + "\n"


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    if hasattr(config, "workerinput"):
        return
    _targets_summary(terminalreporter)
    if not (_RESULTS["signoff"] or _RESULTS["damage"]):
        return
    tr = terminalreporter
    tr.section("ebpcell sign-off summary")
    tr.write(_summary_markdown())
    tr.write("\n| stage (test file or step) | seconds |\n|---|---:|\n")
    for name, sec in sorted(_RESULTS["stage"]):
        tr.write(f"| {name} | {sec:.1f} |\n")
    for f, sec in sorted(_RESULTS["files"].items(), key=lambda x: -x[1]):
        tr.write(f"| {f} | {sec:.1f} |\n")
    out = os.environ.get("EBPCELL_SIGNOFF_REPORT")
    if out:
        Path(out).write_text(_summary_markdown() + _kept(Path(out)))
        tr.write(f"\nwrote {out}\n")


# A section of the sign-off report that `make check` keeps as it is: the characterisation cost
# before and after issue 25, measured by two builds (each run named in it), not by this test run.
KEPT_HEADING = "## Characterisation cost"


def _kept(path: Path) -> str:
    text = path.read_text() if path.is_file() else ""
    at = text.find("\n" + KEPT_HEADING)
    return text[at:] if at >= 0 else ""


def _targets_summary(tr) -> None:
    """The unmet-target list with this run's measurements; with EBPCELL_TARGETS_MEASURED set (make
    check), the measurements are also written there for CI's last print (ebpcell.targets)."""
    import json
    from ebpcell import targets
    now = dict(_RESULTS["target"])
    tr.section("unmet targets")
    try:
        tr.write(targets.table(targets.load(), now))
    except ValueError as e:
        tr.write(f"{e}\n")
    out = os.environ.get("EBPCELL_TARGETS_MEASURED")
    if out:
        Path(out).parent.mkdir(parents=True, exist_ok=True)
        Path(out).write_text(json.dumps(now, indent=1, sort_keys=True) + "\n")
