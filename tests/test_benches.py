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
import offset_post      # noqa: E402
import response_post    # noqa: E402
import settle_post      # noqa: E402
import startup_post     # noqa: E402
import testmode_post    # noqa: E402
import thd_post         # noqa: E402
import measure  # noqa: E402
from model import errors, ldi  # noqa: E402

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


def _early(phase1, time, lead=3e-9):
    """Early phase 1: phase 1 falling lead earlier."""
    later = np.interp(time + lead, time, phase1, right=0.0)
    return np.minimum(phase1, later)


def _kicked_output(time, start=2e-6):
    # the output takes a new value early in each period and holds it; from
    # the early edge on it carries a 20 % kick, as the opening top-plate
    # switches give it
    period_index = np.floor((time - start) / PERIOD)
    value = 0.05 * np.cos(2 * np.pi * 100e3 * period_index * PERIOD)
    position = (time - start) % PERIOD
    kick = (position > 116.5e-9) & (position < 125e-9)
    return np.where(kick, 1.2 * value, value)


def test_response_reads_ahead_of_the_kick(tmp_path):
    time, phase1, phase2 = _phases(33e-6, start=2e-6)
    out = _kicked_output(time)
    source = 0.1 * np.cos(2 * np.pi * 100e3 * time) + 0.1 * np.cos(2 * np.pi * 600e3 * time)
    _write(tmp_path / "response.txt", time, out, source, _early(phase1, time), phase2)
    (tmp_path / "run.log").write_text("cpu_s = 10\n")
    figures = response_post.figures(tmp_path)
    assert figures["gain_100k_db"] == pytest.approx(-6.0206, abs=0.01)
    assert figures["gain_100k_phase2_db"] == pytest.approx(-6.0206, abs=0.01)


def test_output_reads_at_the_edge_and_in_phase_two(tmp_path):
    time, phase1, phase2 = _phases(4e-6)
    early1 = _early(phase1, time)
    # a ramp tells the read instants apart; the sampled early phase falls
    # at 116.5 ns and phase 2 runs from 130.5 ns to 243.5 ns
    _write(tmp_path / "reads.txt", time, time * 1e6, early1, phase2)
    edge, middle = post_common.output_reads(tmp_path, "reads.txt", 1, 1e-6, 4)
    assert edge[0] * 1e-6 == pytest.approx(1e-6 + np.arange(4) * PERIOD + 113.5e-9, abs=0.2e-9)
    assert middle[0] * 1e-6 == pytest.approx(1e-6 + np.arange(4) * PERIOD + 187e-9, abs=0.2e-9)


def test_output_reads_need_a_following_phase_two(tmp_path):
    time, phase1, phase2 = _phases(2e-6)
    phase2[time > 1.7e-6] = 0.0
    _write(tmp_path / "reads.txt", time, time, _early(phase1, time), phase2)
    with pytest.raises(measure.MeasureError):
        post_common.output_reads(tmp_path, "reads.txt", 1, 1e-6, 4)


def test_offset_mean_of_reads_ahead_of_the_kick(tmp_path):
    time, phase1, _ = _phases(7.2e-6)
    position = time % PERIOD
    # 2 mV held, with a 5 mV kick from the early edge that a read on the
    # edge would average in
    out = np.where((position > 116.5e-9) & (position < 125e-9), 7e-3, 2e-3)
    _write(tmp_path / "offset.txt", time, out, _early(phase1, time))
    assert offset_post.figures(tmp_path)["vout_diff_mv"] == pytest.approx(2.0, abs=1e-6)


def test_offset_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        offset_post.figures(tmp_path)


# ----------------------------------------------------------------------------
# Distortion
# ----------------------------------------------------------------------------

def test_thd_from_waveform(tmp_path):
    time, phase1, phase2 = _phases(53e-6, step=2e-9)
    tone = 2 * np.pi * 50e3 * time
    out = 0.3 * np.sin(tone) + 0.003 * np.sin(2 * tone) + 0.0003 * np.sin(3 * tone)
    _write(tmp_path / "thd.txt", time, out, out, _early(phase1, time), phase2)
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

