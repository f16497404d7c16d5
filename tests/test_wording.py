"""No tracked file says that a person did what was done in this project (issue 52; the sign-off's
rule on words). The LVS references are SPICE written directly, not derived from the layout, and a
cell's column placement is given in the code: files say that, never that a hand wrote or chose them.

The check reads every file `git ls-files` names (text: UTF-8 without a NUL byte; a file with a NUL
byte is binary and not read) and fails on any phrase of PERSON_DID, naming file, line and phrase.
It cannot pass without running: git failing, no tracked files, a tracked file missing from the
work tree or a text file that is not UTF-8 fail it.

The gate at its limit: each phrase kind planted alone in one file of a scratch repository among
clean files is found, and only that file is named; words beside the limit that say nothing of a
person ("handle", "left-hand", "hands both", the kit's "manual", "edit") pass. Case c-lvs-portswap
(tests/fixtures, copied from the shared cases) carries the reworded buf_2 header.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "fixtures" / "c-lvs-portswap"
SHARED_CASE = ROOT.parent / "shared" / "cases" / "c-lvs-portswap"

# What a hand did to the thing a file describes: "hand" joined to a past participle or to the
# thing made, anything done by a hand or in a manual way, and a look standing in for a check.
# (This file spells no phrase whole: the planted ones are joined from parts at test time.)
HAND_DID = ("written", "chosen", "drawn", "placed", "tuned", "picked", "made", "edited", "routed",
            "crafted", "coded", "laid", "packed", "optimised", "optimized", "selected", "checked",
            "labelled", "labeled", "sized", "entered", "typed", "built", "ordered", "drafted")
HAND_MADE = ("order", "orders", "packing", "placement", "placements", "schematic", "schematics",
             "layout", "layouts", "routing", "edit", "edits", "sizing", "tuning", "drawing", "netlist")
PERSON_DID = re.compile(
    r"\bhand[- ]?(?:" + "|".join(HAND_DID + HAND_MADE) + r")\b"
    r"|\bhandcraft\w*|\bhandmade\b|\bby hand\b|\bmanually\b"
    r"|\bmanual (?:placement|layout|routing|edits?|editing|tuning|sizing|checks?|review|selection|"
    r"labell?ing|fix(?:es)?)\b"
    r"|\bby (?:inspection|eye)\b|\blabell?ed by reading\b|\beyeball\w*|\bvisually (?:checked|inspected)\b",
    re.IGNORECASE)

# The issue's own command (its four patterns joined from parts, as above): it must list no file.
ISSUE_GREP = ["git", "grep", "-l", "-i", "-e", "hand" + "-written", "-e", "hand" + "-chosen",
              "-e", "written by" + " hand", "-e", "hand" + " packing"]


def tracked_text(root: Path) -> dict[str, str]:
    """path -> text of each tracked text file under `root`; raises when the files cannot be read."""
    r = subprocess.run(["git", "-C", str(root), "ls-files", "-z"], capture_output=True)
    if r.returncode:
        raise RuntimeError(f"git ls-files failed in {root}: {r.stderr.decode(errors='replace').strip()}")
    names = [n for n in r.stdout.decode().split("\0") if n]
    if not names:
        raise RuntimeError(f"git ls-files names no tracked file in {root}")
    out = {}
    for name in names:
        path = root / name
        if not path.is_file():
            raise RuntimeError(f"{name}: tracked but not in the work tree")
        data = path.read_bytes()
        if b"\0" in data:
            continue                                    # binary (git's own test): no words to read
        try:
            out[name] = data.decode("utf-8")
        except UnicodeDecodeError as e:
            raise RuntimeError(f"{name}: not UTF-8 ({e})") from e
    return out


def person_phrases(files: dict[str, str]) -> list[tuple[str, int, str]]:
    """(file, line number, phrase) of each phrase that says a person did something."""
    return [(name, i, m.group(0)) for name, text in sorted(files.items())
            for i, line in enumerate(text.splitlines(), 1) for m in PERSON_DID.finditer(line)]


def test_no_tracked_file_says_a_person_did_it():
    files = tracked_text(ROOT)
    assert "README.md" in files and "tests/test_wording.py" in files and len(files) > 100, sorted(files)[:5]
    found = person_phrases(files)
    assert not found, "\n".join(f"{f}:{i}: '{p}'" for f, i, p in found)


def test_the_issue_command_lists_no_file():
    r = subprocess.run(ISSUE_GREP, cwd=ROOT, capture_output=True, text=True)
    # git grep: 1 = nothing found, 0 = found, anything else = it did not run
    assert r.returncode == 1 and not r.stdout, (r.returncode, r.stdout, r.stderr)


def test_case_fixture_is_the_shared_case():
    """tests/fixtures/c-lvs-portswap is the shared case as it stands (the reworded buf_2 header)."""
    if not SHARED_CASE.is_dir():
        pytest.fail(f"{SHARED_CASE} is missing: the shared cases sit beside the project")
    shared = sorted(p.name for p in SHARED_CASE.iterdir())
    assert sorted(p.name for p in CASE.iterdir()) == shared
    for name in shared:
        assert (CASE / name).read_bytes() == (SHARED_CASE / name).read_bytes(), name


def test_schematic_headers_say_what_the_reference_is():
    """Every reference's first line names its cell and no reference credits a hand; buf_2's first line
    is the case's ('(LVS reference)')."""
    for path in sorted((ROOT / "schematics").glob("ebpcell__*.spice")):
        first = path.read_text().splitlines()[0]
        assert first.startswith(f"* {path.stem} -- "), (path.name, first)
        assert not PERSON_DID.search(path.read_text()), path.name
    header = (ROOT / "schematics" / "ebpcell__buf_2.spice").read_text().splitlines()[0]
    assert header == "* ebpcell__buf_2 -- buffer, drive 2 (LVS reference)", header


