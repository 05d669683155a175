# ============================================================================
# flow.py  -  sequencer through the stock OpenROAD flow
# ============================================================================

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "verif"))

import logic_common as logic
from post_common import ROOT, main
import measure

CONFIG   = ROOT / "flow" / "config.mk"
SLACK    = ROOT / "flow" / "slack.tcl"
CORNERS  = ("slow", "fast")
PLATFORM = "ihp-sg13g2"
DESIGN   = "seq"
VARIANT  = "base"

DERATE_LINE = re.compile(r"^\s*set_timing_derate\s+-(early|late)\s+([0-9.]+)\s*$", re.M)
SLACK_LINE  = re.compile(r"^corner_slack\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


def flow_home() -> Path:
    value = os.environ.get("FLOW_HOME")
    if not value or not (Path(value) / "Makefile").is_file():
        raise measure.MeasureError("FLOW_HOME does not name the OpenROAD flow")
    return Path(value)


def read_json(path: Path) -> dict:
    if not path.is_file():
        raise measure.MeasureError(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise measure.MeasureError(f"{path} does not parse: {error}") from error


def metric(metrics: dict, key: str, source: Path) -> float:
    value = metrics.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise measure.MeasureError(f"{source} has no number under {key}")
    return float(value)


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def flow_make(work: Path, log: Path, *targets: str) -> None:
    # A parent make's flags (-n, -k, a job server) must not reach the flow.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    work.mkdir(parents=True, exist_ok=True)
    with log.open("w") as stream:
        command = ["make", "-C", str(flow_home()), f"DESIGN_CONFIG={CONFIG}",
                   f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}", *targets]
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise measure.MeasureError(f"the flow stopped with code {result.returncode}, see {log}")


def run_flow(work: Path) -> None:
    flow_make(work, work / "flow.log")


def corner_slacks(work: Path) -> str:
    """The slack script's output, run on the finished block."""
    log = work / "slack.log"
    flow_make(work, log, "run", f"RUN_SCRIPT={SLACK}")
    return log.read_text()


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def route_violations(logs: Path, reports: Path) -> float:
    if not (reports / "5_route_drc.rpt").is_file():
        raise measure.MeasureError(f"{reports / '5_route_drc.rpt'} is missing")
    path = logs / "5_2_route.json"
    return metric(read_json(path), "detailedroute__route__drc_errors", path)


def slacks(text: str) -> dict[str, float]:
    """Worst setup and hold slack in ns at each corner; both corners must be there."""
    found = {}
    for name, setup, hold in SLACK_LINE.findall(text):
        try:
            found[name] = (1e9 * float(setup), 1e9 * float(hold))
        except ValueError as error:
            raise measure.MeasureError(f"unreadable slack of corner {name}") from error
        if not all(map(math.isfinite, found[name])):
            raise measure.MeasureError(f"slack of corner {name} is not a number")
    values = {}
    for name in CORNERS:
        if name not in found:
            raise measure.MeasureError(f"no slack for the {name} corner")
        values[f"setup_slack_{name}_ns"], values[f"hold_slack_{name}_ns"] = found[name]
    values["setup_slack_ns"] = min(values[f"setup_slack_{name}_ns"] for name in CORNERS)
    values["hold_slack_ns"] = min(values[f"hold_slack_{name}_ns"] for name in CORNERS)
    return values


def derate_pct(results: Path) -> float:
    """Smaller of the early and late derates that the final SDC holds."""
    path = results / "6_final.sdc"
    if not path.is_file():
        raise measure.MeasureError(f"{path} is missing")
    factors = dict(DERATE_LINE.findall(path.read_text()))
    if set(factors) != {"early", "late"}:
        raise measure.MeasureError(f"{path} lacks an early or a late set_timing_derate")
    return round(100 * min(1 - float(factors["early"]), float(factors["late"]) - 1), 6)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def figures(folder: Path) -> dict:
    work = folder / "orfs"
    run_flow(work)
    logs    = work / "logs" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    results = work / "results" / PLATFORM / DESIGN / VARIANT

    values = {"route_violations": route_violations(logs, reports)}
    values.update(slacks(corner_slacks(work)))
    values["derate_pct"] = derate_pct(results)

    # self-checking bench on the synthesized netlist
    netlist = results / "1_2_yosys.v"
    text = logic.icarus([*logic.cell_models(), netlist, logic.MODEL, logic.BENCH],
                        folder / "gates", "seq_tb_gates")
    for case in logic.misses(text):
        print(f"missed on gates: {case}", file=sys.stderr)
    values["gates_failures"] = logic.count(text, "failures", "seq_tb on gates")

    # reset from unknown on the synthesized netlist, where no default branch
    # of the RTL can hide a register left out of the reset
    text = logic.icarus([*logic.cell_models(), netlist, logic.RESET_BENCH],
                        folder / "gates_reset", "seq_reset_tb_gates")
    values["gates_unknown_outputs"] = logic.count(text, "unknown_outputs", "seq_reset_tb on gates")
    return values


if __name__ == "__main__":
    sys.exit(main(figures))
