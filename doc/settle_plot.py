# ============================================================================
# settle_plot.py  -  integrator 1 settling error on a log scale
# ============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import settle_post  # noqa: E402

DPI     = 80
EARLY   = (15e-9, 45e-9)
LATE    = (60e-9, 100e-9)
FLOOR   = 1e-5


# ----------------------------------------------------------------------------
# Error trajectory
# ----------------------------------------------------------------------------

def trajectory(time, phase, early, other_early, out):
    """Time from the phase's start and the error over the step, for the largest step.

    The settled level is the read 3 ns before the next phase's early phase
    falls, as the settle bench takes it.
    """
    level = 0.5 * (phase.max() + phase.min())
    starts = measure.crossings(time, phase, level, rising=True)
    ends = measure.crossings(time, early, level, rising=False)
    hold_ends = measure.crossings(time, other_early, level, rising=False)
    starts = starts[starts > settle_post.STEP_AT]
    if len(starts) < 2:
        raise measure.MeasureError("too few phases after the step")
    best = None
    for start, following in zip(starts[:-1], starts[1:]):
        end = ends[(ends > start) & (ends < following)]
        hold_end = hold_ends[(hold_ends > start) & (hold_ends < following)]
        if len(end) != 1 or len(hold_end) != 1:
            raise measure.MeasureError("phase edges out of order")
        begin_v, final = measure.sample(time, out, np.array([start, hold_end[0] - settle_post.BEFORE_EDGE]))
        if best is None or abs(final - begin_v) > best[0]:
            best = (abs(final - begin_v), start, end[0] - settle_post.BEFORE_EDGE, final)
    step, start, read, final = best
    if step < settle_post.MIN_STEP:
        raise measure.MeasureError("the integrator did not move on the step")
    inside = (time >= start) & (time <= read)
    return time[inside] - start, np.abs(out[inside] - final) / step


def time_constant(elapsed, error, window):
    """Time constant of a log-linear fit of the error over a window of elapsed time."""
    inside = (elapsed >= window[0]) & (elapsed <= window[1]) & (error > FLOOR)
    if np.count_nonzero(inside) < 5:
        raise measure.MeasureError(f"too few points from {window[0] * 1e9:.0f} to {window[1] * 1e9:.0f} ns")
    slope = np.polyfit(elapsed[inside], np.log(error[inside]), 1)[0]
    if slope >= 0:
        raise measure.MeasureError("the error does not fall in the window")
    return -1.0 / slope


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def plot(folder: Path, image: Path, label: str) -> dict[str, float]:
    ladder = measure.read_wrdata(folder / "settle_ladder.txt", 7)
    time, phase1, _, early1, early2, v1, _, _ = ladder.T
    elapsed, error = trajectory(time, phase1, early1, early2, v1)
    taus = {"early": time_constant(elapsed, error, EARLY), "late": time_constant(elapsed, error, LATE)}

    figure, axes = plt.subplots(figsize=(5.0, 3.2))
    axes.semilogy(elapsed * 1e9, np.maximum(error, FLOOR) * 100.0, color="black", linewidth=1.0)
    for name, window in (("early", EARLY), ("late", LATE)):
        inside = (elapsed >= window[0]) & (elapsed <= window[1]) & (error > FLOOR)
        anchor = np.exp(np.mean(np.log(error[inside]) + elapsed[inside] / taus[name]))
        span = np.linspace(window[0], window[1], 20)
        axes.semilogy(span * 1e9, 100.0 * anchor * np.exp(-span / taus[name]), "--",
                      linewidth=1.0, label=f"{name} fit, {taus[name] * 1e9:.1f} ns")
    axes.axhline(0.05, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("time from the start of phase 1 (ns)")
    axes.set_ylabel("error over the step (%)")
    axes.set_title(f"integrator 1 settling, {label}", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    image.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(image, dpi=DPI)
    plt.close(figure)
    return taus


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="run folder of the settle bench at one corner")
    parser.add_argument("--label", default="ss, 1.08 V, 85 C")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "img" / "settle_int1_ss_1v08_85.png")
    arguments = parser.parse_args()
    try:
        taus = plot(arguments.folder, arguments.out, arguments.label)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, tau in taus.items():
        print(f"tau_{name}_ns = {tau * 1e9:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
