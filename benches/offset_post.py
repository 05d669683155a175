# ============================================================================
# offset_post.py  -  differential output 5 us after the ramp
# ============================================================================

import sys

from post_common import main, measure, READ_LEAD

READ_AT = 7e-6
SAMPLES = 4


def figures(folder):
    """Mean of the last reads before READ_AT, each 3 ns ahead of the early phase 1's fall."""
    data = measure.read_wrdata(folder / "offset.txt", 2)
    time, out, early1 = data.T
    level = 0.5 * (early1.max() + early1.min())
    ends = measure.crossings(time, early1, level, rising=False)
    last = ends[ends <= READ_AT][-SAMPLES:]
    if len(last) < SAMPLES:
        raise measure.MeasureError("too few clock periods before the read")
    return {
        "vout_diff_mv": 1e3 * measure.sample(time, out, last - READ_LEAD).mean(),
    }


if __name__ == "__main__":
    sys.exit(main(figures))
