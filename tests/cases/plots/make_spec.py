# ============================================================================
# make_spec.py  -  synthetic spec folder for the datasheet plot tests
# ============================================================================
# Writes spec/ beside this file; the folder is committed with this script.

from pathlib import Path

import numpy as np

HERE   = Path(__file__).resolve().parent
PERIOD = 250e-9
HIGH   = 1.2


def write(path: Path, time: np.ndarray, columns: list[np.ndarray]) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = []
    for row, t in enumerate(time):
        lines.append(" ".join(f"{t:.6g} {column[row]:.6g}" for column in columns))
    path.write_text("\n".join(lines) + "\n")


def clocked(stop_us: float) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Two points a period, phase 1 high at the first and phase 2 at the second.

    Phase 1 then falls a quarter period after each period starts, and phase 2
    three quarters after.
    """
    periods = int(round(stop_us * 1e-6 / PERIOD))
    time = np.arange(2 * periods) * PERIOD / 2
    phase1 = np.where(np.arange(len(time)) % 2 == 0, HIGH, 0.0)
    return time, phase1, HIGH - phase1


def held(time: np.ndarray, value) -> np.ndarray:
    """A value taken at each phase-1 fall and kept over its half period."""
    start = (np.arange(len(time)) // 2) * PERIOD + PERIOD / 4
    return value(start)


# ----------------------------------------------------------------------------
# Response: 0.5 at 100 kHz, 0.05 at 600 kHz
# ----------------------------------------------------------------------------

def response(folder: Path) -> None:
    time, phase1, phase2 = clocked(33.0)
    source = held(time, lambda t: 0.1 * np.sin(2e5 * np.pi * t) + 0.01 * np.sin(12e5 * np.pi * t))
    out = held(time, lambda t: 0.05 * np.sin(2e5 * np.pi * t) + 0.0005 * np.sin(12e5 * np.pi * t))
    write(folder / "response" / "tt" / "response.txt", time, [out, source, phase1, phase2])


# ----------------------------------------------------------------------------
# THD: third harmonic at -60 dBc
# ----------------------------------------------------------------------------

def thd(folder: Path) -> None:
    time, phase1, phase2 = clocked(53.0)
    source = held(time, lambda t: 0.3 * np.sin(1e5 * np.pi * t))
    out = held(time, lambda t: 0.15 * np.sin(1e5 * np.pi * t) + 0.15e-3 * np.sin(3e5 * np.pi * t))
    write(folder / "thd" / "tt" / "thd.txt", time, [out, source, phase1, phase2])


# ----------------------------------------------------------------------------
# Test mode: 20 transfers, the stop at 5.9375 us, mux_en high from 6.1 us, test
# low at 9.5 us
# ----------------------------------------------------------------------------

def testmode(folder: Path) -> None:
    clock_time, phase1, phase2 = clocked(6.0)
    time = np.arange(80) * PERIOD / 2
    pad = np.zeros(len(time) - len(clock_time))
    phase1, phase2 = np.concatenate([phase1, pad]), np.concatenate([phase2, pad])
    test = np.where((time > 0.3e-6) & (time < 9.5e-6), HIGH, 0.0)
    step = np.where((time > 0.9e-6) & (time < 9.5e-6), HIGH, 0.0)
    settle = 1.0 - np.exp(-np.maximum(time - 1.0e-6, 0.0) / 1e-6)
    pins = np.where(time > 6.2e-6, 0.2, 0.0)
    zero = np.zeros(len(time))
    test1 = np.where(step > 0, phase1, 0.0)
    test2 = np.where(step > 0, phase2, HIGH)
    mux = np.where((time > 6.1e-6) & (time < 9.5e-6), HIGH, 0.0)
    for index in (1, 2, 3):
        outputs = [(0.2 + 0.002 * n) * settle for n in (1, 2, 3)]
        columns = [phase1, phase2, phase1, phase2, step, test, pins + 0.001 * index,
                   zero + 0.4, zero, zero, zero, *outputs, test1, test2, mux]
        write(folder / "testmode" / "tt" / f"int{index}" / "cycle.txt", time, columns)


if __name__ == "__main__":
    spec = HERE / "spec"
    response(spec)
    thd(spec)
    testmode(spec)
