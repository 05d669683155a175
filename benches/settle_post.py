# ============================================================================
# settle_post.py  -  branch and integrator settling errors
# ============================================================================

import sys

import numpy as np

from post_common import main, measure

SWING    = 0.72
FROM     = 5e-6
STEP_AT  = 6.56e-6
MIN_STEP = 5e-3
BEFORE_EDGE = 3e-9


def branch_error_pct(data):
    """Worst residual 3 ns before the top plate opens, in percent of the full swing.

    Settled, the differential voltage across the capacitors is 0 at the end
    of phase 1 (both plates at vcmi and vcm) and minus the swing at the end of
    phase 2, since the 500 ohm source then carries no current.
    """
    time, across, early1, early2 = data.T
    level = 0.5 * (early1.max() + early1.min())
    errors = []
    for phase, settled in ((early1, 0.0), (early2, -SWING)):
        ends = measure.crossings(time, phase, level, rising=False)
        ends = ends[ends >= FROM]
        if len(ends) < 4:
            raise measure.MeasureError("too few phases after the bias settled")
        errors.append(np.abs(measure.sample(time, across, ends - BEFORE_EDGE) - settled).max())
    return 100.0 * max(errors) / SWING


def integrator_error_pct(time, phase, early, other_early, out):
    """Movement during the hold phase over the step made in the integrating phase.

    The output is read at the start of its integrating phase, 3 ns before its
    early phase falls and 3 ns before the hold phase's early phase falls, so
    both reads come ahead of the kick that the top-plate switches give as
    they open. The early lead reaches 3.45 ns at ss, 1.08 V, 85 C, so a read
    timed from the main phases would land inside that kick. Of the
    integrating phases after the input step, the one with the largest step
    is judged.
    """
    level = 0.5 * (phase.max() + phase.min())
    starts = measure.crossings(time, phase, level, rising=True)
    ends = measure.crossings(time, early, level, rising=False)
    hold_ends = measure.crossings(time, other_early, level, rising=False)
    starts = starts[starts > STEP_AT]
    if len(starts) < 2:
        raise measure.MeasureError("too few phases after the step")
    judged = []
    for start, following in zip(starts[:-1], starts[1:]):
        end = ends[(ends > start) & (ends < following)]
        hold_end = hold_ends[(hold_ends > start) & (hold_ends < following)]
        if len(end) != 1 or len(hold_end) != 1:
            raise measure.MeasureError("phase edges out of order")
        at = np.array([start, end[0] - BEFORE_EDGE, hold_end[0] - BEFORE_EDGE])
        begin_v, end_v, next_v = measure.sample(time, out, at)
        judged.append((abs(end_v - begin_v), abs(next_v - end_v)))
    step, residual = max(judged)
    if step < MIN_STEP:
        raise measure.MeasureError("the integrator did not move on the step")
    return 100.0 * residual / step


def figures(folder):
    branch = measure.read_wrdata(folder / "settle_branch.txt", 3)
    ladder = measure.read_wrdata(folder / "settle_ladder.txt", 7)
    time, phase1, phase2, early1, early2, v1, v2, v3 = ladder.T
    result = {"error_pct": branch_error_pct(branch)}
    result["int1_error_pct"] = integrator_error_pct(time, phase1, early1, early2, v1)
    result["int2_error_pct"] = integrator_error_pct(time, phase2, early2, early1, v2)
    result["int3_error_pct"] = integrator_error_pct(time, phase1, early1, early2, v3)
    result["int_error_max_pct"] = max(result[f"int{n}_error_pct"] for n in (1, 2, 3))
    return result


if __name__ == "__main__":
    sys.exit(main(figures))
