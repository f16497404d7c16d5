"""Deliberate test bugs (tests/patched.py): every patch under tests/patches/ says in its first line
that it is one, applies exactly to a copy of src/ (never to src/ itself), is run by a test, and plants
what it says: a probe of the facts the patches touch, run in a process of its own against src/ and
against each patched copy, differs from src/'s in that patch's facts and in no other. src/ and block/
hold no switch or module that brings a planted bug back. A garbled, unmarked, stale or empty patch and
an ebpcell imported from the wrong place each fail."""
from __future__ import annotations

import hashlib
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from patched import (MARK, PATCHES, PRELUDE, ROOT, SRC, TESTS, PatchError, patch_names, patched_src,
                     run_against, run_patched)

DECK_SWITCHES = {"feol": "1", "beol": "1", "offgrid": "1", "floating_met": "1"}

# every patch and the probe facts it changes (all others must read as src/'s)
PLANTS = {"non_unate_one_edge": {"err_programs": 1},
          "energy_window_short": {"err_window_ns": 20.0, "unsettled_err_energy": "accepted"},
          "leakage_default_gmin": {"leakage_gmin": False},
          "seu_charge_as_printed": {"charge_factor": 1.0},
          "seu_stale_charge": {"zero_charges": []},
          "variation_device_path": {"device_path": "m.xdut.m0.mwrong"},
          "criterion_push_out_11pct": {"push_out": 0.11}, "criterion_push_out_9pct": {"push_out": 0.09},
          "criterion_push_out_30pct": {"push_out": 0.30}, "criterion_held_q_11pct": {"held_q": 0.11},
          "criterion_held_q_9pct": {"held_q": 0.09}, "bench_push_out_11pct": {"bench_push_out": 0.11},
          "bench_push_out_9pct": {"bench_push_out": 0.09}, "bench_held_q_11pct": {"bench_held_q": 0.11},
          "bench_held_q_9pct": {"bench_held_q": 0.09},
          **{f"drc_{g}_off": {"deck_switches": {**DECK_SWITCHES, g: "0"}}
             for g in ("feol", "beol", "offgrid", "floating_met")},
          "drc_floating_met_unset": {"deck_switches": {"feol": "1", "beol": "1", "offgrid": "1"}},
          "drc_seal_on_no_probe": {"deck_switches": {**DECK_SWITCHES, "seal": "1"}},
          "drc_probe_unplaced": {"probes_placed": ["beol", "feol", "floating_met"]},
          "drc_probe_extra_rule": {"floating_met_probe_bbox": [0, 0, 100, 100]},
          "drc_log_section_garbled": {"deck_log_sections": ["FEOL-rules section", "BEOL section", "OFFGRID-ANGLES section"]}}

# what src/ reads: the product as it is
PRODUCT = {"err_programs": 2, "err_window_ns": 40.0, "unsettled_err_energy": "refused", "leakage_gmin": True,
           "charge_factor": 2.0, "zero_charges": ["alter vqc0 dc = 0", "alter vqc1 dc = 0"],
           "device_path": "m.xdut.m0.msky130_fd_pr__nfet_01v8",
           "push_out": 0.10, "held_q": 0.10, "bench_push_out": 0.10, "bench_held_q": 0.10,
           "deck_switches": DECK_SWITCHES, "probes_placed": ["beol", "feol", "floating_met", "offgrid"],
           "floating_met_probe_bbox": [0, 0, 600, 600],
           "deck_log_sections": ["FEOL section", "BEOL section", "OFFGRID-ANGLES section"]}

