# ============================================================================
# test_synth.py  -  ratio table, ideal response and drawn capacitors
# ============================================================================

from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import ldi, netlist, prototype, synth

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def table():
    return ldi.design()


# ----------------------------------------------------------------------------
# Prototype
# ----------------------------------------------------------------------------

def test_prototype_elements():
    proto = prototype.synthesize()
    assert proto.c1 == pytest.approx(0.96983, abs=2e-5)
    assert proto.l2 == pytest.approx(1.05220, abs=2e-5)
    assert proto.c2 == pytest.approx(0.08595, abs=2e-5)
    assert proto.zero_rad == pytest.approx(3.3252, abs=2e-4)
    assert proto.stop_atten_db == pytest.approx(34.7, abs=0.05)


def test_prototype_rejects_bad_edge():
    with pytest.raises(ValueError):
        prototype.synthesize(stop_ratio=0.5)


# ----------------------------------------------------------------------------
# Ratio table against the synthesis bounds
# ----------------------------------------------------------------------------

def test_table_meets_bounds(table):
    assert synth.check(table) == []
    assert 0.08 <= ldi.ripple_db(table) <= 0.12
    assert ldi.atten_db(table) >= 34.0


def test_unwarped_prototype_misses_stopband():
    # the continuous-time edge of 3.0 gives about 32.7 dB once sampled
    k = prototype.gain_constant()
    proto = prototype.synthesize(stop_ratio=3.0)
    table = ldi.table_from_prototype(proto, k, 1.0, 1.0)
    assert ldi.atten_db(table) < 34.0


# ----------------------------------------------------------------------------
# Ideal response: answers known in closed form
# ----------------------------------------------------------------------------

def test_dc_gain_is_terminations(table):
    expected = 1.0 / (table.ct1 + table.ct3)
    assert abs(ldi.response(table, [0.0])[0]) == pytest.approx(expected, rel=1e-9)


def test_zero_at_prewarped_frequency(table):
    proto = prototype.synthesize()
    k = prototype.gain_constant()
    f_zero = table.f_clock / np.pi * np.arcsin(k * proto.zero_rad / 2.0)
    assert ldi.gain_db(table, [f_zero])[0] < -80.0
    assert ldi.gain_db(table, [1.05 * f_zero])[0] > -60.0


def test_feedthrough_sign_matters(table):
    # feedthroughs of the wrong sign move the zero off the unit circle
    flipped = replace(table, cf1=-table.cf1, cf3=-table.cf3)
    assert ldi.atten_db(flipped) < ldi.atten_db(table) - 10.0


def test_held_levels_reach_dc_state(table):
    vref = 0.4
    dc = vref * (table.ctest / table.cin) / (table.ct1 + table.ct3)
    levels = ldi.held_levels(table, vref)
    assert levels[0] == pytest.approx(dc, rel=5e-3)
    assert levels[2] == pytest.approx(dc, rel=5e-3)
    assert levels[1] == pytest.approx(dc * table.ct3 / table.cin, rel=5e-3)
    # one transfer moves integrator 1 by exactly ctest / ci1 of the step
    first = ldi.held_levels(table, vref, transfers=1)
    assert first[0] == pytest.approx(vref * table.ctest / table.ci1 / (1 - table.ratio("cf1") * table.ratio("cf3") / (1 + table.ratio("ct3"))), rel=1e-9)


def test_held_levels_reject_no_transfer(table):
    with pytest.raises(ValueError):
        ldi.held_levels(table, 0.4, transfers=0)


def test_cmim_square_round_trip():
    for value in (0.27, 1.0, 3.37):
        side = ldi.cmim_square(value)
        assert ldi.cmim_pf(side, side) == pytest.approx(value, rel=5e-4)
    with pytest.raises(ValueError):
        ldi.cmim_square(-1.0)


# ----------------------------------------------------------------------------
# Drawn capacitors against the table
# ----------------------------------------------------------------------------

BANKS = ("capbank1", "capbank2", "capbank3")


def _drawn():
    drawn = {}
    for bank in BANKS:
        drawn.update(netlist.bank_capacitors(ROOT / "build" / "netlist" / f"{bank}.spice"))
    return drawn


def test_netlist_matches_table(table):
    drawn = _drawn()
    for name, integrating, feedthrough in table.BRANCHES:
        tolerance = 5e-3 if feedthrough else 1e-3
        for side in "pn":
            ratio = drawn[f"{name}_{side}"] / drawn[f"{integrating}_{side}"]
            assert ratio == pytest.approx(table.ratio(name), rel=tolerance), f"{name}_{side}"
    for name in ("ci1", "ci2", "ci3"):
        for side in "pn":
            assert drawn[f"{name}_{side}"] == pytest.approx(getattr(table, name), rel=1e-3)


