# ============================================================================
# capacitors.py  -  branch capacitors of the ladder from a netlist
# ============================================================================

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import ldi, netlist

ROOT = Path(__file__).resolve().parents[1]

BANKS = {
    "capbank1": ("ci1", "cin", "ct1", "c21", "cf1", "ctest"),
    "capbank2": ("ci2", "c12", "c32"),
    "capbank3": ("ci3", "c23", "ct3", "cf3"),
}

# Kit mismatch of cap_cmim (capacitors_mod_mismatch.lib): every instance is
# scaled by 1 + (cap_carea_mm - 1) / sqrt(w l / um2), cap_carea_mm = agauss(1, 0.01, 1).
CMIM_MISMATCH = 0.01


class CapacitorError(ValueError):
    pass


@dataclass(frozen=True)
class Half:
    """One side of one branch capacitor and the cap_cmim units that make it."""

    branch: str
    side: str
    devices: tuple[netlist.Cmim, ...]

    def pf(self, draws: np.ndarray | None = None) -> float:
        if draws is None:
            return sum(device.pf for device in self.devices)
        return sum(ldi.cmim_pf(d.w_um, d.l_um) * (1.0 + draws[i] / np.sqrt(d.w_um * d.l_um))
                   for i, d in enumerate(self.units()))

    def units(self) -> list[netlist.Cmim]:
        """Each unit alone, since every drawn unit takes its own mismatch."""
        return [device for device in self.devices for _ in range(int(round(device.m)))]


# ----------------------------------------------------------------------------
# Nets of each bank port
# ----------------------------------------------------------------------------

def _ports(bank: str) -> list[str]:
    return [f"{cap}_{side}{plate}" for cap in BANKS[bank] for side in "pn" for plate in "tb"]


def _instance(level: Path, parent: str, cell: str) -> list[str]:
    nodes = netlist.instance_nodes(level, parent, cell)
    if nodes is None:
        raise CapacitorError(f"{level}: no {cell} instance in {parent}")
    return nodes


def flat_integ1_nets(parent: str) -> dict[str, str]:
    """capbank1 ports as the nets of a flat integ1 or integ1_top.

    Magic names the inner nets of integ1 under integ1_top with the prefix
    of its instance, xi_; nets on integ1's own ports take the outer name.
    """
    level = ROOT / "spice" / "integ1.sp"
    inner = dict(zip(_ports("capbank1"), _instance(level, "integ1", "capbank1")))
    if parent == "integ1":
        return inner
    ports = netlist.subcircuits(level)["integ1"]
    outer = dict(zip(ports, _instance(level, "integ1_top", "integ1")))
    return {port: outer.get(net, f"xi_{net}") for port, net in inner.items()}


# ----------------------------------------------------------------------------
# Halves
# ----------------------------------------------------------------------------

def _halves(path: Path, subckt: str, nets: dict[str, str], bank: str) -> list[Half]:
    devices = netlist.read_cmim(path, subckt)
    halves = []
    for cap in BANKS[bank]:
        for side in "pn":
            top, bottom = nets[f"{cap}_{side}t"], nets[f"{cap}_{side}b"]
            found = tuple(d for d in devices if (d.plus, d.minus) == (top, bottom))
            if any((d.plus, d.minus) == (bottom, top) for d in devices):
                raise CapacitorError(f"{path}: {cap}_{side} has a cap_cmim with its top plate on {bottom}")
            if not found:
                raise CapacitorError(f"{path}: {subckt} has no cap_cmim for {cap}_{side} ({top} to {bottom})")
            halves.append(Half(cap, side, found))
    return halves


def read_halves(path: str | Path) -> list[Half]:
    """Every branch half of the three banks, as simulated from this netlist.

    A flat integrator 1 is preferred to capbank1, because the ladder
    instantiates integ1_top and not the bank.
    """
    path = Path(path)
    found = netlist.cmim_by_subckt(path)
    cells = netlist.subcircuits(path)
    halves = []
    for parent in ("integ1_top", "integ1"):
        if found.get(parent):
            halves += _halves(path, parent, flat_integ1_nets(parent), "capbank1")
            break
    for bank in BANKS:
        if bank == "capbank1" and halves:
            continue
        if bank not in cells:
            raise CapacitorError(f"{path}: no {bank} subcircuit")
        if cells[bank] != _ports(bank):
            raise CapacitorError(f"{path}: {bank} ports are {' '.join(cells[bank])}")
        halves += _halves(path, bank, {port: port for port in _ports(bank)}, bank)
    return halves


def ratio_table(halves: list[Half], draws: dict | None = None) -> ldi.RatioTable:
    """Mean of both halves of each capacitor, in pF."""
    sums: dict[str, float] = {}
    for half in halves:
        key = (half.branch, half.side)
        sums[half.branch] = sums.get(half.branch, 0.0) + 0.5 * half.pf(None if draws is None else draws[key])
    return ldi.RatioTable(**sums)


def mismatch_draws(halves: list[Half], seed: int) -> dict:
    rng = np.random.default_rng(seed)
    return {(h.branch, h.side): rng.normal(0.0, CMIM_MISMATCH, len(h.units())) for h in halves}


# ----------------------------------------------------------------------------
# Wire capacitance at the summing nodes
# ----------------------------------------------------------------------------

def wire_pf(path: str | Path, subckt: str, nets: tuple[str, str] = ("xp", "xn")) -> float:
    """Mean over both nodes of the differential load of the plain capacitors on them, in pF.

    A capacitor between the two nodes sees twice the node's swing, since
    the other node moves the other way, so it counts twice on each side.
    """
    path = Path(path)
    total = 0.0
    for number, fields in netlist.lines_in(path, subckt):
        if fields[0].lower()[0] == "c" and len(fields) >= 4:
            try:
                farads = netlist.spice_number(fields[3])
            except ValueError as error:
                raise CapacitorError(f"{path}:{number}: {error}") from None
            ends = sum(node in nets for node in fields[1:3])
            total += farads * 1e12 * (4 if ends == 2 else ends)
    return total / len(nets)
