"""Running ngspice: many measurements per process, processes in parallel, strict parsing.

A Deck is one ngspice input with the names of the .meas results it must produce. run_decks runs
them in a pool of ebpcell.signoff.tools.nproc() worker threads, each driving one ngspice process
(one thread): `ngspice -b` for a batch deck, whose transients may be one per table point in a
.control section (loop_body: the models load once per process); `ngspice -p` for an interactive
deck (Deck.driver, Session: the constraint searches, whose next transient depends on the last).
A deck passes only if ngspice exits 0 and EVERY expected measurement is there with a number;
otherwise SimulationError names the deck, the missing measurements and ngspice's error lines.
Each deck's process CPU time (wait4) is recorded (COSTS) for the build's cost table.
"""
from __future__ import annotations

import os
import re
import subprocess
import tempfile
import threading
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from ..signoff import tools
from .corners import Corner
from .models import deck_models

# Integration accuracy. KLU: the same numbers as ngspice's SPARSE solver (0.003 % at most on an
# edge deck) in 80 % of the time. OPTIONS serve the leakage and functional decks.
# FINE_OPTIONS serve the table decks (one transient per table point, spice.loop_body): a transient
# of one copy takes the steps its own edges need, so reltol must be tight, and Gear integration keeps the supply
# current free of trapezoidal ringing. Measured on tpdicelat_1's edge copies (tt, one per deck)
# against a 5 fs-step reference: delays within 0.01 %, transitions 0.02 %, energies 0.09 %, input
# charge 0.07 % (trapezoidal at reltol 1e-4: charge 15 % off; at 1e-5: 0.3 %, with the supply
# current at a window's end ringing at 0.5 uA where it settles to 10 pA). The accuracy spec
# (char/accuracy.py, checked on a sample of every deck kind by tests/test_char_accuracy.py) holds
# the entries to a reltol 1e-6 Gear reference: its worst, as built, transitions 0.16 % (inv_1's fall
# at ss), of a 0.5 % limit; reltol 1e-4 Gear, a third cheaper on the edge decks, fails it.
OPTIONS = ".option reltol=1e-4 trtol=3 chgtol=1e-16 klu"
FINE_OPTIONS = ".option reltol=1e-5 trtol=3 chgtol=1e-16 klu method=gear"
# CONSTRAINT_OPTIONS serve the setup/hold searches (seqchar.constraint_deck): their gate is one
# 1 ps step of D offset, so the pass/fail boundary must be converged well under that. Boundary by
# interpolation of the criterion (glitch or delay) over 1 ps steps, against reltol 1e-6 gear, on
# dlat_1 tt hold, ss hold and ss setup and tpdicelat_1 ss hold: reltol 1e-5 trapezoidal within
# 0.09 ps (1e-5 gear 0.25, 3e-5 gear 0.57, 1e-4 gear 1.3, 1e-4 trapezoidal 0.53) at 0.85x the
# CPU of 1e-5 gear; the supply-current ringing that rules trapezoidal out for energies is not read here.
CONSTRAINT_OPTIONS = ".option reltol=1e-5 trtol=3 chgtol=1e-16 klu"
# Leakage is read with gmin far below the currents it measures. ngspice's default gmin (1e-12 S)
# sits across every pn junction: ~1.8 pA per junction at 1.8 V, which was most of every leakage
# entry (inv_1 3.4/5.9 pW with it, 0.205/2.708 pW at 1e-15 or 1e-18 S, which agree within 1 %).
# At 1e-18 S a junction carries 1.8 aA, under 1e-4 of the smallest leakage (inv_1 at tt: 0.11 pA).
# Measured on inv_1..buf_4, dlat_1, edff_1/2, canarydff_1: 1e-15 and 1e-18 agree within 0.5 % at
# tt and ss, the leakage states settle (seqchar.LEAK_AGREE) and the CPU time is the same.
# The current tolerance goes down with it: at ngspice's default abstol (1e-12 A) buf_4's pA-level
# leakage in state A moved 3.29 to 4.25 pW with the other copies in its deck; at 1e-15 and 1e-16 A
# it is 3.385 pW in every deck (1e-17 A: "timestep too small"); the sequential leakage decks read
# the same to 0.01 % either way.
# Only the leakage decks (DC bench, sequential leakage states) use them; the others keep the defaults.
LEAKAGE_GMIN = 1e-18      # S
LEAKAGE_ABSTOL = 1e-15    # A
LEAKAGE_OPTIONS = f"{OPTIONS} gmin={LEAKAGE_GMIN:g} abstol={LEAKAGE_ABSTOL:g}"

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_MEAS = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({_NUM})(?:\s|$)", re.M)


