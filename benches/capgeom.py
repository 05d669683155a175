# ============================================================================
# capgeom.py  -  drawn capacitor ratios of integrator 1 against the table
# ============================================================================
# Reads the cap_cmim devices of $SIGNOFF_NETLIST, either capbank1 itself or a
# flat integ1 whose capacitor nets are those of its capbank1 instance in
# spice/integ1.sp. Every capacitor is summed from its units and rectangle by
# the kit's area and perimeter coefficients; shorted dummies drop out.

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import ldi, netlist, synth  # noqa: E402

PORTS = [f"{cap}_{side}{plate}" for cap in synth.BANK1 for side in "pn" for plate in "tb"]
FEEDTHROUGH = "cf1"


class GeometryError(Exception):
    pass


def ratio_table() -> ldi.RatioTable:
    return ldi.design()


def instance_nets(deck: Path, parent: str = "integ1", cell: str = "capbank1") -> dict[str, str]:
    """capbank1's ports as the nets of its instance in the parent's deck."""
    nets = netlist.instance_nodes(deck, parent, cell)
    if nets is None:
        raise GeometryError(f"{deck}: no {cell} instance in {parent}")
    if len(nets) != len(PORTS):
        raise GeometryError(f"{deck}: {cell} instance has {len(nets)} nets, not {len(PORTS)}")
    return dict(zip(PORTS, nets))


def port_nets(path: Path) -> tuple[str, dict[str, str]]:
    """The subcircuit that holds the array, and the net of every capbank1 port in it."""
    cells = netlist.subcircuits(path)
    if netlist.cmim_by_subckt(path).get("integ1"):
        return "integ1", instance_nets(ROOT / "spice" / "integ1.sp")
    if "capbank1" in cells:
        if cells["capbank1"] != PORTS:
            raise GeometryError(f"{path}: capbank1 ports are {' '.join(cells['capbank1'])}")
        return "capbank1", {port: port for port in PORTS}
    raise GeometryError(f"{path}: neither capbank1 nor a flat integ1")


def capacitors(path: Path) -> dict[str, float]:
    """pF of every capacitor half (ci1_p, ...) as drawn."""
    subckt, nets = port_nets(path)
    sums = netlist.by_nets(netlist.read_cmim(path, subckt))
    caps = {}
    for cap in synth.BANK1:
        for side in "pn":
            top, bottom = nets[f"{cap}_{side}t"], nets[f"{cap}_{side}b"]
            if (bottom, top) in sums:
                raise GeometryError(f"{cap}_{side}: a cap_cmim has its top plate on {bottom}")
            if (top, bottom) not in sums:
                raise GeometryError(f"{cap}_{side}: no cap_cmim between {top} and {bottom}")
            caps[f"{cap}_{side}"] = sums[(top, bottom)]
    return caps


def ratio_errors(caps: dict[str, float], table: ldi.RatioTable) -> dict[str, float]:
    """Each branch's drawn ratio to ci1 of its half against the table, in %."""
    errors = {}
    for cap in synth.BANK1[1:]:
        for side in "pn":
            drawn = caps[f"{cap}_{side}"] / caps[f"ci1_{side}"]
            errors[f"{cap}_{side}_err_pct"] = 100.0 * (drawn / table.ratio(cap) - 1.0)
    return errors


def figures(errors: dict[str, float]) -> dict[str, float]:
    branches = [abs(v) for k, v in errors.items() if not k.startswith(FEEDTHROUGH + "_")]
    feedthrough = [abs(v) for k, v in errors.items() if k.startswith(FEEDTHROUGH + "_")]
    return {**errors,
            "ratio_err_max_pct": max(branches),
            "feedthrough_err_max_pct": max(feedthrough)}


def main() -> int:
    try:
        name = os.environ.get("SIGNOFF_NETLIST")
        if not name:
            raise GeometryError("SIGNOFF_NETLIST is not set")
        results = figures(ratio_errors(capacitors(Path(name)), ratio_table()))
    except (GeometryError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for key, value in results.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
