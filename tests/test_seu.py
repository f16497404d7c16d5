"""SEU tools on real ngspice runs: the injected charge, polarity, Qcrit bisection, the pass mark
on the interlocked cells and the damaged copies it must catch, connecting extracted netlists by
port name. Each check has a planted fault it must catch."""
from __future__ import annotations

import math
import re
from pathlib import Path
from dataclasses import replace

import numpy as np
import pytest

from ebpcell import cli
from ebpcell.char import models, seu, seu_cells, seu_report
from ebpcell.char import seu_spice as sp
from ebpcell.char.seu_netlist import load
from patched import call_outcome


# ------------------------------------------------------------ no tools

def test_pulse_shape_integrates_to_q():
    """2/(T sqrt(pi)) sqrt(t/T) exp(-t/T) integrates to 1; eq. 4.1 as printed to 1/2."""
    T = 10e-12
    t = np.linspace(0, 80 * T, 400001)
    shape = np.sqrt(t / T) * np.exp(-t / T) / (T * math.sqrt(math.pi))
    assert np.trapezoid(2 * shape, t) == pytest.approx(1.0, rel=1e-4)
    assert np.trapezoid(shape, t) == pytest.approx(0.5, rel=1e-4)


def test_bisection_steps_reach_resolution():
    n = seu.bisection_steps()
    ratio = (seu.CAP_FC / seu.FLOOR_FC) ** (0.5 ** n)
    assert ratio <= seu.RATIO and (seu.CAP_FC / seu.FLOOR_FC) ** (0.5 ** (n - 1)) > seu.RATIO


def test_tie_off_builds_the_damaged_netlist():
    d = seu_cells.dev_dice()
    cut = d.sub.tie_off("XP2")
    line = next(l for l in cut.body if l.split()[0] == "XP2")
    assert line.split()[2] == "VPWR"                       # pfet gate tied off (was X1)
    assert cut.name == "seu_dice__cut_XP2_g"
    assert [l for l in cut.body if l.split()[0] != "XP2"] == [l for l in d.sub.body if l.split()[0] != "XP2"]
    with pytest.raises(ValueError, match="no device 'XNOPE'"):
        d.sub.tie_off("XNOPE")


def test_bad_inputs_are_named(tmp_path):
    with pytest.raises(ValueError, match="has no subckt 'nope'"):
        load(seu_cells.DEV_DICE, "nope")
    with pytest.raises(ValueError, match="NOPE"):
        seu.dut(seu_cells.DEV_DICE, "seu_dice", ["X1", "NOPE"])
    with pytest.raises(ValueError, match="does not exist"):
        load(tmp_path / "missing.spice", "x")
    with pytest.raises(SystemExit) as e:                  # refused by the parser (tests/test_cli_limits.py)
        cli.main(["qcrit", "seu_dice", "--tau", "-1"])
    assert e.value.code == 2
    assert cli.main(["qcrit", "dlat_1", "--node", "NOPE"]) == 2


# ------------------------------------------------------------ ngspice

SEU = "from ebpcell.char import seu, seu_cells"


@pytest.mark.parametrize("tau", seu.TAUS_PS)
def test_injected_charge_equals_q(tau, scratch):
    """The integrated injected current of real runs equals Q within 1 %. Polarity: out of a node at 1."""
    d = seu_cells.dev_dice()
    work = scratch / "charge_2"
    res = seu.strikes(d, [("X1",), ("X2",)], 20.0, work, states=(1,), taus=(tau,))
    assert {r.node_v[0] > sp.VDD / 2 for r in res} == {True, False}       # one node at 1, one at 0
    for r in res:
        assert (r.node_v[0] > sp.VDD / 2) == (r.delivered[0] > 0)      # pushed toward the other rail
        assert r.delivered_err < seu.CHARGE_TOL
        assert abs(r.delivered[0]) == pytest.approx(20.0, rel=seu.CHARGE_TOL)


