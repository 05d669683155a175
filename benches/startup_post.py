# ============================================================================
# startup_post.py  -  settling of bias and output common mode
# ============================================================================

import sys

from post_common import main, measure

RAMP_END  = 2e-6
BIAS_BAND = 0.05
CM_BAND   = 0.020
BIASES    = ("vbp", "vbpc", "vbnc", "vbn", "vcmi")
OUTPUTS   = ("cm1", "cm2", "cm3")


def settle_us(data):
    """Latest settling time over the biases and the three output common modes.

    Each output common mode settles to within 20 mV of its own final value at
    the end of phase 1; its final distance from vcm is returned beside.
    """
    time, phase1 = data[:, 0], data[:, 1]
    level = 0.5 * (phase1.max() + phase1.min())
    ends = measure.crossings(time, phase1, level, rising=False)
    if len(ends) < 8:
        raise measure.MeasureError("too few clock periods to judge settling")
    samples = {name: measure.sample(time, data[:, column], ends)
               for column, name in enumerate(BIASES + ("vcm",) + OUTPUTS, start=2)}
    times = {}
    for name in BIASES:
        final = samples[name][-4:].mean()
        times[name] = _settled_at(ends, samples[name], final, BIAS_BAND * abs(final))
    offsets = {}
    for name in OUTPUTS:
        error = samples[name] - samples["vcm"]
        offsets[name] = 1e3 * abs(error[-4:].mean())
        times[name] = _settled_at(ends, error, error[-4:].mean(), CM_BAND)
    return measure.worst(times, lowest=False), measure.worst(offsets, lowest=False)[1]


def _settled_at(ends, values, final, band):
    try:
        return 1e6 * measure.settle_time(ends, values, final, band, RAMP_END)
    except measure.MeasureError:
        # still outside at the end: the whole record is the lower bound
        return (ends[-1] - RAMP_END) * 1e6


def figures(folder):
    result = {}
    for start in ("low", "high"):
        data = measure.read_wrdata(folder / f"startup_{start}.txt", 10)
        (_, result[f"settle_{start}_us"]), result[f"cm_offset_{start}_mv"] = settle_us(data)
    result["settle_us"] = max(result["settle_low_us"], result["settle_high_us"])
    return result


if __name__ == "__main__":
    sys.exit(main(figures))
