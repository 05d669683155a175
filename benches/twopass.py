# ============================================================================
# twopass.py  -  held levels from both vref polarities
# ============================================================================
# The held levels are read at the integrators' output nets, not through the
# test multiplexer, so one run of each polarity reads all three; tsel is 00
# and the pins stay at vcm.

import math
import os
import sys
from pathlib import Path

import testmode
import testmode_post
from post_common import command_bench, cpu_seconds
import measure
from model import errors

PASSES = {"plus": False, "minus": True}


def pass_figures(folder: Path) -> dict:
    time, waves = testmode_post.read_run(folder)
    level = testmode_post.logic_level(waves)
    (start, end), = testmode_post.cycles(time, waves["test"], level, 1)
    cycle = testmode_post.judge_cycle(time, waves, start, end, level)
    return {
        "held": testmode_post.held_direct(time, waves, cycle["read"]),
        "vref": cycle["vref"],
        "transfers": cycle["transfers"],
        "pulses_after_stop": cycle["pulses_after_stop"],
        "cpu_s": cpu_seconds(folder),
    }


def combine(plus: dict, minus: dict, params: errors.Parameters, simulated_us: float) -> dict:
    """Half the difference of the two passes, and the first pass alone, against the model.

    params is the error model of the netlist that both passes simulate. Each
    pass is predicted at its own vref, so the model's half-difference is the
    level that the tester compares with.
    """
    if not plus["vref"] > 0 > minus["vref"]:
        raise measure.MeasureError(f"vref is {plus['vref']:.4g} V and {minus['vref']:.4g} V, "
                                   "not of opposite signs in the two passes")
    high_model = errors.held_levels(params, plus["vref"], testmode_post.TRANSFERS)
    low_model = errors.held_levels(params, minus["vref"], testmode_post.TRANSFERS)
    result = {}
    for index in (1, 2, 3):
        predicted = 0.5 * (high_model[index - 1] - low_model[index - 1])
        high, low = plus["held"][index - 1], minus["held"][index - 1]
        half = 0.5 * (high - low) - predicted
        single = high - high_model[index - 1]
        result[f"predicted_int{index}_mv"] = 1e3 * predicted
        result[f"plus_int{index}_mv"] = 1e3 * high
        result[f"minus_int{index}_mv"] = 1e3 * low
        result[f"half_err_int{index}_mv"] = 1e3 * half
        result[f"single_err_int{index}_mv"] = 1e3 * single
        result[f"half_ratio_int{index}"] = abs(half) / testmode_post.allowance(predicted)
        result[f"single_ratio_int{index}"] = abs(single) / testmode_post.allowance(high_model[index - 1])
    result["half_ratio_max"] = max(result[f"half_ratio_int{index}"] for index in (1, 2, 3))
    result["single_ratio_max"] = max(result[f"single_ratio_int{index}"] for index in (1, 2, 3))
    result["transfers_min"] = min(plus["transfers"], minus["transfers"])
    result["transfers_max"] = max(plus["transfers"], minus["transfers"])
    result["pulses_after_stop"] = max(plus["pulses_after_stop"], minus["pulses_after_stop"])
    result["speed_s_per_us"] = (plus["cpu_s"] + minus["cpu_s"]) / (2 * simulated_us)
    for name, value in result.items():
        if not math.isfinite(value):
            raise measure.MeasureError(f"figure {name} is not a number")
    return result


def decks(folder: Path) -> list[Path]:
    return [testmode.prepare(folder / name, f"twopass: test cycle, {name} vref, outputs read directly",
                             (0, 0), swap)
            for name, swap in PASSES.items()]


def figures(folder: Path) -> dict:
    seed = os.environ.get("SIGNOFF_SEED", "")
    if not seed.isdigit():
        raise measure.MeasureError("SIGNOFF_SEED is not set: run the bench with mismatch samples")
    plus, minus = decks(folder)
    params = testmode.model_parameters()
    testmode.simulate([plus, minus])
    result = combine(pass_figures(plus), pass_figures(minus), params, testmode.STOP_US)
    return {"seed": int(seed)} | result


# --decks-only writes the decks and runs nothing, for the test of command decks
if __name__ == "__main__":
    sys.exit(command_bench(decks, figures))
