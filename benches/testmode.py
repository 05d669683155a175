# ============================================================================
# testmode.py  -  test mode, one ngspice run for each integrator
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import testmode_post
from post_common import ROOT, command_bench, command_levels
import measure
from model import capacitors, errors

SEQUENCER = ROOT / "build" / "logic" / "seq.vvp"
STOP_US   = 22.5

# tsel bits (sel0, sel1) that route each integrator to the pins
SELECT = {1: (1, 0), 2: (0, 1), 3: (1, 1)}

NGSPICE_ERROR = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"unable to open|no such command|undefined parameter|too (few|many) parameters|"
    r"redefinition of \.subckt|unknown subckt|could not find", re.I)


def signoff_file(name: str) -> Path:
    value = os.environ.get(name)
    if not value:
        raise measure.MeasureError(f"{name} is not set")
    path = Path(value)
    if not path.is_file():
        raise measure.MeasureError(f"{name} names {path}, which is missing")
    return path


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def deck_text(title: str, select: tuple[int, int], swap: bool = False) -> str:
    header, netlist = signoff_file("SIGNOFF_HEADER"), signoff_file("SIGNOFF_NETLIST")
    includes = [header, netlist, *command_levels(netlist),
                ROOT / "spice" / "seq_io.sp", ROOT / "benches" / "fixture.sp",
                ROOT / "benches" / "testmode_cycle.sp"]
    nodes = dict.fromkeys(re.findall(r"v\([^)]+\)", " ".join(testmode_post.VECTORS.values())))
    lines = [f"* {title}"]
    lines += [f'.include "{path}"' for path in includes]
    lines += [f".param sel0={select[0]} sel1={select[1]}", ""]
    lines += ["* reltol 1e-3 halves the run time; held levels are judged to 3 %.",
              "* No node has a shunt. In the hold the nodes without a DC path by design are",
              "* each integrator's virtual grounds and its branches' top and bottom plates,",
              "* every switch being open; their charge is what the bench judges. The cycle of",
              "* integrator 2 once stopped on a timestep too small as mux_en rose at ff, 1.32 V",
              "* and -20 C, and a 1 Tohm shunt on every node let it through (design note",
              "* 2.15). With the outputs damped in the hold (design note 1.11) the cycle runs",
              "* through without it at that corner, and the node behind the stop was not found.",
              ".options method=gear reltol=1e-3 num_threads=1",
              ".save " + " ".join(nodes),
              ".control"]
    if swap:
        lines += ["* vrefp and vrefn swapped",
                  "let wave_p = @vrns[pwl]", "let wave_n = @vrps[pwl]",
                  "alter @vrps[pwl] = wave_p", "alter @vrns[pwl] = wave_n"]
    lines += ["* bridges see an edge only at an analog time point, so the step stays short",
              f"tran 5n {STOP_US}u 0 5n uic",
              f"wrdata {testmode_post.WAVEFORMS} " + " ".join(testmode_post.VECTORS.values()),
              f"shell python3 {ROOT}/benches/cpu_time.py",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def prepare(folder: Path, title: str, select: tuple[int, int], swap: bool = False) -> Path:
    """A run folder with its deck and the sequencer under a lower-case relative name."""
    if not SEQUENCER.is_file():
        raise measure.MeasureError(f"{SEQUENCER} is missing: run make logic")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck_text(title, select, swap))
    link = folder / "seq.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(SEQUENCER)
    return folder


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(folders: list[Path]) -> None:
    """Run every folder's deck at once, one ngspice each, and fail on any error."""
    started = []
    for folder in folders:
        with open(folder / "run.log", "wb") as out, open(folder / "err.log", "wb") as err:
            started.append(subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", "deck.sp"], cwd=folder,
                                            stdin=subprocess.DEVNULL, stdout=out, stderr=err))
    codes = [process.wait() for process in started]
    problems = []
    for folder, code in zip(folders, codes):
        if code != 0:
            problems.append(f"{folder.name}: ngspice exited with {code}")
        for name in ("run.log", "err.log"):
            for line in (folder / name).read_text(errors="replace").splitlines():
                if NGSPICE_ERROR.search(line):
                    problems.append(f"{folder.name}/{name}: {line.strip()[:160]}")
                    break
    if problems:
        raise measure.MeasureError("; ".join(problems))


def decks(folder: Path) -> list[Path]:
    return [prepare(folder / f"int{index}", f"testmode: test cycle with integrator {index} selected", select)
            for index, select in SELECT.items()]


def model_parameters() -> errors.Parameters:
    """The error model of the capacitors that this run simulates.

    Ratios and vref set the held levels to well within 3 %, so the OTA terms
    stay ideal and no block run is needed here.
    """
    try:
        return errors.Parameters(capacitors.ratio_table(capacitors.read_halves(signoff_file("SIGNOFF_NETLIST"))))
    except ValueError as error:
        raise measure.MeasureError(f"error model: {error}") from None


def figures(folder: Path) -> dict:
    folders = decks(folder)
    params = model_parameters()
    simulate(folders)
    runs = [testmode_post.run_figures(run, index, params) for index, run in zip(SELECT, folders)]
    return testmode_post.bench_figures(runs, STOP_US)


# --decks-only writes the decks and runs nothing, for the test of command decks
if __name__ == "__main__":
    sys.exit(command_bench(decks, figures))
