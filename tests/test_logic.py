# ============================================================================
# test_logic.py  -  sequencer benches and flow report parsing
# ============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "verif"))
sys.path.insert(0, str(ROOT / "flow"))

import flow          # noqa: E402
import logic_common  # noqa: E402
import measure  # noqa: E402

FAULT = ROOT / "tests" / "faults" / "step_count_early.patch"


def _bench(rtl: Path, folder: Path) -> str:
    return logic_common.icarus([rtl, logic_common.MODEL, logic_common.BENCH], folder, "seq_tb")


# ----------------------------------------------------------------------------
# Icarus benches
# ----------------------------------------------------------------------------

def test_bench_passes_on_rtl(tmp_path):
    text = _bench(logic_common.RTL, tmp_path)
    assert logic_common.count(text, "failures", "seq_tb") == 0
    assert logic_common.misses(text) == []


def test_reset_test_passes_on_rtl(tmp_path):
    text = logic_common.icarus([logic_common.RTL, logic_common.RESET_BENCH], tmp_path, "reset")
    assert logic_common.count(text, "unknown_outputs", "reset") == 0


def test_bench_catches_planted_fault(tmp_path):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(logic_common.RTL, copy / "rtl")
    subprocess.run(["git", "apply", str(FAULT)], cwd=copy, check=True)
    text = _bench(copy / "rtl" / "seq.sv", tmp_path / "run")
    assert logic_common.count(text, "failures", "seq_tb") > 0
    assert any(case.startswith("full cycle") for case in logic_common.misses(text))


def test_count_needs_exactly_one_line():
    with pytest.raises(measure.MeasureError):
        logic_common.count("nothing here\n", "failures", "bench")
    with pytest.raises(measure.MeasureError):
        logic_common.count("failures = 1\nfailures = 2\n", "failures", "bench")


# ----------------------------------------------------------------------------
# Flow reports
# ----------------------------------------------------------------------------

def test_derate_from_final_sdc(tmp_path):
    (tmp_path / "6_final.sdc").write_text(
        "create_clock -name clk -period 250.0\n"
        "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n")
    assert flow.derate_pct(tmp_path) == pytest.approx(5.0)


def test_derate_missing_fails(tmp_path):
    (tmp_path / "6_final.sdc").write_text("set_timing_derate -late 1.0500\n")
    with pytest.raises(measure.MeasureError):
        flow.derate_pct(tmp_path)
    (tmp_path / "6_final.sdc").unlink()
    with pytest.raises(measure.MeasureError):
        flow.derate_pct(tmp_path)


def test_slack_of_each_corner():
    text = ("noise\ncorner_slack slow 1.9764875958117045e-7 6.164571075828462e-10\n"
            "corner_slack fast 1.9888996405370563e-7 9.601838768524829e-11\n")
    values = flow.slacks(text)
    assert values["setup_slack_slow_ns"] == pytest.approx(197.6488, abs=1e-3)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.0960, abs=1e-3)
    # the worst of the two, whichever corner holds it
    assert values["setup_slack_ns"] == pytest.approx(197.6488, abs=1e-3)
    assert values["hold_slack_ns"] == pytest.approx(0.0960, abs=1e-3)
    swapped = text.replace("slow", "other").replace("fast", "slow").replace("other", "fast")
    assert flow.slacks(swapped)["hold_slack_ns"] == pytest.approx(0.0960, abs=1e-3)
    assert flow.slacks(swapped)["hold_slack_slow_ns"] == pytest.approx(0.0960, abs=1e-3)


def test_slack_missing_corner_or_unparsed_fails():
    with pytest.raises(measure.MeasureError):
        flow.slacks("corner_slack slow 1e-7 1e-10\n")
    with pytest.raises(measure.MeasureError):
        flow.slacks("corner_slack slow 1e-7 nan-ish\ncorner_slack fast 1e-7 1e-10\n")
    with pytest.raises(measure.MeasureError):
        flow.slacks("")


def test_route_violations_need_drc_report(tmp_path):
    (tmp_path / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 0}')
    with pytest.raises(measure.MeasureError):
        flow.route_violations(tmp_path, tmp_path)
    (tmp_path / "5_route_drc.rpt").write_text("")
    assert flow.route_violations(tmp_path, tmp_path) == 0
