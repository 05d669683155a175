# ============================================================================
# test_settle_plot.py  -  settling trajectory and its time constants
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "benches"))

import measure        # noqa: E402
import settle_plot    # noqa: E402


def _clocked(tau, step=0.1):
    """Phase lines at 4 MHz and an output that steps by step each phase 1 with one time constant."""
    time = np.arange(0.0, 8e-6, 0.25e-9)
    within = np.mod(time, 250e-9)
    phase1 = np.where((within > 2e-9) & (within < 120e-9), 1.2, 0.0)
    early1 = np.where((within > 2e-9) & (within < 117e-9), 1.2, 0.0)
    early2 = np.where((within > 127e-9) & (within < 242e-9), 1.2, 0.0)
    out = np.zeros_like(time)
    for start in np.arange(2e-9, 8e-6, 250e-9):
        if start > 6.6e-6:
            out += step * (1 - np.exp(-np.clip(time - start, 0.0, None) / tau)) * (time >= start)
    return time, phase1, early1, early2, out


@pytest.mark.parametrize("tau", [8e-9, 16e-9])
def test_time_constant_known_answer(tau):
    time, phase1, early1, early2, out = _clocked(tau)
    elapsed, error = settle_plot.trajectory(time, phase1, early1, early2, out)
    assert error[0] == pytest.approx(1.0, abs=0.02)
    assert settle_plot.time_constant(elapsed, error, (5e-9, 40e-9)) == pytest.approx(tau, rel=0.03)


def test_rising_error_fails():
    elapsed = np.linspace(0.0, 100e-9, 200)
    with pytest.raises(measure.MeasureError):
        settle_plot.time_constant(elapsed, 1e-3 * np.exp(elapsed / 20e-9), (10e-9, 50e-9))


def test_missing_run_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        settle_plot.plot(tmp_path, tmp_path / "settle.png", "none")
