"""The Verilog models against the extracted cells, event by event, at every corner built (issue 37).

The models (build/verilog/ebpcell.v) take their path delays and the error cells' ERR windows from an
SDF written from the corner's Liberty (views/sdf.py): one model, every corner. The same events go
into ngspice on the build's Magic extraction with C and into Icarus Verilog (signoff/modelcheck.py).

- Case c-verilog-err (tests/fixtures/c-verilog-err, copied from the shared cases): six event lists
  for canarydff_1 and tdlat_1, and the ERR the extracted cells give (its README's table). Each row
  at each of its corners: ngspice must give the table's ERR at both read times, and the model every
  output ngspice gives (all six lists at both corners; the table has 11 of the 12).
- Delays: far from every window end, each output of canarydff_1, tdlat_1 and inv_1 moves in the
  model exactly the Liberty's delay after its cause, and Q within TOLERANCE of the extraction.
- A sweep over every error cell with a timing window, corner, D edge and window end: D changes
  SWEEP_MARGIN inside and outside the Liberty's end, with the clock high 5 ns (the case's) and, for an
  end the Liberty states from the closing edge, 3 ns: model and extraction must agree on ERR.
- Limits: a Liberty copy with one window entry moved 2 x SWEEP_MARGIN either way (each entry of each
  model kind) must make the sweep disagree; no SDF, and the other corner's SDF, must fail the case;
  a garbled events file, a Liberty without the window and a window the model cannot hold are
  refused; `ebpcell sdf` refuses bad input with one line, exit 2.
"""
from __future__ import annotations

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ebpcell.cells.library import cells
from ebpcell.char.corners import corner as get_corner
from ebpcell.char.report_release1 import interp
from ebpcell.char.seqcells import describe
from ebpcell.signoff import library as L
from ebpcell.signoff import modelcheck as M
from ebpcell.signoff import tools
from ebpcell.signoff.libcheck import TOLERANCE, crossing
from ebpcell.views.liberty import ERR_WINDOW_AFTER_ERR, ERR_WINDOW_ENDS, err_window, read_library
from ebpcell.views.liberty import table as lib_table
from ebpcell.views.sdf import write_sdf
from test_char_shared import CORNERS, extracted, libraries

CASE = Path(__file__).parent / "fixtures" / "c-verilog-err"
READS = [15.75, 20.5]          # ns: the case's read times
LATE_READ = [20.5]             # ns: the sweep reads ERR where the window bench does (0.5 ns before the next edge)
SWEEP_MARGIN = 0.03            # ns inside / outside a window end
EDGE = 11.0                    # ns: the active edge of the case's event lists
FIRST = 3.0                    # ns: the sweep's first edge (D set 2.8 ns before it: outside every window)
ALL = cells()
CORNERS_BY = {c.split("_")[0]: c for c in CORNERS}     # "tt" -> "tt_025C_1v80"
WINDOWED = sorted(b for b, c in ALL.items() if (c.seq or {}).get("window_model"))
KINDS = {}                     # one cell per model kind, for the entry-shift limits
for _b in WINDOWED:
    KINDS.setdefault(ALL[_b].seq["window_model"], _b)


def verilog() -> Path:
    return L.require(L.build_dir() / "verilog" / "ebpcell.v")


def case_table() -> dict[tuple[str, str], dict[str, str]]:
    """(cell, events file stem) -> {corner: ERR '0'/'1'} from the case's table (a row's corners)."""
    out: dict[tuple[str, str], dict[str, str]] = {}
    for line in (CASE / "README.md").read_text().splitlines():
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cols) != 5 or cols[0] not in ALL:
            continue
        stem, want = cols[1].split()[0], cols[3][0]
        assert want in "01", line
        for k in (x.strip() for x in cols[2].split(",")):
            assert k in CORNERS_BY, f"case corner {k!r} not built ({', '.join(CORNERS)})"
            out.setdefault((cols[0], stem), {})[CORNERS_BY[k]] = want
    return out


TABLE = case_table()
# every event list at every corner built (the table gives the extraction's ERR where it has a row)
ROWS = [(b, s, k, TABLE[(b, s)].get(k)) for (b, s) in sorted(TABLE) for k in CORNERS]


def test_case_has_its_rows():
    """The table read: 6 event lists, 11 of their 12 corner pairs tabled, every events file there."""
    assert len(TABLE) == 6 and sum(len(v) for v in TABLE.values()) == 11, TABLE
    for b, stem in TABLE:
        assert (CASE / f"{stem}.events").is_file(), stem