# the facts, read by the ebpcell the process imported (no ngspice: each run well under a second)
PROBE = """
import json
from ebpcell.cells.library import cells
from ebpcell.char import nldm, seqchar, seu, spice, variation
from ebpcell.char.seqcells import describe
from ebpcell.signoff import drc, libcheck
import klayout.db as kdb

edff = describe(cells()["edff_1"])
err = [c for c in seqchar.edge_copies(edff) if c.role == "err"]
# an ERR-rise window whose supply current still moves 100 nA over its last STATIC_AVG: unsettled
tail = {"i1_0": -2e-9, "j1_0": -2e-9 - 1e-7, "e1_0": -3.4e-13}
try:
    nldm.window_energy(tail, 1, 0, 40.0, 1.6, 0.2, True, "probe")
    unsettled = "accepted"
except nldm.Unsettled:
    unsettled = "refused"
# an empty batch with one box, for the placed probes
batch = kdb.Layout()
batch.create_cell("BATCH").shapes(batch.layer(68, 20)).insert(kdb.Box(0, 0, 1000, 1000))
print(json.dumps({"err_programs": len(seqchar.err_programs(edff)), "err_window_ns": seqchar.edge_window(err),
                  "unsettled_err_energy": unsettled, "leakage_gmin": "gmin=" in spice.LEAKAGE_OPTIONS,
                  "charge_factor": seu.CHARGE_FACTOR, "zero_charges": seu._zero_charges(2),
                  "device_path": variation.device_path("M0", "sky130_fd_pr__nfet_01v8"),
                  "push_out": seqchar.DEGRADE, "held_q": seqchar.GLITCH, "bench_push_out": libcheck.PUSH_OUT,
                  "bench_held_q": libcheck.HELD_MOVE, "deck_switches": drc.KLAYOUT_SWITCHES,
                  "probes_placed": sorted(drc.place_group_probes(batch)),
                  "floating_met_probe_bbox": list(drc.deck_group_probes()["floating_met"].points[0])
                                             + list(drc.deck_group_probes()["floating_met"].points[2]),
                  "deck_log_sections": list(drc.DECK_LOG_SECTIONS)}))
"""


def _probe(r: subprocess.CompletedProcess) -> dict:
    assert r.returncode == 0, f"the probe failed (exit {r.returncode}):\n{r.stdout}{r.stderr}"
    return json.loads(r.stdout.strip().splitlines()[-1])


def _tree_digest(folder: Path) -> str:
    h = hashlib.sha256()
    for p in sorted(folder.rglob("*")):
        if p.is_file() and "__pycache__" not in p.parts:
            h.update(str(p.relative_to(folder)).encode() + b"\0" + p.read_bytes())
    return h.hexdigest()


def test_the_patch_list_is_the_planted_list():
    assert patch_names() == sorted(PLANTS), "every patch under tests/patches/ is listed here with the facts it changes"


def test_the_probe_reads_the_product_as_it_is():
    assert _probe(run_against(SRC, PROBE)) == PRODUCT


@pytest.mark.parametrize("name", sorted(PLANTS))
def test_patch_plants_what_it_says_and_nothing_else_of_the_probe(name, scratch):
    before = _tree_digest(SRC / "ebpcell")
    got = _probe(run_patched(name, scratch / "patched", PROBE))
    assert _tree_digest(SRC / "ebpcell") == before, f"{name}: src/ changed"
    assert got == {**PRODUCT, **PLANTS[name]}
    assert all(PRODUCT[k] != v for k, v in PLANTS[name].items())


@pytest.mark.parametrize("name", sorted(PLANTS))
def test_patch_says_it_is_a_deliberate_test_bug_and_is_run_by_a_test(name):
    text = (PATCHES / f"{name}.patch").read_text()
    first = text.splitlines()[0]
    assert first.startswith(MARK), first
    named = re.search(r"(tests/test_\w+\.py)::(test_\w+)", text.split("\n--- ")[0])
    assert named, f"{name}.patch: its first lines name no test that applies it"
    test_file = ROOT / named.group(1)
    body = test_file.read_text()
    assert re.search(rf"def {named.group(2)}\(", body), f"{name}.patch names {named.group(0)}, which does not exist"
    assert re.search(r"\b(run_patched|call_outcome)\(", body) and f'"{name}"' in body, \
        f"{named.group(1)} does not apply {name}.patch"


# ---- garbled input: each must fail, nothing applied to src/

