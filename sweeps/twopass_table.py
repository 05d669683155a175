# ============================================================================
# twopass_table.py  -  table of the two-pass test-mode runs
# ============================================================================
# Usage: twopass_table.py OUT [SAMPLES]
# OUT is the --out folder of signoff sim sweeps/twopass.toml twopass.

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$")
NEEDED = ["seed"] + [f"{kind}_int{index}_mv" for index in (1, 2, 3)
                     for kind in ("predicted", "half_err", "single_err")]


def read_sample(log: Path) -> dict[str, float]:
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        if match := FIGURE.match(line.strip()):
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise SystemExit(f"{log}: unreadable figure: {line.strip()}")
    if missing := [name for name in NEEDED if name not in figures]:
        raise SystemExit(f"{log}: no {', '.join(missing)}")
    return figures


def main(argv: list[str]) -> int:
    if len(argv) not in (1, 2):
        raise SystemExit("usage: twopass_table.py OUT [SAMPLES]")
    out, expected = Path(argv[0]), int(argv[1]) if len(argv) == 2 else 5
    logs = sorted((out / "spec" / "twopass").glob("*/command.log"))
    samples = sorted((read_sample(log) for log in logs), key=lambda figures: figures["seed"])
    if len(samples) != expected:
        raise SystemExit(f"{len(samples)} samples in {out}, expected {expected}")

    print("Two-pass test mode at tt, one run per seed and vref polarity. The held levels are")
    print("read at the integrators' output nets, not through the test multiplexer. Errors are")
    print("against the ideal levels of model/ldi.py (held_levels), in mV.")
    print()
    print(f"{'seed':>6} {'integrator':>10} {'ideal':>9} {'half-difference':>16} {'single pass':>12}")
    for figures in samples:
        for index in (1, 2, 3):
            print(f"{int(figures['seed']):>6} {index:>10} {figures[f'predicted_int{index}_mv']:>9.2f}"
                  f" {figures[f'half_err_int{index}_mv']:>16.3f} {figures[f'single_err_int{index}_mv']:>12.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
