# ============================================================================
# prototype.py  -  prewarped elliptic RLC prototype of the ladder
# ============================================================================

from dataclasses import dataclass

import numpy as np
from scipy import optimize, signal

# ----------------------------------------------------------------------------
# Filter targets
# ----------------------------------------------------------------------------

F_CLOCK     = 4.0e6
F_PASS      = 200.0e3
F_STOP      = 600.0e3
RIPPLE_DB   = 0.1
ORDER       = 3


@dataclass(frozen=True)
class Prototype:
    """Doubly terminated third-order elliptic lowpass, Rs = RL = 1, edge 1 rad/s."""

    c1: float
    l2: float
    c2: float
    c3: float
    stop_ratio: float
    stop_atten_db: float

    @property
    def zero_rad(self) -> float:
        return 1.0 / np.sqrt(self.l2 * self.c2)


def gain_constant(f_pass: float = F_PASS, f_clock: float = F_CLOCK) -> float:
    """LDI gain constant k = 2 sin(pi fp / fs), which puts the passband edge at 1 rad/s."""
    return 2.0 * np.sin(np.pi * f_pass / f_clock)


def prewarped_ratio(f_pass: float = F_PASS, f_stop: float = F_STOP,
                    f_clock: float = F_CLOCK) -> float:
    """Stopband edge on the prototype's axis once the LDI mapping is applied."""
    return np.sin(np.pi * f_stop / f_clock) / np.sin(np.pi * f_pass / f_clock)


def _stop_edge(atten_db: float, ripple_db: float) -> float:
    zeros, poles, gain = signal.ellipap(ORDER, ripple_db, atten_db)

    def excess_loss(w: float) -> float:
        _, h = signal.freqs_zpk(zeros, poles, gain, [w])
        return -20.0 * np.log10(np.abs(h[0])) - atten_db

    return optimize.brentq(excess_loss, 1.0 + 1e-9, float(np.abs(zeros[0])) * (1.0 - 1e-9),
                         xtol=1e-13)


def synthesize(stop_ratio: float | None = None, ripple_db: float = RIPPLE_DB) -> Prototype:
    """Best third-order elliptic for the stopband edge, then its element values."""
    if stop_ratio is None:
        stop_ratio = prewarped_ratio()
    if stop_ratio <= 1.0:
        raise ValueError(f"stopband edge ratio {stop_ratio} must exceed 1")

    # attenuation whose stopband starts exactly at the edge
    atten_db = optimize.brentq(lambda a: _stop_edge(a, ripple_db) - stop_ratio, 10.0, 80.0,
                               xtol=1e-12)
    zeros, poles, gain = signal.ellipap(ORDER, ripple_db, atten_db)
    zero_sq = float(np.abs(zeros[0]) ** 2)

    # ladder denominator 2 + s(L2 + 2C) + s^2 (2 L2 C + 2 L2 C2) + s^3 (L2 C^2 + 2 C L2 C2)
    # with C1 = C3 = C and L2 C2 = 1 / wz^2, matched to (2 / p0) times the poles' polynomial
    poly = np.real(np.poly(poles))
    scale = 2.0 / poly[3]
    sum_s1 = scale * poly[2]
    sum_s2 = scale * poly[1]
    roots = np.roots([2.0, -sum_s1, sum_s2 / 2.0 - 1.0 / zero_sq])
    for c in sorted(np.real(roots[np.isreal(roots)]), reverse=True):
        l2 = sum_s1 - 2.0 * c
        c2 = 1.0 / (zero_sq * l2)
        cubic = l2 * c * c + 2.0 * c / zero_sq
        if l2 > 0 and c2 > 0 and abs(cubic - scale) < 1e-6 * scale:
            return Prototype(c1=c, l2=l2, c2=c2, c3=c, stop_ratio=stop_ratio,
                             stop_atten_db=atten_db)
    raise RuntimeError("no realisable ladder for this elliptic response")
