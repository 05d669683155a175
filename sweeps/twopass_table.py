# ============================================================================
# twopass_table.py  -  table of the two-pass test-mode runs
# ============================================================================
# Usage: twopass_table.py OUT [SAMPLES]
# OUT is the --out folder of signoff sim sweeps/twopass.toml twopass.

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from testmode_post import ALLOWANCE, FLOOR  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+)$")
INTEGRATORS = (1, 2, 3)
NEEDED = ["seed"] + [f"{kind}_int{index}{unit}" for index in INTEGRATORS
                     for kind, unit in (("predicted", "_mv"), ("half_err", "_mv"), ("single_err", "_mv"),
                                        ("half_ratio", ""), ("single_ratio", ""))]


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


def read_samples(out: Path, expected: int) -> list[dict[str, float]]:
    logs = sorted((out / "spec" / "twopass").glob("*/command.log"))
    samples = sorted((read_sample(log) for log in logs), key=lambda figures: figures["seed"])
    if len(samples) != expected:
        raise SystemExit(f"{len(samples)} samples in {out}, expected {expected}")
    seeds = [figures["seed"] for figures in samples]
    if len(set(seeds)) != len(seeds):
        raise SystemExit(f"{out}: a seed appears twice")
    return samples


def rows(samples: list[dict[str, float]]) -> list[tuple]:
    """Seed, integrator, predicted level, and each error in mV with its share of the allowance."""
    return [(int(figures["seed"]), index, figures[f"predicted_int{index}_mv"],
             figures[f"half_err_int{index}_mv"], figures[f"half_ratio_int{index}"],
             figures[f"single_err_int{index}_mv"], figures[f"single_ratio_int{index}"])
            for figures in samples for index in INTEGRATORS]


def worst(table: list[tuple], column: int) -> tuple:
    return max(table, key=lambda row: row[column])


def main(argv: list[str]) -> int:
    if len(argv) not in (1, 2):
        raise SystemExit("usage: twopass_table.py OUT [SAMPLES]")
    out, expected = Path(argv[0]), int(argv[1]) if len(argv) == 2 else 5
    table = rows(read_samples(out, expected))

    print("Two-pass test mode at tt, one run per seed and vref polarity. The held levels are")
    print("read at the integrators' output nets, not through the test multiplexer. Errors are")
    print("against the error model's prediction from the simulated netlist's capacitors,")
    print("the half-difference against the model's half-difference and the single pass")
    print("against its own polarity, in mV and as a fraction of the allowance")
    print(f"({100 * ALLOWANCE:g} % of the predicted level, at least {1e3 * FLOOR:g} mV).")
    print()
    print(f"{'seed':>6} {'integrator':>10} {'model mV':>9} {'half-diff mV':>13} {'of allow.':>9}"
          f" {'single mV':>10} {'of allow.':>9}")
    for seed, index, predicted, half, half_ratio, single, single_ratio in table:
        print(f"{seed:>6} {index:>10} {predicted:>9.2f} {half:>13.3f} {half_ratio:>9.3f}"
              f" {single:>10.3f} {single_ratio:>9.3f}")
    print()
    for label, column in (("half-difference", 4), ("single pass", 6)):
        seed, index, *_ = row = worst(table, column)
        print(f"worst {label}: {row[column - 1]:.3f} mV, {row[column]:.3f} of the allowance"
              f" (seed {seed}, integrator {index})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
