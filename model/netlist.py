# ============================================================================
# netlist.py  -  reads capacitors from a leaf netlist
# ============================================================================

import re
from pathlib import Path

from model import ldi

_CMIM = re.compile(r"^X(\S+)\s+(\S+)\s+(\S+)\s+cap_cmim\s+(.*)$", re.IGNORECASE)
_PARAM = re.compile(r"(\w+)\s*=\s*([0-9.eE+-]+)(u?)")


def read_cmim(path: str | Path) -> dict[str, float]:
    """cap_cmim instances of a netlist, by instance name without its X, in pF."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"netlist {path} is missing; run make netlist")
    caps = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if "cap_cmim" not in line or line.startswith("*"):
            continue
        match = _CMIM.match(line.strip())
        if not match:
            raise ValueError(f"{path}:{number}: unreadable cap_cmim line: {line}")
        params = {}
        for key, value, micro in _PARAM.findall(match.group(4)):
            key = key.lower()
            scale = 1.0 if micro or key not in ("w", "l") else 1e6
            params[key] = float(value) * scale
        if "w" not in params or "l" not in params:
            raise ValueError(f"{path}:{number}: cap_cmim without w and l: {line}")
        if params.get("m", 1.0) != 1.0:
            raise ValueError(f"{path}:{number}: cap_cmim with m other than 1: {line}")
        caps[match.group(1)] = ldi.cmim_pf(params["w"], params["l"])
    if not caps:
        raise ValueError(f"{path}: no cap_cmim instance")
    return caps
