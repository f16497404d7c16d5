"""Output files written whole or not at all, with the permissions open() would give them.

A neutral home (no ebpcell imports) so that the CLI, the build and the view writers can all use it
without importing one another.
"""
from __future__ import annotations

import os
import secrets
from pathlib import Path
from typing import Callable, Iterable

Writer = Callable[[Path], object]


def check_output(path, what: str, folder: bool = False) -> Path:
    """Refuse, before anything is written, an output path that cannot be written: a folder where a
    file is wanted (or a file where a folder is wanted), a missing folder whose nearest existing
    parent is a file, or a folder we may not write in. `what` names the parameter."""
    p = Path(path)
    if p.exists() and p.is_dir() != folder:
        raise ValueError(f"{what}={path}: is a {'file' if folder else 'folder'}; it must name a "
                         f"{'folder' if folder else 'file'}")
    a = p if folder and p.exists() else p.parent
    a = a if str(a) else Path(".")
    while not a.exists() and a != a.parent:
        a = a.parent
    if not a.is_dir():
        raise ValueError(f"{what}={path}: {a} is a file, not a folder")
    if not os.access(a, os.W_OK | os.X_OK):
        raise ValueError(f"{what}={path}: the folder {a} is not writable")
    return p


def _temporary(path: Path) -> Path:
    """A new empty file beside `path`, hidden, whose name ends in path's own name (so a writer that
    picks the format by the name's ending, like klayout, picks the same one). Created with mode
    0o666 so that the umask applies as it does for open(); mkstemp's 0o600 would stay on the
    renamed file."""
    for _ in range(100):                      # a clash of 32 random bits, 100 times over, is a bug
        tmp = path.parent / f".tmp{secrets.token_hex(4)}.{path.name}"
        try:
            fd = os.open(tmp, os.O_CREAT | os.O_EXCL | os.O_WRONLY, 0o666)
        except FileExistsError:
            continue
        os.close(fd)
        return tmp
    raise FileExistsError(f"no free temporary name beside {path}")


def atomic_write_all(items: Iterable[tuple[Path, Writer]]) -> list[Path]:
    """Write every (path, writer) through a temporary file beside its path, and rename them only
    when all are whole: on any failure no path changes (an existing good file stays) and no
    temporary is left. writer(tmp) writes the file's content to tmp."""
    items = [(Path(p), w) for p, w in items]
    tmps: list[Path] = []
    try:
        for path, writer in items:
            path.parent.mkdir(parents=True, exist_ok=True)
            tmps.append(_temporary(path))
            writer(tmps[-1])
        for tmp, (path, _) in zip(tmps, items):
            os.replace(tmp, path)
    except BaseException:
        for tmp in tmps:
            if tmp.exists():
                tmp.unlink()
        raise
    return [p for p, _ in items]


def atomic_write(path, writer: Writer) -> None:
    """Write one file whole or not at all (see atomic_write_all)."""
    atomic_write_all([(Path(path), writer)])
