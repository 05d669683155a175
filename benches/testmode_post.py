# ============================================================================
# testmode_post.py  -  held levels, charge transfers and virtual grounds
# ============================================================================

import math

import numpy as np

from post_common import cpu_seconds
import measure
from model import errors

READ_DELAY = 2e-6
ALLOWANCE  = 0.03
FLOOR      = 5e-3
TRANSFERS  = 64
VG_SHARE   = 0.1
VG_LEAD    = 1e-9
SETTLED_BY = 100e-9

# columns of the waveform file, in the order that the deck writes them
VECTORS = {
    "phase1": "v(xl.p1)",
    "phase2": "v(xl.p2)",
    "early1": "v(xl.p1e)",
    "early2": "v(xl.p2e)",
    "step":   "v(step_en)",
    "test":   "v(test)",
    "pins":   "v(atp)-v(atn)",
    "vref":   "v(vrefp)-v(vrefn)",
    "vg1":    "v(xl.xi1.xp)-v(xl.xi1.xn)",
    "vg2":    "v(xl.x2p)-v(xl.x2n)",
    "vg3":    "v(xl.x3p)-v(xl.x3n)",
    "out1":   "v(xl.v1p)-v(xl.v1n)",
    "out2":   "v(xl.v2p)-v(xl.v2n)",
    "out3":   "v(outp)-v(outn)",
    "test1":  "v(xl.t1)",
    "test2":  "v(xl.t2)",
    "mux":    "v(mux_en)",
}
WAVEFORMS = "cycle.txt"

# integrating capacitor and early phase of each integrator
INTEGRATING = {1: ("ci1", "early1"), 2: ("ci2", "early2"), 3: ("ci3", "early1")}


def read_run(folder):
    data = measure.read_wrdata(folder / WAVEFORMS, len(VECTORS))
    return data[:, 0], dict(zip(VECTORS, data[:, 1:].T))


def logic_level(waves):
    phase1 = waves["phase1"]
    return 0.5 * (phase1.max() + phase1.min())


# ----------------------------------------------------------------------------
# Test cycles
# ----------------------------------------------------------------------------

def cycles(time, test, level, count):
    """Start and end of each high interval of test; exactly count are expected."""
    rises = measure.crossings(time, test, level, rising=True)
    falls = measure.crossings(time, test, level, rising=False)
    if len(rises) != count or len(falls) != count or np.any(falls <= rises):
        raise measure.MeasureError(f"expected {count} test cycles, saw {len(rises)} rises "
                                   f"and {len(falls)} falls")
    return list(zip(rises, falls))


def judge_cycle(time, waves, start, end, level):
    p2_falls = measure.crossings(time, waves["phase2"], level, rising=False)

    # each pulse of t1 that ends inside the cycle is one charge transfer
    t1_falls = measure.crossings(time, waves["test1"], level, rising=False)
    transfer_ends = t1_falls[(t1_falls > start) & (t1_falls < end)]
    transfers = len(transfer_ends)

    # the stop is the end of the period of the 64th transfer; a clock that
    # runs on shows as more transfers and as pulses after the stop
    if transfers == 0:
        raise measure.MeasureError("no charge transfer in a test cycle")
    last_transfer = transfer_ends[min(transfers, TRANSFERS) - 1]
    stop_candidates = p2_falls[p2_falls > last_transfer]
    if len(stop_candidates) == 0:
        raise measure.MeasureError("no phase 2 after the last charge transfer")
    stop = stop_candidates[0]
    read = stop + READ_DELAY
    if read >= end:
        raise measure.MeasureError("test fell before the read")

    # any phase that rises between the stop and the end of the cycle
    after = 0
    for line in ("phase1", "phase2", "early1", "early2", "test1", "test2"):
        rises = measure.crossings(time, waves[line], level, rising=True)
        after += int(np.count_nonzero((rises > stop) & (rises < end)))
    return {
        "transfers": transfers,
        "pulses_after_stop": after,
        "stop": float(stop),
        "read": float(read),
        "held": float(measure.sample(time, waves["pins"], np.array([read]))[0]),
        "vref": float(measure.sample(time, waves["vref"], np.array([read]))[0]),
    }


def held_direct(time, waves, read):
    """Differential outputs of the three integrators at the read."""
    at = np.array([read])
    return tuple(float(measure.sample(time, waves[f"out{n}"], at)[0]) for n in (1, 2, 3))


def routing_start(time, waves, stop, level):
    """The first rise of mux_en after the stop, where the tester's routing begins."""
    rises = measure.crossings(time, waves["mux"], level, rising=True)
    rises = rises[rises > stop]
    if len(rises) == 0:
        raise measure.MeasureError("mux_en does not rise after the stop")
    return float(rises[0])


