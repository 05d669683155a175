# ============================================================================
# model_post.py  -  block figures and tone samples of the model bench
# ============================================================================

import re
from pathlib import Path

import numpy as np

from post_common import measure

TONE_HZ      = 100e3
FIT_FROM_S   = 8e-6
CLOCK_FROM_S = 2e-6
CIN_HZ       = 1e6

# The output is read 10 ns before phase 1 ends. At the edge itself the
# opening switches kick the outputs, which read 0.06 dB high at tt.
READ_LEAD_S  = 10e-9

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


def ota_noise_v2(folder: Path, corner_hz: float) -> float:
    """Input noise of the OTA sampled at the end of a phase, for a closed-loop corner."""
    data = measure.read_wrdata(folder / "ota_noise.txt", 1)
    freq, density = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise measure.MeasureError("OTA input noise is not a positive density")
    shaped = density ** 2 / (1.0 + (freq / corner_hz) ** 2)
    return float(np.trapezoid(shaped, freq))


# ----------------------------------------------------------------------------
# Tone through the ladder
# ----------------------------------------------------------------------------

def tone_samples(folder: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """End-of-phase-1 times, output there and input half a clock earlier."""
    data = measure.read_wrdata(folder / "tone.txt", 3)
    time, vout, vin, phase1 = data.T
    level = 0.5 * (phase1.max() + phase1.min())
    ends = measure.crossings(time, phase1, level, rising=False)
    ends = ends[ends > CLOCK_FROM_S]
    if len(ends) < 40:
        raise measure.MeasureError(f"only {len(ends)} ends of phase 1 after the ramp")
    half = 0.5 * float(np.median(np.diff(ends)))
    return ends, measure.sample(time, vout, ends - READ_LEAD_S), measure.sample(time, vin, ends - half)


def tone_amplitude(times: np.ndarray, values: np.ndarray) -> float:
    """Peak of the 100 kHz component fitted over the window, with an offset."""
    keep = times >= FIT_FROM_S
    phase = 2.0 * np.pi * TONE_HZ * times[keep]
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    fit, *_ = np.linalg.lstsq(basis, values[keep], rcond=None)
    return float(np.hypot(fit[0], fit[1]))