class SimulationError(RuntimeError):
    """ngspice failed or a measurement is missing: the message says which and why."""


@dataclass
class Deck:
    name: str                 # file stem, unique within a run
    body: list[str]           # circuit and .tran/.meas lines (no models, no .end)
    measures: list[str]       # .meas names that must come back
    corner: Corner
    includes: tuple[Path, ...] = ()
    options: str = OPTIONS
    # An interactive deck: the body holds the circuit only, and run_deck hands an open
    # Session on it to this function, which drives the analyses and returns {measure: value}
    # (the constraint searches, whose next run depends on the last). None: a batch deck.
    driver: Callable[["Session"], dict[str, float]] | None = None
    kind: str = ""            # what the deck measures, for the cost table (build/cost.md)
    cell: str = ""            # the cell it characterises ("" for a deck of several)

    def text(self) -> str:
        c = self.corner
        head = [f"* {self.name} -- ebpcell characterisation bench, corner {c.name}",
                deck_models(c.models, self.body, self.includes),
                *[f".include {Path(p).resolve()}" for p in self.includes],
                f".temp {c.temp:g}",
                self.options]
        return "\n".join(head + self.body + [".end", ""])


@dataclass
class Run:
    """One transient of a loop deck: its sources' PWL points (ns, V), its other `alter` lines
    (loads), its stop time (ns, largest step `step` ns) and its measurements (name, ngspice .meas
    specification without `tran`, each time written as at(ns) so that lines(shift) can move it).
    lines(shift): the control lines of the run started `shift` ns late, from the state a prefix
    circuit holds at that time (Session.states: its .ic, `tran ... uic`)."""
    label: str
    pwl: dict[str, list[tuple[float, float]]]
    alters: list[str]
    stop: float
    step: float
    measures: list[tuple[str, str]]

    def lines(self, shift: float = 0.0) -> list[str]:
        tail = " uic" if shift else ""
        return ([f"* {self.label}"] + [alter_pwl(src, pts, shift) for src, pts in self.pwl.items()] + self.alters
                + [f"tran {self.step:g}n {self.stop - shift:.6g}n{tail}"]
                + [f"meas tran {n} {_AT.sub(lambda m: f'{float(m.group(1)) - shift:.6g}n', spec)}"
                   for n, spec in self.measures] + ["destroy all"])

    def still_at(self, t: float) -> bool:
        """No source is ramping at t ns (a run may start there from a saved state)."""
        for pts in self.pwl.values():
            before = [x for tp, x in pts if tp <= t]
            after = [x for tp, x in pts if tp > t]
            if before and after and before[-1] != after[0]:
                return False
        return True

    def before(self, t: float) -> tuple:
        """What the run does up to t ns (its prefix's key): every source's points up to then, and
        its loads (a load still charging at t would carry its own charge)."""
        return (tuple((src, tuple(pt for pt in pts if pt[0] <= t)) for src, pts in sorted(self.pwl.items()))
                + tuple(self.alters))


_AT = re.compile(r"\{T:([^}]+)\}")
# wrdata's names of a device's internal nodes and of branch currents (m.x0.mnfet#body, vdd#branch)
_INTERNAL = re.compile(r"#[a-z]+$")


def at(t_ns: float) -> str:
    """A time (ns) in a Run's measurement, written by Run.lines."""
    return f"{{T:{t_ns!r}}}"


def loop_body(circuit: list[str], runs: list[Run]) -> list[str]:
    """A deck body that runs `runs` one after the other in one ngspice process (a .control
    section): the models and the netlist are read once, and each run is a transient of its own,
    so one run's edges set no other run's time steps."""
    out = list(circuit) + [".control", "set noaskquit"]
    for r in runs:
        out += r.lines()
    return out + ["quit", ".endc"]


