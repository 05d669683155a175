# ============================================================================
# test_benches.py  -  bench post scripts on waveforms with known answers
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import post_common      # noqa: E402
import response_post    # noqa: E402
import settle_post      # noqa: E402
import startup_post     # noqa: E402
import testmode_post    # noqa: E402
import thd_post         # noqa: E402
from model import ldi, measure  # noqa: E402

PERIOD = 250e-9


def _phases(stop, step=1e-9, start=0.0):
    """Phase 1 high in the first half of each period, phase 2 in the second."""
    time = np.arange(0.0, stop, step)
    position = (time - start) % PERIOD
    running = time >= start
    phase1 = np.where(running & (position > 5e-9) & (position < 120e-9), 1.2, 0.0)
    phase2 = np.where(running & (position > 130e-9) & (position < 245e-9), 1.2, 0.0)
    return time, phase1, phase2


def _write(path, time, *columns):
    with open(path, "w") as handle:
        for row in zip(time, *columns):
            handle.write(" ".join(f"{time_value:.12e} {value:.12e}"
                                  for time_value, value in zip([row[0]] * len(columns), row[1:])))
            handle.write("\n")


# ----------------------------------------------------------------------------
# CPU time
# ----------------------------------------------------------------------------

def test_cpu_seconds_reads_last_value(tmp_path):
    (tmp_path / "run.log").write_text("noise\ncpu_s = 1.5\ncpu_s = 12.25\n")
    assert post_common.cpu_seconds(tmp_path) == 12.25


def test_cpu_seconds_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        post_common.cpu_seconds(tmp_path)
    (tmp_path / "run.log").write_text("cpu_s = many\n")
    with pytest.raises(measure.MeasureError):
        post_common.cpu_seconds(tmp_path)


# ----------------------------------------------------------------------------
# Response
# ----------------------------------------------------------------------------

def _tones(gain100, gain600, count=40):
    n = np.arange(count)
    source = 0.1 * np.cos(2 * np.pi * n / count) + 0.1 * np.cos(2 * np.pi * 6 * n / count + 0.3)
    out = (0.1 * gain100 * np.cos(2 * np.pi * n / count - 0.2)
           + 0.1 * gain600 * np.cos(2 * np.pi * 6 * n / count + 1.0))
    return out, source