def _compare(base, stem, corner, liberty, scratch, tag):
    ev = M.read_events(CASE / f"{stem}.events", list(ALL[base].inputs))
    return M.compare(base, corner, ev, READS, extracted()[base], verilog(), liberty, scratch / "verilog_err", tag), ev


@pytest.mark.parametrize("base,stem,corner,want", ROWS, ids=[f"{b}-{s}-{k}" for b, s, k, _ in ROWS])
def test_case_row(base, stem, corner, want, scratch, record_property):
    (cmp, _, _), _ = _compare(base, stem, corner, libraries()[corner], scratch, f"case_{stem}")
    bad = cmp.disagree()
    record_property("signoff", ("Verilog model = extracted cell (c-verilog-err)", f"{base} {stem} {corner}",
                                len(bad), "; ".join(bad[:2])))
    if want is not None:
        assert cmp.spice["ERR"] == [want, want], f"the extraction gives ERR {cmp.spice['ERR']}; the case says {want}"
    assert not bad, "\n".join(bad)


def test_case_fails_without_the_sdf(scratch, record_property):
    """Without an SDF the model's windows are zero: the canary never flags (the case's ss row)."""
    (cmp, _, _), _ = _compare("canarydff_1", "canary_x1.0_d1", CORNERS_BY["ss"], None, scratch, "nosdf")
    record_property("damage", ("model without its SDF", "canarydff_1 canary_x1.0_d1 ss", "Verilog vs extraction",
                               bool(cmp.disagree())))
    assert cmp.disagree(["ERR"]), cmp


@pytest.mark.parametrize("base,stem,sim,sdf", [("canarydff_1", "canary_x1.0_d1", "ss", "tt"),
                                               ("canarydff_1", "canary_x1.0_d1", "tt", "ss")])
def test_case_fails_with_the_other_corners_sdf(base, stem, sim, sdf, scratch, record_property):
    (cmp, _, _), _ = _compare(base, stem, CORNERS_BY[sim], libraries()[CORNERS_BY[sdf]], scratch, f"other_{sdf}")
    record_property("damage", (f"{sdf} SDF on the {sim} extraction", f"{base} {stem}", "Verilog vs extraction",
                               bool(cmp.disagree())))
    assert cmp.disagree(["ERR"]), cmp


# ------------------------------------------------------------------------------ the delays

# (cell, events, output, causing pin, its event time, Liberty group: related pin and timing_type)
DELAY_CASES = [
    ("canarydff_1", [("D", 3.0, 1), ("CLK", 5.0, 1), ("CLK", 8.0, 0), ("D", 9.0, 0), ("CLK", 11.0, 1)],
     [("Q", "CLK", 5.0, "rising_edge", "cell_rise"), ("Q", "CLK", 11.0, "rising_edge", "cell_fall")]),
    ("tdlat_1", [("GATE", 3.0, 1), ("D", 6.0, 1), ("D", 7.5, 0)],
     [("Q", "D", 6.0, "combinational", "cell_rise"), ("Q", "D", 7.5, "combinational", "cell_fall"),
      ("ERR", "D", 6.0, "combinational", "cell_rise")]),
    ("inv_1", [("A", 3.0, 1), ("A", 6.0, 0)],
     [("Y", "A", 3.0, "combinational", "cell_fall"), ("Y", "A", 6.0, "combinational", "cell_rise")]),
]
DELAY_IDS = [f"{k}-{c[0]}" for k in CORNERS for c in DELAY_CASES]