def _garbled(tmp_path: Path, how: str) -> Path:
    folder = tmp_path / "patches"
    folder.mkdir()
    text = (PATCHES / "leakage_default_gmin.patch").read_text()
    head, diff = text[:text.index("\n--- ") + 1], text[text.index("\n--- ") + 1:]
    new = {"unmarked": head.replace(MARK, "# A test bug.", 1) + diff,
           "no_diff": head,
           "stale_context": head + re.sub(r"^ (.*\S)$", r" \1  # moved", diff, count=1, flags=re.M),
           "changes_nothing": head + re.sub(r"^\+LEAKAGE_OPTIONS = OPTIONS$",
                                            '+LEAKAGE_OPTIONS = f"{OPTIONS} gmin={LEAKAGE_GMIN:g} abstol={LEAKAGE_ABSTOL:g}"',
                                            diff, flags=re.M)}[how]
    assert new != text
    (folder / "bug.patch").write_text(new)
    return folder


@pytest.mark.parametrize("how,message", [("unmarked", "its first line must start with"),
                                         ("no_diff", "not a unified diff"),
                                         ("stale_context", "does not apply to src/"),
                                         ("changes_nothing", "changed no file of src/")])
def test_a_garbled_patch_fails(tmp_path, how, message):
    before = _tree_digest(SRC / "ebpcell")
    with pytest.raises(PatchError, match=re.escape(message)):
        patched_src("bug", tmp_path / "copy", _garbled(tmp_path, how))
    assert _tree_digest(SRC / "ebpcell") == before


def test_a_missing_patch_fails(tmp_path):
    with pytest.raises(PatchError, match="no such patch"):
        patched_src("leakage_default_gmin", tmp_path / "copy", tmp_path)


def test_the_copy_must_be_what_ebpcell_is_imported_from(tmp_path):
    """The product ahead of the patched copy on the path: the run stops instead of running the
    product as it is (where every planted bug would vanish)."""
    copy = patched_src("leakage_default_gmin", tmp_path)
    env = {**os.environ, "PYTHONPATH": os.pathsep.join([str(SRC), str(copy), str(TESTS)]), "EBPCELL_PATCHED_SRC": str(copy)}
    r = subprocess.run([sys.executable, "-c", PRELUDE + "print('ran')"], capture_output=True, text=True, env=env)
    assert r.returncode != 0 and "not from the patched copy" in r.stderr and "ran" not in r.stdout
    assert _probe(run_against(copy, PROBE))["leakage_gmin"] is False


# ---- no planted bug in the product

PLANTED_WORDS = re.compile(r"planted|old bench|deliberate test bug|both_edges *= *False|settle *= *False", re.I)


def planted_lines(folder: Path) -> list[str]:
    """Lines of the text files under `folder` that speak of planted bugs or keep a switch for one."""
    out = []
    for p in sorted(folder.rglob("*")):
        if not p.is_file() or "__pycache__" in p.parts or ".egg-info" in str(p):
            continue
        try:
            text = p.read_text()
        except UnicodeDecodeError:
            continue
        out += [f"{p.relative_to(folder)}:{n}: {line.strip()}" for n, line in enumerate(text.splitlines(), 1)
                if PLANTED_WORDS.search(line)]
    return out


@pytest.mark.parametrize("folder", ["src", "block"])
def test_the_product_holds_no_planted_bug(folder):
    found = planted_lines(ROOT / folder)
    assert not found, "a planted bug is a patch under tests/patches/, never a switch or module of the product:\n" + "\n".join(found)


@pytest.mark.parametrize("line", ["def f(x, both_edges = False):", "    tables_from(v, d, i, c, settle=False)",
                                  "# the old bench, kept for planted-defect tests", "from .planted import plant"])
def test_the_scan_finds_a_switch(tmp_path, line):
    """The scan above can fail: a module holding one such line among clean ones is found, at that line."""
    (tmp_path / "pkg").mkdir()
    (tmp_path / "pkg" / "m.py").write_text(f"import re\n{line}\n    pass\n")
    (tmp_path / "pkg" / "clean.py").write_text("def f(x, both_edges=True):\n    return x\n")
    assert planted_lines(tmp_path) == [f"pkg/m.py:2: {line.strip()}"]