# -- the gate at its limit: phrases planted in a scratch repository ---------------------------------

def _planted() -> list[str]:
    """Each kind of phrase, joined from parts so that this file holds none of them whole."""
    words = [f"hand-{w}" for w in HAND_DID] + [f"hand {w}" for w in HAND_MADE] + [f"hand{w}" for w in HAND_DID[:3]]
    by_hand, by_eye, by_look = " ".join(("by", "hand")), " ".join(("by", "eye")), " ".join(("by", "inspection"))
    words += [f"written {by_hand}", f"placed {by_hand}", f"Do not edit {by_hand}", "manual" + "ly",
              "manual" + " placement", "hand" + "crafted", "hand" + "made", f"checked {by_look}", by_eye,
              "labelled by" + " reading each record", "eye" + "balled", "visually" + " checked",
              "Hand" + "-Written", "HAND" + "-CHOSEN"]
    return words


BESIDE_THE_LIMIT = ["handle", "handler", "handles the error", "left-hand side", "right-hand column",
                    "and hands both to the judge", "on the other hand", "the kit's manual", "manuals",
                    "do not edit", "written directly as SPICE", "chosen in the code", "beforehand",
                    "shorthand", "hand-off", "a hand"]


def _repo(tmp: Path, files: dict[str, bytes]) -> Path:
    root = tmp / "repo"
    root.mkdir()
    for name, data in files.items():
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_bytes(data)
    subprocess.run(["git", "init", "-q", str(root)], check=True)
    subprocess.run(["git", "-C", str(root), "add", "-A"], check=True)
    return root


CLEAN = {"README.md": b"# x\nThe references are SPICE written directly, not derived from the layout.\n",
         "src/a.py": b'"""Cell layout from a schematic and a column placement given in the code."""\n',
         "img.png": b"\x89PNG\0\0hand" + b"-written"}          # binary: not read


@pytest.mark.parametrize("phrase", _planted())
def test_a_planted_phrase_is_found_in_its_file_alone(phrase, tmp_path):
    files = dict(CLEAN, **{"schematics/x.spice": f"* x -- inverter ({phrase} LVS reference)\n.ends\n".encode()})
    found = person_phrases(tracked_text(_repo(tmp_path, files)))
    assert [(f, i) for f, i, _ in found] == [("schematics/x.spice", 1)], (phrase, found)


@pytest.mark.parametrize("words", BESIDE_THE_LIMIT)
def test_words_beside_the_limit_pass(words, tmp_path):
    files = dict(CLEAN, **{"notes.md": f"{words}.\n".encode()})
    assert person_phrases(tracked_text(_repo(tmp_path, files))) == []


def test_the_clean_scratch_repository_passes(tmp_path):
    files = tracked_text(_repo(tmp_path, CLEAN))
    assert sorted(files) == ["README.md", "src/a.py"] and person_phrases(files) == []


def test_not_a_repository_fails(tmp_path):
    (tmp_path / "README.md").write_text("hand" + "-written\n")
    with pytest.raises(RuntimeError, match="git ls-files failed"):
        tracked_text(tmp_path)


def test_no_tracked_file_fails(tmp_path):
    with pytest.raises(RuntimeError, match="names no tracked file"):
        tracked_text(_repo(tmp_path, {}))


def test_a_tracked_file_missing_fails(tmp_path):
    root = _repo(tmp_path, CLEAN)
    (root / "src" / "a.py").unlink()
    with pytest.raises(RuntimeError, match="src/a.py: tracked but not in the work tree"):
        tracked_text(root)


def test_a_garbled_text_file_fails(tmp_path):
    with pytest.raises(RuntimeError, match="notes.md: not UTF-8"):
        tracked_text(_repo(tmp_path, dict(CLEAN, **{"notes.md": b"hand\xffwritten\n"})))