def alter_pwl(source: str, points: list[tuple[float, float]], shift: float = 0.0) -> str:
    """An `alter` line giving voltage source `source` the PWL points (ns, V); shift (ns): the
    source as seen from that time on (its level then at 0, each later point moved by -shift,
    from the same six-digit times the unshifted line holds)."""
    if not shift:
        return f"alter @{source.lower()}[pwl] = [ " + " ".join(f"{t * 1e-9:.6g} {x:g}" for t, x in points) + " ]"
    level = [x for t, x in points if t <= shift][-1]
    later = [(float(f"{t * 1e-9:.6g}") - shift * 1e-9, x) for t, x in points if t > shift]
    return f"alter @{source.lower()}[pwl] = [ 0 {level:g} " + " ".join(f"{t:.12g} {x:g}" for t, x in later) + " ]"


def parse_measures(stdout: str, expected: list[str], where: str, stderr: str = "") -> dict[str, float]:
    """Values of `expected` (case-insensitive) from ngspice's batch output; all must be there."""
    got = {m.group(1).lower(): float(m.group(2)) for m in _MEAS.finditer(stdout)}
    missing = [n for n in expected if n.lower() not in got]
    if missing:
        errs = [l.strip() for l in (stdout + "\n" + stderr).splitlines()
                if re.search(r"error|failed|can't|warning: .*(ignored|not found)", l, re.I)]
        raise SimulationError(f"{where}: {len(missing)} measurement(s) missing: {', '.join(missing[:12])}"
                              + (" ..." if len(missing) > 12 else "")
                              + ("\nngspice said:\n  " + "\n  ".join(errs[:20]) if errs else ""))
    return {n: got[n.lower()] for n in expected}


def run_deck(deck: Deck, workdir: Path) -> dict[str, float]:
    tools.require("ngspice")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    src = workdir / f"{deck.name}.sp"
    log = workdir / f"{deck.name}.log"
    src.write_text(deck.text())
    if deck.driver is not None:
        return _run_interactive(deck, src, log)
    out, err, rc, cpu = _ngspice(src, workdir)
    log.write_text(out + "\n--- stderr ---\n" + err)
    _record(deck, cpu)
    if rc != 0:
        raise SimulationError(f"{src}: ngspice exit status {rc}:\n{(out + err)[-2000:]}")
    return parse_measures(out, deck.measures, str(src), err)


@dataclass
class Cost:
    """One deck run: its ngspice process's CPU seconds (user + system, from wait4)."""
    deck: str
    kind: str
    cell: str
    corner: str
    cpu: float


# CPU seconds of the ngspice process of each deck run (deck name -> s), and the same with what
# each deck measured (COSTS, in the order they finished), for the build's cost table
CPU_SECONDS: dict[str, float] = {}
COSTS: list[Cost] = []
_LOCK = threading.Lock()


def _record(deck: Deck, cpu: float) -> None:
    with _LOCK:
        CPU_SECONDS[deck.name] = cpu
        COSTS.append(Cost(deck.name, deck.kind, deck.cell, deck.corner.name, cpu))


