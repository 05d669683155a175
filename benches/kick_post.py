# ============================================================================
# kick_post.py  -  size and decay of the output kick after each early phase
# ============================================================================

import sys

import numpy as np

from post_common import main, measure, READ_LEAD

FROM    = 4.5e-6
PERIODS = 6
WAVES   = ("v3", "v1", "vg3")


def kick(data):
    """Worst move of each wave after the early phase 1 falls, against its read 3 ns before.

    The move is judged apart over the gap between the phases, where phase 1
    itself falls, and over the following phase 2, where the next stages'
    branches join the outputs. The value in the middle of that phase 2 is
    given too.
    """
    time = data[:, 0]
    early1, phase2 = data[:, 4], data[:, 5]
    level = 0.5 * (early1.max() + early1.min())
    ends = measure.window(measure.crossings(time, early1, level, rising=False), FROM, PERIODS)
    rises = measure.crossings(time, phase2, level, rising=True)
    falls = measure.crossings(time, phase2, level, rising=False)
    result = {}
    for column, name in enumerate(WAVES, 1):
        wave = data[:, column]
        edges, peaks, middles, reads = [], [], [], []
        for end in ends:
            rise = rises[rises > end]
            fall = falls[falls > rise[0]] if len(rise) else []
            if not len(rise) or not len(fall):
                raise measure.MeasureError("no phase 2 after an early phase 1")
            read = measure.sample(time, wave, np.array([end - READ_LEAD]))[0]
            gap = (time > end) & (time < rise[0])
            span = (time >= rise[0]) & (time < fall[0])
            if not gap.any() or not span.any():
                raise measure.MeasureError("no time point in the gap or in phase 2")
            edges.append(wave[gap][np.argmax(np.abs(wave[gap] - read))] - read)
            peak = wave[span][np.argmax(np.abs(wave[span] - read))] - read
            middle = measure.sample(time, wave, np.array([0.5 * (rise[0] + fall[0])]))[0] - read
            peaks.append(peak)
            middles.append(middle)
            reads.append(read)
        result[f"{name}_read_mv"] = 1e3 * np.mean(reads)
        result[f"{name}_edge_kick_mv"] = 1e3 * np.mean(edges)
        result[f"{name}_kick_mv"] = 1e3 * np.mean(peaks)
        result[f"{name}_phase2_move_mv"] = 1e3 * np.mean(middles)
    return result


def figures(folder):
    result = {}
    for case in ("signal", "zero"):
        data = measure.read_wrdata(folder / f"kick_{case}.txt", 5)
        result.update({f"{case}_{name}": value for name, value in kick(data).items()})
    return result


if __name__ == "__main__":
    sys.exit(main(figures))
