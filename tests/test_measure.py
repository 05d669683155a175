# ============================================================================
# test_measure.py  -  waveform measurements on signals with known answers
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

FS = 4e6


def _clock(stop, period=250e-9, points_per=200):
    time = np.arange(0, stop, period / points_per)
    phase = np.where((time % period) < period / 2, 1.2, 0.0)
    return time, phase


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def test_read_wrdata_columns(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" 0.0 1.0 0.0 2.0\n 1e-9 3.0 1e-9 4.0\n")
    data = measure.read_wrdata(path, 2)
    assert data.shape == (2, 3)
    assert data[1].tolist() == [1e-9, 3.0, 4.0]


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", 1)


def test_read_wrdata_garbled(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0.0 1.0\n1e-9 nonsense\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, 1)


def test_read_wrdata_wrong_column_count(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0.0 1.0 0.0\n1e-9 2.0 1e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, 2)


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def test_crossings_direction_and_time():
    time = np.linspace(0, 1e-6, 1001)
    value = -np.cos(2 * np.pi * 2e6 * time)
    rising = measure.crossings(time, value, 0.0, rising=True)
    falling = measure.crossings(time, value, 0.0, rising=False)
    assert rising.tolist() == pytest.approx([0.125e-6, 0.625e-6], abs=1e-10)
    assert falling.tolist() == pytest.approx([0.375e-6, 0.875e-6], abs=1e-10)


def test_window_too_short():
    with pytest.raises(measure.MeasureError):
        measure.window(np.array([1.0, 2.0]), 1.5, 3)


# ----------------------------------------------------------------------------
# Tones and distortion
# ----------------------------------------------------------------------------

def test_tone_amplitude_and_phase():
    n = np.arange(40)
    samples = 0.3 * np.cos(2 * np.pi * n / 40 + 0.5) + 0.1 * np.sin(2 * np.pi * 6 * n / 40)
    first = measure.tone(samples, 1)
    assert abs(first) == pytest.approx(0.3, rel=1e-9)
    assert np.angle(first) == pytest.approx(0.5, abs=1e-9)
    assert abs(measure.tone(samples, 6)) == pytest.approx(0.1, rel=1e-9)
    # a factor of two in either tone shows
    assert abs(measure.tone(2 * samples, 6)) == pytest.approx(0.2, rel=1e-9)


def test_tone_rejects_unresolvable():
    with pytest.raises(measure.MeasureError):
        measure.tone(np.zeros(10), 5)


def test_thd_known_harmonics():
    n = np.arange(160)
    base = np.sin(2 * np.pi * 2 * n / 160)
    second = 0.01 * np.sin(2 * np.pi * 4 * n / 160)
    third = 0.001 * np.sin(2 * np.pi * 6 * n / 160)
    expected = 10 * np.log10(0.01 ** 2 + 0.001 ** 2)
    assert measure.thd_dbc(base + second + third, 2) == pytest.approx(expected, abs=1e-6)
    # doubling the distortion moves the figure by 6 dB
    assert measure.thd_dbc(base + 2 * second + 2 * third, 2) == pytest.approx(expected + 6.0206, abs=1e-3)


def test_thd_needs_fundamental():
    with pytest.raises(measure.MeasureError):
        measure.thd_dbc(np.zeros(160), 2)


def test_clock_rate_sampling_of_a_tone():
    time, phase = _clock(20e-6)
    signal = 0.1 * np.sin(2 * np.pi * 100e3 * time)
    ends = measure.window(measure.crossings(time, phase, 0.6, rising=False), 10e-6, 40)
    samples = measure.sample(time, signal, ends)
    assert abs(measure.tone(samples, 1)) == pytest.approx(0.1, rel=1e-3)


# ----------------------------------------------------------------------------
# Worst case and settling
# ----------------------------------------------------------------------------

def test_worst_in_both_orders():
    assert measure.worst({"a": 1.0, "b": 3.0}, lowest=True) == ("a", 1.0)
    assert measure.worst({"b": 3.0, "a": 1.0}, lowest=True) == ("a", 1.0)
    assert measure.worst({"a": 1.0, "b": 3.0}, lowest=False) == ("b", 3.0)
    assert measure.worst({"b": 3.0, "a": 1.0}, lowest=False) == ("b", 3.0)


def test_worst_rejects_nan_and_empty():
    with pytest.raises(measure.MeasureError):
        measure.worst({"a": float("nan")}, lowest=True)
    with pytest.raises(measure.MeasureError):
        measure.worst({}, lowest=True)


def test_settle_time_exponential():
    time = np.linspace(0, 10e-6, 10001)
    value = 1.0 - np.exp(-time / 1e-6)
    # within 5 % after three time constants
    assert measure.settle_time(time, value, 1.0, 0.05, 0.0) == pytest.approx(3e-6 * np.log(20) / 3, rel=2e-3)


def test_settle_time_never():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, time, 5.0, 0.1, 0.0)


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def _two_pole(freq, gain=1000.0, pole1=1e4, pole2=50e6):
    s = 2j * np.pi * freq
    return gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def test_phase_margin_two_pole():
    freq = np.logspace(3, 10, 2001)
    loop = _two_pole(freq)
    # crossover near gain * pole1 = 10 MHz, lag from pole 2 about atan(0.2)
    pm, fc = measure.phase_margin(freq, loop)
    w = fc / 50e6
    assert fc == pytest.approx(9.81e6, rel=0.01)
    assert pm == pytest.approx(180 - 90 - np.degrees(np.arctan(w)) + (90 - np.degrees(np.arctan(fc / 1e4))), abs=0.2)
    # a lower second pole gives less margin
    pm_low, _ = measure.phase_margin(freq, _two_pole(freq, pole2=10e6))
    assert pm_low < pm - 20


def test_phase_margin_no_crossover():
    freq = np.logspace(3, 6, 101)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, _two_pole(freq, gain=1e6, pole1=1e3))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, 0.5 * np.ones(101))


def _probe_run(zb, za, zc, gm1, gm2, v_inj, i_inj):
    """Nodal solution of a two-transconductor loop broken by Tian's probe."""
    # unknowns va, vb, vc, ix; ix flows from b through the series source to a
    matrix = np.array([
        [0, 1 / zb, 0, 1],
        [1 / za, 0, -gm2, -1],
        [0, -gm1, 1 / zc, 0],
        [-1, 1, 0, 0],
    ], dtype=complex)
    va, vb, vc, ix = np.linalg.solve(matrix, np.array([i_inj, 0, 0, v_inj], dtype=complex))
    return vb, ix


def test_tian_recovers_loop():
    gm1, gm2 = 1e-3, -0.1e-3
    for f in (1e3, 1e6, 3e7):
        s = 2j * np.pi * f
        zb = 1 / (1 / 10e3 + s * 1e-12)
        zc = 1 / (1 / 100e3 + s * 10e-12)
        za = 20e3
        expected = -gm1 * zc * gm2 * (za * zb / (za + zb))
        vx1, ix1 = _probe_run(zb, za, zc, gm1, gm2, 1.0, 0.0)
        vx2, ix2 = _probe_run(zb, za, zc, gm1, gm2, 0.0, 1.0)
        assert measure.tian(vx1, ix1, vx2, ix2) == pytest.approx(expected, rel=1e-9)
        # swapping the two runs gives a different, wrong answer
        assert abs(measure.tian(vx2, ix2, vx1, ix1) - expected) > 1e-3 * abs(expected)