class Session:
    """An ngspice process in pipe mode (`ngspice -p deck`) on one deck's circuit: `send` writes
    control lines and returns what ngspice printed for them (read up to a numbered echo, so
    every answer belongs to its own lines). Everything sent and read goes to the deck's log."""

    def __init__(self, src: Path, log):
        self.src = src
        self._log = log
        self._n = 0
        env = dict(os.environ, **tools.ngspice_env(src.parent))
        self._p = subprocess.Popen(["ngspice", "-p", str(src)], cwd=src.parent, stdin=subprocess.PIPE,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=env)
        self.hung = threading.Event()

        def kill():
            self.hung.set()
            self._p.kill()
        self._watchdog = threading.Timer(tools.HANG_GUARD, kill)
        self._watchdog.start()
        self.send(["set noaskquit"])

    def send(self, lines: list[str]) -> str:
        self._n += 1
        mark = f"@@ebpcell_done_{self._n}@@"
        text = "\n".join(lines) + f"\necho {mark}\n"
        self._log.write(text)
        try:
            self._p.stdin.write(text)
            self._p.stdin.flush()
        except (BrokenPipeError, OSError):
            pass                     # the process is gone: reading below says so
        out = []
        for line in self._p.stdout:
            if line.strip() == mark:
                break
            out.append(line)
        else:
            self._log.write("".join(out))
            if self.hung.is_set():
                raise tools.ToolHang(f"hang: ngspice -p {self.src} still ran after the {tools.HANG_GUARD:g} s "
                                     "hang guard and was killed")
            raise SimulationError(f"{self.src}: ngspice ended while running:\n" + "".join(out)[-2000:])
        self._log.write("".join(out))
        return "".join(out)

    def states(self, prefixes: dict, work: Path, name: str) -> tuple[dict, str]:
        """Circuits started from saved states: prefixes[key] = (control lines that set the
        sources, the `tran` line, t ns). Each prefix runs in this session's circuit and stops at t
        (a breakpoint at t must be among its sources' points, so that a time step ends there);
        every node voltage then (16 digits) becomes an .ic of a copy of the circuit, loaded with
        `source`. Device-internal nodes and branch currents (name#body, name#branch: _INTERNAL) take
        no .ic: under `uic` the nodes start at 0 V and settle through their body resistors in the
        first steps. A circuit node may end in '#' (Magic's unnamed nets, a_560_47#): it takes one. Returns {key: the copy's number
        for setcirc} and this circuit's number."""
        circuit = self.src.read_text().splitlines()
        titles, copies = {}, []
        for n, (key, (alters, tran, t)) in enumerate(prefixes.items()):
            data = work / f"{name}_state{n}.txt"
            self.send(alters + [f"stop when time ge {t * 1e-9:.12g}", tran, "delete all", "set wr_vecnames",
                                "set wr_singlescale", "option numdgt=15", f"wrdata {data} all", "option numdgt=6",
                                "destroy all"])
            rows = [line.split() for line in data.read_text().splitlines() if line.strip()]
            names = rows[0]
            # the time step that ends on the breakpoint at t (the stop may come a step after it)
            ti = names.index("time")
            last = min(rows[1:], key=lambda r: abs(float(r[ti]) - t * 1e-9))
            if len(names) != len(last) or abs(float(last[ti]) - t * 1e-9) > 1e-17:
                raise SimulationError(f"{name}: the prefix run has no time step at {t:g} ns ({data})")
            ics = [f".ic v({v})={x}" for v, x in zip(names, last) if v != "time" and not _INTERNAL.search(v)]
            titles[key] = f"* {name}_state{n}: the circuit from its state at {t:g} ns"
            copy = work / f"{name}_state{n}.sp"
            copy.write_text("\n".join([titles[key]] + circuit[1:-1] + ics + [".end", ""]))
            copies.append(copy)
        listing = self.send([f"source {c}" for c in copies] + ["setcirc"])
        numbers = {}
        for line in listing.splitlines():
            words = line.replace("Current", "").split(None, 1)
            if len(words) == 2 and words[0].isdigit():
                numbers[words[1].strip().lower()] = words[0]          # ngspice lists titles in lower case
        try:
            return {k: numbers[t.lower()] for k, t in titles.items()}, numbers[circuit[0].strip().lower()]
        except KeyError as e:
            raise SimulationError(f"{name}: circuit {e} not among ngspice's circuits:\n{listing[-1500:]}") from None

    def close(self) -> tuple[int, float]:
        """Quit ngspice; its exit status and CPU seconds (from wait4)."""
        try:
            self._p.stdin.write("quit\n")
            self._p.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        rest = self._p.stdout.read()
        self._log.write(rest)
        try:
            _, status, ru = os.wait4(self._p.pid, 0)
        finally:
            self._watchdog.cancel()
        self._p.returncode = os.waitstatus_to_exitcode(status)
        return self._p.returncode, ru.ru_utime + ru.ru_stime

    def kill(self) -> None:
        self._watchdog.cancel()
        if self._p.poll() is None:
            self._p.kill()
        self._p.wait()


# Runs that share a state, at the least: a state costs a prefix run and a `source` of the circuit
# (~0.7 CPU-s for a flop), a run from it saves its prefix (~0.26 CPU-s of edff_1's 0.86 per
# clocked-arc run, measured 2026-12-17), so fewer runs than this run whole.
MIN_SHARED = 4