def _startup(tau_bias, tau_cm, offsets=(0.0, 0.0, 0.0), hold_step=0.0):
    """Biases and common modes settling after the ramp; each output sits
    hold_step higher in phase 2 than in phase 1."""
    time, phase1, phase2 = _phases(10e-6, step=5e-9, start=2e-6)
    settle = np.clip(time - 2e-6, 0, None)
    bias = 0.5 * (1 - np.exp(-settle / tau_bias)) + 0.2
    vcm = np.full_like(time, 0.6)
    in_phase2 = phase2 > 0.6
    outputs = [0.6 + offset + 0.3 * np.exp(-settle / tau_cm) + hold_step * in_phase2
               for offset in offsets]
    columns = [phase1, phase2] + [bias] * 5 + [vcm] + outputs
    return np.column_stack([time] + columns)


def test_startup_settle_time():
    # bias within 5 % of 0.7 V: 0.5 exp(-t / tau) < 0.035; common mode 0.3 exp(-t / tau) < 0.02
    (name, value), static = startup_post.settle_us(_startup(0.5e-6, 0.2e-6))
    expected = 0.5 * np.log(0.5 / 0.035)
    assert name.startswith("vb") or name == "vcmi"
    assert value == pytest.approx(expected, abs=0.26)
    assert all(abs(error) < 1e-3 for error in static.values())


def test_startup_picks_the_slower_in_both_orders():
    (name_a, slow_cm), _ = startup_post.settle_us(_startup(0.2e-6, 1.0e-6))
    (name_b, slow_bias), _ = startup_post.settle_us(_startup(1.0e-6, 0.2e-6))
    assert name_a.startswith("int") and slow_cm == pytest.approx(1.0 * np.log(0.3 / 0.02), abs=0.26)
    assert not name_b.startswith("int") and slow_bias == pytest.approx(1.0 * np.log(0.5 / 0.035), abs=0.26)


def test_startup_judges_common_mode_against_vcm():
    # 24 mV above vcm never settles within 20 mV: the whole record is returned
    (name, value), static = startup_post.settle_us(_startup(0.2e-6, 0.2e-6, offsets=(0.0, 0.024, -0.003)))
    assert name == "int2" and value == pytest.approx(8.0, abs=0.3)
    assert static["int2"] == pytest.approx(0.024, abs=1e-4)
    assert static["int3"] == pytest.approx(-0.003, abs=1e-4)


def test_startup_common_mode_worst_phase_in_both_orders():
    _, up = startup_post.settle_us(_startup(0.2e-6, 0.2e-6, offsets=(0.002,) * 3, hold_step=0.010))
    _, down = startup_post.settle_us(_startup(0.2e-6, 0.2e-6, offsets=(0.012,) * 3, hold_step=-0.010))
    assert up["int1"] == pytest.approx(0.012, abs=1e-4)
    assert down["int1"] == pytest.approx(0.012, abs=1e-4)


def test_startup_missing_file_fails(tmp_path):
    with pytest.raises(startup_post.measure.MeasureError):
        startup_post.figures(tmp_path)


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
    position = time % PERIOD
    # early phases fall 4 ns ahead, and each opening kicks the output by 1 mV
    early1 = np.where((position > 5e-9) & (position < 116e-9), 1.2, 0.0)
    early2 = np.where((position > 130e-9) & (position < 241e-9), 1.2, 0.0)
    out = np.zeros_like(time)
    level = 0.0
    for start in np.arange(6.75e-6, 8e-6, PERIOD):
        inside = (time >= start + 5e-9) & (time < start + 120e-9)
        out[inside] = level + 0.1 * np.clip((time[inside] - start - 5e-9) / 80e-9, 0, 1)
        hold = time >= start + 120e-9
        # the integrator lands on level + 0.1 and creeps 20 uV more in its hold phase
        out[hold] = level + 0.1 + 20e-6 * np.clip((time[hold] - start - 120e-9) / 100e-9, 0, 1)
        level = level + 0.1 + 20e-6
    kick = ((position >= 116e-9) & (position < 120e-9)) | ((position >= 241e-9) & (position < 245e-9))
    out = out + np.where(kick, 1e-3, 0.0)
    error = settle_post.integrator_error_pct(time, phase1, early1, early2, out)
    assert error == pytest.approx(0.02, rel=0.05)


