# ============================================================================
# integ1_step_post.py  -  charge per clock of each branch, least squares
# ============================================================================

import sys

import numpy as np

from post_common import main, measure, cpu_seconds
from model import ldi

READ_LEAD = 3e-9
SKIP      = 2
SIM_US    = 12.1
COLUMNS   = ("p1e", "p2e", "v1", "vin", "v2", "v3", "vref", "step")

# branch, capacitor of the table, sign of its charge on V1
BRANCHES = (
    ("termination", "ct1",   -1),
    ("input",       "cin",   +1),
    ("coupling",    "c21",   -1),
    ("feedthrough", "cf1",   +1),
    ("test",        "ctest", +1),
)


def records(time, column):
    """One row a clock: V1 at the end of phase 1, and each branch's input.

    V1 is read 3 ns before the early phase 1 falls. The termination and the
    input are sampled at the end of the phase 2 before it, the coupling and
    the test charge at the end of phase 1, and the feedthrough moves with
    V3 from one read to the next.
    """
    level = 0.5 * (column["p1e"].max() + column["p1e"].min())
    ends1 = measure.crossings(time, column["p1e"], level, rising=False) - READ_LEAD
    ends2 = measure.crossings(time, column["p2e"], level, rising=False) - READ_LEAD
    if len(ends1) < 10:
        raise measure.MeasureError("too few clock periods in the record")
    before = np.array([ends2[ends2 < t][-1] if np.any(ends2 < t) else np.nan for t in ends1])
    keep = ~np.isnan(before)
    ends1, before = ends1[keep], before[keep]
    step = measure.sample(time, column["step"], ends1) > level
    v1 = measure.sample(time, column["v1"], ends1)
    v3 = measure.sample(time, column["v3"], ends1)
    regressors = np.column_stack([
        measure.sample(time, column["v1"], before),
        measure.sample(time, column["vin"], before),
        measure.sample(time, column["v2"], ends1),
        np.concatenate([[0.0], np.diff(v3)]),
        measure.sample(time, column["vref"], ends1) * step,
    ])
    change = np.concatenate([[0.0], np.diff(v1)])
    return change[SKIP:], regressors[SKIP:]


def solve(change, regressors):
    """Each branch's charge per clock over the integrating capacitor.

    change[n] = sum of sign times ratio times regressor; every regressor
    must move, or its ratio is not identified.
    """
    if regressors.shape[1] != len(BRANCHES) or len(change) != len(regressors):
        raise measure.MeasureError("record and branches do not agree")
    for index, (name, _, _) in enumerate(BRANCHES):
        if np.ptp(regressors[:, index]) < 1e-3:
            raise measure.MeasureError(f"the {name} branch's input never moves")
    signs = np.array([sign for _, _, sign in BRANCHES], dtype=float)
    fitted, _, rank, _ = np.linalg.lstsq(regressors * signs, change, rcond=None)
    if rank < len(BRANCHES):
        raise measure.MeasureError("the branches are not separable in this record")
    return {name: value for (name, _, _), value in zip(BRANCHES, fitted)}


def errors_pct(fitted, table):
    return {name: 100.0 * (fitted[name] / table.ratio(cap) - 1.0) for name, cap, _ in BRANCHES}


def figures(folder):
    data = measure.read_wrdata(folder / "integ1_step.txt", len(COLUMNS))
    column = {name: data[:, index] for index, name in enumerate(COLUMNS, start=1)}
    fitted = solve(*records(data[:, 0], column))
    errors = errors_pct(fitted, ldi.design())
    result = {f"ratio_err_{name}_pct": value for name, value in errors.items()}
    result["ratio_err_max_pct"] = max(abs(value) for value in errors.values())
    result["speed_s_per_us"] = cpu_seconds(folder) / SIM_US
    return result


if __name__ == "__main__":
    sys.exit(main(figures))