def drive_runs(sess: Session, runs: list[Run], start: float, name: str, measures: list[str]) -> dict[str, float]:
    """A driver (Deck.driver) for runs that do the same up to `start` ns (Run.before: sources and
    loads), in groups: each group's prefix is simulated once (Session.states) and its runs start
    from that state, `start` ns late; a run whose sources ramp at `start` runs whole in the deck's
    own circuit."""
    groups: dict[tuple, list[Run]] = {}
    for r in runs:
        if r.still_at(start):
            groups.setdefault(r.before(start), []).append(r)
    groups = {k: rs for k, rs in groups.items() if len(rs) >= MIN_SHARED}
    prefixes = {}
    for key, rs in groups.items():
        first = rs[0]
        # its sources to `start` (a point there: a breakpoint), then held
        pre = {src: [pt for pt in pts if pt[0] < start] + [(start, [x for t, x in pts if t <= start][-1])]
               for src, pts in first.pwl.items()}
        prefixes[key] = ([alter_pwl(src, pts) for src, pts in pre.items()] + first.alters,
                         f"tran {first.step:g}n {first.stop:.6g}n", start)
    numbers, own = sess.states(prefixes, sess.src.parent, name) if prefixes else ({}, "")
    out = []
    for r in runs:
        key = r.before(start) if r.still_at(start) else None
        if key not in groups:
            out.append(sess.send(([f"setcirc {own}"] if own else []) + r.lines()))
        else:
            out.append(sess.send([f"setcirc {numbers[key]}"] + r.lines(start)))
    return parse_measures("".join(out), measures, f"{sess.src}")


def _run_interactive(deck: Deck, src: Path, log_path: Path) -> dict[str, float]:
    with open(log_path, "w") as log:
        sess = Session(src, log)
        try:
            values = deck.driver(sess)
        except BaseException:
            sess.kill()
            raise
        rc, cpu = sess.close()
    _record(deck, cpu)
    if rc != 0:
        raise SimulationError(f"{src}: ngspice exit status {rc} (see {log_path})")
    missing = [n for n in deck.measures if n not in values]
    if missing:
        raise SimulationError(f"{src}: {len(missing)} measurement(s) missing: {', '.join(missing[:12])}")
    return {n: values[n] for n in deck.measures}


def _ngspice(src: Path, cwd: Path) -> tuple[str, str, int, float]:
    """Run `ngspice -b src` (one thread: the pool supplies the parallelism); returns stdout,
    stderr, exit status and the process's CPU seconds (from wait4)."""
    env = dict(os.environ, **tools.ngspice_env(cwd))
    with tempfile.TemporaryFile("w+") as fo, tempfile.TemporaryFile("w+") as fe:
        p = subprocess.Popen(["ngspice", "-b", str(src)], cwd=cwd, stdout=fo, stderr=fe, text=True, env=env)
        hung = threading.Event()

        def kill():
            hung.set()
            p.kill()
        watchdog = threading.Timer(tools.HANG_GUARD, kill)
        watchdog.start()
        try:
            _, status, ru = os.wait4(p.pid, 0)
        finally:
            watchdog.cancel()
        if hung.is_set():
            raise tools.ToolHang(f"hang: ngspice -b {src} still ran after the {tools.HANG_GUARD:g} s hang guard and was killed")
        p.returncode = os.waitstatus_to_exitcode(status)
        fo.seek(0)
        fe.seek(0)
        return fo.read(), fe.read(), p.returncode, ru.ru_utime + ru.ru_stime


def run_decks(decks: list[Deck], workdir: Path, jobs: int | None = None,
              done: Callable[[Deck], None] | None = None) -> dict[str, dict[str, float]]:
    """Run all decks (in parallel); deck name -> {measure: value}. The first failure (by deck name)
    is raised. done(deck) is called in this thread as each deck finishes well (progress)."""
    names = [d.name for d in decks]
    if len(set(names)) != len(names):
        raise ValueError("deck names must be unique")
    jobs = jobs or tools.nproc()
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        # biggest decks first, so the last ones to finish are short: the interactive searches
        # (a circuit only, each probe sent later; among the longest), then by the deck's length
        order = sorted(decks, key=lambda d: (d.driver is None, -len(d.body), d.name))
        futs = {d.name: ex.submit(run_deck, d, workdir) for d in order}
        if done is not None:
            by_future = {f: d for d in decks for f in (futs[d.name],)}
            for f in as_completed(by_future):
                if f.exception() is None:
                    done(by_future[f])
        return {n: futs[n].result() for n in sorted(futs)}
