#!/usr/bin/env python3
# ============================================================================
# crossings_table.py  -  bench figures at the crossings of the ranges
# ============================================================================

import argparse
import csv
import hashlib
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
CONFIG = "signoff/ladder.toml"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@dataclass
class Crossing:
    name:   str
    label:  str
    corner: str
    at:     dict = field(default_factory=dict)


CROSSINGS = [
    Crossing("ff_1v32_m20", "ff, 1.32 V, -20 C",               "ff_hot",      {"temp": -20.0, "vdd": 1.32}),
    Crossing("ss_1v08_85",  "ss, 1.08 V, 85 C",                "ss_cold",     {"temp": 85.0,  "vdd": 1.08}),
    Crossing("ff_1v08_85",  "ff, 1.08 V, 85 C",                "ff_hot",      {"temp": 85.0,  "vdd": 1.08}),
    Crossing("ff_wcs_hot",  "ff, wcs passives, 1.32 V, 85 C",  "ff_wcs_hot"),
    Crossing("ss_bcs_cold", "ss, bcs passives, 1.08 V, -20 C", "ss_bcs_cold"),
]


@dataclass
class Row:
    name:    str
    bench:   str
    figure:  str
    unit:    str
    low:     float | None
    high:    float | None
    corners: list
    samples: int

    def limit(self):
        if self.low is not None and self.high is not None:
            bar = f"{self.low:g} to {self.high:g}"
        else:
            bar = f"min {self.low:g}" if self.low is not None else f"max {self.high:g}"
        return bar + (f" ({', '.join(self.corners)} row)" if self.corners else "")

    def margin(self, value):
        return min(value - self.low if self.low is not None else math.inf,
                   self.high - value if self.high is not None else math.inf)


@dataclass
class Cell:
    value:  float | None = None
    status: str = "not run"
    note:   str = ""

    def text(self):
        if self.value is None:
            return self.status
        return f"{self.value:.4g} {self.status}"


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def read_config(path):
    data = tomllib.loads((ROOT / path).read_text())
    if "limits" in data:
        sys.exit(f"{path} tightens bars in [limits], which this table does not apply")
    merged = {"spec": [], "bench": []}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, entries in read_config(name).items():
            merged[key] += entries
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def judged_rows(config):
    benches = {entry["name"] for entry in config["bench"]}
    rows = []
    for entry in config["spec"]:
        bench, _, figure = entry.get("figure", "").partition(".")
        if bench not in benches or entry.get("stretch"):
            continue
        rows.append(Row(entry["name"], bench, figure, entry.get("unit", ""), entry.get("min"), entry.get("max"),
                        entry.get("corners", []), entry.get("samples", 0)))

    # A row held to fewer corners is left out where another row judges the
    # same figure to the same bar at every corner.
    everywhere = {(row.bench, row.figure, row.low, row.high) for row in rows if not row.corners}
    rows = [row for row in rows if not row.corners or (row.bench, row.figure, row.low, row.high) not in everywhere]
    order = [entry["name"] for entry in config["bench"]]
    return sorted(rows, key=lambda row: order.index(row.bench))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def point_matches(where, crossing):
    words = where.split()
    if not words or words[0] != crossing.corner:
        return False
    try:
        at = {name: float(value) for name, value in (word.split("=", 1) for word in words[1:])}
    except ValueError:
        return False
    return at == crossing.at


def read_run(folder, bench, crossing):
    """Printed summary, row lines and values.csv of one run, or a reason it has none."""
    log = folder.with_suffix(".log")
    if not log.is_file():
        return None, "not run"
    text = log.read_text(errors="replace")
    if not re.search(r"(?m)^Not a sign-off\.", text):
        return None, "failed: the run did not finish"

    summary = None
    for label, rest in re.findall(rf"(?m)^{re.escape(bench)} (.+?): (.*)$", text):
        if point_matches(label, crossing):
            summary = rest
    if summary is None:
        return None, f"failed: no figures printed at {crossing.name}"

    table = folder / "spec" / "values.csv"
    values = {}
    if table.is_file():
        with open(table, newline="") as stream:
            for record in csv.DictReader(stream):
                if record["netlist"] != "schematic" or not point_matches(record["where"], crossing):
                    return None, f"failed: {record['row']} is not from the schematic at this crossing"
                values.setdefault(record["row"], []).append(float(record["value"]))

    rows = dict(re.findall(r"(?m)^row (\w[\w.+-]*), (.*)$", text))
    return {"summary": summary, "values": values, "rows": rows,
            "cells": subcircuits(sorted(folder.glob("spec/*/*/cells.spice")))}, ""


