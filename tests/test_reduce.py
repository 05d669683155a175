# ============================================================================
# test_reduce.py  -  merged fingers of an extracted netlist
# ============================================================================

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import reduce  # noqa: E402

CASES = ROOT / "tests" / "cases" / "reduce"


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if "sg13_lv" in line}


def test_fingers_merge_and_take_schematic_names():
    found = devices(reduce.reduce((CASES / "extracted.spice").read_text(),
                                  (CASES / "schematic.spice").read_text()))
    assert sorted(found) == ["XMN", "XMP"]
    fields = found["XMN"].split()
    assert fields[1:5] == ["out", "in", "vss", "vss"]
    values = dict(re.findall(r"(\w+)=(\S+)", found["XMN"]))
    assert float(values["w"]) == 6e-6 and values["ng"] == "2"
    assert abs(float(values["ad"]) - 1.59e-12) < 1e-18        # the out side of both fingers
    assert abs(float(values["as"]) - 1.14e-12) < 1e-18


def test_capacitances_kept_and_names_left_without_schematic():
    text = reduce.reduce((CASES / "extracted.spice").read_text())
    assert "Cw0 in out 1.5e-15" in text
    assert sorted(devices(text)) == ["X0", "X4"]
