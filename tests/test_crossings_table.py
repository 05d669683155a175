# ============================================================================
# test_crossings_table.py  -  printing of the crossings run
# ============================================================================

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sweeps"))

import crossings_table  # noqa: E402


def _folder(tmp_path, status="fail"):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "ota_sat_margin,tt,58.05,mV,extracted\n"
        "ota_sat_margin,ss_1v08_85,13.1,mV,extracted\n"
        "ota_sat_margin,ff_1v32_m20,57.0,mV,extracted\n")
    (tmp_path / "report.json").write_text(json.dumps({
        "verdict": "SIGNOFF FAIL",
        "checks": {"spec": {"items": [{"name": "ota_sat_margin", "status": status}]}}}))
    return tmp_path


def test_prints_crossing_values_and_signoffs_status(tmp_path):
    values, status, verdict = crossings_table.read(_folder(tmp_path))
    lines = crossings_table.table(values, status)
    row = [line for line in lines if line.startswith("| ota_sat_margin")][0]
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    # the tt value is not a crossing and stays out; a corner with no value says so
    assert cells == ["ota_sat_margin", "57.0 mV", "13.1 mV", "not run", "not run", "not run", "fail"]
    assert verdict == "SIGNOFF FAIL"


def test_missing_report_fails(tmp_path):
    folder = _folder(tmp_path)
    (folder / "report.json").unlink()
    with pytest.raises(SystemExit):
        crossings_table.read(folder)


def test_report_without_spec_check_fails(tmp_path):
    folder = _folder(tmp_path)
    (folder / "report.json").write_text(json.dumps({"verdict": "SIGNOFF ERROR", "checks": {}}))
    with pytest.raises(SystemExit):
        crossings_table.read(folder)
