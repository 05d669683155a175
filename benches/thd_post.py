# ============================================================================
# thd_post.py  -  harmonic distortion from clock-rate samples
# ============================================================================

import sys

from post_common import main, measure, cpu_seconds

START   = 12e-6
SAMPLES = 160
CYCLES  = 2
SIM_US  = 52.0


def figures(folder):
    data = measure.read_wrdata(folder / "thd.txt", 3)
    time, out, source, phase1 = data.T
    level = 0.5 * (phase1.max() + phase1.min())
    ends = measure.window(measure.crossings(time, phase1, level, rising=False), START, SAMPLES)
    samples = measure.sample(time, out, ends)
    return {
        "thd_dbc": measure.thd_dbc(samples, CYCLES),
        "out_vppd": 2.0 * abs(measure.tone(samples, CYCLES)),
        "speed_s_per_us": cpu_seconds(folder) / SIM_US,
    }


if __name__ == "__main__":
    sys.exit(main(figures))
