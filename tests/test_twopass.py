# ============================================================================
# test_twopass.py  -  two-pass read against the error model
# ============================================================================

import math
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure   # noqa: E402
import twopass   # noqa: E402
from model import errors, ldi  # noqa: E402

VREF = 0.4


def _pass(held, vref):
    return {"held": list(held), "vref": vref, "transfers": 64, "pulses_after_stop": 0, "cpu_s": 30.0}


def _params(offset=0.0):
    return replace(errors.ideal(ldi.design()), offset_v=(offset, 0.0, 0.0))


def test_offset_cancels_in_half_difference():
    params = _params()
    shifted = _params(2e-3)
    plus = errors.held_levels(shifted, VREF)
    minus = errors.held_levels(shifted, -VREF)
    result = twopass.combine(_pass(plus, VREF), _pass(minus, -VREF), params, 22.5)
    ideal = errors.held_levels(params, VREF)
    for index in (1, 2, 3):
        assert result[f"predicted_int{index}_mv"] == pytest.approx(1e3 * ideal[index - 1], abs=1e-9)
        assert result[f"half_err_int{index}_mv"] == pytest.approx(0.0, abs=1e-9)
    offsets = [result[f"single_err_int{index}_mv"] for index in (1, 2, 3)]
    assert max(abs(value) for value in offsets) > 0.5
    assert result["single_ratio_max"] > result["half_ratio_max"]


def test_gain_error_is_half_difference():
    params = _params()
    model = errors.held_levels(params, VREF)
    plus = [1.1 * level for level in model]
    minus = [-1.1 * level for level in model]
    result = twopass.combine(_pass(plus, VREF), _pass(minus, -VREF), params, 22.5)
    assert result["half_err_int1_mv"] == pytest.approx(0.1e3 * model[0], rel=1e-9)
    assert result["half_ratio_int1"] == pytest.approx(0.1 / 0.03, rel=1e-9)
    assert result["speed_s_per_us"] == pytest.approx(60.0 / 45.0)


def test_worst_integrator_in_both_orders():
    params = _params()
    model = errors.held_levels(params, VREF)
    for worst in (1, 3):
        plus = [level + (6e-3 if index == worst else 1e-3) for index, level in enumerate(model, 1)]
        minus = [-level for level in model]
        result = twopass.combine(_pass(plus, VREF), _pass(minus, -VREF), params, 22.5)
        ratios = {index: result[f"half_ratio_int{index}"] for index in (1, 2, 3)}
        assert max(ratios, key=ratios.get) == worst
        assert result["half_ratio_max"] == ratios[worst]


def test_same_polarity_fails():
    params = _params()
    model = errors.held_levels(params, VREF)
    with pytest.raises(measure.MeasureError, match="opposite signs"):
        twopass.combine(_pass(model, VREF), _pass(model, VREF), params, 22.5)


def test_missing_level_fails():
    params = _params()
    model = errors.held_levels(params, VREF)
    with pytest.raises(measure.MeasureError, match="not a number"):
        twopass.combine(_pass([math.nan, *model[1:]], VREF), _pass(-model, -VREF), params, 22.5)