# ----------------------------------------------------------------------------
# Test mode
# ----------------------------------------------------------------------------

def _test_cycle(pulses_with_step, runs_on=False, step=0.5e-9):
    """One test cycle: step registered from period 0; the clock stops after the given count.

    Early phases fall 2 ns ahead of their phases. Each virtual ground ramps
    with time and jumps by 10 mV for 5 ns after every early-phase fall, so a
    read at the wrong edge or after the kick shows.
    """
    time = np.arange(0.0, 22e-6, step)
    position = time % PERIOD
    phase1 = np.where((position > 5e-9) & (position < 120e-9), 1.2, 0.0)
    phase2 = np.where((position > 130e-9) & (position < 245e-9), 1.2, 0.0)
    early1 = np.where((position > 5e-9) & (position < 118e-9), 1.2, 0.0)
    early2 = np.where((position > 130e-9) & (position < 243e-9), 1.2, 0.0)
    if not runs_on:
        running = time < pulses_with_step * PERIOD
        phase1, phase2, early1, early2 = (line * running for line in (phase1, phase2, early1, early2))
    kick = np.where(((position >= 118e-9) & (position < 123e-9))
                    | ((position >= 243e-9) & (position < 248e-9)), 10e-3, 0.0)
    ramp = 1e3 * time
    waves = {
        "phase1": phase1, "phase2": phase2, "early1": early1, "early2": early2,
        "step": np.where(time > 1e-9, 1.2, 0.0), "test": np.ones_like(time),
        "pins": np.full_like(time, 0.2), "vref": np.full_like(time, 0.4),
        "vg1": 1e-3 * ramp + kick, "vg2": 2e-3 * ramp + kick, "vg3": -1e-3 * ramp - kick,
        "out1": np.full_like(time, 0.21), "out2": np.full_like(time, 0.22), "out3": np.full_like(time, 0.23),
        "test1": phase1.copy(), "test2": phase2.copy(),
        "mux": np.where(time > 17e-6, 1.2, 0.0),
    }
    assert list(waves) == list(testmode_post.VECTORS)
    return time, waves


def test_testmode_counts_transfers():
    time, waves = _test_cycle(64)
    cycle = testmode_post.judge_cycle(time, waves, 0.0, 21.9e-6, 0.6)
    assert cycle["transfers"] == 64
    assert cycle["pulses_after_stop"] == 0
    assert cycle["stop"] == pytest.approx(63 * PERIOD + 245e-9, abs=1e-9)
    assert cycle["read"] == pytest.approx(cycle["stop"] + 2e-6)
    short = testmode_post.judge_cycle(time, _test_cycle(63)[1], 0.0, 21.9e-6, 0.6)
    assert short["transfers"] == 63


def test_testmode_counts_the_test_phase():
    # the test phases start one period late, as when step is registered an
    # edge after the first step period begins: phase 1 still runs 64 times
    time, waves = _test_cycle(64)
    late = time >= PERIOD
    waves["test1"] = waves["phase1"] * late
    waves["test2"] = np.where(late, waves["phase2"], 1.2)
    cycle = testmode_post.judge_cycle(time, waves, 0.0, 21.9e-6, 0.6)
    assert cycle["transfers"] == 63
    assert cycle["stop"] == pytest.approx(63 * PERIOD + 245e-9, abs=1e-9)


