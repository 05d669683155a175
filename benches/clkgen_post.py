# ============================================================================
# clkgen_post.py  -  test phases and hold state of the clock generator
# ============================================================================

import sys

import numpy as np

from post_common import main, measure

WAVEFORMS    = "clkgen_test.txt"
COLUMNS      = ("clk", "step", "hold", "p1", "p2", "p1e", "p2e", "t1", "t2", "t1e", "t2e", "hd", "hdb")
SETTLE       = 20e-9
FOLLOW_LIMIT = 5e-9
BEGIN_LEAD   = 50e-9

# each test phase and the phase that it follows while step is registered
FOLLOWS = {"t1": "p1", "t2": "p2", "t1e": "p1e", "t2e": "p2e"}


def read_run(folder):
    data = measure.read_wrdata(folder / WAVEFORMS, len(COLUMNS))
    return data[:, 0], dict(zip(COLUMNS, data[:, 1:].T))


# ----------------------------------------------------------------------------
# Register edges
# ----------------------------------------------------------------------------

def register_edges(time, waves, level):
    """Clock edges that register step and hold, rising and falling.

    Each input is registered at the first rising edge of clk after it
    crosses, so the windows below start at those edges.
    """
    rises = measure.crossings(time, waves["clk"], level, rising=True)
    if len(rises) < 2:
        raise measure.MeasureError("fewer than two clock edges")
    edges = {"begin": rises[1] - BEGIN_LEAD, "period": float(np.median(np.diff(rises)))}
    for line in ("step", "hold"):
        for name, rising in (("on", True), ("off", False)):
            change = measure.crossings(time, waves[line], level, rising)
            if len(change) != 1:
                raise measure.MeasureError(f"{line} changes {len(change)} times {'up' if rising else 'down'}, "
                                           "once expected")
            after = rises[rises > change[0]]
            if len(after) == 0:
                raise measure.MeasureError(f"no clock edge registers {line} going {name}")
            edges[f"{line}_{name}"] = after[0]
    if not (edges["begin"] < edges["step_on"] < edges["hold_on"] < edges["step_off"] < edges["hold_off"]):
        raise measure.MeasureError("the bench expects step, hold, step falling, hold falling, in that order")
    return edges


# ----------------------------------------------------------------------------
# Levels in windows
# ----------------------------------------------------------------------------

def departure(time, value, high, expect_high, windows):
    """Largest distance of value from its expected rail over the windows, as a fraction of high."""
    worst = 0.0
    for start, end in windows:
        inside = (time >= start) & (time <= end)
        if not np.any(inside):
            raise measure.MeasureError(f"no point between {start:g} s and {end:g} s")
        part = value[inside]
        distance = high - part.min() if expect_high else part.max()
        worst = max(worst, float(distance) / high)
    return worst


def idle_error(time, waves, high, edges):
    """t1 and t1e low and t2 and t2e high while the registered step is low and no hold is held."""
    windows = [(edges["begin"], edges["step_on"]), (edges["hold_off"] + SETTLE, time[-1])]
    return max(departure(time, waves[line], high, line in ("t2", "t2e"), windows) for line in FOLLOWS)


def held_error(time, waves, high, edges):
    """Every test phase and hdb low, and hd high, while the phases are held.

    The phase-2 lines and hd finish the last period first, so they are
    watched from SETTLE after the registering edge.
    """
    settled = [(edges["hold_on"] + SETTLE, edges["hold_off"])]
    worst = max(departure(time, waves[line], high, False, [(edges["hold_on"], edges["hold_off"])])
                for line in ("t1", "t1e"))
    for line in ("t2", "t2e", "hdb"):
        worst = max(worst, departure(time, waves[line], high, False, settled))
    return max(worst, departure(time, waves["hd"], high, True, settled))


def free_error(time, waves, high, edges):
    """hd low and hdb high outside the hold."""
    windows = [(edges["begin"], edges["hold_on"]), (edges["hold_off"] + SETTLE, time[-1])]
    return max(departure(time, waves["hd"], high, False, windows),
               departure(time, waves["hdb"], high, True, windows))


# ----------------------------------------------------------------------------
# Following the phases
# ----------------------------------------------------------------------------

def follow(time, waves, level, start, end):
    """Edges of the test phases against their phases between start and end.

    Every edge of a phase needs an edge of its test phase in the same
    direction within FOLLOW_LIMIT, and the other way round. Returns the
    count of unmatched edges and the largest lag of the matched ones.
    """
    misses, lag_max = 0, 0.0
    for test, phase in FOLLOWS.items():
        for rising in (True, False):
            edges = {}
            for line in (test, phase):
                found = measure.crossings(time, waves[line], level, rising)
                edges[line] = found[(found > start) & (found < end)]
            if len(edges[phase]) == 0:
                raise measure.MeasureError(f"{phase} has no edge between {start:g} s and {end:g} s")
            for mine, other in ((test, phase), (phase, test)):
                for instant in edges[mine]:
                    nearest = np.abs(edges[other] - instant).min() if len(edges[other]) else np.inf
                    if nearest > FOLLOW_LIMIT:
                        misses += 1
                    elif mine == test:
                        lag_max = max(lag_max, float(nearest))
    return misses, lag_max


def nonoverlap(time, first, second, level):
    """Shortest gap from a fall of one line to the next rise of the other, both ways, at level."""
    gaps = []
    for ending, starting in ((first, second), (second, first)):
        falls = measure.crossings(time, ending, level, rising=False)
        for rise in measure.crossings(time, starting, level, rising=True):
            before = falls[falls < rise]
            if len(before):
                gaps.append(rise - before[-1])
    if not gaps:
        raise measure.MeasureError("no phase follows the other")
    return float(min(gaps))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(folder):
    time, waves = read_run(folder)
    high = float(waves["clk"].max())
    if high <= 0:
        raise measure.MeasureError("the clock never rises")
    level = 0.5 * high
    edges = register_edges(time, waves, level)
    misses, lag = follow(time, waves, level, edges["step_on"], edges["hold_on"] + 0.5 * edges["period"])
    return {
        "test_idle_error": idle_error(time, waves, high, edges),
        "test_held_error": held_error(time, waves, high, edges),
        "hd_free_error": free_error(time, waves, high, edges),
        "test_follow_misses": misses,
        "test_follow_lag_max_ns": lag * 1e9,
        "test_nonoverlap_ns": nonoverlap(time, waves["t1"], waves["t2"], 0.1 * high) * 1e9,
    }


if __name__ == "__main__":
    sys.exit(main(figures))
