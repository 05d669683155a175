# ============================================================================
# testmode_post.py  -  held levels, charge transfers and held phases
# ============================================================================

import sys

import numpy as np

from post_common import main, measure, cpu_seconds
from model import ldi

READ_DELAY = 2e-6
ALLOWANCE  = 0.03
FLOOR      = 5e-3
TRANSFERS  = 64
SIM_US     = 67.0


def cycles(time, test, level):
    """Start and end of each high interval of test."""
    rises = measure.crossings(time, test, level, rising=True)
    falls = measure.crossings(time, test, level, rising=False)
    if len(rises) != 3 or len(falls) != 3 or np.any(falls <= rises):
        raise measure.MeasureError(f"expected three test cycles, saw {len(rises)} rises "
                                   f"and {len(falls)} falls")
    return list(zip(rises, falls))


def judge_cycle(time, columns, start, end, level):
    phase1, phase2, early1, early2, step, _, held, vref = columns
    p1_falls = measure.crossings(time, phase1, level, rising=False)
    p2_falls = measure.crossings(time, phase2, level, rising=False)
    inside = p1_falls[(p1_falls > start) & (p1_falls < end)]
    if len(inside) == 0:
        raise measure.MeasureError("no phase 1 inside a test cycle")
    step_at_fall = measure.sample(time, step, inside) > level
    transfers = int(step_at_fall.sum())

    # the stop is the end of the period of the 64th transfer; a clock that
    # runs on shows as more transfers and as pulses after the stop
    if transfers == 0:
        raise measure.MeasureError("no charge transfer in a test cycle")
    last_p1 = inside[step_at_fall][min(transfers, TRANSFERS) - 1]
    stop_candidates = p2_falls[p2_falls > last_p1]
    if len(stop_candidates) == 0:
        raise measure.MeasureError("no phase 2 after the last charge transfer")
    stop = stop_candidates[0]
    read = stop + READ_DELAY
    if read >= end:
        raise measure.MeasureError("test fell before the read")

    # any phase that rises between the stop and the end of the cycle
    after = 0
    for line in (phase1, phase2, early1, early2):
        rises = measure.crossings(time, line, level, rising=True)
        after += int(np.count_nonzero((rises > stop) & (rises < end)))
    return {
        "transfers": transfers,
        "pulses_after_stop": after,
        "held": float(measure.sample(time, held, np.array([read]))[0]),
        "vref": float(measure.sample(time, vref, np.array([read]))[0]),
    }


def figures(folder):
    data = measure.read_wrdata(folder / "testmode.txt", 8)
    time, columns = data[:, 0], data[:, 1:].T
    level = 0.5 * (columns[0].max() + columns[0].min())
    table = ldi.design()
    result = {}
    transfers, after = [], []
    for index, (start, end) in enumerate(cycles(time, columns[5], level), start=1):
        cycle = judge_cycle(time, columns, start, end, level)
        predicted = ldi.held_levels(table, cycle["vref"], TRANSFERS)[index - 1]
        error = cycle["held"] - predicted
        result[f"held_int{index}_mv"] = 1e3 * cycle["held"]
        result[f"predicted_int{index}_mv"] = 1e3 * predicted
        result[f"held_ratio_int{index}"] = abs(error) / max(ALLOWANCE * abs(predicted), FLOOR)
        result[f"transfers_int{index}"] = cycle["transfers"]
        transfers.append(cycle["transfers"])
        after.append(cycle["pulses_after_stop"])
    result["transfers_min"] = min(transfers)
    result["transfers_max"] = max(transfers)
    result["pulses_after_stop"] = max(after)
    result["speed_s_per_us"] = cpu_seconds(folder) / SIM_US
    return result


if __name__ == "__main__":
    sys.exit(main(figures))
