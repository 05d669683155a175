# ============================================================================
# test_loop.py  -  loop bench post script on known loop gains
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop_post  # noqa: E402
import measure    # noqa: E402

FREQ = np.logspace(4, 9, 401)


def _loop(pole2, gain=1000.0, pole1=1e4):
    s = 2j * np.pi * FREQ
    return gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def _write_case(folder, tag, integrator, mode, loop):
    """Tian's two runs that give loop: vx = T / (1 + T) with no current, then nothing."""
    runs = {1: (loop / (1 + loop), np.zeros_like(loop)), 2: (np.zeros_like(loop), np.zeros_like(loop))}
    for run, vectors in runs.items():
        rows = np.column_stack([np.column_stack([FREQ, v.real, v.imag]) for v in vectors])
        np.savetxt(folder / f"loop_{tag}_{integrator}_{mode}_{run}.txt", rows)


def _bench(folder, slow=None):
    """Every case of the bench at a 50 MHz second pole, one case at 10 MHz."""
    for tag in ("1", "2", "h0", "h1"):
        for integrator in (1, 2, 3):
            for mode in (0, 1):
                pole2 = 10e6 if (tag, integrator, mode) == slow else 50e6
                _write_case(folder, tag, integrator, mode, _loop(pole2))


def test_hold_margin_known_answer(tmp_path):
    _bench(tmp_path)
    expected, crossover = measure.phase_margin(FREQ, _loop(50e6))
    figures = loop_post.figures(tmp_path)
    assert figures["pm_hold_deg"] == pytest.approx(expected, abs=1e-6)
    assert figures["pm_int2_hold_pins_deg"] == pytest.approx(expected, abs=1e-6)
    assert figures["fc_int3_hold_mhz"] == pytest.approx(crossover / 1e6, rel=1e-6)
    assert expected == pytest.approx(78.7, abs=0.5)


def test_hold_margin_worst_in_both_orders(tmp_path):
    low, _ = measure.phase_margin(FREQ, _loop(10e6))
    for slow in (("h0", 3, 0), ("h1", 1, 0)):
        folder = tmp_path / slow[0]
        folder.mkdir()
        _bench(folder, slow)
        figures = loop_post.figures(folder)
        assert figures["pm_hold_deg"] == pytest.approx(low, abs=1e-6)
        assert figures["pm_phase1_deg"] > low + 20


def test_hold_common_mode_joins_cmfb_margin(tmp_path):
    _bench(tmp_path, ("h1", 2, 1))
    low, _ = measure.phase_margin(FREQ, _loop(10e6))
    figures = loop_post.figures(tmp_path)
    assert figures["cm_pm_deg"] == pytest.approx(low, abs=1e-6)
    assert figures["pm_hold_deg"] > low + 20


def test_hold_case_missing_fails(tmp_path):
    _bench(tmp_path)
    (tmp_path / "loop_h1_2_0_2.txt").unlink()
    with pytest.raises(measure.MeasureError):
        loop_post.figures(tmp_path)