def test_response_matches_ideal():
    table = ldi.design()
    g100, g600 = np.abs(ldi.response(table, [100e3, 600e3]))
    out, source = _tones(g100, g600)
    figures = response_post.response_figures(out, source, 100.0)
    assert figures["gain_err_100k_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["atten_600k_db"] == pytest.approx(ldi.atten_db(table), abs=1e-9)


def test_response_catches_factor_of_two():
    table = ldi.design()
    g100, g600 = np.abs(ldi.response(table, [100e3, 600e3]))
    out, source = _tones(2 * g100, g600)
    figures = response_post.response_figures(out, source, 100.0)
    assert figures["gain_err_100k_db"] == pytest.approx(6.0206, abs=1e-3)
    assert figures["atten_600k_db"] == pytest.approx(ldi.atten_db(table) + 6.0206, abs=1e-3)


def test_response_needs_input_tone():
    with pytest.raises(measure.MeasureError):
        response_post.response_figures(np.ones(40), np.zeros(40), 1.0)


def test_response_reads_end_of_phase_one(tmp_path):
    # the output holds a new value from each phase 1 on; reading at the end
    # of phase 2 instead would return the next period's value
    time, phase1, _ = _phases(33e-6, start=2e-6)
    period_index = np.floor((time - 2e-6) / PERIOD)
    value = 0.05 * np.cos(2 * np.pi * 100e3 * period_index * PERIOD)
    source = 0.1 * np.cos(2 * np.pi * 100e3 * time) + 0.1 * np.cos(2 * np.pi * 600e3 * time)
    _write(tmp_path / "response.txt", time, value, source, phase1)
    (tmp_path / "run.log").write_text("cpu_s = 10\n")
    figures = response_post.figures(tmp_path)
    assert figures["gain_100k_db"] == pytest.approx(-6.0206, abs=0.01)


# ----------------------------------------------------------------------------
# Distortion
# ----------------------------------------------------------------------------

def test_thd_from_waveform(tmp_path):
    time, phase1, _ = _phases(53e-6, step=2e-9)
    tone = 2 * np.pi * 50e3 * time
    out = 0.3 * np.sin(tone) + 0.003 * np.sin(2 * tone) + 0.0003 * np.sin(3 * tone)
    _write(tmp_path / "thd.txt", time, out, out, phase1)
    (tmp_path / "run.log").write_text("cpu_s = 10\n")
    figures = thd_post.figures(tmp_path)
    assert figures["thd_dbc"] == pytest.approx(10 * np.log10(0.01 ** 2 + 0.001 ** 2), abs=0.05)
    assert figures["out_vppd"] == pytest.approx(0.6, rel=1e-3)


def test_thd_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        thd_post.figures(tmp_path)


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

def _startup(tau_bias, tau_cm, offset_cm=0.0):
    time, phase1, _ = _phases(10e-6, step=5e-9, start=2e-6)
    settle = np.clip(time - 2e-6, 0, None)
    bias = 0.5 * (1 - np.exp(-settle / tau_bias)) + 0.2
    vcm = np.full_like(time, 0.6)
    cm = 0.6 + offset_cm + 0.3 * np.exp(-settle / tau_cm)
    columns = [phase1] + [bias] * 5 + [vcm] + [cm] * 3
    return np.column_stack([time] + columns)


def test_startup_settle_time():
    # bias within 5 % of 0.7 V: 0.5 exp(-t / tau) < 0.035; common mode 0.3 exp(-t / tau) < 0.02
    (name, value), offset = startup_post.settle_us(_startup(0.5e-6, 0.2e-6))
    expected = 0.5 * np.log(0.5 / 0.035)
    assert name.startswith("vb") or name == "vcmi"
    assert value == pytest.approx(expected, abs=0.26)
    assert offset == pytest.approx(0.0, abs=1e-3)


def test_startup_picks_the_slower_in_both_orders():
    (name_a, slow_cm), _ = startup_post.settle_us(_startup(0.2e-6, 1.0e-6))
    (name_b, slow_bias), _ = startup_post.settle_us(_startup(1.0e-6, 0.2e-6))
    assert name_a.startswith("cm") and slow_cm == pytest.approx(1.0 * np.log(0.3 / 0.02), abs=0.26)
    assert not name_b.startswith("cm") and slow_bias == pytest.approx(1.0 * np.log(0.5 / 0.035), abs=0.26)


def test_startup_reports_common_mode_offset():
    _, offset = startup_post.settle_us(_startup(0.2e-6, 0.2e-6, offset_cm=0.024))
    assert offset == pytest.approx(24.0, abs=0.1)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def test_branch_error_known_residual():
    time, phase1, phase2 = _phases(8e-6)
    # settled states are 0 and -0.72 V; leave 1 mV in phase 2, which holds
    # until the next phase 1 starts
    position = time % PERIOD
    across = np.where(position > 125e-9, -0.72 + 1e-3, 0.0)
    data = np.column_stack([time, across, phase1, phase2])
    assert settle_post.branch_error_pct(data) == pytest.approx(100 * 1e-3 / 0.72, rel=1e-6)
    # a sign error in the settled state shows as a full-swing error
    flipped = np.column_stack([time, -across, phase1, phase2])
    assert settle_post.branch_error_pct(flipped) > 100


def test_integrator_error_known_residual():
    time, phase1, phase2 = _phases(8e-6)
    out = np.zeros_like(time)
    level = 0.0
    for start in np.arange(6.75e-6, 8e-6, PERIOD):
        inside = (time >= start + 5e-9) & (time < start + 120e-9)
        out[inside] = level + 0.1 * np.clip((time[inside] - start - 5e-9) / 80e-9, 0, 1)
        hold = time >= start + 120e-9
        # the integrator lands on level + 0.1 and creeps 20 uV more in its hold phase
        out[hold] = level + 0.1 + 20e-6 * np.clip((time[hold] - start - 120e-9) / 100e-9, 0, 1)
        level = level + 0.1 + 20e-6
    error = settle_post.integrator_error_pct(time, phase1, phase2, out)
    assert error == pytest.approx(0.02, rel=0.05)


# ----------------------------------------------------------------------------
# Test mode
# ----------------------------------------------------------------------------

def _test_cycle(pulses_with_step, runs_on=False):
    """One test cycle: step_en high from period 0; the clock stops after the given count."""
    time, phase1, phase2 = _phases(22e-6)
    step = np.where(time > 1e-9, 1.2, 0.0)
    if not runs_on:
        stop = pulses_with_step * PERIOD
        phase1 = np.where(time < stop, phase1, 0.0)
        phase2 = np.where(time < stop, phase2, 0.0)
    held = np.full_like(time, 0.2)
    vref = np.full_like(time, 0.4)
    columns = [phase1, phase2, phase1, phase2, step, np.ones_like(time), held, vref]
    return time, columns


def test_testmode_counts_transfers():
    time, columns = _test_cycle(64)
    cycle = testmode_post.judge_cycle(time, columns, 0.0, 21.9e-6, 0.6)
    assert cycle["transfers"] == 64
    assert cycle["pulses_after_stop"] == 0
    short = testmode_post.judge_cycle(time, _test_cycle(63)[1], 0.0, 21.9e-6, 0.6)
    assert short["transfers"] == 63


def test_testmode_clock_not_held():
    time, columns = _test_cycle(64, runs_on=True)
    cycle = testmode_post.judge_cycle(time, columns, 0.0, 21.9e-6, 0.6)
    assert cycle["transfers"] > 64
    assert cycle["pulses_after_stop"] > 0


def test_testmode_needs_three_cycles():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        testmode_post.cycles(time, np.zeros(11), 0.6)