@pytest.mark.parametrize("tau", seu.TAUS_PS)
def test_charge_as_printed_is_caught(tau, scratch):
    """The printed eq. 4.1 (factor 1: delivers Q/2), planted by tests/patches/seu_charge_as_printed.patch
    in a copy of the code, must be caught by the same check as test_injected_charge_equals_q's."""
    got = call_outcome("seu_charge_as_printed", scratch / f"charge_printed_{tau:g}", SEU,
                       "seu.strikes(seu_cells.dev_dice(), [('X1',), ('X2',)], 20.0, Path(sys.argv[2]), "
                       "states=(1,), taus=(float(sys.argv[1]),))", repr(tau), str(scratch / "charge_1"))
    assert re.match(r"caught: .*50\.0. % away from the charge", got), got


def test_qcrit_bracket_is_measured(scratch):
    """Qcrit of the reference latch: the charge reported upsets, the charge below does not, and
    upset is monotonic around it; a made-up smaller value (half) must fail the same check."""
    d = seu_cells.resolve("dlat_1")
    [q] = seu.qcrit([d], scratch / "bracket", nodes=["M"], states=(1,), taus=(50.0,))
    assert q.result == "bracket" and q.hi / q.lo <= seu.RATIO + 1e-9 and q.runs <= seu.bisection_steps() + 2
    qs = [q.lo / 2, q.lo, q.hi, 2 * q.hi, 4 * q.hi, q.hi / 2]
    r = seu.strikes(d, [("M",)] * len(qs), qs, scratch / "bracket", states=(1,), taus=(50.0,))
    assert [x.upset for x in r[:5]] == [False, False, True, True, True]
    assert not r[5].upset        # planted: "Qcrit = hi/2" would be a charge that does not upset


def test_cap_is_reported_not_invented(scratch):
    d = seu_cells.dev_dice()
    [q] = seu.qcrit([d], scratch / "cap", nodes=["X1"], states=(0,), taus=(10.0,))
    assert q.result == "above" and q.text == ">1000" and math.isinf(q.value) and q.runs == 1


def test_pass_mark_and_damage(scratch):
    """Every interlocked cell, from its Magic extraction with parasitic C (the build's under make
    check), holds Q for a single-node strike on every storage node in both states at 2x the
    charge that flips the references, and every damaged copy (feedback wire cut, in the
    schematic: the damage names schematic devices) fails there. T = 10 ps here (CI); `make seu`
    runs both T and the pairs."""
    hardened = ("seu_dice",) + seu_cells.HARDENED
    damage = {"seu_dice": seu_cells.DEV_DAMAGE, **seu_cells.DAMAGE}
    st = seu_report.seu_study(scratch / "passmark", hardened=hardened, others=(), damage=damage,
                              taus=(10.0,), with_pairs=False, qcrit_hardened=False, extracted=True)
    from ebpcell.cells.schematic import schematic_path
    ours = [seu_cells.full_name(c) for c in seu_cells.HARDENED + seu_cells.REFERENCES[:1]]
    assert all(Path(st.cells[n]).resolve() != schematic_path(n).resolve() for n in ours), st.cells
    assert st.pass_charge[10.0] == pytest.approx(seu_report.MARGIN * st.ref_charge[10.0])
    # the pass charge does flip every reference node (in its weaker state)
    for ref in seu_cells.REFERENCES:
        for q in [x for x in st.qcrit if x.cell == ref]:
            assert any(y.value <= st.ref_charge[10.0] for y in st.qcrit if y.cell == ref and y.node == q.node)
    problems = [f"{c} state {s}: {m}" for c, s, _, m in st.errors]
    problems += [f"{c} fails the pass mark: " + seu_report._upsets([x for x in st.singles if x.cell == c])
                 for c in dict.fromkeys(x.cell for x in st.singles) if not st.passes(c)]
    problems += [f"damaged copy {n} is NOT caught" for n in st.damage if not st.caught(n)]
    assert set(st.damage) == {seu_cells.damaged(seu_cells.resolve(c), damage[c]).name for c in damage}
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("zeroed", [True, False], ids=["charges_zeroed_per_state", "planted_stale_charge_fails"])
def test_held_states_share_a_deck(zeroed, scratch):
    """Both held states run in one ngspice process: the first state's last strike (100 fC on the
    DICE latch's CK, which upsets it) must not reach the second state's strike-free baseline.
    Planted (tests/patches/seu_stale_charge.patch, in a copy of the code): charges not zeroed, the
    second state 'does not hold'."""
    call = ("[(x.state, x.upset) for x in seu.strike_job(seu.StrikeJob(seu_cells.resolve('dicelat_1'), (0, 1), "
            "10.0, (('CK',),), (100.0,)), Path(sys.argv[1]))]")
    got = call_outcome(None if zeroed else "seu_stale_charge", scratch / f"stale_charge_{zeroed}", SEU, call,
                       str(scratch / f"stale_charge_{zeroed}" / "run"))
    if zeroed:
        assert got == "returned: [(0, True), (1, True)]", got
    else:
        assert re.match(r"caught: .*does not hold Q=1", got), got