@pytest.mark.parametrize("corner,case", [(k, c) for k in CORNERS for c in DELAY_CASES], ids=DELAY_IDS)
def test_sdf_delays_reach_the_model(corner, case, scratch, record_property):
    """Far from every window end: each output moves in the model exactly the Liberty's delay (read
    here from the table at the SDF's slew and load) after its cause; Q moves within TOLERANCE of the
    extraction's 50 % crossing (a single-scenario arc; the ERR arcs hold the worse of two scenarios)."""
    base, evs, outs = case
    cell = ALL[base]
    ev = [M.Event(t, p, v) for p, t, v in sorted(evs, key=lambda e: e[1])]
    reads = [max(e.t for e in ev) + 3.0]
    cmp, waves, changes = M.compare(base, corner, ev, reads, extracted()[base], verilog(), libraries()[corner],
                                    scratch / "verilog_err_delay", f"delay_{base}")
    g = read_library(libraries()[corner], [cell.name]).one("cell", cell.name)
    vdd = get_corner(corner).vdd
    bad = []
    for out, rel, t0, ttype, table in outs:
        tg = next(x for x in g.one("pin", out).find("timing")
                  if x.attrs.get("related_pin") == rel and x.attrs.get("timing_type") == ttype)
        want = interp(*lib_table(tg.one(table)), M.FUNC_SLEW, M.FUNC_LOAD)
        rising = table == "cell_rise"
        got = [t for t, v in changes[out] if t > t0 and v == ("1" if rising else "0")]
        if not got or abs(got[0] - t0 - want) > 0.0015:
            bad.append(f"{out} {table} after {rel} at {t0} ns: model {got[0] - t0 if got else None} ns, Liberty {want:.5f} ns")
            continue
        if out == "Q" or base == "inv_1":
            t_sp = crossing(waves["t"], waves[out], vdd / 2, rising, t0 * 1e-9) * 1e9 - t0
            if abs(want - t_sp) > TOLERANCE * t_sp:
                bad.append(f"{out} {table}: model {want:.4f} ns, extraction {t_sp:.4f} ns")
    record_property("signoff", ("Verilog model delays = Liberty (SDF)", f"{base} {corner}", len(bad), "; ".join(bad[:2])))
    assert not bad, "\n".join(bad)


def test_model_without_the_sdf_has_zero_delay(scratch, record_property):
    """The same check on the model without its SDF: every delay 0, so it fails."""
    base = "inv_1"
    ev = [M.Event(3.0, "A", 1)]
    _, _, changes = M.compare(base, CORNERS[0], ev, [5.0], extracted()[base], verilog(), None,
                              scratch / "verilog_err_delay", "nosdf_inv_1")
    t = next(t for t, v in changes["Y"] if t >= 3.0)
    record_property("damage", ("model without its SDF: zero delay", base, "Verilog delays", t == 3.0))
    assert t == 3.0, changes


# ------------------------------------------------------------------------------ the sweep

def _windows(corner: str, lib: Path | None = None) -> dict[str, tuple[str, dict]]:
    g = read_library(lib or libraries()[corner], [ALL[b].name for b in WINDOWED])
    return {b: err_window(g.one("cell", ALL[b].name), ALL[b].seq["err"], b) for b in WINDOWED}


def sweep_points(corner: str, lib: Path | None = None) -> list[tuple]:
    """(cell, d_rise, side, inside, high ns, D offset from the active edge ns, first edge ns) of
    the sweep; side start_after_err (a canary's start after a cycle that flagged) runs with that
    cycle before, and for D falling also in the case's own pattern (D rising 0.5 ns before a first
    edge at 1 ns: the model's window ends are then still being timed)."""
    out = []
    for b, (kind, w) in _windows(corner, lib).items():
        for d_rise in (True, False):
            for side in ("start", "end") + (("start_after_err",) if kind == "before" else ()):
                v = w[f"{side}_{'rise' if d_rise else 'fall'}"]
                closing = kind == "after" and side == "end"
                firsts = (FIRST, 1.0) if (side == "start_after_err" and not d_rise) else (FIRST,)
                for high in ((5.0, 3.0) if closing else (5.0,)):
                    for first in firsts:
                        for inside in (True, False):
                            step = SWEEP_MARGIN * (1 if inside else -1) * (-1 if side == "end" else 1)
                            out.append((b, d_rise, side, inside, high, (high if closing else 0.0) + v + step, first))
    return out


def point_events(base: str, d_rise: bool, high: float, offset: float, flagged: bool = False,
                 first: float = FIRST) -> list[M.Event]:
    """A first cycle at `first`, the active edge at EDGE, D once at EDGE + offset;
    D set to its old value well before the first edge, or (flagged) inside the window before it
    (err_late), from the new value, so that the first cycle flags."""
    s = ALL[base].seq
    clk = s.get("clock") or s.get("enable")
    old, new = (0, 1) if d_rise else (1, 0)
    if flagged:
        ev = ([M.Event(0.2, s["data"], 1)] if new else []) + [M.Event(first + describe(ALL[base]).err_late, s["data"], old)]
    else:
        ev = [M.Event(0.2, s["data"], 1)] if old else []       # every input starts at 0
    ev += [M.Event(first, clk, 1), M.Event(first + high, clk, 0), M.Event(EDGE, clk, 1),
           M.Event(EDGE + offset, s["data"], new), M.Event(EDGE + high, clk, 0)]
    return sorted(ev, key=lambda e: e.t)


