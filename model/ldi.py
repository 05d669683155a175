# ============================================================================
# ldi.py  -  ratio table and ideal LDI response of the ladder
# ============================================================================

from dataclasses import dataclass, fields

import numpy as np
from scipy import optimize

from model import prototype

# ----------------------------------------------------------------------------
# Capacitor model of cap_cmim
# ----------------------------------------------------------------------------
# Area and perimeter terms of the kit's cmim_core at cap_typ, in pF per um2
# and pF per um. cap_bcs and cap_wcs move the area term by 10 %.

CMIM_AREA_PF      = 1.5e-3
CMIM_PERIMETER_PF = 40e-6
CMIM_GRID_UM      = 0.005

BRANCH_PF    = 1.0
RIPPLE_BAND  = (0.08, 0.12)
ATTEN_MIN_DB = 34.0


def cmim_pf(w_um: float, l_um: float, area_pf: float = CMIM_AREA_PF,
            perimeter_pf: float = CMIM_PERIMETER_PF) -> float:
    return area_pf * w_um * l_um + perimeter_pf * 2.0 * (w_um + l_um)


def cmim_square(c_pf: float) -> float:
    """Side of a square cap_cmim of c_pf, on the drawing grid."""
    if c_pf <= 0:
        raise ValueError(f"capacitance {c_pf} pF must be positive")
    a, b = CMIM_AREA_PF, 4.0 * CMIM_PERIMETER_PF
    side = (-b + np.sqrt(b * b + 4.0 * a * c_pf)) / (2.0 * a)
    return round(side / CMIM_GRID_UM) * CMIM_GRID_UM


# ----------------------------------------------------------------------------
# Ratio table
# ----------------------------------------------------------------------------
# Integrators 1 and 3 integrate on phase 1, integrator 2 on phase 2. The
# source termination samples integrator 1's previous output, the load
# termination integrator 3's present output, and both are scaled in the fit.


@dataclass(frozen=True)
class RatioTable:
    ci1: float
    cin: float
    ct1: float
    c21: float
    cf1: float
    ctest: float
    ci2: float
    c12: float
    c32: float
    ci3: float
    c23: float
    ct3: float
    cf3: float
    f_clock: float = prototype.F_CLOCK

    # branch name, integrating capacitor name, feedthrough or not
    BRANCHES = (
        ("cin",   "ci1", False),
        ("ct1",   "ci1", False),
        ("c21",   "ci1", False),
        ("cf1",   "ci1", True),
        ("ctest", "ci1", False),
        ("c12",   "ci2", False),
        ("c32",   "ci2", False),
        ("c23",   "ci3", False),
        ("ct3",   "ci3", False),
        ("cf3",   "ci3", True),
    )

    def ratio(self, branch: str) -> float:
        for name, integrating, _ in self.BRANCHES:
            if name == branch:
                return getattr(self, name) / getattr(self, integrating)
        raise KeyError(f"no branch {branch}")

    def capacitors(self) -> dict[str, float]:
        return {f.name: getattr(self, f.name) for f in fields(self) if f.name.startswith("c")}


def table_from_prototype(proto: prototype.Prototype, k: float, beta1: float, beta3: float,
                         branch_pf: float = BRANCH_PF) -> RatioTable:
    """Unit-resistance branches of branch_pf, integrating capacitors from the elements."""
    ci1 = branch_pf * (proto.c1 + proto.c2) / k
    ci2 = branch_pf * proto.l2 / k
    ci3 = branch_pf * (proto.c3 + proto.c2) / k
    return RatioTable(
        ci1=ci1, cin=branch_pf, ct1=beta1 * branch_pf, c21=branch_pf,
        cf1=branch_pf * proto.c2 / k, ctest=branch_pf,
        ci2=ci2, c12=branch_pf, c32=branch_pf,
        ci3=ci3, c23=branch_pf, ct3=beta3 * branch_pf, cf3=branch_pf * proto.c2 / k,
    )


# ----------------------------------------------------------------------------
# Ideal LDI response
# ----------------------------------------------------------------------------
# States are read at the end of phase 1: V1[n], V3[n], and V2 as held during
# that phase (integrator 2's output after the previous phase 2). The input is
# sampled at the end of phase 2, half a clock before the phase 1 that uses it.
#
#   (1 - 1/z) V1 + t1 V1 / z + a21 V2 - f1 (1 - 1/z) V3 = ain z^-1/2 Vin
#   (1 - 1/z) V2 = (b12 V1 - b32 V3) / z
#   (1 - 1/z) V3 - a23 V2 + t3 V3 - f3 (1 - 1/z) V1 = 0