def test_testmode_test_phase_after_stop():
    time, waves = _test_cycle(64)
    extra = (time > 17e-6) & (time < 17.1e-6)
    waves["test2"] = np.where(extra, 1.2, waves["test2"])
    assert testmode_post.judge_cycle(time, waves, 0.0, 21.9e-6, 0.6)["pulses_after_stop"] == 1
    waves["test1"] = np.where(extra, 1.2, waves["test1"])
    cycle = testmode_post.judge_cycle(time, waves, 0.0, 21.9e-6, 0.6)
    assert cycle["transfers"] == 65 and cycle["pulses_after_stop"] == 2


def test_testmode_needs_the_test_phase():
    time, waves = _test_cycle(64)
    waves["test1"] = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        testmode_post.judge_cycle(time, waves, 0.0, 21.9e-6, 0.6)


def test_testmode_clock_not_held():
    time, waves = _test_cycle(64, runs_on=True)
    cycle = testmode_post.judge_cycle(time, waves, 0.0, 21.9e-6, 0.6)
    assert cycle["transfers"] > 64
    assert cycle["pulses_after_stop"] > 0


def test_testmode_counts_cycles():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        testmode_post.cycles(time, np.zeros(11), 0.6, 1)
    test = np.where((time > 0.2e-6) & (time < 0.8e-6), 1.2, 0.0)
    (start, end), = testmode_post.cycles(time, test, 0.6, 1)
    assert start == pytest.approx(0.2e-6, abs=0.1e-6) and end == pytest.approx(0.8e-6, abs=0.1e-6)
    with pytest.raises(measure.MeasureError):
        testmode_post.cycles(time, test, 0.6, 3)


def test_testmode_reads_outputs_directly():
    time, waves = _test_cycle(64)
    assert testmode_post.held_direct(time, waves, 17e-6) == pytest.approx((0.21, 0.22, 0.23))


def test_held_settling_known_answer():
    # integrator 1 decays to 0.2 V with 20 ns, so it is 0.2 exp(-5) high at
    # 100 ns; integrator 2 rings once at 150 ns; integrator 3 never moves
    # until the routing, whose kick after 18 us is left out
    time, waves = _test_cycle(64)
    stop, until = 16e-6, 18e-6
    after = np.clip(time - stop, 0.0, None)
    waves["out1"] = 0.2 * (1.0 + np.exp(-after / 20e-9))
    waves["out2"] = np.where(np.abs(time - stop - 150e-9) < 1e-9, 0.2 * 1.003, 0.2)
    waves["out3"] = np.where(time > until + 5e-9, 0.15, 0.2)
    settled = testmode_post.held_settling(time, waves, stop, until)
    assert settled[1] == pytest.approx(100.0 * np.exp(-5.0), rel=1e-3)
    assert settled[2] == pytest.approx(0.3, rel=1e-6)
    assert settled[3] == 0.0


