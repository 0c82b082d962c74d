import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))

import fit  # noqa: E402
import gp  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_fit_recovers_known_exponents():
    x, figures = fit.read_sweep(CASES / "fit_known.csv", ["a", "b", "c"], ["y"])
    c, a = fit.fit_monomial(x, figures["y"])
    assert c == pytest.approx(2.5e-3, rel=1e-6)
    assert a == pytest.approx([0.5, -1.25, 2.0], abs=1e-6)
    assert fit.r_squared(c, a, x, figures["y"]) == pytest.approx(1.0, abs=1e-9)


def test_fit_tells_exponents_apart_in_both_orders():
    x, figures = fit.read_sweep(CASES / "fit_known.csv", ["c", "b", "a"], ["y"])
    c, a = fit.fit_monomial(x, figures["y"])
    assert a == pytest.approx([2.0, -1.25, 0.5], abs=1e-6)


def test_garbled_sweep_file_is_refused():
    with pytest.raises(fit.SweepError, match="fit_garbled.csv:3"):
        fit.read_sweep(CASES / "fit_garbled.csv", ["a", "b", "c"], ["y"])


def test_missing_sweep_file_is_refused():
    with pytest.raises(fit.SweepError, match="cannot read"):
        fit.read_sweep(CASES / "fit_absent.csv", ["a", "b", "c"], ["y"])


def test_missing_column_is_refused():
    with pytest.raises(fit.SweepError, match="lacks column"):
        fit.read_sweep(CASES / "fit_known.csv", ["a", "b", "d"], ["y"])


def test_nonpositive_figure_is_refused():
    with pytest.raises(fit.SweepError, match="positive"):
        fit.fit_monomial(np.ones((5, 1)) * [[1], [2], [3], [4], [5]], np.array([1.0, 2.0, 0.0, 4.0, 5.0]))


def test_program_meets_a_bound_at_least_power():
    # power = x, gain = 10 x^0.5, so gain >= 20 needs x >= 4
    models = {"power": (1.0, np.array([1.0])), "gain": (10.0, np.array([0.5]))}
    x, power = gp.solve(models, "power", [("gain", ">=", 20.0)], [(1, 100)])
    assert x[0] == pytest.approx(4.0, rel=1e-6)
    assert power == pytest.approx(4.0, rel=1e-6)


def test_program_without_solution_fails():
    models = {"power": (1.0, np.array([1.0])), "gain": (10.0, np.array([0.5]))}
    with pytest.raises(gp.Infeasible):
        gp.solve(models, "power", [("gain", ">=", 1000.0)], [(1, 100)])
