# ============================================================================
# test_clkgen.py  -  test phases and hold state on known waveforms
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import clkgen_post  # noqa: E402
import measure      # noqa: E402

PERIOD = 250e-9
HIGH   = 1.2


MISS = pytest.mark.xfail(strict=False, reason="listed miss: these known answers and clkgen_post.py disagree; _clock's phase 2 ends 5 ns before the clock edge and its registers change 1 ns after the period starts, where clkgen's registers change on the edge while phase 2 is still high, and its first idle instant lies before the window that clkgen_post.py opens one edge later (signoff/pending, clkgen_post_tests)")


def _window(position, start, end):
    return (position > start) & (position < end)


def _clock(p2_start=128e-9, p2_end=245e-9, lag=1e-9, step=0.25e-9):
    """The bench's sequence on ideal lines.

    step rises 40 ns into period 1 and falls in period 5, hold rises in
    period 3 and falls in period 6, so step is registered from period 2 to
    5 and hold from 4 to 6. The test phases lag their phases by lag.
    """
    time = np.arange(0.0, 9.2 * PERIOD, step)

    def lines(delay):
        position = (time - delay) % PERIOD
        period = np.floor((time - delay) / PERIOD)
        held = (period >= 4) & (period < 7)
        registered = (period >= 2) & (period < 6)
        p1 = _window(position, 5e-9, 120e-9) & ~held
        p2 = _window(position, p2_start, p2_end) & ~held
        p1e = _window(position, 5e-9, 118e-9) & ~held
        p2e = _window(position, p2_start, p2_end - 2e-9) & ~held
        return p1, p2, p1e, p2e, registered, held

    p1, p2, p1e, p2e, _, held = lines(0.0)
    d1, d2, d1e, d2e, registered, late_held = lines(lag)
    hd = late_held & ~d2
    period = np.floor(time / PERIOD)
    position = time % PERIOD
    waves = {
        "clk": np.where(position < PERIOD / 2, HIGH, 0.0),
        "step": np.where(((period == 1) & (position > 40e-9)) | ((period > 1) & (period < 5))
                         | ((period == 5) & (position < 40e-9)), HIGH, 0.0),
        "hold": np.where(((period == 3) & (position > 40e-9)) | ((period > 3) & (period < 6))
                         | ((period == 6) & (position < 40e-9)), HIGH, 0.0),
        "p1": p1, "p2": p2, "p1e": p1e, "p2e": p2e,
        "t1": d1 & registered, "t2": (d2 | ~registered) & ~hd,
        "t1e": d1e & registered, "t2e": (d2e | ~registered) & ~hd,
        "hd": hd, "hdb": ~hd,
    }
    waves = {name: np.where(value, HIGH, 0.0) if value.dtype == bool else value
             for name, value in waves.items()}
    assert list(waves) == list(clkgen_post.COLUMNS)
    return time, waves


def _figures(time, waves, tmp_path):
    with open(tmp_path / clkgen_post.WAVEFORMS, "w") as handle:
        for index, instant in enumerate(time):
            handle.write(" ".join(f"{instant:.12e} {waves[name][index]:.6e}" for name in clkgen_post.COLUMNS))
            handle.write("\n")
    return clkgen_post.figures(tmp_path)


def test_register_edges():
    time, waves = _clock()
    edges = clkgen_post.register_edges(time, waves, 0.6)
    assert edges["step_on"] == pytest.approx(2 * PERIOD, abs=1e-9)
    assert edges["hold_on"] == pytest.approx(4 * PERIOD, abs=1e-9)
    assert edges["step_off"] == pytest.approx(6 * PERIOD, abs=1e-9)
    assert edges["hold_off"] == pytest.approx(7 * PERIOD, abs=1e-9)
    assert edges["period"] == pytest.approx(PERIOD, rel=1e-6)