def held_settling(time, waves, stop, until):
    """Each integrator's largest distance from its held level, from SETTLED_BY after the stop.

    The window ends at until, where mux_en rises: the switches of the
    multiplexer then kick every output, routed or not, which is the
    routing's own transient and not the hold's settling. The held level is
    the output at until. Given in percent of that level.
    """
    inside = (time >= stop + SETTLED_BY) & (time <= until)
    if not np.any(inside):
        raise measure.MeasureError("no point between the settling instant and the routing")
    result = {}
    for index in (1, 2, 3):
        final = float(measure.sample(time, waves[f"out{index}"], np.array([until]))[0])
        if abs(final) < 1e-3:
            raise measure.MeasureError(f"integrator {index} holds {1e3 * final:.3g} mV, no level to settle to")
        distance = np.abs(waves[f"out{index}"][inside] - final).max()
        result[index] = 100.0 * float(distance) / abs(final)
    return result


# ----------------------------------------------------------------------------
# Virtual grounds at the hold
# ----------------------------------------------------------------------------

def vg_errors(time, waves, stop, level):
    """Differential virtual-ground error of each integrator at its last early-phase fall before the stop.

    Read VG_LEAD ahead of the fall, before the opening top-plate switches
    kick the virtual grounds.
    """
    errors = {}
    for index, (_, line) in INTEGRATING.items():
        falls = measure.crossings(time, waves[line], level, rising=False)
        before = falls[falls <= stop]
        if len(before) == 0:
            raise measure.MeasureError(f"no fall of {line} before the stop")
        at = np.array([before[-1] - VG_LEAD])
        errors[index] = float(measure.sample(time, waves[f"vg{index}"], at)[0])
    return errors


def allowance(predicted):
    return max(ALLOWANCE * abs(predicted), FLOOR)


def vg_bounds(table, predicted):
    """Largest virtual-ground error of each integrator at the hold.

    When the top plates open with an error e between the virtual grounds, the
    branches that leave carry e times their capacitance away and the
    integrating capacitor keeps the rest, so the held output moves by
    e (sum of switched C) / Ci. The unswitched feedthroughs stay on the node.
    The bound moves each held level by VG_SHARE of its allowance.
    """
    bounds = {}
    for index, (integrating, _) in INTEGRATING.items():
        switched = sum(getattr(table, name) for name, owner, feedthrough in table.BRANCHES
                       if owner == integrating and not feedthrough)
        ci = getattr(table, integrating)
        bounds[index] = VG_SHARE * allowance(predicted[index - 1]) * ci / switched
    return bounds


# ----------------------------------------------------------------------------
# Figures of the bench
# ----------------------------------------------------------------------------

def run_figures(folder, selected, params):
    """What one run, with integrator selected routed to the pins, gives.

    params is the error model of this run's own netlist.
    """
    time, waves = read_run(folder)
    level = logic_level(waves)
    (start, end), = cycles(time, waves["test"], level, 1)
    cycle = judge_cycle(time, waves, start, end, level)
    predicted = errors.held_levels(params, cycle["vref"], TRANSFERS)
    vg_error = vg_errors(time, waves, cycle["stop"], level)
    bounds = vg_bounds(params.table, predicted)
    return {
        "selected": selected,
        "held": cycle["held"],
        "predicted": float(predicted[selected - 1]),
        "transfers": cycle["transfers"],
        "pulses_after_stop": cycle["pulses_after_stop"],
        "vg_error": vg_error,
        "vg_ratio": {index: abs(vg_error[index]) / bounds[index] for index in vg_error},
        "settle_pct": held_settling(time, waves, cycle["stop"],
                                    routing_start(time, waves, cycle["stop"], level)),
        "cpu_s": cpu_seconds(folder),
    }


def bench_figures(runs, simulated_us):
    """Figures of the bench from its runs, one for each integrator."""
    if sorted(run["selected"] for run in runs) != [1, 2, 3]:
        raise measure.MeasureError("the runs do not select integrators 1, 2 and 3 once each")
    result = {}
    for run in sorted(runs, key=lambda run: run["selected"]):
        index = run["selected"]
        error = run["held"] - run["predicted"]
        result[f"held_int{index}_mv"] = 1e3 * run["held"]
        result[f"predicted_int{index}_mv"] = 1e3 * run["predicted"]
        result[f"held_ratio_int{index}"] = abs(error) / allowance(run["predicted"])
        result[f"transfers_int{index}"] = run["transfers"]
    result["transfers_min"] = min(run["transfers"] for run in runs)
    result["transfers_max"] = max(run["transfers"] for run in runs)
    result["pulses_after_stop"] = max(run["pulses_after_stop"] for run in runs)

    # every integrator is probed in every run
    for index in (1, 2, 3):
        result[f"vg_err_int{index}_mv"] = 1e3 * max(abs(run["vg_error"][index]) for run in runs)
    result["vg_err_max_ratio"] = max(ratio for run in runs for ratio in run["vg_ratio"].values())

    # The settling window ends before mux_en rises, so every run judges all
    # three held outputs.
    for index in (1, 2, 3):
        result[f"held_settle_int{index}_pct"] = max(run["settle_pct"][index] for run in runs)
    result["held_settle_max_pct"] = max(result[f"held_settle_int{index}_pct"] for index in (1, 2, 3))

    result["speed_s_per_us"] = sum(run["cpu_s"] for run in runs) / (len(runs) * simulated_us)
    for name, value in result.items():
        if not math.isfinite(value):
            raise measure.MeasureError(f"figure {name} is not a number")
    return result
