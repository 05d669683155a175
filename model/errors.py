# ============================================================================
# errors.py  -  ladder state equations with their real elements
# ============================================================================

import math
from dataclasses import dataclass, replace

import numpy as np

from model import ldi, prototype

BOLTZMANN = 1.380649e-23
INTEGRATORS = (1, 2, 3)


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    """Elements of the ladder at one corner, capacitors in pF.

    gain is each OTA's DC gain (math.inf for ideal), summing_pf the
    parasitic capacitance at each virtual ground per side, offset_v each
    OTA's differential input offset, ota_noise_v2 the sampled variance of
    each OTA's differential input noise at the end of its integrating phase,
    and ota_hold_v2 that of its differential output noise as the next stages
    sample it in its hold phase.
    """

    table: ldi.RatioTable
    gain: tuple[float, float, float] = (math.inf,) * 3
    summing_pf: tuple[float, float, float] = (0.0,) * 3
    offset_v: tuple[float, float, float] = (0.0,) * 3
    ota_noise_v2: tuple[float, float, float] = (0.0,) * 3
    ota_hold_v2: tuple[float, float, float] = (0.0,) * 3
    temp_c: float = 27.0

    def __post_init__(self):
        for name in ("gain", "summing_pf", "offset_v", "ota_noise_v2", "ota_hold_v2"):
            values = getattr(self, name)
            if len(values) != 3 or not all(isinstance(v, (int, float)) and not math.isnan(v) for v in values):
                raise ModelError(f"{name} must be three numbers, one per integrator: {values!r}")
        if min(self.gain) <= 0:
            raise ModelError(f"OTA gain must be positive: {self.gain}")
        if min(self.summing_pf) < 0 or min(self.ota_noise_v2) < 0 or min(self.ota_hold_v2) < 0:
            raise ModelError("summing-node capacitance and noise cannot be negative")
        for name, value in self.table.capacitors().items():
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ModelError(f"capacitor {name} must be a positive number of pF: {value!r}")


def ideal(table: ldi.RatioTable) -> Parameters:
    return Parameters(table)


# ----------------------------------------------------------------------------
# Finite OTA gain and offset
# ----------------------------------------------------------------------------
# The virtual ground sits at vos - v/A. With A infinite and no offset it is
# exactly zero, which is the ideal LDI ladder.


def virtual_ground(v: float, gain: float, offset: float) -> float:
    return offset - v / gain


def _ground_coefficient(gain: float) -> float:
    return 0.0 if math.isinf(gain) else -1.0 / gain


# ----------------------------------------------------------------------------
# Charge at each summing node
# ----------------------------------------------------------------------------
# Charge on the summing node at the end of an integrating phase equals the
# charge left at the end of the previous one plus what the switched branches
# bring in. Every branch of an integrator meets its summing node in that
# integrator's phase; feedthroughs stay connected. Signs of the sources are
# those of the ideal table (crossed differential wiring).
#
#   integrator 1, phase 1
#     ci1 (g1 - v1) + cp1 g1 + cf1 (g1 + v3) + (cin + ct1 + c21 + ctest) g1
#       = ci1 (g1' - v1') + cp1 g1' + cf1 (g1' + v3') - (cin vin - ct1 v1' - c21 v2' + ctest vref)
#   integrator 3, phase 1
#     ci3 (g3 - v3) + cp3 g3 + cf3 (g3 + v1) + c23 g3 + ct3 (g3 - v3)
#       = ci3 (g3' - v3') + cp3 g3' + cf3 (g3' + v1') - c23 v2'
#   integrator 2, phase 2
#     ci2 (g2 - v2) + cp2 g2 + (c12 + c32) g2
#       = ci2 (g2' - v2') + cp2 g2' - (c12 v1 - c32 v3)
#
# A charge q_i added to the right-hand side of node i is how the noise
# sources enter.


