# ============================================================================
# ota_loop_post.py  -  operating points solved without the fallback
# ============================================================================

import sys

from post_common import main, measure

FALLBACK = "Transient op started"


def fallbacks(folder):
    """Operating points of the run that ngspice solved by its transient fallback."""
    log = folder / "run.log"
    if not log.is_file():
        raise measure.MeasureError(f"{log} is missing")
    text = log.read_text()
    if "Doing analysis" not in text:
        raise measure.MeasureError(f"{log} holds no analysis")
    return {"op_fallbacks": text.count(FALLBACK)}


if __name__ == "__main__":
    sys.exit(main(fallbacks))
