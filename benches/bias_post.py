# ============================================================================
# bias_post.py  -  bias levels and the servo's phase margin
# ============================================================================

import sys
from pathlib import Path

import numpy as np

from post_common import main, measure

# vectors of levels.txt, in the order that the deck writes them
LEVELS = ["vdd", "vbp", "vbpc", "vbnc", "vbn", "vcmi", "tail", "replica_tail", "top", "fold",
          "cmc", "i_bias_supply", "i_iref_pin", "i_ota_supply"]


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

def read_levels(path: Path) -> dict[str, float]:
    """Operating-point values of one wrdata row, which pairs a scale with each vector."""
    if not path.is_file():
        raise measure.MeasureError(f"level file {path} is missing")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) != 1 or len(rows[0]) != 2 * len(LEVELS):
        raise measure.MeasureError(f"{path}: expected one row of {2 * len(LEVELS)} values")
    try:
        values = [float(token) for token in rows[0][1::2]]
    except ValueError as error:
        raise measure.MeasureError(f"{path}: unreadable row: {error}") from error
    return dict(zip(LEVELS, values))


def level_figures(level: dict[str, float]) -> dict[str, float]:
    # supply currents flow out of each source's positive node, so they read negative
    return {
        "vbp_v":             level["vbp"],
        "vbpc_v":            level["vbpc"],
        "vbnc_v":            level["vbnc"],
        "vbn_v":             level["vbn"],
        "vcmi_v":            level["vcmi"],
        "tail_sd_v":         level["vdd"] - level["tail"],
        "tail_sd_replica_v": level["vdd"] - level["replica_tail"],
        "top_sd_v":          level["vdd"] - level["top"],
        "fold_v":            level["fold"],
        "cmc_less_vbn_mv":   1e3 * (level["cmc"] - level["vbn"]),
        "bias_current_ua":   1e6 * (level["i_iref_pin"] - level["i_bias_supply"]),
        "ota_current_ua":    -1e6 * level["i_ota_supply"],
    }


# ----------------------------------------------------------------------------
# Servo loop
# ----------------------------------------------------------------------------

def servo_figures(folder: Path) -> dict[str, float]:
    runs = []
    for run in (1, 2):
        freq, (vx, ix) = measure.read_wrdata_complex(folder / f"servo_{run}.txt", 2)
        runs.append((freq, vx, ix))
    if not np.array_equal(runs[0][0], runs[1][0]):
        raise measure.MeasureError("the servo's two runs differ in frequency")
    loop = measure.tian(runs[0][1], runs[0][2], runs[1][1], runs[1][2])
    pm, crossover = measure.phase_margin(runs[0][0], loop)
    return {
        "servo_pm_deg":  pm,
        "servo_fc_mhz":  crossover / 1e6,
        "servo_gain_db": 20.0 * np.log10(abs(loop[0])),
    }


def figures(folder: Path) -> dict[str, float]:
    return {**level_figures(read_levels(folder / "levels.txt")), **servo_figures(folder)}


if __name__ == "__main__":
    sys.exit(main(figures))