def _phase1(p: Parameters, state: np.ndarray, vin: float, vref: float,
            charge: tuple[float, float] = (0.0, 0.0)) -> tuple[float, float]:
    t = p.table
    v1o, v2o, v3o = state
    k1, k3 = _ground_coefficient(p.gain[0]), _ground_coefficient(p.gain[2])
    g1o = virtual_ground(v1o, p.gain[0], p.offset_v[0])
    g3o = virtual_ground(v3o, p.gain[2], p.offset_v[2])
    node1 = t.ci1 + p.summing_pf[0] + t.cf1 + t.cin + t.ct1 + t.c21 + t.ctest
    node3 = t.ci3 + p.summing_pf[2] + t.cf3 + t.c23 + t.ct3

    left1 = t.ci1 * (g1o - v1o) + p.summing_pf[0] * g1o + t.cf1 * (g1o + v3o)
    brought1 = -(t.cin * vin - t.ct1 * v1o - t.c21 * v2o + t.ctest * vref) + charge[0]
    left3 = t.ci3 * (g3o - v3o) + p.summing_pf[2] * g3o + t.cf3 * (g3o + v1o)
    brought3 = -t.c23 * v2o + charge[1]

    # g = vos + k v, so each side is linear in (v1, v3)
    matrix = np.array([
        [node1 * k1 - t.ci1, t.cf1],
        [t.cf3, node3 * k3 - t.ci3 - t.ct3],
    ])
    rhs = np.array([
        left1 + brought1 - node1 * p.offset_v[0],
        left3 + brought3 - node3 * p.offset_v[2],
    ])
    v1, v3 = np.linalg.solve(matrix, rhs)
    return float(v1), float(v3)


def _phase2(p: Parameters, v2o: float, v1: float, v3: float, charge: float = 0.0) -> float:
    t = p.table
    k2 = _ground_coefficient(p.gain[1])
    g2o = virtual_ground(v2o, p.gain[1], p.offset_v[1])
    node2 = t.ci2 + p.summing_pf[1] + t.c12 + t.c32

    left2 = t.ci2 * (g2o - v2o) + p.summing_pf[1] * g2o
    brought2 = -(t.c12 * v1 - t.c32 * v3) + charge
    return float((left2 + brought2 - node2 * p.offset_v[1]) / (node2 * k2 - t.ci2))


def period(p: Parameters, state, vin: float = 0.0, vref: float = 0.0,
           charge=(0.0, 0.0, 0.0)) -> np.ndarray:
    """Outputs (v1, v2, v3) after one phase 1 and the phase 2 that follows.

    charge (pF V) is added to each summing node's equation in that node's
    integrating phase of this period.
    """
    state = np.asarray(state, dtype=float)
    v1, v3 = _phase1(p, state, vin, vref, (charge[0], charge[2]))
    v2 = _phase2(p, state[1], v1, v3, charge[1])
    return np.array([v1, v2, v3])


# ----------------------------------------------------------------------------
# State-space form
# ----------------------------------------------------------------------------
# period() is affine in (state, vin, vref): x[n] = F x[n-1] + G vin[n] + R vref + c.


def state_space(p: Parameters) -> tuple[np.ndarray, np.ndarray, np.ndarray, np.ndarray]:
    zero = np.zeros(3)
    c = period(p, zero)
    f = np.column_stack([period(p, unit) - c for unit in np.eye(3)])
    g = period(p, zero, vin=1.0) - c
    r = period(p, zero, vref=1.0) - c
    return f, g, r, c


def response(p: Parameters, freq_hz) -> np.ndarray:
    """Complex V3 / Vin, read at the end of phase 1; the input is sampled half a clock earlier."""
    f, g, _, _ = state_space(p)
    freq = np.atleast_1d(np.asarray(freq_hz, dtype=float))
    result = np.empty(freq.shape, dtype=complex)
    for index, hz in enumerate(freq):
        z = np.exp(2j * np.pi * hz / p.table.f_clock)
        result[index] = np.linalg.solve(np.eye(3) - f / z, g)[2] / np.sqrt(z)
    return result


def gain_db(p: Parameters, freq_hz) -> np.ndarray:
    return 20.0 * np.log10(np.abs(response(p, freq_hz)))


def ripple_db(p: Parameters, f_edge: float = prototype.F_PASS, points: int = 401) -> float:
    gains = gain_db(p, np.linspace(0.0, f_edge, points))
    return float(gains.max() - gains.min())


