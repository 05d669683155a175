# ============================================================================
# thd_post.py  -  harmonic distortion from clock-rate samples
# ============================================================================

import sys

from post_common import main, measure, cpu_seconds, phase1_samples

START   = 12e-6
SAMPLES = 160
CYCLES  = 2
SIM_US  = 52.0


def figures(folder):
    samples, _ = phase1_samples(folder, "thd.txt", 3, START, SAMPLES)
    return {
        "thd_dbc": measure.thd_dbc(samples, CYCLES),
        "out_vppd": 2.0 * abs(measure.tone(samples, CYCLES)),
        "speed_s_per_us": cpu_seconds(folder) / SIM_US,
    }


if __name__ == "__main__":
    sys.exit(main(figures))
