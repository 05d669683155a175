# ============================================================================
# model_post.py  -  block figures and tone samples of the model bench
# ============================================================================

import re
from pathlib import Path

import numpy as np

from post_common import measure

TONE_HZ      = 100e3
TONES_HZ     = (100e3, 190e3, 600e3)
FIT_FROM_S   = 8e-6
CLOCK_FROM_S = 2e-6
CIN_HZ       = 1e6
CAP_HZ       = 1e6
FLAT_HZ      = 10e3

# The output is read 3 ns before the early phase 1 falls, ahead of the kick
# of the opening top-plate switches (0.06 dB at tt on the phase-1 edge).
READ_LEAD_S  = 3e-9

PRINTED = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def printed(folder: Path, name: str) -> float:
    log = folder / "run.log"
    for line in log.read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        if match and match[1] == name:
            return float(match[2])
    raise measure.MeasureError(f"{log} does not print {name}")


# ----------------------------------------------------------------------------
# OTA block
# ----------------------------------------------------------------------------

def ota_figures(folder: Path) -> dict[str, float]:
    """DC gain, unity-gain frequency, input capacitance per side, systematic offset."""
    freq, (vout, igate) = measure.read_wrdata_complex(folder / "ota_ac.txt", 2)
    gain = np.abs(vout)
    if gain[0] <= 1.0 or gain[-1] >= 1.0:
        raise measure.MeasureError(f"OTA gain does not cross unity in {freq[0]:g} to {freq[-1]:g} Hz")
    above = np.nonzero(gain < 1.0)[0][0]
    unity = np.exp(np.interp(0.0, -np.log(gain[above - 1:above + 1]), np.log(freq[above - 1:above + 1])))
    current = np.interp(np.log(CIN_HZ), np.log(freq), igate.imag)
    dc_gain = float(gain[0])
    return {
        "gain": dc_gain,
        "unity_hz": float(unity),
        "cin_pf": abs(current) / (2.0 * np.pi * CIN_HZ * 0.5) * 1e12,
        "offset_v": printed(folder, "ota_out_diff") / dc_gain,
    }


def loop_offset_v(folder: Path, gain: float) -> float:
    """Input offset of the OTA in unity feedback: out = A (vos - out)."""
    if not (np.isfinite(gain) and gain > 1.0):
        raise measure.MeasureError(f"OTA gain {gain!r} cannot refer an offset to the input")
    return printed(folder, "ota_out_diff") * (1.0 + 1.0 / gain)


def input_noise(folder: Path) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and input-referred noise density (V/sqrt(Hz)) of the OTA."""
    data = measure.read_wrdata(folder / "ota_noise.txt", 1)
    freq, density = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise measure.MeasureError("OTA input noise is not a positive density")
    return freq, density


def sampled_v2(freq: np.ndarray, density: np.ndarray, ac_freq: np.ndarray, transfer: np.ndarray) -> float:
    """Variance of the input noise seen through a transfer measured on its own grid."""
    if freq[0] < ac_freq[0] or freq[-1] > ac_freq[-1]:
        raise measure.MeasureError(f"transfer known from {ac_freq[0]:g} to {ac_freq[-1]:g} Hz, "
                                   f"noise from {freq[0]:g} to {freq[-1]:g} Hz")
    gain2 = np.interp(np.log(freq), np.log(ac_freq), np.abs(transfer) ** 2)
    return float(np.trapezoid(density ** 2 * gain2, freq))


def bandwidth_hz(freq: np.ndarray, transfer: np.ndarray) -> float:
    """Where a closed loop falls 3 dB under its level at FLAT_HZ."""
    flat = np.abs(np.interp(np.log(FLAT_HZ), np.log(freq), np.abs(transfer)))
    if not (np.isfinite(flat) and flat > 0):
        raise measure.MeasureError("closed loop has no level to refer its bandwidth to")
    ratio = np.abs(transfer) / flat
    after = np.nonzero((freq > FLAT_HZ) & (ratio < 1.0 / np.sqrt(2.0)))[0]
    if len(after) == 0 or freq[after[0] - 1] < FLAT_HZ:
        raise measure.MeasureError(f"closed loop does not fall 3 dB by {freq[-1]:g} Hz")
    index = after[0]
    log_r = np.log(ratio[index - 1:index + 1])
    share = (np.log(1.0 / np.sqrt(2.0)) - log_r[0]) / (log_r[1] - log_r[0])
    log_f = np.log(freq[index - 1:index + 1])
    return float(np.exp(log_f[0] + share * (log_f[1] - log_f[0])))


# ----------------------------------------------------------------------------
# cap_cmim at the corner
# ----------------------------------------------------------------------------

def cmim_coefficients(folder: Path, units: tuple[tuple[float, float], ...]) -> tuple[float, float]:
    """pF per um2 and pF per um of cap_cmim from the AC currents of units (w, l in um)."""
    if len(units) != 2:
        raise measure.MeasureError("two units of unequal shape are needed")
    freq, currents = measure.read_wrdata_complex(folder / "cap_ac.txt", len(units))
    pf = [abs(current[0].imag) / (2.0 * np.pi * freq[0]) * 1e12 for current in currents]
    shapes = np.array([[w * l, 2.0 * (w + l)] for w, l in units])
    if abs(np.linalg.det(shapes)) < 1e-6 * np.abs(shapes).max() ** 2:
        raise measure.MeasureError("units of one shape cannot separate area and perimeter")
    area, perimeter = np.linalg.solve(shapes, pf)
    if not area > 0:
        raise measure.MeasureError(f"cap_cmim has {area:g} pF per um2")
    return float(area), float(perimeter)


# ----------------------------------------------------------------------------
# Tone through the ladder
# ----------------------------------------------------------------------------

def tone_samples(folder: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Falls of the early phase 1, output READ_LEAD_S before them and input half a clock earlier."""
    data = measure.read_wrdata(folder / "tone.txt", 3)
    time, vout, vin, early1 = data.T
    level = 0.5 * (early1.max() + early1.min())
    ends = measure.crossings(time, early1, level, rising=False)
    ends = ends[ends > CLOCK_FROM_S]
    if len(ends) < 40:
        raise measure.MeasureError(f"only {len(ends)} falls of the early phase 1 after the ramp")
    half = 0.5 * float(np.median(np.diff(ends)))
    return ends, measure.sample(time, vout, ends - READ_LEAD_S), measure.sample(time, vin, ends - half)


def tone_amplitudes(times: np.ndarray, values: np.ndarray, tones=TONES_HZ) -> np.ndarray:
    """Peak of each tone, fitted together with an offset over the window."""
    keep = times >= FIT_FROM_S
    columns = [np.ones(int(keep.sum()))]
    for hz in tones:
        phase = 2.0 * np.pi * hz * times[keep]
        columns += [np.sin(phase), np.cos(phase)]
    basis = np.column_stack(columns)
    if basis.shape[0] < 2 * basis.shape[1]:
        raise measure.MeasureError(f"{basis.shape[0]} samples cannot fit {len(tones)} tones")
    fit, *_ = np.linalg.lstsq(basis, values[keep], rcond=None)
    return np.hypot(fit[1::2], fit[2::2])


def tone_amplitude(times: np.ndarray, values: np.ndarray) -> float:
    """Peak of the 100 kHz component fitted over the window, with an offset."""
    return float(tone_amplitudes(times, values, (TONE_HZ,))[0])


def worst_difference_db(differences: dict[str, float]) -> tuple[str, float]:
    """The difference furthest from zero, with its sign."""
    name, _ = measure.worst({key: abs(value) for key, value in differences.items()}, lowest=False)
    return name, differences[name]
