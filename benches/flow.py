# ============================================================================
# flow.py  -  sequencer through the stock OpenROAD flow
# ============================================================================

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import logic_common as logic
from post_common import ROOT, main
import measure

CONFIG   = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN   = "seq"
VARIANT  = "base"

DERATE_LINE = re.compile(r"^\s*set_timing_derate\s+-(early|late)\s+([0-9.]+)\s*$", re.M)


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

def run_flow(work: Path) -> None:
    # A parent make's flags (-n, -k, a job server) must not reach the flow.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    with log.open("w") as stream:
        command = ["make", "-C", str(flow_home()), f"DESIGN_CONFIG={CONFIG}",
                   f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}"]
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise measure.MeasureError(f"the flow stopped with code {result.returncode}, see {log}")


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def route_violations(logs: Path, reports: Path) -> float:
    if not (reports / "5_route_drc.rpt").is_file():
        raise measure.MeasureError(f"{reports / '5_route_drc.rpt'} is missing")
    path = logs / "5_2_route.json"
    return metric(read_json(path), "detailedroute__route__drc_errors", path)


def slacks(logs: Path) -> tuple[float, float]:
    path = logs / "6_report.json"
    metrics = read_json(path)
    return (metric(metrics, "finish__timing__setup__ws", path),
            metric(metrics, "finish__timing__hold__ws", path))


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
    values["setup_slack_ns"], values["hold_slack_ns"] = slacks(logs)
    values["derate_pct"] = derate_pct(results)

    # self-checking bench on the synthesized netlist
    netlist = results / "1_2_yosys.v"
    text = logic.icarus([*logic.cell_models(), netlist, logic.MODEL, logic.BENCH],
                        folder / "gates", "seq_tb_gates")
    for case in logic.misses(text):
        print(f"missed on gates: {case}", file=sys.stderr)
    values["gates_failures"] = logic.count(text, "failures", "seq_tb on gates")
    return values


if __name__ == "__main__":
    sys.exit(main(figures))