def _run_points(points, corner, lib, folder):
    def one(k_p):
        k, (b, d_rise, side, inside, high, off, first) = k_p
        ev = point_events(b, d_rise, high, off, side == "start_after_err", first)
        cmp, _, _ = M.compare(b, corner, ev, LATE_READ, extracted()[b], verilog(), lib, folder, f"p{k}_{b}")
        return cmp
    with ThreadPoolExecutor(max_workers=tools.nproc()) as ex:
        return list(ex.map(one, enumerate(points)))


@pytest.fixture(scope="module")
def sweep(scratch):
    """corner -> [(point, comparison)] with the build's Liberty."""
    out = {}
    for k in CORNERS:
        pts = sweep_points(k)
        out[k] = list(zip(pts, _run_points(pts, k, libraries()[k], scratch / "verilog_err_sweep")))
    return out


SWEEP_CASES = [(k, b) for k in CORNERS for b in WINDOWED]


@pytest.mark.parametrize("corner,base", SWEEP_CASES, ids=[f"{k}-{b}" for k, b in SWEEP_CASES])
def test_sweep_agrees(sweep, corner, base, record_property):
    mine = [(p, c) for p, c in sweep[corner] if p[0] == base]
    assert len(mine) >= 8, mine
    bad = [f"D {'rise' if p[1] else 'fall'} {p[2]} {'inside' if p[3] else 'outside'} (high {p[4]:g} ns, "
           f"offset {p[5]:+.3f} ns, first edge {p[6]:g} ns): " + "; ".join(c.disagree(["ERR"]))
           for p, c in mine if c.disagree(["ERR"])]
    # the sweep's points straddle each end: the extraction raises ERR inside and not outside
    wrong = [f"{p}: extraction ERR {c.spice['ERR']}" for p, c in mine if c.spice["ERR"] != ["1" if p[3] else "0"]]
    record_property("signoff", ("Verilog model ERR = extracted, window ends +-30 ps", f"{base} {corner}",
                                len(bad) + len(wrong), "; ".join((bad + wrong)[:2])))
    assert not wrong, "\n".join(wrong)
    assert not bad, "\n".join(bad)


SHIFTS = [(kind, entry, sign) for kind in sorted(KINDS)
          for entry in ERR_WINDOW_ENDS + (ERR_WINDOW_AFTER_ERR if kind == "canarydff" else ()) for sign in (1, -1)]


@pytest.mark.parametrize("kind,entry,sign", SHIFTS, ids=[f"{k}-{e}-{'plus' if s > 0 else 'minus'}" for k, e, s in SHIFTS])
def test_window_entry_moved_is_caught(sweep, kind, entry, sign, scratch, record_property):
    """A Liberty copy with one window entry moved 2 x SWEEP_MARGIN: the sweep of that cell must
    disagree with the extraction (whose results are the sweep's own)."""
    base, corner = KINDS[kind], CORNERS[0]
    text = libraries()[corner].read_text()
    cell = ALL[base].name
    c0 = text.index(f"cell ({cell})")
    m = re.compile(rf"(\b{entry} : )(-?[0-9.]+);").search(text, c0)
    assert m, entry
    new = float(m.group(2)) + sign * 2 * SWEEP_MARGIN
    copy = scratch / "verilog_err_shift" / f"{kind}_{entry}_{sign}" / libraries()[corner].name
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text(text[:m.start(2)] + f"{new:.5f}" + text[m.end(2):])
    mine = [(p, c) for p, c in sweep[corner] if p[0] == base]
    got = _run_points([p for p, _ in mine], corner, copy, copy.parent)
    caught = any(c.disagree(["ERR"]) for c in got)
    record_property("damage", (f"{entry} {sign * 2 * SWEEP_MARGIN * 1e3:+g} ps in the Liberty", f"{base} {corner}",
                               "Verilog vs extraction (window sweep)", caught))
    assert caught, f"{entry} moved {sign * 2 * SWEEP_MARGIN:+g} ns: the sweep still agrees"


# ------------------------------------------------------------------------------ refused inputs