def test_weakest_needs_a_bracket():
    """The limit of a pass mark is the smallest Qcrit, known to one bisection step only as a
    bracket: a weakest node above the cap or below the floor is an error, not a limit."""
    def q(node, result, lo, hi):
        return seu.Qcrit("c", node, 1, 10.0, "tt", result, lo, hi, 10, 0.0, 0.0)
    low = q("A", "bracket", 2.93, 2.97)
    assert seu.weakest([q("B", "above", seu.CAP_FC, math.inf), low, q("C", "bracket", 5.8, 5.9)]) is low
    with pytest.raises(RuntimeError, match="weakest B .* >1000"):
        seu.weakest([q("B", "above", seu.CAP_FC, math.inf)])
    with pytest.raises(RuntimeError, match="weakest D .* <0.5"):
        seu.weakest([low, q("D", "below", 0.0, seu.FLOOR_FC)])


LIMIT_COPY = ("ebpcell__dicelat_1", 10.0)       # the study's damaged copy (XMN14 cut), T (ps)


@pytest.fixture(scope="module")
def damaged_qcrit(scratch):
    """Qcrit of the damaged copy on every storage node in both held states at one T (one ngspice
    process): its weakest node is the limit of the pass mark for the copy."""
    cell, tau = LIMIT_COPY
    d = seu_cells.damaged(seu_cells.resolve(cell), seu_cells.DAMAGE[cell])
    q = seu.weakest(seu.qcrit([d], scratch / "passmark_limit", taus=(tau,)))
    assert q.hi / q.lo <= seu.RATIO + 1e-9, q
    return d, q


@pytest.mark.parametrize("over", [True, False], ids=[
    "pass_charge_at_qcrit_hi_fails", f"pass_charge_at_qcrit_lo_{seu.RATIO:g}x_under_hi_passes"])
def test_pass_mark_at_its_limit(over, damaged_qcrit, scratch):
    """The pass mark (SeuStudy.passes: no single strike on any storage node, either state, upsets)
    of the damaged dicelat_1 at T = 10 ps flips at its measured Qcrit, to one bisection step: the
    bisection ends with lo < Qcrit <= hi, hi/lo <= seu.RATIO (2 %). A pass charge of hi (the
    smallest charge measured to upset) must FAIL the copy; lo, one step under, must PASS it."""
    d, q = damaged_qcrit
    charge = q.hi if over else q.lo
    ss = seu.strikes(d, seu.singles(d), charge, scratch / "passmark_limit", taus=(q.tau_ps,))
    st = seu_report.SeuStudy((q.tau_ps,), "tt", [], {}, {q.tau_ps: charge}, ss, [], {}, {})
    assert len(ss) == 2 * len(d.storage)
    assert st.passes(d.name) is not over, (f"{d.name}: weakest {q.node} Q={q.state} ({q.lo:.3g}, {q.hi:.3g}] fC; "
                                           f"at {charge:.3g} fC upsets: {seu_report._upsets(ss)}")


