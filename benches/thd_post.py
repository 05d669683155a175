# ============================================================================
# thd_post.py  -  harmonic distortion from clock-rate samples
# ============================================================================

import sys

from post_common import main, measure, cpu_seconds, output_reads

START   = 12e-6
SAMPLES = 160
CYCLES  = 2
SIM_US  = 52.25


def figures(folder):
    (samples, _), _ = output_reads(folder, "thd.txt", 2, START, SAMPLES)
    return {
        "thd_dbc": measure.thd_dbc(samples, CYCLES),
        "out_vppd": 2.0 * abs(measure.tone(samples, CYCLES)),
        "speed_s_per_us": cpu_seconds(folder) / SIM_US,
    }


if __name__ == "__main__":
    sys.exit(main(figures))
