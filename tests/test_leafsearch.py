"""The hinted constraint search (ebpcell.char.leafsearch) against the plain bisection it replaces,
on boundaries placed across the whole bracket: the same leaf from every hint (none, exact, moved
by several leaves either way, far off), fewer probes from a good hint, a non-monotone case
reported, the probe count bounded. Pure Python: the tree's midpoints are written with six
significant digits, as ngspice holds them (the real runs: tests/test_constraint_search.py)."""
from __future__ import annotations

import random

import pytest

from ebpcell.char.leafsearch import Grid, Outcome, Undecided, bisect_leaf, find_leaf

FULL = Grid("-3", "3", 14)


def fmt(x: float) -> str:
    return f"{x:.6g}"


def leaf_of(g: Grid, x: float) -> tuple[str, str]:
    lo, hi = g.lo, g.hi
    for _ in range(g.steps):
        m = fmt((float(lo) + float(hi)) / 2)
        if float(m) >= x:
            hi = m
        else:
            lo = m
    return lo, hi


def threshold(b: float, slope: float = 1.0):
    """A monotone bench: offsets >= b pass; the criterion is the distance to b (passing side
    <= 0), as a delay push-out behaves near the boundary."""
    calls = []

    def probe(s: str) -> Outcome:
        calls.append(s)
        x = float(s)
        return Outcome(x >= b, slope * (b - x))
    return probe, calls


def plain(b: float, narrow: Grid | None) -> tuple[str, str]:
    """Today's search: the narrow bracket when its high end passes and its low end fails, else
    the whole bracket."""
    ok = lambda s: float(s) >= b
    if narrow is not None and ok(narrow.hi) and not ok(narrow.lo):
        return bisect_leaf(ok, narrow, fmt)
    return bisect_leaf(ok, FULL, fmt)


def narrow_around(g: float) -> Grid:
    return Grid(fmt(g - 0.125), fmt(g + 0.125), 9)


BOUNDARIES = [round(random.Random(7).uniform(-2.9, 2.9), 7) for _ in range(40)] + [-0.2, 0.0, 0.1234, 2.99]


@pytest.mark.parametrize("b", BOUNDARIES)
@pytest.mark.parametrize("hint_leaves", [None, 0, -5, 5, -40, 40, 3000])
def test_same_leaf_as_the_bisection_full_bracket(b, hint_leaves):
    probe, calls = threshold(b)
    want = plain(b, None)
    hint = None if hint_leaves is None else float(want[1]) - 1e-5 + hint_leaves * FULL.leaf
    got = find_leaf(probe, leaf_of, [FULL], {"3": probe("3")}, hint)
    assert (got.lo, got.hi) == want
    assert not probe(got.lo).ok and probe(got.hi).ok
    assert got.lo in got.observed and got.hi in got.observed        # both ends simulated


@pytest.mark.parametrize("b", BOUNDARIES)
@pytest.mark.parametrize("guess_off", [0.0, 0.05, -0.05, 0.124, -0.124, 0.2, -0.3, 1.5])
@pytest.mark.parametrize("committed", [False, True])
def test_same_leaf_as_the_bisection_narrow_bracket(b, guess_off, committed):
    """The narrow bracket around the neighbours' guess serves while its ends pass and fail;
    the search must land where the plain search does whether the guess holds or not."""
    probe, _ = threshold(b)
    narrow = narrow_around(b + guess_off)
    want = plain(b, narrow)
    hint = float(want[1]) - 1e-5 if committed else b + guess_off
    got = find_leaf(probe, leaf_of, [narrow, FULL], {"3": probe("3")}, hint)
    assert (got.lo, got.hi) == want


def test_an_exact_hint_costs_two_probes():
    """The hint's leaf, its two ends: on the whole bracket that is all; on the narrow bracket its
    two ends are simulated too, as the plain search did to choose it."""
    for b in BOUNDARIES:
        probe, calls = threshold(b)
        want = plain(b, None)
        got = find_leaf(probe, leaf_of, [FULL], {"3": probe("3")}, float(want[1]) - 1e-5)
        assert got.probes == 2 and (got.lo, got.hi) == want and got.islands == []
        narrow = narrow_around(b + 0.01)
        want = plain(b, narrow)
        got = find_leaf(probe, leaf_of, [narrow, FULL], {"3": probe("3")}, float(want[1]) - 1e-5)
        assert got.probes == 4 and (got.lo, got.hi) == want and got.grid == narrow


def test_probe_counts_beat_the_bisection():
    """From a hint a few leaves off: far fewer probes than the 15 of a whole-bracket bisection
    (its failing end and 14 midpoints); with no hint at all, no more than it."""
    near, none = [], []
    for b in BOUNDARIES:
        probe, _ = threshold(b)
        want = plain(b, None)
        near.append(find_leaf(probe, leaf_of, [FULL], {"3": probe("3")}, float(want[1]) + 3 * FULL.leaf).probes)
        none.append(find_leaf(probe, leaf_of, [FULL], {"3": probe("3")}, None).probes)
    assert max(near) <= 8 and sum(near) / len(near) <= 6
    assert max(none) <= 16


def test_non_monotone_is_reported_and_resolved_above_the_failure():
    """Planted, as tpdicelat_1's setup with D falling measured (0.3/0.3 ns at tt: a pass at the
    narrow bracket's low end 0.844 ns, failures up to 0.944 ns, passes above): the bench passes
    above b, fails in a window below it, and passes again further down, where the narrow
    bracket's low end lies. The search simulates that end (as the plain search did), leaves the
    narrow bracket, and returns the whole bracket's leaf above the highest failure, naming the
    passing offsets below it as islands."""
    b = 0.94
    narrow = narrow_around(b - 0.02)
    window = (float(narrow.lo) + 0.05, b)               # fails in here, passes above and below it

    def probe(s):
        x = float(s)
        return Outcome(x >= b or window[0] - 0.3 <= x < window[0], None)
    want = bisect_leaf(lambda s: float(s) >= b, FULL, fmt)          # the boundary above the failures
    for hint in (float(want[1]) - 1e-5, float(want[1]) + 7 * FULL.leaf, float(want[1]) - 0.02):
        got = find_leaf(probe, leaf_of, [narrow, FULL], {"3": probe("3")}, hint, where="planted")
        assert (got.lo, got.hi) == want and got.grid == FULL
        assert narrow.lo in got.islands and all(float(i) < window[0] for i in got.islands)
    # the same bench without the passing island below: no island, the same leaf
    probe_m, _ = threshold(b)
    got = find_leaf(probe_m, leaf_of, [narrow, FULL], {"3": Outcome(True)}, float(want[1]) - 1e-5)
    assert (got.lo, got.hi) == plain(b, narrow) and got.islands == []


def test_a_bench_that_always_passes_is_an_error():
    from ebpcell.char.spice import SimulationError
    with pytest.raises(SimulationError, match="passes even at -3 ns, the far end of the bracket"):
        find_leaf(lambda s: Outcome(True), leaf_of, [FULL], {"3": Outcome(True)}, None, where="planted")


def test_the_probe_count_is_bounded():
    probe, _ = threshold(0.3)
    with pytest.raises(Undecided, match="no leaf after 3 probes"):
        find_leaf(probe, leaf_of, [FULL], {"3": probe("3")}, None, max_probes=3)


def test_no_passing_start_is_refused():
    probe, _ = threshold(0.3)
    with pytest.raises(ValueError, match="passing offset"):
        find_leaf(probe, leaf_of, [FULL], {}, None)
