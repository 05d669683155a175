# ============================================================================
# test_integ1_step.py  -  least-squares branch solver of integ1_step
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import integ1_step_post as post  # noqa: E402
from model import ldi            # noqa: E402


def _synthetic(ratios, clocks=40, seed=3):
    """A record of the integrator's charge equation with known ratios."""
    rng = np.random.default_rng(seed)
    steps = {"input": 4, "coupling": 12, "feedthrough": 20, "test": 28}
    v1 = 0.0
    v3 = 0.0
    rows, changes = [], []
    for n in range(clocks):
        vin = 0.15 if n >= steps["input"] else 0.0
        v2 = 0.15 if n >= steps["coupling"] else 0.0
        v3_new = 0.2 if n >= steps["feedthrough"] else 0.0
        vref = 0.1 if n >= steps["test"] else 0.0
        row = np.array([v1, vin, v2, v3_new - v3, vref])
        signs = np.array([sign for _, _, sign in post.BRANCHES])
        change = float(np.dot(signs * np.array(ratios), row)) + rng.normal(0, 1e-7)
        rows.append(row)
        changes.append(change)
        v1 += change
        v3 = v3_new
    return np.array(changes), np.array(rows)


def test_recovers_unequal_ratios():
    known = [0.2880, 0.2990, 0.2950, 0.0820, 0.3010]
    fitted = post.solve(*_synthetic(known))
    for (name, _, _), value in zip(post.BRANCHES, known):
        assert fitted[name] == pytest.approx(value, rel=1e-4)


def test_error_sign_and_worst_in_both_orders():
    table = ldi.design()
    exact = [table.ratio(cap) for _, cap, _ in post.BRANCHES]
    high = list(exact)
    high[1] *= 1.004
    high[2] *= 0.996
    errors = post.errors_pct(post.solve(*_synthetic(high)), table)
    assert errors["input"] == pytest.approx(0.4, abs=0.01)
    assert errors["coupling"] == pytest.approx(-0.4, abs=0.01)
    low = list(exact)
    low[1] *= 0.998
    low[2] *= 1.006
    errors = post.errors_pct(post.solve(*_synthetic(low)), table)
    assert max(errors, key=lambda name: abs(errors[name])) == "coupling"


def test_branch_that_never_moves_fails():
    changes, rows = _synthetic([0.288, 0.296, 0.296, 0.081, 0.296])
    rows[:, 4] = 0.0
    with pytest.raises(post.measure.MeasureError):
        post.solve(changes, rows)


def test_missing_record_fails(tmp_path):
    with pytest.raises(post.measure.MeasureError):
        post.figures(tmp_path)
