# ============================================================================
# reduce.py  -  extracted netlist with its fingers merged
# ============================================================================
# Magic writes each finger of a drawn transistor as a device of its own, so
# the extracted amplifier holds ten times the PSP instances of its schematic
# and a whole-filter run takes two to three times as long. This script merges
# the fingers of each transistor into one device with ng fingers, as the
# schematic writes it, and drops dummies whose terminals are all supplies or
# all one net.
# Every wire capacitance and every capacitor is kept. Given the cell's
# schematic, each merged transistor takes the name of the schematic device
# with the same terminals and length, so that a bench can still read its
# operating point by name.
#
#     python3 layout/reduce.py EXTRACTED.spice [SCHEMATIC.spice] > REDUCED.spice

import re
import sys
from collections import OrderedDict

SUPPLIES = {"vdd", "vss"}
MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.I)
VALUE = re.compile(r"(\w+)=(\S+)")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text: str) -> float:
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    if not match:
        raise ValueError(f"cannot read the value {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def schematic_names(text: str) -> dict:
    """Schematic transistors by model, gate, bulk, drain and source as a set, and length."""
    names, seen = {}, set()
    for line in text.splitlines():
        match = MOS.match(line)
        if not match:
            continue
        name, d, g, s, b, model, rest = match.groups()
        key = (model.lower(), g, b, tuple(sorted((d, s))), round(number(dict(VALUE.findall(rest))["l"]), 12))
        if key in seen:
            names.pop(key, None)                         # two alike: neither is named
        else:
            names[key] = (name, d)
        seen.add(key)
    return names


def merged(devices: list[tuple], names: dict) -> list[str]:
    """One line for each transistor: its fingers, drain and source as the first one has them."""
    groups = OrderedDict()
    for name, d, g, s, b, model, values in devices:
        if {d, g, s, b} <= SUPPLIES or len({d, g, s, b}) == 1:
            continue
        key = (model, g, b, tuple(sorted((d, s))), values["l"], values["w"])
        if key in groups and groups[key]["d"] != d:      # a finger drawn the other way round
            values = values | {"ad": values["as"], "as": values["ad"], "pd": values["ps"], "ps": values["pd"]}
        group = groups.setdefault(key, {"name": name, "d": d, "s": s, "ng": 0,
                                        "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
        group["ng"] += 1
        for area in ("ad", "as", "pd", "ps"):
            group[area] += number(values[area])
    lines = []
    for (model, g, b, pair, l, w), group in groups.items():
        ng = group["ng"]
        named = names.get((model.lower(), g, b, pair, round(number(l), 12)))
        if named:
            group["name"] = named[0]
            if named[1] != group["d"]:
                group["d"], group["s"] = group["s"], group["d"]
                group["ad"], group["as"], group["pd"], group["ps"] = group["as"], group["ad"], group["ps"], group["pd"]
        lines.append(f"{group['name']} {group['d']} {g} {group['s']} {b} {model} "
                     f"w={number(w) * ng:.6g} l={l} ng={ng} "
                     f"ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g} "
                     f"pre_layout=0")
    return lines


def reduce(text: str, schematic: str = "") -> str:
    names = schematic_names(schematic)
    out, devices = [], []
    for line in text.splitlines():
        match = MOS.match(line)
        values = dict(VALUE.findall(match.group(7))) if match else {}
        if {"ad", "as", "pd", "ps"} <= values.keys():
            devices.append((*match.groups()[:6], values))
            continue
        if line.lower().startswith(".ends"):
            out += merged(devices, names)
            devices = []
        out.append(line)
    if devices:
        raise ValueError("transistors outside any subcircuit")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    schematic = open(sys.argv[2]).read() if len(sys.argv) > 2 else ""
    sys.stdout.write(reduce(open(sys.argv[1]).read(), schematic))