@MISS
def test_known_answer(tmp_path):
    figures = _figures(*_clock(), tmp_path)
    assert figures["test_idle_error"] == 0.0
    assert figures["test_held_error"] == 0.0
    assert figures["hd_free_error"] == 0.0
    assert figures["test_follow_misses"] == 0
    assert figures["test_follow_lag_max_ns"] == pytest.approx(1.0, abs=0.01)
    # 8 ns from t1 falling to t2 rising, 10 ns from t2 falling to t1 rising
    assert figures["test_nonoverlap_ns"] == pytest.approx(8.0, abs=0.01)


@MISS
def test_nonoverlap_both_orders():
    time, waves = _clock(p2_start=132e-9, p2_end=249e-9)
    assert clkgen_post.nonoverlap(time, waves["t1"], waves["t2"], 0.12) * 1e9 == pytest.approx(6.0, abs=0.01)
    assert clkgen_post.nonoverlap(time, waves["t2"], waves["t1"], 0.12) * 1e9 == pytest.approx(6.0, abs=0.01)
    time, waves = _clock(p2_start=124e-9, p2_end=241e-9)
    assert clkgen_post.nonoverlap(time, waves["t1"], waves["t2"], 0.12) * 1e9 == pytest.approx(4.0, abs=0.01)


@MISS
def test_idle_lines_off_their_rails():
    time, waves = _clock()
    edges = clkgen_post.register_edges(time, waves, 0.6)
    before = (time > 1.3 * PERIOD) & (time < 1.35 * PERIOD)
    after = (time > 8.3 * PERIOD) & (time < 8.35 * PERIOD)
    waves["t1"] = np.where(before, 0.6, waves["t1"])
    waves["t2e"] = np.where(after, 0.3, waves["t2e"])
    assert clkgen_post.idle_error(time, waves, HIGH, edges) == pytest.approx(0.75)
    waves["t1"] = np.where(before, 1.0, waves["t1"])
    assert clkgen_post.idle_error(time, waves, HIGH, edges) == pytest.approx(1.0 / 1.2)


def test_test_phase_cleared_in_hold():
    # without hd, t2 rises as the register clears one period before release
    time, waves = _clock()
    edges = clkgen_post.register_edges(time, waves, 0.6)
    waves["t2"] = np.where((time > 6 * PERIOD + 1e-9) & (time < 7 * PERIOD), HIGH, waves["t2"])
    assert clkgen_post.held_error(time, waves, HIGH, edges) == pytest.approx(1.0)


def test_hd_outside_hold():
    time, waves = _clock()
    edges = clkgen_post.register_edges(time, waves, 0.6)
    waves["hd"] = np.where(time > 7 * PERIOD, HIGH, waves["hd"])
    assert clkgen_post.free_error(time, waves, HIGH, edges) == pytest.approx(1.0)
    assert clkgen_post.held_error(time, waves, HIGH, edges) == 0.0


@MISS
def test_follow_misses():
    time, waves = _clock()
    edges = clkgen_post.register_edges(time, waves, 0.6)
    end = edges["hold_on"] + 0.5 * PERIOD

    # one t1 pulse lost: its phase's rise and fall have no partner
    lost = (time > 3 * PERIOD) & (time < 3.5 * PERIOD)
    gapped = dict(waves, t1=np.where(lost, 0.0, waves["t1"]))
    assert clkgen_post.follow(time, gapped, 0.6, edges["step_on"], end)[0] == 2

    # a test phase 20 ns late misses every edge both ways
    late = dict(waves, t1e=np.interp(time - 20e-9, time, waves["t1e"]))
    misses, _ = clkgen_post.follow(time, late, 0.6, edges["step_on"], end)
    assert misses == 2 * 2 * 2


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        clkgen_post.figures(tmp_path)
    time, waves = _clock()
    waves["step"] = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        _figures(time, waves, tmp_path)
    time, waves = _clock()
    waves["p1"] = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        clkgen_post.follow(time, waves, 0.6, 2 * PERIOD, 4.5 * PERIOD)



# ----------------------------------------------------------------------------
# The same checks on a clock ordered as clkgen's
# ----------------------------------------------------------------------------
# clkgen's registers change on the rising clock edge while phase 2 and its
# early phase are still high, and phase 2 falls some ns after the edge. In
# _edge_clock the edge comes EDGE_LEAD before each period's end, p2e falls
# 2 ns and p2 4 ns after it, and the registers change on the edge.

