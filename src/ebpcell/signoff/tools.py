"""Where the EDA tools and the process kit are, and a clear stop when one is missing."""
from __future__ import annotations

import os
import shutil
import subprocess
import threading
from pathlib import Path

TOOLS = {
    "magic": "DRC (full style) and extraction",
    "netgen": "LVS",
    "ngspice": "simulation of extracted netlists",
    "klayout": "the kit's KLayout DRC deck (batch mode)",
    "sta": "OpenSTA (reading Liberty, timing reports)",
    "yosys": "synthesis of the block",
    "openroad": "place and route of the block",
    "iverilog": "compiling the Verilog models (Icarus Verilog)",
    "vvp": "simulating the Verilog models (Icarus Verilog)",
}


class ToolMissing(RuntimeError):
    """A tool or the PDK is not there: the message names it."""


class ToolHang(RuntimeError):
    """A tool ran past HANG_GUARD: reported as a hang (an error), never as a failed check."""


# Seconds after which a tool run is taken to hang and is killed. A guard against a stuck process,
# not a limit on the work: no result or pass depends on it (every budget is a count), so it is far
# beyond the longest run measured (a constraint deck of a 59-site flop: ~10 CPU-min on a loaded
# 2-core machine).
HANG_GUARD = 3 * 3600.0


def require(name: str) -> str:
    if name not in TOOLS:
        raise ValueError(f"unknown tool {name!r}; known: {', '.join(TOOLS)}")
    path = shutil.which(name)
    if not path:
        raise ToolMissing(f"missing tool: '{name}' is not on PATH (needed for {TOOLS[name]})")
    return path


def require_all() -> dict[str, str]:
    return {n: require(n) for n in TOOLS}


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ToolMissing("missing PDK: the environment variable PDK_ROOT is not set (it must hold sky130A)")
    p = Path(root)
    if not (p / "sky130A").is_dir():
        raise ToolMissing(f"missing PDK: PDK_ROOT={root} has no sky130A folder")
    return p


def kit(rel: str) -> Path:
    """A file of the kit, by path below $PDK_ROOT/sky130A; it must exist."""
    p = pdk_root() / "sky130A" / rel
    if not p.exists():
        raise ToolMissing(f"missing PDK file: {p}")
    return p


def magicrc() -> Path:
    return kit("libs.tech/magic/sky130A.magicrc")


def klayout_deck() -> Path:
    return kit("libs.tech/klayout/drc/sky130A_mr.drc")


def spice_lib() -> Path:
    return kit("libs.tech/combined/sky130.lib.spice")


def run(cmd: list[str], cwd: Path | None = None, env: dict | None = None) -> subprocess.CompletedProcess:
    """Run a tool; its output is captured and returned, never printed. A run past HANG_GUARD is
    killed and raises ToolHang."""
    e = dict(os.environ)
    if env:
        e.update(env)
    try:
        return subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=HANG_GUARD, env=e)
    except subprocess.TimeoutExpired:
        raise ToolHang(f"hang: {' '.join(map(str, cmd))} (in {cwd}) still ran after the "
                       f"{HANG_GUARD:g} s hang guard and was killed") from None


# ngspice (built with OpenMP) starts 2 threads per process whatever OMP_NUM_THREADS says: its
# spinit sets num_threads. We run one process per core, so a second thread only oversubscribes, and
# libgomp's spin-waits then stall: measured on this machine, 4 decks on 2 cores took 627 s with 2
# threads each and 9.4 s with 1 (the same results to every digit). ngspice reads `.spiceinit` from
# its working folder after spinit: every run goes through ngspice_batch, which writes one there.
SPICEINIT = "* written by ebpcell (signoff/tools.py): one OpenMP thread per ngspice process\nset num_threads=1\n"


def ngspice_env(cwd: Path) -> dict:
    """Prepare `cwd` for an ngspice batch run (its .spiceinit) and return the environment to add."""
    cwd = Path(cwd)
    cwd.mkdir(parents=True, exist_ok=True)
    init = cwd / ".spiceinit"
    if not init.exists() or init.read_text() != SPICEINIT:
        tmp = cwd / f".spiceinit.{os.getpid()}.{threading.get_ident()}.tmp"
        tmp.write_text(SPICEINIT)
        os.replace(tmp, init)        # atomic: parallel runs in one folder never read half a file
    return {"OMP_NUM_THREADS": "1", "OMP_WAIT_POLICY": "PASSIVE"}


def ngspice_batch(deck: Path | str, cwd: Path) -> subprocess.CompletedProcess:
    """`ngspice -b deck` in `cwd`, one thread, output captured."""
    require("ngspice")
    return run(["ngspice", "-b", str(deck)], cwd=cwd, env=ngspice_env(cwd))


def nproc() -> int:
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1