def simulate(p: Parameters, vin_samples, state=(0.0, 0.0, 0.0)) -> np.ndarray:
    """(v1, v2, v3) after each period, one input sample per period."""
    f, g, _, c = state_space(p)
    x = np.asarray(state, dtype=float)
    out = np.empty((len(vin_samples), 3))
    for n, vin in enumerate(vin_samples):
        x = f @ x + g * vin + c
        out[n] = x
    return out


# ----------------------------------------------------------------------------
# OTA offset through the DC gain
# ----------------------------------------------------------------------------


def offset_outputs(p: Parameters) -> np.ndarray:
    """Settled (v1, v2, v3) with no input: the offsets through the ladder's DC gain."""
    f, _, _, c = state_space(p)
    return np.linalg.solve(np.eye(3) - f, c)


def offset_spread(p: Parameters, sigma_v: float) -> tuple[np.ndarray, np.ndarray]:
    """Mean and sigma of each settled output, every OTA's offset drawn apart.

    Each OTA's offset has p.offset_v as its mean and sigma_v as its spread.
    The settled outputs are linear in the offsets, so each output's variance
    is the sum over the OTAs of (d v / d vos_i)^2 sigma_v^2.
    """
    if not (math.isfinite(sigma_v) and sigma_v >= 0):
        raise ModelError(f"offset sigma must be a non-negative number: {sigma_v!r}")
    zero = replace(p, offset_v=(0.0,) * 3)
    base = offset_outputs(zero)
    gains = np.column_stack([offset_outputs(replace(zero, offset_v=tuple(unit))) - base
                             for unit in np.eye(3)])
    return offset_outputs(p), sigma_v * np.sqrt((gains ** 2).sum(axis=1))


# ----------------------------------------------------------------------------
# Held levels of the test mode
# ----------------------------------------------------------------------------


def held_levels(p: Parameters, vref_diff: float, transfers: int = 64) -> np.ndarray:
    """Outputs after that many charge steps from a cleared ladder (offsets included)."""
    if transfers < 1:
        raise ModelError("at least one charge transfer is needed")
    x = np.zeros(3)
    for _ in range(transfers):
        x = period(p, x, vref=vref_diff)
    return x


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
# A switched branch leaves kT/C on each half in each of its two phases, so
# 2kT/C per half and 4kT/C differential per transfer. The OTA's sampled input
# noise reaches its summing node through the switched capacitors there. Both
# are white from one transfer to the next, spread over 0 to fs/2.

SWITCHED = {
    1: ("cin", "ct1", "c21", "ctest"),
    2: ("c12", "c32"),
    3: ("c23", "ct3"),
}


FEEDTHROUGH = {1: ("cf1",), 2: (), 3: ("cf3",)}


def branch_pf(table: ldi.RatioTable, index: int) -> float:
    """Capacitors that meet a summing node besides its integrating capacitor."""
    return sum(getattr(table, name) for name in SWITCHED[index] + FEEDTHROUGH[index])


def ktc_variance(c_pf: float, temp_c: float) -> float:
    """Differential variance in V2 that one switched branch adds per transfer."""
    if c_pf <= 0:
        raise ModelError(f"switched capacitor {c_pf} pF must be positive")
    return 2.0 * 2.0 * BOLTZMANN * (temp_c + 273.15) / (c_pf * 1e-12)


# Held outputs sampled by the next stages while their OTA holds: (sampling
# branch, node it charges, sign in that node's equation, periods of delay).
# The source termination ct1 samples V1 in phase 2 and gives its charge in
# the next phase 1.

HOLD_SAMPLERS = {
    1: (("ct1", 1, +1.0, 1), ("c12", 2, -1.0, 0)),
    2: (("c21", 1, +1.0, 0), ("c23", 3, -1.0, 0)),
    3: (("c32", 2, +1.0, 0),),
}


def charge_drives(p: Parameters) -> np.ndarray:
    """State change per period for a unit charge at each summing node, by column."""
    zero = np.zeros(3)
    c = period(p, zero)
    return np.column_stack([period(p, zero, charge=unit) - c for unit in np.eye(3)])


