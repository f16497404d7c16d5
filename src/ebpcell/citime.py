"""The CI time limit: `bash .ci/run` on a clean clone must end within LIMIT_S seconds on a machine
of CORES cores (the mission: CI "must end within 60 minutes on 2 cores"; a CI machine may have
only 2).

`.ci/run` times its own phases and calls this module last:

    python -m ebpcell.citime --setup S --check C --cores N [--commit HASH] [--out reports/ci_time.md]

It writes the short report (`report`; the committed reports/ci_time.md is that of a run of a clean
clone on CORES cores), prints the verdict and judges the run (`judge`):
- over the limit: fails, unless unmet_targets.toml lists TARGET_ID (then it is a listed miss);
- within it: passes. Whether TARGET_ID's row may go is decided on the committed report's figure
  by tests/test_ci_time.py (the row's test), not by this run: the same code's 2-core runs differ
  by 15-30 % with the load on the host, so one run within the limit does not remove the row;
- fewer than CORES cores: the limit is not set for such a machine; exit 2.
Bad input (a figure that is not a whole number of seconds, a negative one, an unknown option) is
one line naming the value, exit 2, nothing written.
"""
from __future__ import annotations

import argparse
import datetime as dt
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import targets
from .files import atomic_write

LIMIT_S = 3600          # the mission's 60 minutes
CORES = 2               # the smallest CI machine
TARGET_ID = "ci.time_2_cores"
REPORT = Path(__file__).resolve().parents[2] / "reports" / "ci_time.md"
TITLE = "# CI time"
ROWS = ("commit", "date (UTC)", "cores", "make setup", "make check", "total", "limit", "verdict")


@dataclass(frozen=True)
class Run:
    setup_s: int        # `make setup` (the Python environment)
    check_s: int        # `make check` (the build from clean, then every test)
    cores: int          # processors the run could use (nproc: the affinity, e.g. taskset's)
    commit: str
    date: str

    @property
    def total_s(self) -> int:
        return self.setup_s + self.check_s


@dataclass(frozen=True)
class Verdict:
    ok: bool
    words: str


def judge(run: Run, listed: bool) -> Verdict:
    """The run against LIMIT_S; `listed`: unmet_targets.toml holds TARGET_ID."""
    if run.cores < CORES:
        raise ValueError(f"cores {run.cores}: the CI limit is set for machines of at least {CORES} cores")
    t = run.total_s
    if t > LIMIT_S:
        if listed:
            return Verdict(True, f"over the {LIMIT_S} s limit by {t - LIMIT_S} s on {run.cores} cores: "
                                 f"listed as unmet ({TARGET_ID})")
        return Verdict(False, f"over the {LIMIT_S} s limit by {t - LIMIT_S} s on {run.cores} cores, and "
                              f"unmet_targets.toml has no row {TARGET_ID}")
    words = f"within the {LIMIT_S} s limit on {run.cores} cores"
    if listed:
        words += (f" (unmet_targets.toml lists {TARGET_ID}: the row goes when the committed {CORES}-core figure, "
                  "reports/ci_time.md's, is within; tests/test_ci_time.py)")
    return Verdict(True, words)


def report(run: Run, verdict: Verdict) -> str:
    rows = [("commit", run.commit), ("date (UTC)", run.date), ("cores", str(run.cores)),
            ("make setup", f"{run.setup_s} s"), ("make check", f"{run.check_s} s"), ("total", f"{run.total_s} s"),
            ("limit", f"{LIMIT_S} s on {CORES} cores"), ("verdict", verdict.words)]
    return "\n".join([
        TITLE, "",
        f"Run: `bash .ci/run` on commit {run.commit[:7]}, {run.date} UTC, {run.cores} cores: {run.total_s} s.", "",
        "Written by `bash .ci/run` (ebpcell.citime) at the end of its run: the seconds of its phases, timed by",
        "`.ci/run` itself. The committed copy is that of a run of a clean clone of the commit below, with the",
        f"shared folder beside it, on {CORES} cores (`CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`);",
        "`make check` prints the build's own seconds and pytest's.", "",
        "| run | value |", "|---|---|", *[f"| {k} | {v} |" for k, v in rows], ""])


