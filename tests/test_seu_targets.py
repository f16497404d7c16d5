"""Every net of each hardened cell struck (issue 13's SEU targets; issue 15): no single strike, on
any net that is not a supply or a primary input, in either held state, at T = 10 and 50 ps, may
change the stored state at the SEU study's pass charge (seu.any_net_pass_charge.<cell>) nor at
100 fC (seu.any_net_100fC.<cell>). Both are on the unmet-target list: strikes on the internal clock
nets upset every hardened cell. The sweep is checked at its own limit (the weakest net's measured
Qcrit) on one cell, state and T."""
from __future__ import annotations

import pytest

from ebpcell.char import seu, seu_cells, seu_targets
from ebpcell.char import seu_spice as sp
from ebpcell.tech import tech

CELLS = seu_targets.target_cells()
CHARGES = ("pass_charge", f"{seu_targets.TARGET_FC:g}fC")


def base(cell: str) -> str:
    return cell.removeprefix(tech().template.prefix)


# ------------------------------------------------------------ which nets (no tools)

@pytest.mark.parametrize("cell", [base(c) for c in CELLS])
def test_struck_nets_are_all_but_supplies_and_inputs(cell, scratch):
    """Every net is struck except the supplies and the inputs the harness drives: the storage
    nodes, the internal clock nets issue 15 struck, Q (and ERR) are among them."""
    [d] = seu_cells.resolve_all([cell], True, scratch / "targets_nets")
    nets = seu.struck_nets(d)
    inputs = set(sp.pwl_points(d.sub, d.harness, 0))
    assert len(set(nets)) == len(nets)
    assert set(nets) | inputs | (d.sub.nets & set(seu.NOT_STRUCK)) == d.sub.nets
    assert not set(nets) & (inputs | set(seu.NOT_STRUCK))
    assert nets[:len(d.storage)] == d.storage
    assert {"CK", "CKB", d.harness.output} <= set(nets)
    assert set(sp.FLAGS) & d.sub.nets <= set(nets)


def test_unknown_cell_is_bad_input(scratch, capsys):
    work = scratch / "targets_bad"
    assert seu_targets.main(["nope_1", "--workdir", str(work)]) == 2
    assert "nope_1" in capsys.readouterr().err and not work.exists()


def test_hardened_flops_from_the_registry():
    """The flop whose ERR reports an upset of interlocked storage is hardened; the timing-error
    flops are not."""
    assert seu_cells.hardened_flops() == ("ebpcell__dicedff_1",)
    assert not {"ebpcell__edff_1", "ebpcell__canarydff_1"} & set(CELLS)


# ------------------------------------------------------------ the sweep at its limit (ngspice)

LIMIT_CASE = ("ebpcell__dicelat_1", 1, 10.0)     # cell, held Q, T (ps)


@pytest.fixture(scope="module")
def weakest_net(scratch):
    """Qcrit of every struck net of the case (one ngspice process): the weakest net sets the
    limit of the every-net sweep there."""
    cell, state, tau = LIMIT_CASE
    work = scratch / "targets_limit"
    [d] = seu_cells.resolve_all([cell], True, work)
    q = seu.weakest(seu.qcrit([d], work, nodes=list(seu.struck_nets(d)), states=(state,), taus=(tau,)))
    assert q.hi / q.lo <= seu.RATIO + 1e-9, q
    return d, q


@pytest.mark.parametrize("over", [True, False], ids=[
    "charge_at_weakest_net_qcrit_hi_fails", f"charge_at_qcrit_lo_{seu.RATIO:g}x_under_hi_passes"])
def test_every_net_sweep_at_its_limit(over, weakest_net, scratch):
    """dicelat_1, Q=1, T=10 ps: the sweep at the weakest net's Qcrit (hi, the smallest charge
    measured to upset) must find that net's upset (target not met); one bisection step under it
    (lo, hi/lo <= seu.RATIO) no net may upset (met)."""
    d, q = weakest_net
    charge = q.hi if over else q.lo
    r = seu_targets.every_net([d], {"x": {q.tau_ps: charge}}, scratch / "targets_limit", states=(q.state,))
    r = r[(d.name, "x")]
    assert len(r.strikes) == len(seu.struck_nets(d))
    assert r.met is not over, f"{q.node} Qcrit ({q.lo:.3g}, {q.hi:.3g}] fC, at {charge:.3g} fC: {r.where}"
    if over:
        assert (q.node, q.state, q.tau_ps) in [(s.nodes[0], s.state, s.tau_ps) for s in r.upsets]


# ------------------------------------------------------------ the targets (ngspice)

@pytest.fixture(scope="module")
def sweep(scratch):
    """The pass charge per T (measured once on the references) and every hardened cell's
    every-net strikes at it and at 100 fC: one ngspice process per (cell, T)."""
    work = scratch / "targets"
    pass_q = seu_targets.pass_charges(work)
    duts = seu_cells.resolve_all(CELLS, True, work)
    charges = {CHARGES[0]: pass_q, CHARGES[1]: {t: seu_targets.TARGET_FC for t in pass_q}}
    return duts, charges, seu_targets.every_net(duts, charges, work)


@pytest.mark.parametrize("charge", CHARGES)
@pytest.mark.parametrize("cell", [base(c) for c in CELLS])
def test_no_single_strike_on_any_net_upsets(cell, charge, sweep, target):
    duts, charges, res = sweep
    d = next(x for x in duts if base(x.name) == cell)
    r = res[(d.name, charge)]
    assert sorted((s.nodes[0], s.state, s.tau_ps) for s in r.strikes) == sorted(
        (n, s, t) for n in seu.struck_nets(d) for s in (0, 1) for t in seu.TAUS_PS)
    assert charges[charge] == {t: r.charge[t] for t in seu.TAUS_PS}
    target.check(f"seu.any_net_{charge}.{cell}", measured=r.text, met=r.met,
                 detail=f"at {', '.join(f'{q:.1f} fC (T={t:g} ps)' for t, q in r.charge.items())}: {r.where}")
