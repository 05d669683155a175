# ============================================================================
# test_capgeom.py  -  capacitor geometry bench on known netlists
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import capgeom  # noqa: E402
from model import ldi, netlist, synth  # noqa: E402


@pytest.fixture(scope="module")
def table():
    return ldi.design()


@pytest.fixture
def bench(table, monkeypatch, capsys):
    """Runs the bench on a netlist text; returns its exit code and figures."""
    monkeypatch.setattr(capgeom, "ratio_table", lambda: table)

    def run(text, tmp_path, name="cells.spice"):
        path = tmp_path / name
        if text is not None:
            path.write_text(text)
        monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
        code = capgeom.main()
        printed = capsys.readouterr().out
        values = dict(line.split(" = ") for line in printed.splitlines())
        return code, {key: float(value) for key, value in values.items()}
    return run


def units_netlist(table, cell="capbank1", nets=None, units=None, extra=()):
    """One cap_cmim per unit and per rectangle, as Magic extracts them, and a shorted dummy ring."""
    nets = nets or {port: port for port in capgeom.PORTS}
    units = units or {}
    lines = [f".subckt {cell} " + " ".join(capgeom.PORTS if cell == "capbank1" else sorted(set(nets.values())))]
    number = 0
    for split in synth.split_units(table):
        for side in "pn":
            top, bottom = nets[f"{split.cap}_{side}t"], nets[f"{split.cap}_{side}b"]
            for _ in range(units.get(f"{split.cap}_{side}", split.units)):
                lines.append(f"X{number} {top} {bottom} cap_cmim l={split.unit_um}u w={split.unit_um}u")
                number += 1
            if split.rect_w_um:
                lines.append(f"X{number} {top} {bottom} cap_cmim l={split.rect_l_um}u w={split.rect_w_um}u")
                number += 1
    for _ in range(68):
        lines.append(f"X{number} ring ring cap_cmim l=8.11u w=8.11u")
        number += 1
    lines += ["Cw0 ci1_pt ci1_pb 2.4e-14", *extra, ".ends"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_drawn_units_meet_table(table, bench, tmp_path):
    code, values = bench(units_netlist(table), tmp_path)
    assert code == 0
    assert values["ratio_err_max_pct"] < 0.01
    assert values["feedthrough_err_max_pct"] < 0.01
    assert len(values) == 12


def test_one_unit_is_ten_percent_with_its_sign(table, bench, tmp_path):
    code, values = bench(units_netlist(table, units={"cin_p": 9, "c21_n": 11}), tmp_path)
    assert code == 0
    assert values["cin_p_err_pct"] == pytest.approx(-10.0, abs=0.01)
    assert values["c21_n_err_pct"] == pytest.approx(+10.0, abs=0.01)
    assert values["cin_n_err_pct"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("units, worst", [
    ({"cin_p": 9, "ctest_n": 8}, 20.0),
    ({"cin_p": 8, "ctest_n": 9}, 20.0),
])
def test_worst_branch_either_order(table, bench, tmp_path, units, worst):
    code, values = bench(units_netlist(table, units=units), tmp_path)
    assert code == 0
    assert values["ratio_err_max_pct"] == pytest.approx(worst, abs=0.01)
    assert values["feedthrough_err_max_pct"] < 0.01


def test_integrating_capacitor_moves_every_ratio(table, bench, tmp_path):
    # ci1_n one unit larger: every n branch falls by 1 / 33.745
    code, values = bench(units_netlist(table, units={"ci1_n": 33}), tmp_path)
    expected = 100.0 * (33.745 / 34.745 - 1.0)
    assert values["cin_n_err_pct"] == pytest.approx(expected, abs=0.01)
    assert values["cin_p_err_pct"] == pytest.approx(0.0, abs=0.01)
    assert values["ratio_err_max_pct"] == pytest.approx(-expected, abs=0.01)


def test_feedthrough_judged_apart(table, bench, tmp_path):
    code, values = bench(units_netlist(table, units={"cf1_n": 0}), tmp_path)
    assert code == 0
    assert values["cf1_n_err_pct"] == pytest.approx(-100.0 / 2.747, abs=0.05)
    assert values["feedthrough_err_max_pct"] == pytest.approx(100.0 / 2.747, abs=0.05)
    assert values["ratio_err_max_pct"] < 0.01


def test_flat_integ1_uses_instance_nets(table, bench, tmp_path):
    nets = capgeom.instance_nets(ROOT / "spice" / "integ1.sp")
    assert nets["ci1_pt"] == nets["cf1_pt"]
    text = units_netlist(table, cell="integ1", nets=nets, units={"ct1_p": 7},
                         extra=["XM1 outp xn vdd vdd sg13_lv_pmos w=1u l=1u"])
    code, values = bench(text, tmp_path)
    assert code == 0
    assert values["ct1_p_err_pct"] == pytest.approx(100.0 * (8.718 / 9.718 - 1.0), abs=0.01)
    assert values["ct1_n_err_pct"] == pytest.approx(0.0, abs=0.01)


def test_ports_follow_schematic():
    ports = netlist.subcircuits(ROOT / "build" / "netlist" / "capbank1.spice")["capbank1"]
    assert ports == capgeom.PORTS


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_netlist_fails(bench, tmp_path):
    code, values = bench(None, tmp_path)
    assert code != 0 and values == {}


def test_unset_netlist_fails(table, monkeypatch, capsys):
    monkeypatch.setattr(capgeom, "ratio_table", lambda: table)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert capgeom.main() != 0
    assert capsys.readouterr().out == ""


def test_missing_capacitor_fails(table, bench, tmp_path):
    code, values = bench(units_netlist(table, units={"ctest_n": 0}), tmp_path)
    assert code != 0 and values == {}


def test_swapped_plates_fail(table, bench, tmp_path):
    text = units_netlist(table, extra=["X999 cin_pb cin_pt cap_cmim l=8.11u w=8.11u"])
    code, values = bench(text, tmp_path)
    assert code != 0 and values == {}


def test_garbled_line_fails(table, bench, tmp_path):
    text = units_netlist(table, extra=["X999 cin_pt cin_pb cap_cmim l=8.11u"])
    code, values = bench(text, tmp_path)
    assert code != 0 and values == {}


def test_other_cell_fails(bench, tmp_path):
    code, values = bench(".subckt other a b\nX1 a b cap_cmim w=8u l=8u\n.ends\n", tmp_path)
    assert code != 0 and values == {}
