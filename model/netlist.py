# ============================================================================
# netlist.py  -  reads capacitors from a leaf netlist
# ============================================================================

import re
from dataclasses import dataclass
from pathlib import Path

from model import ldi

_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0,
          "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$",
                     re.IGNORECASE)
_PARAM = re.compile(r"^(\w+)=(\S+)$")


@dataclass(frozen=True)
class Cmim:
    """One cap_cmim instance: top plate first, sides in um, m copies."""

    name: str
    plus: str
    minus: str
    w_um: float
    l_um: float
    m: float = 1.0

    @property
    def pf(self) -> float:
        return self.m * ldi.cmim_pf(self.w_um, self.l_um)


def spice_number(text: str) -> float:
    match = _NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * _SCALE[(match.group(2) or "").lower()]


def logical_lines(path: Path) -> list[tuple[int, str]]:
    """Lines with continuations joined, comments dropped, each with its first line number."""
    joined: list[tuple[int, str]] = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((number, line))
    return joined


def lines_in(path: Path, subckt: str):
    """Each line inside one subcircuit, as its first line number and its fields."""
    inside = False
    for number, line in logical_lines(path):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = fields[1] == subckt
        elif keyword == ".ends":
            inside = False
        elif inside:
            yield number, fields


def instance_nodes(path: Path, parent: str, cell: str) -> list[str] | None:
    """The nodes of the first instance of cell inside parent, or None."""
    for _, fields in lines_in(path, parent):
        if fields[-1] == cell:
            return fields[1:-1]
    return None


def _device(path: Path, number: int, line: str) -> Cmim:
    fields = line.split()
    if len(fields) < 6 or fields[3].lower() != "cap_cmim" or fields[0][0] not in "xX":
        raise ValueError(f"{path}:{number}: unreadable cap_cmim line: {line}")
    params = {}
    for field in fields[4:]:
        match = _PARAM.match(field)
        if not match:
            raise ValueError(f"{path}:{number}: unreadable parameter {field}: {line}")
        params[match.group(1).lower()] = match.group(2)
    if "w" not in params or "l" not in params:
        raise ValueError(f"{path}:{number}: cap_cmim without w and l: {line}")
    try:
        w, l = (spice_number(params[key]) * 1e6 for key in ("w", "l"))
        m = spice_number(params.get("m", "1"))
    except ValueError as error:
        raise ValueError(f"{path}:{number}: {error}: {line}") from None
    if w <= 0 or l <= 0 or m <= 0:
        raise ValueError(f"{path}:{number}: cap_cmim of no size: {line}")
    return Cmim(fields[0][1:], fields[1], fields[2], w, l, m)


def subcircuits(path: str | Path) -> dict[str, list[str]]:
    """Port lists of every .subckt in a netlist."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"netlist {path} is missing")
    found = {}
    for _, line in logical_lines(path):
        fields = line.split()
        if fields[0].lower() == ".subckt":
            found[fields[1]] = [f for f in fields[2:] if "=" not in f]
    return found


def cmim_by_subckt(path: str | Path) -> dict[str, list[Cmim]]:
    """cap_cmim instances of each subcircuit ("" for the top level).

    Any line that names cap_cmim and is not a readable instance fails.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"netlist {path} is missing; run make netlist")
    found: dict[str, list[Cmim]] = {}
    current = ""
    for number, line in logical_lines(path):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1] if len(fields) > 1 else ""
        elif keyword == ".ends":
            current = ""
        elif "cap_cmim" in line.lower():
            found.setdefault(current, []).append(_device(path, number, line))
    return found


def read_cmim(path: str | Path, subckt: str | None = None) -> list[Cmim]:
    """cap_cmim instances of a netlist, or of one subcircuit of it."""
    found = cmim_by_subckt(path)
    if subckt is None:
        devices = [device for group in found.values() for device in group]
    else:
        devices = found.get(subckt, [])
    if not devices:
        where = f" in {subckt}" if subckt else ""
        raise ValueError(f"{path}: no cap_cmim instance{where}")
    return devices


def by_nets(devices: list[Cmim]) -> dict[tuple[str, str], float]:
    """pF between each (top, bottom) pair of nets; shorted dummies left out."""
    sums: dict[tuple[str, str], float] = {}
    for device in devices:
        if device.plus == device.minus:
            continue
        key = (device.plus, device.minus)
        sums[key] = sums.get(key, 0.0) + device.pf
    return sums


def bank_capacitors(path: str | Path) -> dict[str, float]:
    """Every capacitor half of a bank netlist (ci1_p, ...) from its port nets NAME_pt and NAME_pb."""
    caps = {}
    for (plus, minus), pf in by_nets(read_cmim(path)).items():
        if not (plus[:-1] == minus[:-1] and plus.endswith("t") and minus.endswith("b")):
            raise ValueError(f"{path}: cap_cmim between {plus} and {minus} is no bank capacitor")
        caps[plus[:-1]] = pf
    return caps