def test_capbank1_is_units(table):
    devices = netlist.read_cmim(ROOT / "build" / "netlist" / "capbank1.spice")
    splits = {split.cap: split for split in synth.read_units(ROOT / "layout" / "capunits.csv")}
    for device in devices:
        split = splits[device.plus[:-3]]
        if device.w_um == pytest.approx(split.unit_um) == device.l_um:
            assert device.m == split.units, device.name
        else:
            assert (device.w_um, device.l_um, device.m) == \
                pytest.approx((split.rect_w_um, split.rect_l_um, 1)), device.name
    assert len(devices) == 2 * sum(1 + (split.rect_w_um > 0) for split in splits.values())


def test_netlist_reader_sums_copies_and_instances(tmp_path):
    bank = tmp_path / "bank.spice"
    bank.write_text(".subckt bank a_pt a_pb\n"
                    "XC1 a_pt a_pb cap_cmim w=8.11u l=8.11u m=3\n"
                    "XC2 a_pt a_pb cap_cmim\n+ w=4.91e-6 l=23.38u\n"
                    "XC3 d d cap_cmim w=8.11u l=8.11u\n"
                    ".ends\n")
    expected = 3 * ldi.cmim_pf(8.11, 8.11) + ldi.cmim_pf(4.91, 23.38)
    assert netlist.bank_capacitors(bank) == {"a_p": pytest.approx(expected, rel=1e-12)}
    # a plate swap is no bank capacitor
    bank.write_text(".subckt bank a_pt a_pb\nXC1 a_pb a_pt cap_cmim w=8u l=8u\n.ends\n")
    with pytest.raises(ValueError):
        netlist.bank_capacitors(bank)


def test_netlist_reader_fails_on_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        netlist.read_cmim(tmp_path / "absent.spice")


@pytest.mark.parametrize("line", [
    "XC1 a cap_cmim w=1u",
    "XC1 a b cap_cmim w=1u",
    "XC1 a b cap_cmim w=1u l=2x3",
    "XC1 a b cap_cmim w=1u l=2u m",
])
def test_netlist_reader_fails_on_garbled_line(tmp_path, line):
    garbled = tmp_path / "bad.spice"
    garbled.write_text(f".subckt bad a b\n{line}\n.ends\n")
    with pytest.raises(ValueError):
        netlist.read_cmim(garbled)


# ----------------------------------------------------------------------------
# Unit capacitors of integrator 1
# ----------------------------------------------------------------------------

def test_units_meet_table(table):
    splits = synth.split_units(table)
    errors = synth.unit_errors(splits)
    for cap, error in errors.items():
        assert abs(error) < (0.5 if cap == "cf1" else 0.1), cap
    assert synth.unit_failures(splits) == []
    assert {split.cap: split.units for split in splits} == \
        {"ci1": 32, "cin": 10, "ct1": 8, "c21": 10, "cf1": 1, "ctest": 10}


def test_rectangles_keep_unit_perimeter_per_area(table):
    for split in synth.split_units(table):
        if not split.rect_w_um:
            continue
        side = split.unit_um
        area = split.rect_w_um * split.rect_l_um
        assert side ** 2 < area < 2 * side ** 2
        perimeter_per_area = 2 * (split.rect_w_um + split.rect_l_um) / area
        assert perimeter_per_area == pytest.approx(4 / side, rel=5e-3)
        # on the 10 nm grid, since the generator draws about the centre
        for length in (split.rect_w_um, split.rect_l_um):
            assert abs(length * 100 - round(length * 100)) < 1e-6


def test_a_whole_unit_off_fails(table):
    splits = synth.split_units(table)
    short = [replace(split, units=split.units - 1) if split.cap == "cin" else split for split in splits]
    assert synth.unit_errors(short)["cin"] == pytest.approx(-10.0, abs=0.01)
    assert any("cin" in reason for reason in synth.unit_failures(short))


def test_unit_file_is_current(table, tmp_path):
    fresh = tmp_path / "capunits.csv"
    synth.write_units(synth.split_units(table), fresh)
    committed = (ROOT / "layout" / "capunits.csv").read_text().splitlines()
    assert fresh.read_text().splitlines()[1:] == committed[1:]
    assert committed[0].startswith("# generated by python3 -m model.synth --units")


def test_unit_file_reader_fails_on_garbled_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        synth.read_units(tmp_path / "absent.csv")
    garbled = tmp_path / "bad.csv"
    garbled.write_text("# generated\ncap,units\nci1,32\n")
    with pytest.raises(ValueError):
        synth.read_units(garbled)
