# ============================================================================
# test_twopass_table.py  -  parsing of the two-pass table script
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "sweeps"))

import twopass_table  # noqa: E402


def test_samples_sorted_by_seed():
    samples = twopass_table.read_samples(CASES / "twopass", 2)
    assert [figures["seed"] for figures in samples] == [3, 7]


def test_rows_hold_errors_and_shares():
    table = twopass_table.rows(twopass_table.read_samples(CASES / "twopass", 2))
    assert len(table) == 6
    assert table[0][:2] == (3, 1)
    assert table[4] == (7, 2, -150.0, -1.2, 0.24, -4.5, 0.9)


def test_worst_rows():
    table = twopass_table.rows(twopass_table.read_samples(CASES / "twopass", 2))
    assert twopass_table.worst(table, 4)[:2] == (7, 2)
    assert twopass_table.worst(table, 6)[:2] == (3, 3)


def test_printed_table():
    done = subprocess.run([sys.executable, str(ROOT / "sweeps" / "twopass_table.py"), str(CASES / "twopass"), "2"],
                          capture_output=True, text=True, check=True)
    lines = done.stdout.splitlines()
    assert lines[-2] == "worst half-difference: -1.200 mV, 0.240 of the allowance (seed 7, integrator 2)"
    assert lines[-1] == "worst single pass: 5.100 mV, 0.944 of the allowance (seed 3, integrator 3)"
    assert sum(line.split()[:2] == ["7", "2"] for line in lines) == 1


def test_count_of_samples_checked():
    with pytest.raises(SystemExit, match="2 samples"):
        twopass_table.read_samples(CASES / "twopass", 5)


def test_failed_sample_rejected():
    with pytest.raises(SystemExit, match="no seed"):
        twopass_table.read_samples(CASES / "twopass_failed", 1)


def test_unreadable_figure_rejected(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("seed = 3\nhalf_err_int1_mv = nan-ish\n")
    with pytest.raises(SystemExit, match="unreadable figure"):
        twopass_table.read_sample(log)
