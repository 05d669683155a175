# ============================================================================
# post_common.py  -  shared steps of the bench post scripts
# ============================================================================

import os
import re
import sys
from pathlib import Path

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


def phase1_samples(folder: Path, name: str, vectors: int, start: float, count: int) -> list:
    """Each waveform of a wrdata file, read at count ends of phase 1 from start on.

    The file holds vectors columns: the waveforms first, the phase 1 line last.
    """
    data = measure.read_wrdata(folder / name, vectors)
    time, phase1 = data[:, 0], data[:, -1]
    level = 0.5 * (phase1.max() + phase1.min())
    ends = measure.window(measure.crossings(time, phase1, level, rising=False), start, count)
    return [measure.sample(time, data[:, column], ends) for column in range(1, vectors)]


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