def subcircuits(paths):
    """A digest of each subcircuit in these netlists, to find runs of another design."""
    found = {}
    for path in paths:
        text = path.read_text(errors="replace")
        for name, body in re.findall(r"(?ims)^\.subckt\s+(\S+)(.*?)^\.ends\b", text):
            lines = [re.split(r"[$;]", line)[0] for line in body.lower().splitlines() if not line.lstrip().startswith("*")]
            words = " ".join(re.sub(r"\n\s*\+", " ", "\n".join(lines)).split())
            found.setdefault(name.lower(), hashlib.sha1(words.encode()).hexdigest())
    return found


def printed_figure(summary, figure):
    found = re.findall(rf"(?:^|, ){re.escape(figure)}=({NUMBER})(?=,|$)", summary)
    return float(found[0]) if len(found) == 1 else None


def judge(row, run):
    if row.name in run["values"]:
        value = min(run["values"][row.name], key=row.margin)
    elif row.samples:
        value = printed_figure(run["summary"], row.figure)
        if value is None:
            return Cell(status="failed", note=run["summary"][:160])
    else:
        return Cell(status="failed", note=run["rows"].get(row.name, run["summary"])[:160])
    if not math.isfinite(value):
        return Cell(status="failed", note=f"{row.figure} is not finite")
    return Cell(value, "met" if row.margin(value) >= 0 else "missed", "nominal" if row.samples else "")


def collect(runs, rows):
    found = {(bench, crossing.name): read_run(runs / f"{bench}_{crossing.name}", bench, crossing)
             for crossing in CROSSINGS for bench in dict.fromkeys(row.bench for row in rows)}

    # The schematics can change while the runs go on, so every run must have
    # simulated the subcircuits that the tree holds now.
    built = subcircuits(sorted((ROOT / "build" / "netlist").glob("*.spice")) + sorted((ROOT / "spice").glob("*.sp")))
    cells = {}
    for (bench, crossing), (run, reason) in found.items():
        for row in rows:
            if row.bench != bench:
                continue
            cells[row.name, crossing] = cell = judge(row, run) if run else Cell(status=reason)
            changed = [name for name in run["cells"] if name in built and run["cells"][name] != built[name]] if run else []
            if changed and cell.value is not None:
                cell.status, cell.note = "stale", f"{', '.join(changed)} differs from the netlist built now"
    return cells


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def heading(row):
    return f"{row.bench}.{row.figure}" + (f" ({row.unit})" if row.unit else "") + (" nominal" if row.samples else "")


def print_text(rows, cells):
    header = ["row", "figure", "limit"] + [crossing.name for crossing in CROSSINGS]
    lines = [[row.name, heading(row), row.limit()] + [cells[row.name, crossing.name].text() for crossing in CROSSINGS]
             for row in rows]
    widths = [max(len(line[column]) for line in [header] + lines) for column in range(len(header))]
    for line in [header, ["-" * width for width in widths]] + lines:
        print("  ".join(word.ljust(width) for word, width in zip(line, widths)).rstrip())


def print_rst(rows, cells):
    print(".. list-table::\n   :header-rows: 1\n")
    lines = [["figure", "limit"] + [crossing.label for crossing in CROSSINGS]]
    lines += [[heading(row), row.limit()] + [cells[row.name, crossing.name].text() for crossing in CROSSINGS] for row in rows]
    for line in lines:
        for column, word in enumerate(line):
            print(f"   {'* -' if column == 0 else '  -'} {word}")


def main():
    parser = argparse.ArgumentParser(description="Bench figures at the crossings of the ranges.")
    parser.add_argument("runs", nargs="?", default=str(ROOT / "build" / "crossings"), help="folder of the runs")
    parser.add_argument("--rst", action="store_true", help="print a list-table for the documents")
    args = parser.parse_args()

    rows = judged_rows(read_config(CONFIG))
    cells = collect(Path(args.runs), rows)
    (print_rst if args.rst else print_text)(rows, cells)

    missed, absent = [], {}
    for row in rows:
        for crossing in CROSSINGS:
            cell = cells[row.name, crossing.name]
            if cell.status == "missed":
                missed.append(f"{row.name} at {crossing.name}: {cell.value:.4g} {row.unit} against {row.limit()}")
            elif cell.status != "met":
                absent.setdefault(f"{row.bench} at {crossing.name}: {cell.status}", []).append(cell.note)
    print()
    for line in missed:
        print(line.replace("  ", " "))
    for line, notes in absent.items():
        print(line + "".join(f" ({note})" for note in dict.fromkeys(notes) if note))
    total = len(rows) * len(CROSSINGS)
    print(f"{total - len(missed) - sum(map(len, absent.values()))} of {total} figures met, "
          f"{len(missed)} missed, {sum(map(len, absent.values()))} stale, failed or not run")
    return 1 if missed or absent else 0


if __name__ == "__main__":
    sys.exit(main())