def charge_responses(p: Parameters, freq_hz) -> np.ndarray:
    """Complex V3 per unit charge (pF V) at each summing node, rows by frequency."""
    f, _, _, _ = state_space(p)
    drives = charge_drives(p)
    freq = np.atleast_1d(np.asarray(freq_hz, dtype=float))
    result = np.empty((len(freq), 3), dtype=complex)
    for index, hz in enumerate(freq):
        z = np.exp(2j * np.pi * hz / p.table.f_clock)
        result[index] = np.linalg.solve(np.eye(3) - f / z, drives)[2]
    return result


def noise_gains(p: Parameters, freq_hz) -> np.ndarray:
    """|V3 / Q_i|^2 for a charge of 1 pF V at each summing node, rows by frequency."""
    return np.abs(charge_responses(p, freq_hz)) ** 2


def hold_gains(p: Parameters, freq_hz) -> np.ndarray:
    """|V3 / e_j|^2 for an error of 1 V on each held output as its samplers see it."""
    responses = charge_responses(p, freq_hz)
    freq = np.atleast_1d(np.asarray(freq_hz, dtype=float))
    z = np.exp(2j * np.pi * freq / p.table.f_clock)
    result = np.empty((len(freq), 3))
    for index in INTEGRATORS:
        total = np.zeros(len(freq), dtype=complex)
        for branch, node, sign, delay in HOLD_SAMPLERS[index]:
            total += sign * getattr(p.table, branch) * responses[:, node - 1] * z ** -delay
        result[:, index - 1] = np.abs(total) ** 2
    return result


def sources(p: Parameters) -> dict[int, tuple[float, float]]:
    """Charge variance per transfer at each summing node in (pF V)2: kT/C, OTA."""
    t = p.table
    found = {}
    for index in INTEGRATORS:
        caps = [getattr(t, name) for name in SWITCHED[index]]
        ktc = sum(c * c * ktc_variance(c, p.temp_c) for c in caps)
        ota = sum(caps) ** 2 * p.ota_noise_v2[index - 1]
        found[index] = (ktc, ota)
    return found


def noise_terms(p: Parameters, f_band: float = prototype.F_PASS, points: int = 401) -> dict[str, float]:
    """In-band differential output noise variance of each source, in V2.

    ktcN and otaN enter at summing node N in its integrating phase, holdN
    is OTA N's output noise sampled by the next stages in its hold phase.
    """
    freq = np.linspace(0.0, f_band, points)
    density = 2.0 / p.table.f_clock
    charge = np.trapezoid(noise_gains(p, freq), freq, axis=0) * density
    held = np.trapezoid(hold_gains(p, freq), freq, axis=0) * density
    terms = {}
    for index, (ktc, ota) in sources(p).items():
        terms[f"ktc{index}"] = ktc * charge[index - 1]
        terms[f"ota{index}"] = ota * charge[index - 1]
        terms[f"hold{index}"] = p.ota_hold_v2[index - 1] * held[index - 1]
    return terms


def noise_v2(p: Parameters, f_band: float = prototype.F_PASS, points: int = 401) -> dict[str, float]:
    """In-band differential output noise variance from kT/C, the OTAs' integrating phases and their holds."""
    terms = noise_terms(p, f_band, points)
    return {group: sum(value for name, value in terms.items() if name.rstrip("123") == group)
            for group in ("ktc", "ota", "hold")}


# ----------------------------------------------------------------------------
# Shares of the gain error
# ----------------------------------------------------------------------------


def error_shares(design: ldi.RatioTable, p: Parameters, freq_hz: float) -> dict[str, float]:
    """Gain error at freq_hz against the ideal design, each term added in turn.

    The offsets only add a constant to each output and leave the gain as it
    is, so they have no share here (offset_outputs gives them).
    """
    steps = {
        "ratio": replace(ideal(design), table=p.table),
        "gain": replace(ideal(design), table=p.table, gain=p.gain),
        "parasitic": p,
    }
    before = float(ldi.gain_db(design, freq_hz)[0])
    shares = {}
    for name, params in steps.items():
        after = float(gain_db(params, freq_hz)[0])
        shares[name] = after - before
        before = after
    shares["total"] = float(gain_db(p, freq_hz)[0] - ldi.gain_db(design, freq_hz)[0])
    return shares
