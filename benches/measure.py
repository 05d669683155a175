# ============================================================================
# measure.py  -  waveform measurements of the benches
# ============================================================================

from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """A waveform that cannot give the figure asked of it."""


# ----------------------------------------------------------------------------
# Reading ngspice output
# ----------------------------------------------------------------------------

def read_wrdata(path: str | Path, columns: int) -> np.ndarray:
    """Columns of an ngspice wrdata file, one time column before each vector.

    wrdata writes time and value pairs; every time column must agree with the
    first one. Returns an array of shape (points, columns + 1), time first.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"waveform file {path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(token) for token in line.split()]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: unreadable line: {line[:80]}") from error
        if len(values) != 2 * columns:
            raise MeasureError(f"{path}:{number}: {len(values)} values, expected {2 * columns}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    data = np.array(rows)
    times = data[:, 0::2]
    if not np.allclose(times, times[:, :1], rtol=0, atol=1e-15):
        raise MeasureError(f"{path}: vectors on different time points")
    return np.column_stack([times[:, 0], data[:, 1::2]])


# ----------------------------------------------------------------------------
# Clock edges and sampling
# ----------------------------------------------------------------------------

def crossings(time: np.ndarray, value: np.ndarray, level: float, rising: bool) -> np.ndarray:
    """Interpolated times at which value crosses level in one direction."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time: np.ndarray, value: np.ndarray, at: np.ndarray) -> np.ndarray:
    if len(at) and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasureError("sampling instant outside the waveform")
    return np.interp(at, time, value)


def window(edges: np.ndarray, start: float, count: int) -> np.ndarray:
    """The first count edges at or after start."""
    chosen = edges[edges >= start][:count]
    if len(chosen) < count:
        raise MeasureError(f"only {len(chosen)} clock edges after {start:g} s, {count} needed")
    return chosen


# ----------------------------------------------------------------------------
# Spectra of clock-rate samples
# ----------------------------------------------------------------------------

def tone(samples: np.ndarray, cycles: int) -> complex:
    """Complex amplitude of a tone with exactly that many cycles in the record."""
    count = len(samples)
    if not 0 < cycles < count / 2:
        raise MeasureError(f"{cycles} cycles cannot be resolved in {count} samples")
    phase = np.exp(-2j * np.pi * cycles * np.arange(count) / count)
    return 2.0 * np.dot(samples, phase) / count


def thd_dbc(samples: np.ndarray, cycles: int, harmonics: int = 9) -> float:
    """Total harmonic distortion from harmonic 2 to harmonic + 1, below Nyquist."""
    fundamental = abs(tone(samples, cycles))
    if fundamental == 0.0:
        raise MeasureError("no fundamental in the record")
    orders = [n for n in range(2, harmonics + 2) if n * cycles < len(samples) / 2]
    if not orders:
        raise MeasureError("no harmonic below Nyquist")
    power = sum(abs(tone(samples, n * cycles)) ** 2 for n in orders)
    return 10.0 * np.log10(max(power, 1e-30) / fundamental ** 2)


# ----------------------------------------------------------------------------
# Picking the worst case
# ----------------------------------------------------------------------------

def worst(values: dict[str, float], lowest: bool) -> tuple[str, float]:
    """Name and value of the lowest (or highest) figure; every value must be finite."""
    if not values:
        raise MeasureError("no figure to choose from")
    for name, value in values.items():
        if value is None or not np.isfinite(value):
            raise MeasureError(f"figure {name} is not a number")
    pick = min if lowest else max
    name = pick(values, key=values.get)
    return name, values[name]


def settle_time(time: np.ndarray, value: np.ndarray, final: float, band: float,
                start: float) -> float:
    """Time after start at which value last enters final plus or minus band."""
    keep = time >= start
    t, v = time[keep], value[keep]
    if len(t) < 2:
        raise MeasureError("no waveform after the start time")
    outside = np.nonzero(np.abs(v - final) > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        raise MeasureError("the waveform never settles within the record")
    return float(t[last + 1] - start)


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def read_wrdata_complex(path: str | Path, vectors: int) -> tuple[np.ndarray, list[np.ndarray]]:
    """Frequency and complex vectors of an ngspice wrdata file of an AC run."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"AC file {path} is missing")
    try:
        data = np.atleast_2d(np.loadtxt(path))
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable: {error}") from error
    if data.shape[1] != 3 * vectors or data.shape[0] < 2:
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected {3 * vectors}")
    freq = data[:, 0]
    return freq, [data[:, 3 * n + 1] + 1j * data[:, 3 * n + 2] for n in range(vectors)]


def tian(vx_voltage, ix_voltage, vx_current, ix_current) -> np.ndarray:
    """Loop gain from Tian's two runs: voltage injection, then current injection.

    vx is the voltage at the probe's forward node and ix the current through
    its series source. The loop gain is positive at low frequency for a
    negative-feedback loop.
    """
    inner = 2.0 * (ix_voltage * vx_current - vx_voltage * ix_current) + vx_voltage + ix_current
    return -1.0 / (1.0 - 1.0 / inner)


def phase_margin(freq: np.ndarray, loop: np.ndarray) -> tuple[float, float]:
    """Phase margin in degrees and crossover frequency of a loop gain."""
    magnitude = np.abs(loop)
    if magnitude[0] <= 1.0:
        raise MeasureError("loop gain is under 1 at the lowest frequency")
    below = np.nonzero(magnitude < 1.0)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls to 1 in the sweep")
    index = below[0]
    phase = np.degrees(np.unwrap(np.angle(loop)))
    # the loop gain of a stable negative-feedback loop starts near 0 degrees
    phase -= 360.0 * np.round(phase[0] / 360.0)
    log_f = np.log10(freq[index - 1:index + 1])
    log_m = np.log10(magnitude[index - 1:index + 1])
    share = (0.0 - log_m[0]) / (log_m[1] - log_m[0])
    crossover = 10.0 ** (log_f[0] + share * (log_f[1] - log_f[0]))
    phase_at = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return float(180.0 + phase_at), float(crossover)
