"""Deliberate test bugs, applied to a copy of the code.

A bug planted in the project's code for a test is a patch under tests/patches/ whose first lines say
that it is a deliberate test bug. A test applies it to a copy of src/ (GNU patch, no fuzz: a patch
that no longer applies exactly fails the test that needs it) and runs its code against that copy in a
Python process of its own, whose first import of ebpcell must come from the copy. The tests' own
process, src/ and the product's API never hold the bug: the product has no switch that brings one back.
"""
from __future__ import annotations

import filecmp
import os
import shutil
import subprocess
import sys
from pathlib import Path

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
SRC = ROOT / "src"
PATCHES = TESTS / "patches"
# the first line of every patch under tests/patches/
MARK = "# Deliberate test bug: not product code."

# run first in the copy's process: ebpcell must be the copy's (an installed or PYTHONPATH'd original
# ahead of it would run the tests against the product as it is, and every planted bug would vanish)
PRELUDE = """\
import os, sys
from pathlib import Path
import ebpcell
if not Path(ebpcell.__file__).resolve().is_relative_to(Path(os.environ["EBPCELL_PATCHED_SRC"]).resolve()):
    sys.exit(f"ebpcell imported from {ebpcell.__file__}, not from the patched copy {os.environ['EBPCELL_PATCHED_SRC']}")
"""


class PatchError(RuntimeError):
    """A patch is missing, does not say it is a deliberate test bug, or does not apply exactly."""


def patch_path(name: str, patches: Path = PATCHES) -> Path:
    return Path(patches) / f"{name}.patch"


def patch_names() -> list[str]:
    return sorted(p.stem for p in PATCHES.glob("*.patch"))


def check_patch_text(patch: Path, text: str) -> None:
    """A patch's first line starts with MARK and it is a unified diff."""
    if not text.startswith(MARK):
        raise PatchError(f"{patch}: its first line must start with {MARK!r}")
    if "\n+++ " not in text or "\n@@ " not in text:
        raise PatchError(f"{patch}: not a unified diff")


def patched_src(name: str, where: Path, patches: Path = PATCHES) -> Path:
    """A copy of src/ under `where` with patch `name` (of folder `patches`) applied; returns the
    copy's src folder. PatchError when the patch is missing, unmarked, not a diff, does not apply
    without fuzz, or changes no file."""
    patch = patch_path(name, patches)
    if not patch.is_file():
        raise PatchError(f"{patch}: no such patch")
    check_patch_text(patch, patch.read_text())
    copy = Path(where).resolve() / f"patched_{name}"
    shutil.rmtree(copy, ignore_errors=True)
    shutil.copytree(SRC / "ebpcell", copy / "src" / "ebpcell", ignore=shutil.ignore_patterns("__pycache__"))
    # the code finds schematics/, views/, block/, tests/cases/ ... beside src/ (Path(__file__).parents):
    # the copy sees the checkout's own through links, read as they are
    for entry in ROOT.iterdir():
        if entry.name not in ("src", ".git"):
            (copy / entry.name).symlink_to(entry)
    r = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch",
                        "--reject-file=-", "-d", str(copy), "-i", str(patch)],
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if r.returncode != 0:
        raise PatchError(f"{patch} does not apply to src/ (exit {r.returncode}):\n{r.stdout}{r.stderr}")
    changed = [p for p in (copy / "src").rglob("*") if p.is_file() and _differs(p, SRC / p.relative_to(copy / "src"))]
    if not changed:
        raise PatchError(f"{patch} applied but changed no file of src/")
    return copy / "src"


def _differs(copy: Path, original: Path) -> bool:
    return not original.is_file() or not filecmp.cmp(copy, original, shallow=False)


def run_patched(name: str, where: Path, script: str, *args: str) -> subprocess.CompletedProcess:
    """Run `script` (Python source; sys.argv[1:] = args) in a process of its own against a copy of
    src/ with patch `name` applied; tests/ is on its path too. Same working folder and environment
    as the tests but PYTHONPATH. Returns the completed process (stdout, stderr, returncode)."""
    return run_against(patched_src(name, where), script, *args)


# one call in a process of its own: prints "caught: <message>" when it raises RuntimeError, else
# "returned: <its value>"
CALL = """
import sys
from pathlib import Path
{imports}
try:
    got = {call}
except RuntimeError as e:
    print("caught:", " ".join(str(e).split()))
else:
    print("returned:", got)
"""


def call_outcome(patch: str | None, where: Path, imports: str, call: str, *args: str) -> str:
    """`call` (an expression; sys.argv[1:] = args, after `imports`) run against a copy of src/ with
    `patch` applied, or against src/ as it is (patch None): "caught: <message>" or "returned: <value>".
    A run that fails otherwise is an AssertionError carrying its output."""
    script = CALL.format(imports=imports, call=call)
    r = run_patched(patch, where, script, *args) if patch else run_against(SRC, script, *args)
    assert r.returncode == 0, f"{patch or 'src/'}: the run failed (exit {r.returncode}):\n{r.stdout}{r.stderr}"
    return r.stdout.strip().splitlines()[-1]


def run_against(src: Path, script: str, *args: str) -> subprocess.CompletedProcess:
    """Run `script` in a process of its own with ebpcell imported from `src` (a patched copy, or
    SRC itself for the same run on the product as it is)."""
    env = {**os.environ, "PYTHONPATH": os.pathsep.join([str(src), str(TESTS)]), "EBPCELL_PATCHED_SRC": str(src)}
    return subprocess.run([sys.executable, "-c", PRELUDE + script, *args], capture_output=True, text=True,
                          env=env, stdin=subprocess.DEVNULL)
