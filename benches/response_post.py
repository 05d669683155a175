# ============================================================================
# response_post.py  -  gain error and attenuation from clock-rate samples
# ============================================================================

import sys

import numpy as np

from post_common import main, measure, cpu_seconds, output_reads
from model import ldi

START    = 22e-6
SAMPLES  = 40
CYCLES   = {"100k": 1, "600k": 6}
SIM_US   = 32.25


def figures(folder):
    (out, source), (held, held_source) = output_reads(folder, "response.txt", 2, START, SAMPLES)
    result = response_figures(out, source, cpu_seconds(folder))
    held_figures = response_figures(held, held_source, 0.0)
    result["gain_100k_phase2_db"] = held_figures["gain_100k_db"]
    result["gain_err_100k_phase2_db"] = held_figures["gain_err_100k_db"]
    return result


def response_figures(out, source, cpu):
    gains = {}
    for name, cycles in CYCLES.items():
        input_amp = abs(measure.tone(source, cycles))
        if input_amp == 0.0:
            raise measure.MeasureError(f"no {name} tone at the input")
        gains[name] = 20.0 * np.log10(abs(measure.tone(out, cycles)) / input_amp)
    ideal = ldi.gain_db(ldi.design(), [100e3])[0]
    return {
        "gain_100k_db": gains["100k"],
        "gain_err_100k_db": gains["100k"] - ideal,
        "atten_600k_db": gains["100k"] - gains["600k"],
        "speed_s_per_us": cpu / SIM_US,
    }


if __name__ == "__main__":
    sys.exit(main(figures))
