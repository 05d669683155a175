# ============================================================================
# logic_bench.py  -  sequencer RTL against its reference model
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import logic_common as logic
from post_common import main


def figures(folder):
    text = logic.icarus([logic.RTL, logic.MODEL, logic.BENCH], folder, "seq_tb")
    for case in logic.misses(text):
        print(f"missed: {case}", file=sys.stderr)
    return {"failures": logic.count(text, "failures", "seq_tb")}


if __name__ == "__main__":
    sys.exit(main(figures))