def parse(text: str, where: str = "reports/ci_time.md") -> Run:
    """The run a report states; anything missing, repeated or unparsable is a ValueError."""
    if not text.startswith(TITLE + "\n"):
        raise ValueError(f"{where}: does not start with '{TITLE}'")
    rows: dict[str, str] = {}
    for line in text.splitlines():
        m = re.fullmatch(r"\| ([^|]+?) \| ([^|]*?) \|", line)
        if not m or m.group(1) in ("run", "---"):
            continue
        if m.group(1) in rows:
            raise ValueError(f"{where}: row '{m.group(1)}' repeats")
        rows[m.group(1)] = m.group(2)
    missing = [r for r in ROWS if r not in rows]
    unknown = [r for r in rows if r not in ROWS]
    if missing or unknown:
        raise ValueError(f"{where}: rows missing {missing}, unknown {unknown}")

    def seconds(name: str) -> int:
        m = re.fullmatch(r"(\d+) s", rows[name])
        if not m:
            raise ValueError(f"{where}: '{name}' is '{rows[name]}', not a whole number of seconds")
        return int(m.group(1))
    if not re.fullmatch(r"[0-9a-f]{40}", rows["commit"]):
        raise ValueError(f"{where}: commit '{rows['commit']}' is not a 40-digit hash")
    if not re.fullmatch(r"\d{4}-\d\d-\d\d \d\d:\d\d", rows["date (UTC)"]):
        raise ValueError(f"{where}: date '{rows['date (UTC)']}' is not YYYY-MM-DD HH:MM")
    if not re.fullmatch(r"\d+", rows["cores"]):
        raise ValueError(f"{where}: cores '{rows['cores']}' is not a count")
    run = Run(seconds("make setup"), seconds("make check"), int(rows["cores"]), rows["commit"], rows["date (UTC)"])
    if seconds("total") != run.total_s:
        raise ValueError(f"{where}: total {seconds('total')} s is not make setup + make check = {run.total_s} s")
    if rows["limit"] != f"{LIMIT_S} s on {CORES} cores":
        raise ValueError(f"{where}: limit '{rows['limit']}' is not this module's {LIMIT_S} s on {CORES} cores")
    return run


def _whole(name: str, lo: int):
    def conv(text: str) -> int:
        if not re.fullmatch(r"\d+", text) or int(text) < lo:
            raise argparse.ArgumentTypeError(f"--{name} {text!r}: a whole number, at least {lo}")
        return int(text)
    return conv


class _Parser(argparse.ArgumentParser):
    def error(self, message: str):           # one line, exit 2
        print(f"ebpcell.citime: {message}", file=sys.stderr)
        raise SystemExit(2)


def main(argv: list[str] | None = None) -> int:
    ap = _Parser(prog="python -m ebpcell.citime", description=__doc__.splitlines()[0])
    ap.add_argument("--setup", type=_whole("setup", 0), required=True, help="seconds of make setup")
    ap.add_argument("--check", type=_whole("check", 0), required=True, help="seconds of make check")
    ap.add_argument("--cores", type=_whole("cores", 1), required=True, help="processors the run could use")
    ap.add_argument("--commit", default="", help="the commit run (40 hex digits)")
    ap.add_argument("--out", type=Path, default=REPORT)
    a = ap.parse_args(argv)
    if not re.fullmatch(r"[0-9a-f]{40}", a.commit):
        print(f"ebpcell.citime: --commit {a.commit!r}: not a 40-digit hash", file=sys.stderr)
        return 2
    run = Run(a.setup, a.check, a.cores, a.commit, dt.datetime.now(dt.timezone.utc).strftime("%Y-%m-%d %H:%M"))
    try:
        listed = TARGET_ID in targets.load()
        verdict = judge(run, listed)
    except ValueError as e:
        print(f"ebpcell.citime: {e}", file=sys.stderr)
        return 2
    atomic_write(a.out, lambda p: Path(p).write_text(report(run, verdict)))
    print(f"CI took {run.total_s} s on {run.cores} cores (make setup {run.setup_s} s, make check {run.check_s} s): "
          f"{verdict.words} ({a.out})")
    return 0 if verdict.ok else 1


if __name__ == "__main__":
    sys.exit(main())
