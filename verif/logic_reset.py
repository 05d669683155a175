# ============================================================================
# logic_reset.py  -  sequencer outputs after reset from unknown
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import logic_common as logic
from post_common import main


def figures(folder):
    text = logic.icarus([logic.RTL, logic.RESET_BENCH], folder, "seq_reset_tb")
    return {"unknown_outputs": logic.count(text, "unknown_outputs", "seq_reset_tb")}


if __name__ == "__main__":
    sys.exit(main(figures))
