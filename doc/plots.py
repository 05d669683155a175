# ============================================================================
# plots.py  -  datasheet plots from one sign-off run
# ============================================================================

import argparse
import sys
from datetime import datetime, timezone
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import response_post  # noqa: E402
import testmode_post  # noqa: E402
import thd_post  # noqa: E402
from post_common import output_reads  # noqa: E402
import measure  # noqa: E402
from model import ldi  # noqa: E402

CORNER   = "tt"
DPI      = 80
IDEAL_HZ = np.linspace(1e3, 2e6, 1000)
PASS_HZ  = np.linspace(1e3, 250e3, 500)
ZOOM_US  = (-1.5, 2.3)


# ----------------------------------------------------------------------------
# Reading the run
# ----------------------------------------------------------------------------

def corner_folder(spec: Path, bench: str) -> Path:
    folder = spec / bench / CORNER
    if not folder.is_dir():
        raise measure.MeasureError(f"{folder} is missing: no {bench} run at {CORNER} in {spec}")
    return folder


def response_gains(folder: Path, f_clock: float) -> dict[float, float]:
    """Measured gain in dB at each tone of the response bench."""
    (out, source), _ = output_reads(folder, "response.txt", 2, response_post.START, response_post.SAMPLES)
    gains = {}
    for cycles in response_post.CYCLES.values():
        input_amp = abs(measure.tone(source, cycles))
        if input_amp == 0.0:
            raise measure.MeasureError(f"{folder}: no tone of {cycles} cycles at the input")
        freq = cycles * f_clock / response_post.SAMPLES
        gains[freq] = 20.0 * np.log10(abs(measure.tone(out, cycles)) / input_amp)
    return gains