def _coefficients(table: RatioTable) -> dict[str, float]:
    return {
        "ain": table.cin / table.ci1, "t1": table.ct1 / table.ci1,
        "a21": table.c21 / table.ci1, "f1": table.cf1 / table.ci1,
        "test": table.ctest / table.ci1,
        "b12": table.c12 / table.ci2, "b32": table.c32 / table.ci2,
        "a23": table.c23 / table.ci3, "t3": table.ct3 / table.ci3,
        "f3": table.cf3 / table.ci3,
    }


def response(table: RatioTable, freq_hz) -> np.ndarray:
    """Complex V3 / Vin of the ideal ladder, output read once per clock."""
    co = _coefficients(table)
    freq = np.atleast_1d(np.asarray(freq_hz, dtype=float))
    result = np.empty(freq.shape, dtype=complex)
    for index, f in enumerate(freq):
        z = np.exp(2j * np.pi * f / table.f_clock)
        d = 1.0 - 1.0 / z
        matrix = np.array([
            [d + co["t1"] / z, co["a21"], -co["f1"] * d],
            [-co["b12"] / z, d, co["b32"] / z],
            [-co["f3"] * d, -co["a23"], d + co["t3"]],
        ], dtype=complex)
        drive = np.array([co["ain"] / np.sqrt(z), 0.0, 0.0], dtype=complex)
        result[index] = np.linalg.solve(matrix, drive)[2]
    return result


def gain_db(table: RatioTable, freq_hz) -> np.ndarray:
    return 20.0 * np.log10(np.abs(response(table, freq_hz)))


def ripple_db(table: RatioTable, f_edge: float = prototype.F_PASS, points: int = 801) -> float:
    gains = gain_db(table, np.linspace(0.0, f_edge, points))
    return float(gains.max() - gains.min())


def atten_db(table: RatioTable, f_low: float = 100e3, f_high: float = prototype.F_STOP) -> float:
    low, high = gain_db(table, [f_low, f_high])
    return float(low - high)


# ----------------------------------------------------------------------------
# Held levels of the test mode
# ----------------------------------------------------------------------------


def held_levels(table: RatioTable, vref_diff: float, transfers: int = 64) -> tuple[float, float, float]:
    """Differential outputs after that many phase-1 charge steps from a cleared ladder.

    Each phase 1 moves integrator 1 by (ctest / ci1) vref_diff; every period
    then finishes with its phase 2, so V2 includes the last transfer's update.
    """
    if transfers < 1:
        raise ValueError("at least one charge transfer is needed")
    co = _coefficients(table)
    v1 = v2 = v3 = 0.0
    solve = np.array([[1.0, -co["f1"]], [-co["f3"], 1.0 + co["t3"]]])
    for _ in range(transfers):
        rhs = np.array([
            v1 - co["t1"] * v1 - co["a21"] * v2 - co["f1"] * v3 + co["test"] * vref_diff,
            v3 + co["a23"] * v2 - co["f3"] * v1,
        ])
        v1, v3 = np.linalg.solve(solve, rhs)
        v2 = v2 + co["b12"] * v1 - co["b32"] * v3
    return float(v1), float(v2), float(v3)


# ----------------------------------------------------------------------------
# Terminations fitted in the z-domain
# ----------------------------------------------------------------------------


def fit_terminations(proto: prototype.Prototype, k: float) -> tuple[float, float]:
    """Scale both terminations for the most stopband at 0.10 dB of ripple."""

    def cost(beta):
        table = table_from_prototype(proto, k, beta[0], beta[1])
        return -atten_db(table) + 1e4 * (ripple_db(table, points=401) - 0.10) ** 2

    fit = optimize.minimize(cost, (1.0, 1.0), method="Nelder-Mead",
                            options={"xatol": 1e-6, "fatol": 1e-8, "maxiter": 2000})
    if not fit.success:
        raise RuntimeError(f"termination fit failed: {fit.message}")
    return float(fit.x[0]), float(fit.x[1])


def design() -> RatioTable:
    """The project's ratio table, from the prewarped prototype."""
    k = prototype.gain_constant()
    proto = prototype.synthesize()
    beta1, beta3 = fit_terminations(proto, k)
    return table_from_prototype(proto, k, beta1, beta3)
