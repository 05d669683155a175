# ============================================================================
# test_bias.py  -  bias bench: levels, servo loop and the open copy
# ============================================================================

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import bias_post  # noqa: E402
import measure    # noqa: E402

FREQ = np.logspace(2, 9, 281)
DEVICE = re.compile(r"^X\S+\s", re.I)


def _write_runs(folder, loop):
    """Tian's runs that give loop: vx = T / (1 + T) with no current, then nothing."""
    zero = np.zeros_like(loop)
    for run, vectors in {1: (loop / (1 + loop), zero), 2: (zero, zero)}.items():
        rows = np.column_stack([np.column_stack([FREQ, v.real, v.imag]) for v in vectors])
        np.savetxt(folder / f"servo_{run}.txt", rows)


def _two_pole(pole2, gain=14.0, pole1=100e3):
    s = 2j * np.pi * FREQ
    return gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def test_servo_margin_known_answer(tmp_path):
    _write_runs(tmp_path, _two_pole(20e6))
    figures = bias_post.servo_figures(tmp_path)
    # crossover near 1.4 MHz, 4 degrees of lag from the second pole
    assert figures["servo_fc_mhz"] == pytest.approx(1.39, rel=0.02)
    assert figures["servo_pm_deg"] == pytest.approx(180 - 85.9 - 4.0, abs=0.5)
    assert figures["servo_gain_db"] == pytest.approx(20 * np.log10(14.0), abs=0.01)


def test_servo_margin_lower_second_pole(tmp_path):
    _write_runs(tmp_path, _two_pole(1e6))
    assert bias_post.servo_figures(tmp_path)["servo_pm_deg"] < 60


def test_servo_run_missing_fails(tmp_path):
    _write_runs(tmp_path, _two_pole(20e6))
    (tmp_path / "servo_2.txt").unlink()
    with pytest.raises(measure.MeasureError):
        bias_post.servo_figures(tmp_path)


def _write_levels(folder, values):
    # wrdata pairs each value with the first vector as its scale
    row = [number for value in values for number in (values[0], value)]
    (folder / "levels.txt").write_text(" ".join(f"{number:.8e}" for number in row) + "\n")


LEVELS = [1.2, 0.75, 0.55, 0.42, 0.61, 0.48, 0.97, 0.99, 0.91, 0.31, 0.63,
          -48e-6, 9.9e-6, -215e-6]


def test_levels_known_answer(tmp_path):
    _write_levels(tmp_path, LEVELS)
    figures = bias_post.level_figures(bias_post.read_levels(tmp_path / "levels.txt"))
    assert figures["vbp_v"] == pytest.approx(0.75)
    assert figures["vcmi_v"] == pytest.approx(0.48)
    assert figures["tail_sd_v"] == pytest.approx(0.23)
    assert figures["tail_sd_replica_v"] == pytest.approx(0.21)
    assert figures["top_sd_v"] == pytest.approx(0.29)
    assert figures["cmc_less_vbn_mv"] == pytest.approx(20.0)
    # 48 uA from the bias supply and 9.9 uA through the reference pin
    assert figures["bias_current_ua"] == pytest.approx(57.9)
    assert figures["ota_current_ua"] == pytest.approx(215.0)


def test_both_files_make_the_figures(tmp_path):
    _write_levels(tmp_path, LEVELS)
    _write_runs(tmp_path, _two_pole(20e6))
    figures = bias_post.figures(tmp_path)
    assert {"tail_sd_v", "servo_pm_deg"} <= set(figures)


def test_levels_missing_or_garbled_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        bias_post.read_levels(tmp_path / "levels.txt")
    _write_levels(tmp_path, LEVELS[:-1])
    with pytest.raises(measure.MeasureError):
        bias_post.read_levels(tmp_path / "levels.txt")
    (tmp_path / "levels.txt").write_text(" ".join(["nope"] * 2 * len(LEVELS)) + "\n")
    with pytest.raises(measure.MeasureError):
        bias_post.read_levels(tmp_path / "levels.txt")


def _devices(text, name):
    body = re.search(rf"^\.subckt {name}\b.*?^\.ends", text, re.I | re.M | re.S)
    assert body, f"no subcircuit {name}"
    return {line.split()[0].upper(): line.split()[1:] for line in body[0].splitlines() if DEVICE.match(line)}


def test_open_copy_matches_schematic():
    netlist = ROOT / "build" / "netlist" / "bias_casc.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run make netlist")
    drawn = _devices(netlist.read_text(), "bias_casc")
    copy = _devices((ROOT / "benches" / "bias.sp").read_text(), "bias_casc_open")
    assert set(copy) == set(drawn)
    for name, fields in drawn.items():
        expected = list(fields)
        if name == "XMPB":
            expected[1] = "gpb"
        assert copy[name] == expected, name
