# ============================================================================
# startup_post.py  -  settling of bias and output common mode
# ============================================================================

import sys

import numpy as np

from post_common import main, measure

RAMP_END  = 2e-6
READ_LEAD = 3e-9
BIAS_BAND = 0.05
CM_BAND   = 0.020
BIASES    = ("vbp", "vbpc", "vbnc", "vbn", "vcmi")
OUTPUTS   = ("int1", "int2", "int3")
COLUMNS   = ("p1e", "p2e") + BIASES + ("vcm",) + OUTPUTS


def settle_us(data):
    """Latest settling time, and each output's static common-mode error.

    Biases settle to within 5 % of their final value, read at the end of
    phase 1. Each output's common mode is read against vcm 3 ns before each
    early phase falls, and settles once both readings stay within 20 mV of
    vcm. The static error is the worse of the two phases over the last four
    periods, signed.
    """
    time = data[:, 0]
    column = {name: data[:, index] for index, name in enumerate(COLUMNS, start=1)}
    level = 0.5 * (column["p1e"].max() + column["p1e"].min())
    reads = [measure.crossings(time, column[line], level, rising=False) - READ_LEAD
             for line in ("p1e", "p2e")]
    if min(len(r) for r in reads) < 8:
        raise measure.MeasureError("too few clock periods to judge settling")

    times = {}
    for name in BIASES:
        values = measure.sample(time, column[name], reads[0])
        final = values[-4:].mean()
        times[name] = _settled_at(reads[0], values, final, BIAS_BAND * abs(final))

    static = {}
    for name in OUTPUTS:
        settled, errors = [], []
        for at in reads:
            error = measure.sample(time, column[name] - column["vcm"], at)
            settled.append(_settled_at(at, error, 0.0, CM_BAND))
            errors.append(error[-4:].mean())
        times[name] = max(settled)
        static[name] = max(errors, key=abs)
    return measure.worst(times, lowest=False), static


def _settled_at(ends, values, final, band):
    try:
        return 1e6 * measure.settle_time(ends, values, final, band, RAMP_END)
    except measure.MeasureError:
        # still outside at the end: the whole record is the lower bound
        return (ends[-1] - RAMP_END) * 1e6


def figures(folder):
    result = {}
    worst_cm = {}
    for start in ("low", "high"):
        data = measure.read_wrdata(folder / f"startup_{start}.txt", len(COLUMNS))
        (_, result[f"settle_{start}_us"]), static = settle_us(data)
        for name, error in static.items():
            worst_cm[name] = max(worst_cm.get(name, 0.0), abs(error))
    for name, error in worst_cm.items():
        result[f"cm_err_{name}_mv"] = 1e3 * error
    result["cm_err_max_mv"] = 1e3 * max(worst_cm.values())
    result["settle_us"] = max(result["settle_low_us"], result["settle_high_us"])
    return result


if __name__ == "__main__":
    sys.exit(main(figures))
