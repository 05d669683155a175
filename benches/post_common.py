# ============================================================================
# post_common.py  -  shared steps of the bench post scripts
# ============================================================================

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402

CPU_LINE = re.compile(r"^cpu_s = ([0-9.eE+-]+)$")


def run_dir() -> Path:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def cpu_seconds(folder: Path) -> float:
    """CPU time that the deck printed into the run's log."""
    log = folder / "run.log"
    if not log.is_file():
        raise measure.MeasureError(f"{log} is missing")
    times = [float(m.group(1)) for line in log.read_text().splitlines()
             if (m := CPU_LINE.match(line.strip()))]
    if not times:
        raise measure.MeasureError(f"{log} has no CPU time")
    return times[-1]


READ_LEAD = 3e-9


def _edges(time, line, rising):
    level = 0.5 * (line.max() + line.min())
    return measure.crossings(time, line, level, rising=rising)


def output_reads(folder: Path, name: str, waves: int, start: float, count: int) -> tuple[list, list]:
    """Each waveform read where integrators 1 and 3 hold valid outputs.

    The wrdata file holds the waveforms, then the early phase 1 line, then
    the phase 2 line. The first reads come 3 ns before each of count falls
    of the early phase 1 from start on, ahead of the kick that the opening
    top-plate switches give. The second come in the middle of the phase 2
    that follows each, where a later stage may sample the held output.
    """
    data = measure.read_wrdata(folder / name, waves + 2)
    time, early1, phase2 = data[:, 0], data[:, waves + 1], data[:, waves + 2]
    ends = measure.window(_edges(time, early1, rising=False), start, count)
    rises, falls = _edges(time, phase2, rising=True), _edges(time, phase2, rising=False)
    middles = []
    for end in ends:
        rise = rises[rises > end]
        if not len(rise):
            raise measure.MeasureError("no phase 2 after the last read")
        fall = falls[falls > rise[0]]
        if not len(fall):
            raise measure.MeasureError("phase 2 does not end after the last read")
        middles.append(0.5 * (rise[0] + fall[0]))
    edge_reads = [measure.sample(time, data[:, column], ends - READ_LEAD)
                  for column in range(1, waves + 1)]
    middle_reads = [measure.sample(time, data[:, column], np.array(middles))
                    for column in range(1, waves + 1)]
    return edge_reads, middle_reads


# ----------------------------------------------------------------------------
# SPICE levels of a command deck
# ----------------------------------------------------------------------------

LEVELS       = ROOT / "spice" / "levels.sp"
LEVEL_LINE   = re.compile(r"^\.include\s+\$ROOT/(\S+)$", re.I)
SUBCKT_LINE  = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)


def subcircuits(path: Path) -> set[str]:
    """Names, in lower case, of the subcircuits that a SPICE file defines."""
    if not path.is_file():
        raise measure.MeasureError(f"{path} is missing")
    return {name.lower() for name in SUBCKT_LINE.findall(path.read_text())}


def level_files() -> list[Path]:
    """The files that spice/levels.sp includes, in its order."""
    files = []
    for number, line in enumerate(LEVELS.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = LEVEL_LINE.match(line)
        if not match:
            raise measure.MeasureError(f"{LEVELS}:{number}: not an include of a level: {line}")
        files.append(ROOT / match[1])
    if not files:
        raise measure.MeasureError(f"{LEVELS} includes no level")
    return files


def command_levels(netlist: Path) -> list[Path]:
    """The level files that a command deck includes after its netlist.

    A file that defines any subcircuit of the netlist is left out whole,
    since ngspice keeps the first definition of a name and only warns.
    """
    defined = subcircuits(netlist)
    return [path for path in level_files() if not subcircuits(path) & defined]


def report(figures: dict[str, float]) -> None:
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(body) -> int:
    try:
        report(body(run_dir()))
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def command_bench(decks, figures) -> int | str:
    """Entry point of a command bench: --decks-only writes its decks and runs nothing."""
    if sys.argv[1:] == ["--decks-only"]:
        def write_only(folder):
            decks(folder)
            return {}
        return main(write_only)
    if sys.argv[1:]:
        return f"usage: {sys.argv[0]} [--decks-only]"
    return main(figures)