def spectrum(folder: Path, f_clock: float) -> tuple[np.ndarray, np.ndarray, float]:
    """Frequency, level in dBc of every bin up to Nyquist, and the THD of the record."""
    (samples, _), _ = output_reads(folder, "thd.txt", 2, thd_post.START, thd_post.SAMPLES)
    count = len(samples)
    fundamental = abs(measure.tone(samples, thd_post.CYCLES))
    if fundamental == 0.0:
        raise measure.MeasureError(f"{folder}: no fundamental in the record")
    bins = np.arange(1, (count + 1) // 2)
    levels = np.array([abs(measure.tone(samples, k)) for k in bins])
    dbc = 20.0 * np.log10(np.maximum(levels, 1e-12) / fundamental)
    return bins * f_clock / count, dbc, measure.thd_dbc(samples, thd_post.CYCLES)


def cycle_runs(folder: Path) -> list[dict]:
    """Waveforms, stop and read of the test cycle with each integrator selected."""
    runs = []
    for index in (1, 2, 3):
        time, waves = testmode_post.read_run(folder / f"int{index}")
        level = testmode_post.logic_level(waves)
        (start, end), = testmode_post.cycles(time, waves["test"], level, 1)
        cycle = testmode_post.judge_cycle(time, waves, start, end, level)
        runs.append({"selected": index, "time": time, "waves": waves, "high": 2.0 * level, **cycle})
    return runs


def run_label(spec: Path) -> str:
    stamp = (spec / "response" / CORNER / "response.txt").stat().st_mtime
    day = datetime.fromtimestamp(stamp, timezone.utc).strftime("%Y-%m-%d")
    return f"signoff run in {spec}, {day}"


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def finish(figure, title: str, run: str, path: Path) -> None:
    figure.suptitle(f"{title}\n{run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None}, pil_kwargs={"optimize": True})
    plt.close(figure)


def plot_response(gains: dict[float, float], table, run: str, path: Path) -> None:
    figure, (wide, narrow) = plt.subplots(1, 2, figsize=(7.2, 3.4))
    for axes, freq in ((wide, IDEAL_HZ), (narrow, PASS_HZ)):
        axes.plot(freq / 1e3, ldi.gain_db(table, freq), color="0.3", lw=1.0, label="ideal LDI")
        axes.plot([f / 1e3 for f in gains], list(gains.values()), "o", color="C3", ms=5,
                  label=f"transistors, {CORNER}")
        axes.set_xlabel("frequency (kHz)")
        axes.grid(True, lw=0.4, color="0.85")
    wide.set_ylabel("gain (dB)")
    wide.set_ylim(-80.0, 5.0)
    wide.legend(fontsize=7, loc="lower left")

    # passband in detail, around the measured 100 kHz point
    ideal_pass = ldi.gain_db(table, PASS_HZ)
    narrow.set_xlim(0.0, 250.0)
    narrow.set_ylim(ideal_pass.max() - 0.6, ideal_pass.max() + 0.2)
    for freq, gain in gains.items():
        if freq <= 250e3:
            error = gain - ldi.gain_db(table, [freq])[0]
            narrow.annotate(f"{error:+.3f} dB", (freq / 1e3, gain), textcoords="offset points",
                            xytext=(6, 6), fontsize=7)
    finish(figure, f"Response at {CORNER} against the ideal LDI response", run, path)


def plot_spectrum(freq: np.ndarray, dbc: np.ndarray, thd: float, run: str, path: Path) -> None:
    figure, axes = plt.subplots(figsize=(7.2, 3.2))
    floor = -140.0
    axes.vlines(freq / 1e3, floor, dbc, color="0.35", lw=1.0)
    bins = np.arange(1, len(freq) + 1)
    harmonics = (bins % thd_post.CYCLES == 0) & (bins > thd_post.CYCLES)
    axes.plot(freq[harmonics] / 1e3, dbc[harmonics], "o", color="C3", ms=3, label="harmonics")
    axes.set_ylim(floor, 10.0)
    axes.set_xlim(0.0, freq[-1] / 1e3 + 25.0)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("level (dBc)")
    axes.grid(True, lw=0.4, color="0.85")
    axes.legend(fontsize=7, loc="upper right")
    axes.text(0.99, 0.80, f"THD {thd:.1f} dBc", transform=axes.transAxes, ha="right", fontsize=8)
    finish(figure, f"Output spectrum at {CORNER}, 50 kHz at 0.6 Vppd, clock-rate samples", run, path)


def plot_test_cycles(runs: list[dict], run: str, path: Path) -> None:
    figure, (whole, pins, phases) = plt.subplots(3, 1, figsize=(7.2, 6.4),
                                                 gridspec_kw={"height_ratios": [3, 3, 1.4]})
    first = runs[0]
    time, waves = first["time"], first["waves"]
    ends = measure.crossings(time, waves["phase1"], 0.5 * first["high"], rising=False)
    ends = np.append(ends[ends <= first["stop"]], first["read"])
    for index in (1, 2, 3):
        held = measure.sample(time, waves[f"out{index}"], ends)
        whole.step(ends * 1e6, 1e3 * held, where="post", lw=0.9, label=f"V{index}")
    stepping = waves["step"] > 0.5 * first["high"]
    whole.fill_between(time * 1e6, 0, 1, where=stepping, color="0.94", lw=0,
                       transform=whole.get_xaxis_transform(), label="step_en")
    whole.axvline(first["stop"] * 1e6, color="0.4", lw=0.7, ls="--")
    whole.axvline(first["read"] * 1e6, color="C3", lw=0.7, ls="--")
    whole.set_ylabel("output at phase-1 end (mV)")
    whole.set_xlabel("time (us)")
    whole.legend(fontsize=7, loc="lower right", ncol=4)

    # test pins of each cycle, around its own stop
    for entry in runs:
        offset = entry["time"] - entry["stop"]
        keep = (offset > ZOOM_US[0] * 1e-6) & (offset < ZOOM_US[1] * 1e-6)
        tsel = format(entry["selected"], "02b")
        pins.plot(offset[keep] * 1e6, 1e3 * entry["waves"]["pins"][keep], lw=0.8, label=f"tsel {tsel}")
        pins.plot((entry["read"] - entry["stop"]) * 1e6, 1e3 * entry["held"], "o", color="C3", ms=3)
    pins.set_ylabel("atest_p - atest_n (mV)")
    pins.set_xlim(*ZOOM_US)
    pins.legend(fontsize=7, loc="upper left")

    offset = first["time"] - first["stop"]
    keep = (offset > ZOOM_US[0] * 1e-6) & (offset < ZOOM_US[1] * 1e-6)
    for shift, name in ((1.4, "phase1"), (0.0, "phase2")):
        phases.plot(offset[keep] * 1e6, shift + first["waves"][name][keep] / first["high"], lw=0.7, color="0.2")
    phases.set_yticks([0.5, 1.9], ["p2", "p1"])
    phases.set_xlim(*ZOOM_US)
    phases.set_xlabel("time from the stop (us)")
    for axes in (whole, pins, phases):
        axes.grid(True, lw=0.4, color="0.85")
    for axes in (pins, phases):
        axes.axvline(0.0, color="0.4", lw=0.7, ls="--")
        axes.axvline((first["read"] - first["stop"]) * 1e6, color="C3", lw=0.7, ls="--")
    finish(figure, f"Test cycles at {CORNER}, held outputs and phases", run, path)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def make_plots(spec: Path, out: Path, run: str | None = None) -> list[Path]:
    if not spec.is_dir():
        raise measure.MeasureError(f"spec folder {spec} is missing")
    table = ldi.design()
    gains = response_gains(corner_folder(spec, "response"), table.f_clock)
    freq, dbc, thd = spectrum(corner_folder(spec, "thd"), table.f_clock)
    runs = cycle_runs(corner_folder(spec, "testmode"))
    run = run or run_label(spec)

    out.mkdir(parents=True, exist_ok=True)
    paths = [out / f"response_{CORNER}.png", out / f"thd_{CORNER}.png", out / f"testmode_{CORNER}.png"]
    plot_response(gains, table, run, paths[0])
    plot_spectrum(freq, dbc, thd, run, paths[1])
    plot_test_cycles(runs, run, paths[2])
    return paths


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description="Datasheet plots from one sign-off run.")
    parser.add_argument("spec", nargs="?", default=str(ROOT / "build" / "signoff" / "ladder" / "spec"),
                        help="spec folder of a signoff run of signoff/ladder.toml")
    parser.add_argument("--out", default=str(ROOT / "doc" / "img"), help="folder of the PNGs")
    parser.add_argument("--run", help="name of the run for the titles (default: folder and date)")
    args = parser.parse_args(argv)
    try:
        paths = make_plots(Path(args.spec), Path(args.out), args.run)
    except (measure.MeasureError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(f"{path} {path.stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
