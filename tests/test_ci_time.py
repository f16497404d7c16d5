"""The CI time limit (ebpcell.citime: `bash .ci/run` within 3600 s on 2 cores).

test_ci_time_on_two_cores is the test of the unmet-target row ci.time_2_cores: it reads the figure
of the committed reports/ci_time.md, which `.ci/run` wrote at the end of a run of a clean clone on 2
cores, and judges it by the unmet list (over the limit: the row must be there; within: it must not).
The judge at its limit: one second over fails, at it passes, on 2 cores and on more; a listed row
turns an over into a listed miss (the row's removal is the committed report's test's to decide);
the report and the command line garbled or cut fail.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from ebpcell import citime

ROOT = Path(__file__).resolve().parents[1]
RUN = citime.Run(setup_s=30, check_s=citime.LIMIT_S - 30, cores=citime.CORES, commit="0" * 40, date="2026-12-18 12:00")


def committed() -> citime.Run:
    return citime.parse(citime.REPORT.read_text())


def judge_committed(run: citime.Run, target) -> None:
    """A committed run against the limit, by the unmet list (target: conftest's TargetCheck)."""
    assert run.cores == citime.CORES, f"reports/ci_time.md is of a run on {run.cores} cores, not {citime.CORES}"
    target.check(citime.TARGET_ID, f"{run.total_s} s", run.total_s <= citime.LIMIT_S,
                 f"bash .ci/run at {run.commit[:7]} took {run.total_s} s on {run.cores} cores")


def test_ci_time_on_two_cores(target, record_property):
    run = committed()
    r = subprocess.run(["git", "merge-base", "--is-ancestor", run.commit, "HEAD"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, f"reports/ci_time.md names commit {run.commit}, not an ancestor of HEAD: {r.stderr}"
    record_property("signoff", ("CI time on 2 cores (reports/ci_time.md)", "ci", int(run.total_s > citime.LIMIT_S),
                                f"{run.total_s} s at {run.commit[:7]}, limit {citime.LIMIT_S} s"))
    judge_committed(run, target)


@pytest.mark.parametrize("over, cores, listed, passes", [
    (0, citime.CORES, False, True), (1, citime.CORES, False, False), (1, citime.CORES, True, True),
    (0, citime.CORES, True, False), (0, 8, False, False)],
    ids=["within_unlisted_passes", "over_unlisted_fails", "over_listed_passes", "within_listed_fails_row_must_go",
         "run_on_8_cores_fails"])
def test_committed_figure_at_the_limit(tmp_path, monkeypatch, over, cores, listed, passes):
    from conftest import TargetCheck
    rows = tmp_path / "targets.toml"
    rows.write_text(f'[[target]]\nid = "{citime.TARGET_ID}"\nissue = 39\ntarget = "t"\nlimit = {citime.LIMIT_S}\n'
                    f'unit = "s"\nmeasured = 1\ntest = "x"\n' if listed else "")
    monkeypatch.setenv("EBPCELL_TARGETS", str(rows))
    run = replace(RUN, check_s=RUN.check_s + over, cores=cores)
    chk = TargetCheck(lambda k, v: None)
    if passes:
        judge_committed(run, chk)
    else:
        with pytest.raises(AssertionError):
            judge_committed(run, chk)


def test_ci_run_calls_the_judge():
    """.ci/run times make setup and make check and hands both, its cores and commit to the judge,
    whose failure fails the run."""
    text = (ROOT / ".ci" / "run").read_text()
    call = re.search(r"\.venv/bin/python -m ebpcell\.citime (.*?)\|\| rc=", text, re.S)
    assert call, ".ci/run does not call python -m ebpcell.citime with its failure failing the run"
    for opt in ("--setup", "--check", "--cores", "--commit"):
        assert opt in call.group(1), f".ci/run does not pass {opt} to ebpcell.citime"
    assert text.index("make check") < call.start(), ".ci/run judges before make check has run"


# ---- the judge at its limit -----------------------------------------------------------------------
@pytest.mark.parametrize("over, cores, listed, ok", [
    (0, citime.CORES, False, True), (1, citime.CORES, False, False),
    (0, citime.CORES, True, True), (1, citime.CORES, True, True),
    (0, 8, False, True), (1, 8, False, False), (1, 8, True, True), (0, 8, True, True),
], ids=lambda v: str(v))
def test_judge_at_the_limit(over, cores, listed, ok):
    run = replace(RUN, check_s=RUN.check_s + over, cores=cores)
    assert run.total_s == citime.LIMIT_S + over
    v = citime.judge(run, listed)
    assert v.ok is ok, v.words
    if over and not listed:
        assert f"by {over} s" in v.words and citime.TARGET_ID in v.words


def test_judge_refuses_fewer_cores():
    with pytest.raises(ValueError, match=r"cores 1"):
        citime.judge(replace(RUN, cores=1), False)


def test_report_round_trip():
    v = citime.judge(RUN, False)
    assert citime.parse(citime.report(RUN, v)) == RUN


def _garbled():
    text = citime.report(RUN, citime.judge(RUN, False))
    out = {f"{row} removed": re.sub(rf"^\| {re.escape(row)} \|.*\n", "", text, flags=re.M) for row in citime.ROWS}
    out.update({
        "title removed": text.replace(citime.TITLE + "\n", "", 1),
        "total not the sum": text.replace(f"| total | {citime.LIMIT_S} s |", f"| total | {citime.LIMIT_S - 1} s |"),
        "seconds garbled": text.replace("| make setup | 30 s |", "| make setup | 3O s |"),
        "cores garbled": text.replace(f"| cores | {citime.CORES} |", "| cores | two |"),
        "commit cut": text.replace("0" * 40, "0" * 39),
        "date garbled": text.replace("2026-12-18 12:00", "18.12.2026"),
        "limit changed": text.replace(f"{citime.LIMIT_S} s on", f"{citime.LIMIT_S + 1} s on"),
        "row repeated": text.replace("| cores |", "| make setup | 1 s |\n| cores |"),
        "row unknown": text.replace("| cores |", "| tests | 1 s |\n| cores |"),
        "empty": "",
    })
    return out


@pytest.mark.parametrize("case", list(_garbled()))
def test_garbled_report_fails(case):
    with pytest.raises(ValueError):
        citime.parse(_garbled()[case])


def test_committed_report_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(citime, "REPORT", tmp_path / "ci_time.md")
    with pytest.raises(FileNotFoundError):
        committed()


# ---- the command line: bad input is one line, exit 2, nothing written ----------------------------------
def _cli(tmp_path, *args, targets_file=None):
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    if targets_file is not None:
        env["EBPCELL_TARGETS"] = str(targets_file)
    return subprocess.run([sys.executable, "-m", "ebpcell.citime", *args, "--out", str(tmp_path / "ci.md")],
                          capture_output=True, text=True, env=env)


GOOD = ["--setup", "20", "--check", "3000", "--cores", "2", "--commit", "a" * 40]


@pytest.mark.parametrize("args", [
    ["--setup", "x", *GOOD[2:]], ["--setup", "-5", *GOOD[2:]], ["--setup", "1.5", *GOOD[2:]], GOOD[2:],
    [*GOOD[:4], *GOOD[6:]], [*GOOD[:4], "--cores", "0", *GOOD[6:]], [*GOOD[:6], "--commit", "HEAD"], GOOD[:6],
    [*GOOD, "--bogus"],
], ids=["setup_text", "setup_negative", "setup_fraction", "setup_missing", "cores_missing", "cores_zero",
        "commit_name", "commit_missing", "unknown_option"])
def test_bad_input_exits_2_and_writes_nothing(tmp_path, args):
    r = _cli(tmp_path, *args)
    assert r.returncode == 2, r.stdout + r.stderr
    assert len(r.stderr.strip().splitlines()) == 1 and not r.stdout, r.stderr
    assert not (tmp_path / "ci.md").exists()


def test_one_core_exits_2_and_writes_nothing(tmp_path):
    r = _cli(tmp_path, *GOOD[:4], "--cores", "1", *GOOD[6:])
    assert r.returncode == 2 and "cores 1" in r.stderr and not (tmp_path / "ci.md").exists(), r.stderr


@pytest.mark.parametrize("check, rc", [(citime.LIMIT_S - 20, 0), (citime.LIMIT_S - 19, 1)])
def test_cli_at_the_limit(tmp_path, check, rc):
    """With no row listed: setup 20 s + check at the limit passes, one second over fails; the
    report is written either way and states the run."""
    empty = tmp_path / "targets.toml"
    empty.write_text("")
    r = _cli(tmp_path, "--setup", "20", "--check", str(check), "--cores", "2", "--commit", "a" * 40, targets_file=empty)
    assert r.returncode == rc, r.stdout + r.stderr
    assert f"CI took {20 + check} s on 2 cores" in r.stdout
    run = citime.parse((tmp_path / "ci.md").read_text())
    assert (run.setup_s, run.check_s, run.cores, run.commit) == (20, check, 2, "a" * 40)
