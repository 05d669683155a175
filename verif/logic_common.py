# ============================================================================
# logic_common.py  -  Icarus runs shared by the logic benches
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from post_common import ROOT
import measure

RTL         = ROOT / "rtl" / "seq.sv"
MODEL       = ROOT / "verif" / "seq_model.sv"
BENCH       = ROOT / "verif" / "seq_tb.sv"
RESET_BENCH = ROOT / "verif" / "seq_reset_tb.sv"


def cell_models() -> list[Path]:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise measure.MeasureError("PDK_ROOT is not set")
    folder = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / "sg13g2_udp.v", folder / "sg13g2_stdcell.v"]
    for path in models:
        if not path.is_file():
            raise measure.MeasureError(f"{path} is missing")
    return models


def run(command: list, log: Path, folder: Path) -> str:
    result = subprocess.run([str(part) for part in command], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise measure.MeasureError(f"{command[0]} stopped with code {result.returncode}, see {log}")
    return result.stdout


def icarus(sources: list[Path], folder: Path, name: str) -> str:
    """Compile and run one bench, and return what the simulation printed."""
    folder.mkdir(parents=True, exist_ok=True)
    for path in sources:
        if not path.is_file():
            raise measure.MeasureError(f"{path} is missing")
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", image, *sources], folder / f"{name}_compile.log", folder)
    return run(["vvp", "-n", image], folder / f"{name}.log", folder)


def count(text: str, name: str, source: str) -> int:
    values = re.findall(rf"^{re.escape(name)} = (\d+)$", text, re.M)
    if len(values) != 1:
        raise measure.MeasureError(f"{source} printed {len(values)} lines of {name}")
    return int(values[0])


def misses(text: str) -> list[str]:
    return re.findall(r"^missed: (.*)$", text, re.M)