@pytest.mark.parametrize("text,why", [
    ("1.0 D 1\n0.5 CLK 1\n", r"before the line above"),
    ("1.0 D 2\n", r"must be 'time_ns pin 0\|1'"),
    ("x D 1\n", r"is not a number"),
    ("nan D 1\n", r"must be finite"),
    ("-1 D 1\n", r"must be finite and >= 0"),
    ("1.0 Q 1\n", r"pin 'Q' is not an input"),
    ("1.0 D\n", r"must be 'time_ns pin"),
    ("# nothing\n", r"holds no event"),
])
def test_garbled_events_are_refused(text, why, scratch):
    f = scratch / "verilog_err_bad" / f"{abs(hash(text))}.events"
    f.parent.mkdir(parents=True, exist_ok=True)
    f.write_text(text)
    with pytest.raises(ValueError, match=why):
        M.read_events(f, ["CLK", "D"])


def test_missing_events_file_is_refused(scratch):
    with pytest.raises(ValueError, match="does not exist"):
        M.read_events(scratch / "no_such.events", ["CLK", "D"])


def _lib_copy(scratch, name, edit) -> Path:
    src = libraries()[CORNERS[0]]
    text = src.read_text()
    new = edit(text)
    assert new != text
    p = scratch / "verilog_err_lib" / name / src.name
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(new)
    return p


@pytest.mark.parametrize("entry", ERR_WINDOW_ENDS + ("err_window",))
def test_sdf_without_the_window_is_refused(entry, scratch):
    lib = _lib_copy(scratch, f"no_{entry}", lambda t: re.sub(rf"\n\s*{entry} : [^;]+;", "", t, count=1))
    with pytest.raises(ValueError, match=rf"has no {entry}\b"):
        write_sdf(lib, [("", ALL["canarydff_1"].name)], scratch / "verilog_err_lib" / f"no_{entry}.sdf")


def test_sdf_refuses_a_window_the_model_cannot_hold(scratch):
    """A canary window ending after the edge would need a negative delay."""
    def edit(t):
        c0 = t.index(f"cell ({ALL['canarydff_1'].name})")
        m = re.compile(r"(err_window_end_rise : )(-?[0-9.]+);").search(t, c0)
        return t[:m.start(2)] + "0.20000" + t[m.end(2):]
    lib = _lib_copy(scratch, "positive_end", edit)
    with pytest.raises(ValueError, match=r"model needs it <= 0"):
        write_sdf(lib, [("", ALL["canarydff_1"].name)], scratch / "verilog_err_lib" / "positive.sdf")


def _cli(*args):
    return subprocess.run([sys.executable, "-m", "ebpcell.cli", "sdf", *args], capture_output=True, text=True)


def test_cli_writes_an_sdf(scratch):
    out = scratch / "verilog_err_cli" / "dut.sdf"
    r = _cli(str(libraries()[CORNERS[0]]), ALL["canarydff_1"].name, "u1=" + ALL["inv_1"].name, "-o", str(out))
    assert r.returncode == 0, r.stderr
    text = out.read_text()
    assert "(INSTANCE w_canary_rise)" in text and "(INSTANCE u1)" in text and "(IOPATH (posedge CLK) Q" in text, text


@pytest.mark.parametrize("args,why", [
    (["{nolib}", "{cell}"], "does not exist"),
    (["{lib}", "ebpcell__nokit_1"], "is not in the library"),
    (["{lib}", "{cell}", "--slew", "nan"], "--slew='nan': must be a finite number > 0 ns"),
    (["{lib}", "{cell}", "--load", "0"], "--load='0': must be a finite number > 0 pF"),
    (["{lib}", "{cell}", "--slew", "9"], "outside the table index"),
    (["{lib}", "1bad=ebpcell__inv_1"], "must be CELL or PATH=CELL"),
    (["{lib}", "u1={cell}", "u1={cell}"], "given twice"),
])
def test_cli_refuses_bad_input(args, why, scratch):
    out = scratch / "verilog_err_cli" / "bad" / "x.sdf"
    subs = {"{lib}": str(libraries()[CORNERS[0]]), "{nolib}": str(scratch / "none.lib"), "{cell}": ALL["canarydff_1"].name}
    argv = [a for x in args for a in [re.sub(r"\{\w+\}", lambda m: subs[m.group(0)], x)]]
    r = _cli(*argv, "-o", str(out))
    assert r.returncode == 2, (r.returncode, r.stdout, r.stderr)
    lines = [l for l in r.stderr.splitlines() if l.strip()]
    assert len(lines) == 1 and why in lines[0], r.stderr
    assert not out.exists()
    r = _cli(str(libraries()[CORNERS[0]]), ALL["canarydff_1"].name, "-o", str(scratch))
    assert r.returncode == 2 and "is a folder" in r.stderr, r.stderr