def test_extracted_netlist_connects_by_port_name(scratch):
    """A Magic extraction (inv_1, ports in another order than the schematic) is connected by
    name: it inverts. Planted: the same body with the schematic's port order must fail."""
    spice = seu_cells.extract_c("ebpcell__inv_1", scratch / "ext_inv")
    sub = load(spice, "ebpcell__inv_1")
    schem = load(seu_cells.schematic_path("ebpcell__inv_1"), "ebpcell__inv_1")
    assert set(sub.ports) == set(schem.ports) and sub.ports != schem.ports
    h = sp.Harness("Y", {"A": "s"}, {"A": "s"}, {"A": "s"}, inverting=True)
    d = seu.Dut(sub, (), h)
    seu.strike_job(seu.StrikeJob(d, (0, 1), 10.0, (), ()), scratch / "ext_inv")
    # positional connection = the i-th pin of the schematic order lands on the i-th port of the extraction
    pos = dict(zip(sub.ports, schem.ports))
    body = tuple(" ".join(pos.get(t, t) for t in line.split()) for line in sub.body)
    wrong = seu.Dut(replace(sub, ports=schem.ports, body=body, name="inv_positional"), (), h)
    with pytest.raises(RuntimeError, match="does not hold"):
        seu.strike_job(seu.StrikeJob(wrong, (1,), 10.0, (), ()), scratch / "ext_inv")


def test_internal_node_names_in_ngspice(scratch):
    """ngspice names an internal net of instance Xdut 'xdut.<net>' and the kit device inside
    device X2 'm.xdut.x2.m<model>' (what the variation tool alters), on the kit latch's extraction."""
    from ebpcell.char.variation import device_path
    d = seu_cells.resolve("sky130_fd_sc_hd__dlxtp_1", workdir=scratch / "extract")
    dev = next(x for x in d.sub.devices if x.name == "X2")
    text = "\n".join(["* names", sp.model_lib("tt", d.sub.models), d.sub.text(), *sp.sources(d.sub, d.harness, 1),
                      f"Xdut {' '.join(sp.port_nets(d.sub, d.harness))} {d.name}",
                      ".control", "tran 10p 1.5n", f"let a = v(xdut.{d.storage[0]})[length(time)-1]",
                      f"let b = @{device_path(dev.name, dev.model)}[w]", "echo @@ n v=$&a w=$&b", "quit",
                      ".endc", ".end", ""])
    run = sp.run_deck(text, scratch / "names" / "names.sp")
    kv = dict(run.records)["n"]
    assert sp.num(run, kv, "v") > 0.9 * sp.VDD            # D=1 held: the first storage node = D
    assert sp.num(run, kv, "w") == pytest.approx(0.36e-6)


def test_lean_model_files_give_the_kit_section_numbers(scratch, monkeypatch):
    """The MOSFET-only model files (25x faster start) give the same numbers as the kit's whole
    'tt' and 'ss' sections, on the kit latch (with its special_nfet devices)."""
    d = seu_cells.resolve("sky130_fd_sc_hd__dlxtp_1", workdir=scratch / "extract")
    assert ".lib " not in sp.model_lib("tt", d.sub.models)
    assert ".lib " in sp.model_lib("tt", d.sub.models | {"sky130_fd_pr__diode_pw2nd_05v5"})
    out = {}
    for corner in ("tt", "ss"):
        for lean in (True, False):
            monkeypatch.setattr(models, "LEAN", lean)
            out[corner, lean] = seu.strike_job(seu.StrikeJob(d, (0, 1), 10.0, tuple((n,) for n in d.storage),
                                                             (6.0, 20.0), corner), scratch / f"lean_{lean}")
    for corner in ("tt", "ss"):
        a, b = out[corner, True], out[corner, False]
        assert [x.upset for x in a] == [x.upset for x in b]
        for x, y in zip(a, b):
            assert x.delivered == pytest.approx(y.delivered, rel=1e-9)
            assert x.node_v == pytest.approx(y.node_v, rel=1e-9, abs=1e-12)
    assert out["tt", True][0].node_v != out["ss", True][0].node_v or \
        [x.delivered for x in out["tt", True]] != [x.delivered for x in out["ss", True]]
