#!/usr/bin/env python3
# ============================================================================
# crossings_table.py  -  signoff's figures at the crossings of the ranges
# ============================================================================
# Prints what signoff run on sweeps/crossings.toml judged. It judges nothing
# itself: each status is signoff's own for the row over all its corners.

import argparse
import csv
import json
import sys
from pathlib import Path

CROSSINGS = ("ff_1v32_m20", "ss_1v08_85", "ff_1v08_85", "ff_wcs_hot", "ss_bcs_cold")


def read(folder: Path) -> tuple[dict, dict, str]:
    values_path = folder / "spec" / "values.csv"
    report_path = folder / "report.json"
    for path in (values_path, report_path):
        if not path.is_file():
            raise SystemExit(f"{path} is missing")
    values = {}
    with values_path.open() as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], {})[record["where"]] = (record["value"], record["unit"])
    report = json.loads(report_path.read_text())
    items = report.get("checks", {}).get("spec", {}).get("items")
    if items is None:
        raise SystemExit(f"{report_path} has no spec check")
    status = {item["name"]: item["status"] for item in items}
    return values, status, report.get("verdict", "")


def table(values: dict, status: dict) -> list[str]:
    lines = ["| row | " + " | ".join(CROSSINGS) + " | signoff |",
             "|---" * (len(CROSSINGS) + 2) + "|"]
    for row in sorted(values):
        cells = []
        for corner in CROSSINGS:
            value, unit = values[row].get(corner, ("", ""))
            cells.append(f"{value} {unit}".strip() or "not run")
        lines.append(f"| {row} | " + " | ".join(cells) + f" | {status.get(row, 'no status')} |")
    return lines


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="signoff's folder of the crossings run")
    folder = parser.parse_args().folder
    values, status, verdict = read(folder)
    print("\n".join(table(values, status)))
    print(f"\nverdict of the run: {verdict}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