EDGE_LEAD = 6e-9


def _edge_clock(lag=1e-9, step=0.25e-9):
    time = np.arange(0.0, 9.2 * PERIOD, step)
    rises = np.arange(1, 10) * PERIOD - EDGE_LEAD
    step_on, hold_on, step_off, hold_off = rises[1], rises[3], rises[5], rises[6]

    def lines(delay):
        position = (time - delay) % PERIOD
        shifted = time - delay
        held = (shifted >= hold_on) & (shifted < hold_off)
        registered = (shifted >= step_on) & (shifted < step_off)
        p1 = _window(position, 5e-9, 120e-9) & ~held
        p2 = _window(position, 128e-9, PERIOD - EDGE_LEAD + 4e-9) & ~held
        p1e = _window(position, 5e-9, 118e-9) & ~held
        p2e = _window(position, 128e-9, PERIOD - EDGE_LEAD + 2e-9) & ~held
        return p1, p2, p1e, p2e, registered, held

    p1, p2, p1e, p2e, _, _ = lines(0.0)
    d1, d2, d1e, d2e, registered, late_held = lines(lag)
    hd = late_held & ~d2
    clock = ((time + EDGE_LEAD) % PERIOD) < PERIOD / 2
    waves = {
        "clk": clock,
        "step": (time > 1.2 * PERIOD) & (time < 5.2 * PERIOD),
        "hold": (time > 3.2 * PERIOD) & (time < 6.2 * PERIOD),
        "p1": p1, "p2": p2, "p1e": p1e, "p2e": p2e,
        "t1": d1 & registered, "t2": (d2 | ~registered) & ~hd,
        "t1e": d1e & registered, "t2e": (d2e | ~registered) & ~hd,
        "hd": hd, "hdb": ~hd,
    }
    waves = {name: np.where(value, HIGH, 0.0) for name, value in waves.items()}
    assert list(waves) == list(clkgen_post.COLUMNS)
    return time, waves


def test_edge_clock_known_answer(tmp_path):
    figures = _figures(*_edge_clock(), tmp_path)
    assert figures["test_idle_error"] == 0.0
    assert figures["test_held_error"] == 0.0
    assert figures["hd_free_error"] == 0.0
    assert figures["test_follow_misses"] == 0
    assert figures["test_follow_lag_max_ns"] == pytest.approx(1.0, abs=0.01)
    # t1 falls at 121 ns and t2 rises at 129 ns; t2 falls at 249 ns and t1
    # rises at 256 ns. On steps sampled every 0.25 ns a 10 % crossing lies
    # 0.025 ns after the low sample and 0.225 ns after the high one, so the
    # 7 ns gap reads 6.8 ns.
    assert figures["test_nonoverlap_ns"] == pytest.approx(6.8, abs=0.01)
    time, waves = _edge_clock()
    assert clkgen_post.nonoverlap(time, waves["t2"], waves["t1"], 0.12) * 1e9 == pytest.approx(6.8, abs=0.01)


def test_edge_clock_idle_and_follow_faults():
    time, waves = _edge_clock()
    edges = clkgen_post.register_edges(time, waves, 0.6)
    assert edges["step_on"] == pytest.approx(2 * PERIOD - EDGE_LEAD, abs=1e-9)
    # an idle t1 at 1.0 V just before the registering edge
    before = (time > edges["step_on"] - 20e-9) & (time < edges["step_on"] - 10e-9)
    waves_idle = dict(waves, t1=np.where(before, 1.0, waves["t1"]))
    assert clkgen_post.idle_error(time, waves_idle, HIGH, edges) == pytest.approx(1.0 / 1.2)
    # one t1 pulse lost: its phase's rise and fall have no partner
    end = edges["hold_on"] + 0.5 * PERIOD
    lost = (time > 3 * PERIOD) & (time < 3.5 * PERIOD)
    gapped = dict(waves, t1=np.where(lost, 0.0, waves["t1"]))
    assert clkgen_post.follow(time, gapped, 0.6, edges["step_on"], end)[0] == 2