def test_routing_start_is_the_first_mux_rise_after_the_stop():
    time, waves = _test_cycle(64)
    assert testmode_post.routing_start(time, waves, 16e-6, 0.6) == pytest.approx(17e-6, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        testmode_post.routing_start(time, waves, 17.5e-6, 0.6)


def test_held_settling_needs_a_level():
    time, waves = _test_cycle(64)
    waves["out2"] = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        testmode_post.held_settling(time, waves, 16e-6, 18e-6)
    with pytest.raises(measure.MeasureError):
        testmode_post.held_settling(time, _test_cycle(64)[1], 16e-6, 16e-6 + 50e-9)


def test_vg_errors_at_last_integrating_edge():
    # integrators 1 and 3 open on the last fall of p1e, integrator 2 on p2e,
    # all inside the 64th period; each is read 1 ns ahead of its fall
    time, waves = _test_cycle(64)
    stop = testmode_post.judge_cycle(time, waves, 0.0, 21.9e-6, 0.6)["stop"]
    errors = testmode_post.vg_errors(time, waves, stop, 0.6)
    edge1 = 63 * PERIOD + 118e-9 - 1e-9
    edge2 = 63 * PERIOD + 243e-9 - 1e-9
    assert errors[1] == pytest.approx(1e-3 * 1e3 * edge1, rel=1e-4)
    assert errors[2] == pytest.approx(2e-3 * 1e3 * edge2, rel=1e-4)
    assert errors[3] == pytest.approx(-1e-3 * 1e3 * edge1, rel=1e-4)


def test_vg_errors_need_an_edge():
    time, waves = _test_cycle(64)
    waves["early2"] = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        testmode_post.vg_errors(time, waves, 16e-6, 0.6)


def _round_table():
    return ldi.RatioTable(ci1=4.0, cin=1.0, ct1=1.0, c21=1.0, cf1=0.5, ctest=1.0,
                          ci2=4.0, c12=1.0, c32=1.0,
                          ci3=6.0, c23=1.0, ct3=0.5, cf3=9.0)


def test_vg_bounds_from_switched_capacitors():
    # a tenth of 6 mV, times Ci over the switched capacitors; feedthroughs stay
    bounds = testmode_post.vg_bounds(_round_table(), (0.2, 0.2, 0.2))
    assert bounds[1] == pytest.approx(0.6e-3 * 4 / 4)
    assert bounds[2] == pytest.approx(0.6e-3 * 4 / 2)
    assert bounds[3] == pytest.approx(0.6e-3 * 6 / 1.5)
    # under 5 mV / 3 % the allowance is 5 mV
    low = testmode_post.vg_bounds(_round_table(), (0.1, -0.1, 0.1))
    assert low[1] == pytest.approx(0.5e-3) and low[2] == pytest.approx(1.0e-3)


def _run(selected, held, predicted, vg_error, vg_ratio, transfers=64, after=0, cpu=100.0, settle=None):
    return {"selected": selected, "held": held, "predicted": predicted, "transfers": transfers,
            "pulses_after_stop": after, "vg_error": vg_error, "vg_ratio": vg_ratio, "cpu_s": cpu,
            "settle_pct": settle or {1: 0.0, 2: 0.0, 3: 0.0}}


def test_bench_figures_pick_worst_in_both_orders():
    runs = [
        _run(1, 0.206, 0.2, {1: 1e-4, 2: -3e-4, 3: 2e-4}, {1: 0.1, 2: 0.3, 3: 0.2}),
        _run(2, 0.2, 0.2, {1: -5e-4, 2: 1e-4, 3: 1e-4}, {1: 0.9, 2: 0.1, 3: 0.1}, transfers=63),
        _run(3, 0.19, 0.2, {1: 1e-4, 2: 1e-4, 3: -7e-4}, {1: 0.1, 2: 0.1, 3: 0.5}, after=2, cpu=400.0),
    ]
    for order in (runs, runs[::-1]):
        figures = testmode_post.bench_figures(order, 20.0)
        assert figures["held_ratio_int1"] == pytest.approx(1.0)
        assert figures["held_ratio_int3"] == pytest.approx(10e-3 / 6e-3)
        assert figures["vg_err_int1_mv"] == pytest.approx(0.5)
        assert figures["vg_err_int2_mv"] == pytest.approx(0.3)
        assert figures["vg_err_int3_mv"] == pytest.approx(0.7)
        assert figures["vg_err_max_ratio"] == pytest.approx(0.9)
        assert (figures["transfers_min"], figures["transfers_max"]) == (63, 64)
        assert figures["pulses_after_stop"] == 2
        assert figures["speed_s_per_us"] == pytest.approx(600.0 / 60.0)


def test_bench_figures_held_settling_worst_of_every_run():
    runs = [
        _run(1, 0.2, 0.2, {1: 0.0, 2: 0.0, 3: 0.0}, {1: 0.0, 2: 0.0, 3: 0.0}, settle={1: 0.07, 2: 0.02, 3: 0.01}),
        _run(2, 0.2, 0.2, {1: 0.0, 2: 0.0, 3: 0.0}, {1: 0.0, 2: 0.0, 3: 0.0}, settle={1: 0.04, 2: 0.01, 3: 0.03}),
        _run(3, 0.2, 0.2, {1: 0.0, 2: 0.0, 3: 0.0}, {1: 0.0, 2: 0.0, 3: 0.0}, settle={1: 0.06, 2: 0.05, 3: 0.02}),
    ]
    for order in (runs, runs[::-1]):
        figures = testmode_post.bench_figures(order, 20.0)
        assert figures["held_settle_int1_pct"] == pytest.approx(0.07)
        assert figures["held_settle_int2_pct"] == pytest.approx(0.05)
        assert figures["held_settle_int3_pct"] == pytest.approx(0.03)
        assert figures["held_settle_max_pct"] == pytest.approx(0.07)


def test_bench_figures_need_each_integrator_once():
    run = _run(1, 0.2, 0.2, {1: 0.0, 2: 0.0, 3: 0.0}, {1: 0.0, 2: 0.0, 3: 0.0})
    with pytest.raises(measure.MeasureError):
        testmode_post.bench_figures([run, run, dict(run, selected=3)], 20.0)


def test_bench_figures_reject_nan():
    runs = [_run(n, 0.2, 0.2, {1: 0.0, 2: 0.0, 3: 0.0}, {1: 0.0, 2: 0.0, 3: 0.0}) for n in (1, 2, 3)]
    runs[1]["held"] = float("nan")
    with pytest.raises(measure.MeasureError):
        testmode_post.bench_figures(runs, 20.0)


def test_run_figures_from_waveform_file(tmp_path):
    time, waves = _test_cycle(64, step=1e-9)
    # one cycle: test high from 0.1 us to 21.9 us
    waves["test"] = np.where((time > 0.1e-6) & (time < 21.9e-6), 1.2, 0.0)
    _write(tmp_path / testmode_post.WAVEFORMS, time, *waves.values())
    (tmp_path / "run.log").write_text("cpu_s = 30\n")
    run = testmode_post.run_figures(tmp_path, 2, errors.ideal(ldi.design()))
    assert run["held"] == pytest.approx(0.2)
    assert run["predicted"] == pytest.approx(ldi.held_levels(ldi.design(), 0.4)[1])
    assert run["transfers"] == 64 and run["cpu_s"] == 30
    assert run["settle_pct"] == {1: 0.0, 2: 0.0, 3: 0.0}

    # the prediction follows the run's own capacitors
    larger = ldi.RatioTable(**(ldi.design().capacitors() | {"ctest": 1.02 * ldi.design().ctest}))
    moved = testmode_post.run_figures(tmp_path, 2, errors.ideal(larger))
    assert moved["predicted"] == pytest.approx(1.02 * run["predicted"], rel=1e-9)


def test_run_figures_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        testmode_post.run_figures(tmp_path, 1, errors.ideal(ldi.design()))


# ----------------------------------------------------------------------------
# SPICE levels of a command deck
# ----------------------------------------------------------------------------

def test_command_levels_leave_out_netlist_cells(tmp_path):
    every = [path.name for path in post_common.level_files()]
    assert every == ["branch_sw.sp", "branch.sp", "integ1.sp", "integ2.sp", "integ3.sp",
                     "hold_damp.sp", "ladder.sp"]
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ota_fc a b\n.ends\n")
    assert [path.name for path in post_common.command_levels(netlist)] == every
    netlist.write_text(".subckt ota_fc a b\n.ends\n.SUBCKT INTEG1 a b\n.ends\n")
    assert [path.name for path in post_common.command_levels(netlist)] == [
        "branch_sw.sp", "branch.sp", "integ2.sp", "integ3.sp", "hold_damp.sp", "ladder.sp"]


def test_command_levels_keep_loaded_branch(tmp_path):
    # integrator 1 from its schematic brings branch_sw, and integrators 2 and
    # 3 still need the loaded branch around it
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt branch_sw a b\n.ends\n.subckt integ1_top a b\n.ends\n")
    assert [path.name for path in post_common.command_levels(netlist)] == [
        "branch.sp", "integ2.sp", "integ3.sp", "hold_damp.sp", "ladder.sp"]


def test_command_levels_missing_netlist(tmp_path):
    with pytest.raises(measure.MeasureError):
        post_common.command_levels(tmp_path / "cells.spice")


# ----------------------------------------------------------------------------
# Amplifier operating point
# ----------------------------------------------------------------------------

import ota_loop_post  # noqa: E402


def test_ota_loop_counts_fallbacks():
    text = ("Doing analysis at TEMP = 27\nNote: Transient op started\n"
            "Note: Transient op finished successfully\nDoing analysis\n")
    assert ota_loop_post.fallbacks(text) == 1
    assert ota_loop_post.fallbacks("Doing analysis at TEMP = 27\nNote: Dynamic gmin stepping completed\n") == 0


def test_ota_loop_empty_log_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        ota_loop_post.fallbacks("")
    with pytest.raises(measure.MeasureError):
        ota_loop_post.figures(tmp_path)


def _range_log(gain_hi=2000.0, gain_lo=1000.0, margins=None):
    margins = margins or {}
    lines = []
    for end, gain in ((1, gain_hi), (-1, gain_lo)):
        lines.append(f"raw end {end} {0.36 * end / gain} {0.36 * end} 0 {0.36 * end / gain} 0")
        for device in ota_loop_post.STACK:
            polarity = "pmos" if device in ("xmtp", "xmtn", "xmpcp", "xmpcn") else "nmos"
            margin = margins.get((end, device), 0.2)
            vds, vdsat = (-(0.1 + margin), -0.1) if polarity == "pmos" else (0.1 + margin, 0.1)
            lines.append(f"raw device {end} {device} {polarity} {vds} {vdsat}")
    return "\n".join(lines)


def test_ota_loop_range_gain_and_margin_known():
    figures = ota_loop_post.range_figures(ota_loop_post.raw_records(_range_log()))
    assert figures["gain_hi_db"] == pytest.approx(66.0206, abs=1e-3)
    assert figures["gain_min_db"] == pytest.approx(60.0, abs=1e-3)
    assert figures["sat_margin_min_mv"] == pytest.approx(200.0, abs=1e-6)


def test_ota_loop_worst_margin_in_both_orders():
    # a PMOS margin is read from magnitudes; the smaller end wins either way
    for end in (1, -1):
        margins = {(end, "xmtp"): 0.04, (-end, "xmncn"): 0.06}
        figures = ota_loop_post.range_figures(ota_loop_post.raw_records(_range_log(margins=margins)))
        assert figures["sat_margin_min_mv"] == pytest.approx(40.0, abs=1e-6)
    figures = ota_loop_post.range_figures(ota_loop_post.raw_records(_range_log(gain_hi=500.0)))
    assert figures["gain_min_db"] == pytest.approx(20 * np.log10(500.0), abs=1e-6)


def test_ota_loop_missing_end_fails():
    text = "\n".join(line for line in _range_log().splitlines() if not line.startswith("raw end -1"))
    with pytest.raises(measure.MeasureError):
        ota_loop_post.range_figures(ota_loop_post.raw_records(text))


def test_ota_loop_operating_point_move():
    op = "\n".join(f"raw op {node} 0.6" for node in ota_loop_post.OP_NODES)
    tran = "\n".join(f"raw tran {node} {0.6 + (0.002 if node == 'cmc1' else 0.0)}"
                     for node in ota_loop_post.OP_NODES)
    assert ota_loop_post.op_move_mv(ota_loop_post.raw_records(op + "\n" + tran)) == pytest.approx(2.0)
    with pytest.raises(measure.MeasureError):
        ota_loop_post.op_move_mv(ota_loop_post.raw_records(op))


def test_ota_loop_common_mode_shift(tmp_path):
    time = np.arange(0.0, 6e-6, 1e-9)
    common = 0.605 + 0.001 * np.sin(2 * np.pi * 4e6 * time)
    _write(tmp_path / "ota_loop_cm.txt", time, common, np.full_like(time, 0.6))
    assert ota_loop_post.common_mode_shift(tmp_path, 0.005) == pytest.approx(0.005, abs=2e-6)
    with pytest.raises(measure.MeasureError):
        ota_loop_post.common_mode_shift(tmp_path, 0.010)
    with pytest.raises(measure.MeasureError):
        ota_loop_post.common_mode_shift(tmp_path, None)


def test_ota_loop_unknown_record_fails():
    with pytest.raises(measure.MeasureError):
        ota_loop_post.raw_records("raw margin 1 2")


# ----------------------------------------------------------------------------
# Kick at the early phase edge
# ----------------------------------------------------------------------------

import kick_post  # noqa: E402


def test_kick_size_and_phase_two_move():
    time, phase1, phase2 = _phases(6.5e-6, step=0.5e-9)
    early1 = _early(phase1, time)
    position = time % PERIOD
    after = np.clip(position - 116.5e-9, 0.0, None)
    # 0.4 mV step in the gap, then a 2 mV kick from phase 2 on that decays in
    # 10 ns, 0.1 mV left in phase 2; v1 kicks down
    v3 = 0.1 + np.where(position > 116.5e-9, 4e-4, 0.0)
    v3 = np.where(position > 130.5e-9, 0.1 + 2e-3 * np.exp(-(position - 130.5e-9) / 10e-9) + 1e-4, v3)
    v1 = 0.2 - np.where(position > 130.5e-9, 1e-3 * np.exp(-after / 10e-9), 0.0)
    data = np.column_stack([time, v3, v1, np.zeros_like(time), early1, phase2])
    figures = kick_post.kick(data)
    assert figures["v3_read_mv"] == pytest.approx(100.0, abs=1e-6)
    assert figures["v3_edge_kick_mv"] == pytest.approx(0.4, abs=1e-6)
    assert figures["v3_kick_mv"] == pytest.approx(2.1, abs=0.05)
    assert figures["v3_phase2_move_mv"] == pytest.approx(0.1, abs=0.01)
    assert figures["v1_kick_mv"] == pytest.approx(-0.25, abs=0.05)


def test_kick_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        kick_post.figures(tmp_path)


# ----------------------------------------------------------------------------
# Reference feed
# ----------------------------------------------------------------------------

def test_every_reference_is_10_ua_with_100_mohm_to_ground():
    decks = sorted((ROOT / "benches").glob("*.sp"))
    seen = 0
    for deck in decks:
        lines = [line.split() for line in deck.read_text().splitlines()]
        biases = [fields[1] for fields in lines if len(fields) > 2 and fields[-1] == "bias_casc"
                  and fields[0].lower().startswith("x")]
        for node in biases:
            # through a current probe of 0 V, if the deck has one
            probes = [f for f in lines if len(f) == 4 and f[0].lower().startswith("v") and f[3] == "0"
                      and node in f[1:3]]
            if probes:
                node = probes[0][1] if probes[0][2] == node else probes[0][2]
            sources = [f for f in lines if len(f) >= 4 and f[0].lower().startswith("i") and f[2] == node]
            shunts = [f for f in lines if len(f) >= 4 and f[0].lower().startswith("r") and node in f[1:3]]
            assert len(sources) == 1 and "10u" in " ".join(sources[0][3:]), f"{deck.name}: {node} source"
            assert len(shunts) == 1, f"{deck.name}: {node} shunt"
            other = shunts[0][2] if shunts[0][1] == node else shunts[0][1]
            assert other in ("0", "vss") and shunts[0][3].lower() == "100meg", f"{deck.name}: {node} shunt"
            seen += 1
    assert seen >= 5
