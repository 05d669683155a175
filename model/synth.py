# ============================================================================
# synth.py  -  prints the ratio table and its ideal response
# ============================================================================

import sys

from model import ldi, prototype

ROLES = {
    "ci1":   "integrator 1, integrating",
    "cin":   "integrator 1, input",
    "ct1":   "integrator 1, source termination (previous output)",
    "c21":   "integrator 1, from integrator 2",
    "cf1":   "integrator 1, feedthrough from integrator 3",
    "ctest": "integrator 1, test charge step",
    "ci2":   "integrator 2, integrating",
    "c12":   "integrator 2, from integrator 1",
    "c32":   "integrator 2, from integrator 3",
    "ci3":   "integrator 3, integrating",
    "c23":   "integrator 3, from integrator 2",
    "ct3":   "integrator 3, load termination (present output)",
    "cf3":   "integrator 3, feedthrough from integrator 1",
}


def check(table: ldi.RatioTable) -> list[str]:
    """Reasons the table fails the synthesis bounds; empty when it passes."""
    failures = []
    ripple = ldi.ripple_db(table)
    atten = ldi.atten_db(table)
    low, high = ldi.RIPPLE_BAND
    if not low <= ripple <= high:
        failures.append(f"ripple {ripple:.4f} dB outside {low} to {high} dB")
    if atten < ldi.ATTEN_MIN_DB:
        failures.append(f"attenuation at 600 kHz {atten:.3f} dB under {ldi.ATTEN_MIN_DB} dB")
    return failures


def main() -> int:
    proto = prototype.synthesize()
    table = ldi.design()

    print("prototype (Rs = RL = 1, passband edge 1 rad/s)")
    print(f"  k                 {prototype.gain_constant():.5f}")
    print(f"  stopband ratio    {proto.stop_ratio:.5f}")
    print(f"  elliptic stopband {proto.stop_atten_db:.3f} dB")
    print(f"  C1, C3            {proto.c1:.5f}")
    print(f"  L2                {proto.l2:.5f}")
    print(f"  C2                {proto.c2:.5f}")
    print(f"  zero              {proto.zero_rad:.5f} rad/s")
    print()
    print(f"{'cap':6} {'pF':>8} {'ratio':>8} {'side um':>8}  role")
    integrating = {name: parent for name, parent, _ in table.BRANCHES}
    for name, value in table.capacitors().items():
        ratio = table.ratio(name) if name in integrating else 1.0
        print(f"{name:6} {value:8.5f} {ratio:8.5f} {ldi.cmim_square(value):8.3f}  {ROLES[name]}")
    print()
    print(f"ripple to 200 kHz      {ldi.ripple_db(table):.4f} dB")
    print(f"gain at 100 kHz        {ldi.gain_db(table, [100e3])[0]:.4f} dB")
    print(f"atten at 600 kHz       {ldi.atten_db(table):.3f} dB")
    levels = ldi.held_levels(table, 0.4)
    print("held levels, 0.4 V     " + ", ".join(f"{v:.5f}" for v in levels) + " V")

    failures = check(table)
    for reason in failures:
        print(f"FAIL: {reason}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
