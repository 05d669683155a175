# ============================================================================
# loop_post.py  -  phase margins and crossovers from Tian's runs
# ============================================================================

import sys

import numpy as np

from post_common import main, measure

INTEGRATING = {1: 1, 2: 2, 3: 1}


# hold cases: file tag and figure suffix, test pins apart and routed
HOLD = {"h0": "hold", "h1": "hold_pins"}


def margin(folder, phase, integrator, mode):
    """Phase margin and crossover of one loop; phase is 1, 2 or a hold tag."""
    runs = []
    for run in (1, 2):
        freq, (vx, ix) = measure.read_wrdata_complex(
            folder / f"loop_{phase}_{integrator}_{mode}_{run}.txt", 2)
        runs.append((vx, ix))
    loop = measure.tian(runs[0][0], runs[0][1], runs[1][0], runs[1][1])
    return measure.phase_margin(freq, loop), abs(loop[0])


def figures(folder):
    result = {}
    differential = {1: {}, 2: {}}
    common = {}
    crossovers = {}
    for phase in (1, 2):
        for integrator in (1, 2, 3):
            (pm, fc), low = margin(folder, phase, integrator, 0)
            differential[phase][f"int{integrator}"] = pm
            result[f"pm_int{integrator}_phase{phase}_deg"] = pm
            result[f"fc_int{integrator}_phase{phase}_mhz"] = fc / 1e6
            if INTEGRATING[integrator] == phase:
                crossovers[f"int{integrator}"] = fc / 1e6
                result[f"loop_gain_10k_int{integrator}_db"] = 20.0 * np.log10(low)
            (cm_pm, _), _ = margin(folder, phase, integrator, 1)
            common[f"int{integrator}_phase{phase}"] = cm_pm
            result[f"cm_pm_int{integrator}_phase{phase}_deg"] = cm_pm

    held = {}
    for tag, case in HOLD.items():
        for integrator in (1, 2, 3):
            (pm, fc), _ = margin(folder, tag, integrator, 0)
            held[f"int{integrator}_{case}"] = pm
            result[f"pm_int{integrator}_{case}_deg"] = pm
            result[f"fc_int{integrator}_{case}_mhz"] = fc / 1e6
            (cm_pm, _), _ = margin(folder, tag, integrator, 1)
            common[f"int{integrator}_{case}"] = cm_pm
            result[f"cm_pm_int{integrator}_{case}_deg"] = cm_pm

    result["pm_phase1_deg"] = measure.worst(differential[1], lowest=True)[1]
    result["pm_phase2_deg"] = measure.worst(differential[2], lowest=True)[1]
    result["pm_hold_deg"] = measure.worst(held, lowest=True)[1]
    result["cm_pm_deg"] = measure.worst(common, lowest=True)[1]
    result["crossover_min_mhz"] = measure.worst(crossovers, lowest=True)[1]
    return result


if __name__ == "__main__":
    sys.exit(main(figures))
