"""Variation tool: deterministic deviations, real ngspice runs (reduced for CI), read-back of
every altered parameter (a deviation that misses the device must be an error), report writer."""
from __future__ import annotations

import re

import numpy as np
import pytest

from ebpcell.char import seu_cells, seu_report
from ebpcell.char import variation as var
from patched import call_outcome


def test_deviations_are_seeded_and_bounded():
    a = var.deviations("c", "wl", 0.16, 20, 30)
    assert np.array_equal(a, var.deviations("c", "wl", 0.16, 20, 30))
    assert not np.array_equal(a, var.deviations("c", "vth", 0.16, 20, 30))
    assert not np.array_equal(a, var.deviations("c", "wl", 0.16, 20, 30, seed=var.SEED + 1))
    assert np.abs(a).max() <= 0.16
    big = var.deviations("c", "wl", 0.12, 400, 100)
    assert big.std() == pytest.approx(0.04, rel=0.05)          # sigma = max/3 (truncation ~1 % less)
    assert not var.deviations("c", "wl", 0.0, 3, 4).any()
    with pytest.raises(ValueError, match="kind='l'"):
        var.deviations("c", "l", 0.1, 2, 2)
    with pytest.raises(ValueError, match="max_dev=1.5"):
        var.deviations("c", "wl", 1.5, 2, 2)


@pytest.mark.parametrize("kind", var.KINDS)
def test_variation_runs_reduced(kind, scratch):
    """Reduced CI version on the Magic extractions (the build's under make check): the reference
    latch and the slowest hardened one (tpdicelat_1), 16 %, 5 runs; zero deviation gives exactly
    the nominal (the runs differ only by the deviations)."""
    duts = [seu_cells.resolve(c, extracted=True, workdir=scratch / f"var_ext_{kind}") for c in ("dlat_1", "tpdicelat_1")]
    res = var.run_all(duts, scratch / f"var_{kind}", kinds=(kind,), max_devs=(0.0, 0.16), n_runs=5)
    for r in res:
        assert 10e-12 < r.nominal.delay < 2e-9 and 0 < r.nominal.power < 1e-3
        if r.max_dev == 0:
            assert r.std("delay") == 0 and r.std("power") == 0
        else:
            assert r.std("delay") > 0 and r.std("power") > 0
    text = seu_report.variation_markdown(res, "ebpcell__dlat_1", "v.png", "test", 0.0, 5)
    assert "| ebpcell__tpdicelat_1 | 16 % |" in text
    png = scratch / f"var_{kind}" / "v.png"
    seu_report.variation_plot(res, png)
    first = png.read_bytes()
    seu_report.variation_plot(res, png)
    assert png.read_bytes() == first and first[:4] == b"\x89PNG"     # deterministic


def test_deviation_that_misses_the_device_is_an_error(scratch):
    """Planted (tests/patches/variation_device_path.patch, in a copy of the code): alter a device
    path that does not exist (as a wrong naming rule would); the run must stop, naming it."""
    got = call_outcome("variation_device_path", scratch / "var_planted", "from ebpcell.char import seu_cells, variation as var",
                       "var.run_one(seu_cells.resolve('dlat_1'), 'wl', 0.16, 2, Path(sys.argv[1]))",
                       str(scratch / "var_planted" / "run"))
    assert re.match(r"caught: .*(not found|wanted)", got) and ".mwrong" in got, got
