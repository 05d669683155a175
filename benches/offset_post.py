# ============================================================================
# offset_post.py  -  differential output 5 us after the ramp
# ============================================================================

import sys

from post_common import main, measure

READ_AT = 7e-6
SAMPLES = 4


def figures(folder):
    data = measure.read_wrdata(folder / "offset.txt", 2)
    time, out, phase1 = data.T
    level = 0.5 * (phase1.max() + phase1.min())
    ends = measure.crossings(time, phase1, level, rising=False)
    last = ends[ends <= READ_AT][-SAMPLES:]
    if len(last) < SAMPLES:
        raise measure.MeasureError("too few clock periods before the read")
    return {
        "vout_diff_mv": 1e3 * measure.sample(time, out, last).mean(),
    }


if __name__ == "__main__":
    sys.exit(main(figures))
