# ============================================================================
# test_model.py  -  error and noise model against worked cases
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from model import capacitors, errors, ldi

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model_post  # noqa: E402

# capacitor banks as the schematic netlists them
BANKS = """\
.subckt capbank1 ci1_pt ci1_pb ci1_nt ci1_nb cin_pt cin_pb cin_nt cin_nb ct1_pt ct1_pb ct1_nt ct1_nb c21_pt c21_pb c21_nt c21_nb cf1_pt cf1_pb cf1_nt cf1_nb ctest_pt ctest_pb ctest_nt ctest_nb
XCci1_pu ci1_pt ci1_pb cap_cmim w=8.11u l=8.11u m=32
XCci1_pr ci1_pt ci1_pb cap_cmim w=4.91u l=23.38u m=1
XCci1_nu ci1_nt ci1_nb cap_cmim w=8.11u l=8.11u m=32
XCci1_nr ci1_nt ci1_nb cap_cmim w=4.91u l=23.38u m=1
XCcin_pu cin_pt cin_pb cap_cmim w=8.11u l=8.11u m=10
XCcin_nu cin_nt cin_nb cap_cmim w=8.11u l=8.11u m=10
XCct1_pu ct1_pt ct1_pb cap_cmim w=8.11u l=8.11u m=8
XCct1_pr ct1_pt ct1_pb cap_cmim w=4.92u l=22.97u m=1
XCct1_nu ct1_nt ct1_nb cap_cmim w=8.11u l=8.11u m=8
XCct1_nr ct1_nt ct1_nb cap_cmim w=4.92u l=22.97u m=1
XCc21_pu c21_pt c21_pb cap_cmim w=8.11u l=8.11u m=10
XCc21_nu c21_nt c21_nb cap_cmim w=8.11u l=8.11u m=10
XCcf1_pu cf1_pt cf1_pb cap_cmim w=8.11u l=8.11u m=1
XCcf1_pr cf1_pt cf1_pb cap_cmim w=4.89u l=23.50u m=1
XCcf1_nu cf1_nt cf1_nb cap_cmim w=8.11u l=8.11u m=1
XCcf1_nr cf1_nt cf1_nb cap_cmim w=4.89u l=23.50u m=1
XCctest_pu ctest_pt ctest_pb cap_cmim w=8.11u l=8.11u m=10
XCctest_nu ctest_nt ctest_nb cap_cmim w=8.11u l=8.11u m=10
.ends capbank1
.subckt capbank2 ci2_pt ci2_pb ci2_nt ci2_nb c12_pt c12_pb c12_nt c12_nb c32_pt c32_pb c32_nt c32_nb
XCci2_p ci2_pt ci2_pb cap_cmim w=47.295u l=47.295u m=1
XCci2_n ci2_nt ci2_nb cap_cmim w=47.295u l=47.295u m=1
XCc12_p c12_pt c12_pb cap_cmim w=25.765u l=25.765u m=1
XCc12_n c12_nt c12_nb cap_cmim w=25.765u l=25.765u m=1
XCc32_p c32_pt c32_pb cap_cmim w=25.765u l=25.765u m=1
XCc32_n c32_nt c32_nb cap_cmim w=25.765u l=25.765u m=1
.ends capbank2
.subckt capbank3 ci3_pt ci3_pb ci3_nt ci3_nb c23_pt c23_pb c23_nt c23_nb ct3_pt ct3_pb ct3_nt ct3_nb cf3_pt cf3_pb cf3_nt cf3_nb
XCci3_p ci3_pt ci3_pb cap_cmim w=47.380u l=47.380u m=1
XCci3_n ci3_nt ci3_nb cap_cmim w=47.380u l=47.380u m=1
XCc23_p c23_pt c23_pb cap_cmim w=25.765u l=25.765u m=1
XCc23_n c23_nt c23_nb cap_cmim w=25.765u l=25.765u m=1
XCct3_p ct3_pt ct3_pb cap_cmim w=25.895u l=25.895u m=1
XCct3_n ct3_nt ct3_nb cap_cmim w=25.895u l=25.895u m=1
XCcf3_p cf3_pt cf3_pb cap_cmim w=13.480u l=13.480u m=1
XCcf3_n cf3_nt cf3_nb cap_cmim w=13.480u l=13.480u m=1
.ends capbank3
"""



@pytest.fixture(scope="module")
def banks(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "banks.spice"
    path.write_text(BANKS)
    return path


@pytest.fixture(scope="module")
def design():
    return ldi.design()


def unit_table(**changes) -> ldi.RatioTable:
    caps = dict(ci1=4.0, cin=1.0, ct1=0.5, c21=1.0, cf1=0.25, ctest=1.0,
                ci2=4.0, c12=1.0, c32=1.0, ci3=4.0, c23=1.0, ct3=1.0, cf3=0.25)
    return ldi.RatioTable(**(caps | changes))


# ----------------------------------------------------------------------------
# Ideal parameters
# ----------------------------------------------------------------------------

def test_ideal_parameters_equal_the_ldi_reference(design):
    freq = np.linspace(0.0, 2e6, 401)
    difference = errors.gain_db(errors.ideal(design), freq) - ldi.gain_db(design, freq)
    assert np.max(np.abs(difference)) < 1e-9


def test_ideal_held_levels_equal_the_ldi_reference(design):
    held = errors.held_levels(errors.ideal(design), 0.4)
    assert np.allclose(held, ldi.held_levels(design, 0.4), rtol=0, atol=1e-12)


# ----------------------------------------------------------------------------
# Worked cases
# ----------------------------------------------------------------------------

def test_one_integrator_with_gain_a():
    # integrator 2 alone: ci 4, cp 0.5, c12 = c32 = 1 pF, A = 100, 1 V from integrator 1
    params = errors.Parameters(unit_table(), gain=(math.inf, 100.0, math.inf), summing_pf=(0.0, 0.5, 0.0))
    divider = 1.0 + (4.0 + 0.5 + 1.0 + 1.0) / (100.0 * 4.0)
    first = errors._phase2(params, 0.0, 1.0, 0.0)
    assert first == pytest.approx(0.25 / divider, rel=1e-12)

    # the previous output leaks through what is left on the summing node
    second = errors._phase2(params, first, 1.0, 0.0)
    leak = (1.0 + (4.0 + 0.5) / (100.0 * 4.0)) / divider
    assert second == pytest.approx(first * leak + 0.25 / divider, rel=1e-12)


def test_one_branch_ktc():
    # 4kT/C differential for 1 pF at 27 C is 128.7 uVrms
    variance = errors.ktc_variance(1.0, 27.0)
    assert math.sqrt(variance) == pytest.approx(128.7e-6, rel=1e-3)
    assert errors.ktc_variance(4.0, 27.0) == pytest.approx(variance / 4.0)


def test_one_offset_through_the_dc_gain():
    # 1 mV at integrator 2 settles where its switched charge balances:
    # ct1 v1 + c21 v2 = 0, ct3 v3 = c23 v2, c12 v1 - c32 v3 = -(c12 + c32) vos
    params = errors.Parameters(unit_table(), offset_v=(0.0, 1e-3, 0.0))
    settled = errors.offset_outputs(params)
    assert settled == pytest.approx([-4e-3 / 3, 2e-3 / 3, 2e-3 / 3], rel=1e-9)
    assert errors.offset_outputs(errors.ideal(unit_table())) == pytest.approx([0, 0, 0], abs=1e-15)


def test_offset_spread_through_the_dc_gains():
    # Settled, each summing node balances its switched charge:
    # 3.5 vos1 = 0.5 v1 + v2, 2 vos2 = v3 - v1, 2 vos3 = v3 - v2, so V3
    # moves by 7/3, 2/3 and 4/3 of the offsets of integrators 1, 2 and 3.
    params = errors.Parameters(unit_table(), offset_v=(1e-3,) * 3)
    mean, sigma = errors.offset_spread(params, 1e-3)
    assert mean[2] == pytest.approx(13e-3 / 3, rel=1e-9)
    assert sigma[2] == pytest.approx(math.sqrt(49 + 4 + 16) * 1e-3 / 3, rel=1e-9)
    first = errors.offset_outputs(errors.Parameters(unit_table(), offset_v=(1e-3, 0.0, 0.0)))
    assert first == pytest.approx([7e-3 / 3] * 3, rel=1e-9)
    assert errors.offset_spread(params, 0.0)[1] == pytest.approx([0, 0, 0], abs=1e-15)
    with pytest.raises(errors.ModelError, match="sigma"):
        errors.offset_spread(params, math.nan)


def test_gain_error_shares_sum_to_the_total(design):
    params = errors.Parameters(design, gain=(2000.0,) * 3, summing_pf=(0.3,) * 3)
    shares = errors.error_shares(design, params, 100e3)
    parts = sum(value for name, value in shares.items() if name != "total")
    assert parts == pytest.approx(shares["total"], abs=1e-12)
    assert shares["gain"] < 0 and shares["ratio"] == pytest.approx(0.0, abs=1e-12)


def test_branches_at_each_summing_node():
    table = unit_table()
    assert [errors.branch_pf(table, index) for index in errors.INTEGRATORS] == [3.75, 2.0, 2.25]


def test_noise_falls_with_larger_capacitors(design):
    small = errors.noise_v2(errors.ideal(design))["ktc"]
    scaled = ldi.RatioTable(**{name: 2.0 * value for name, value in design.capacitors().items()})
    assert errors.noise_v2(errors.ideal(scaled))["ktc"] == pytest.approx(small / 2.0, rel=1e-9)


# ----------------------------------------------------------------------------
# Capacitors from a netlist
# ----------------------------------------------------------------------------

def test_banks_give_the_table(design, banks):
    halves = capacitors.read_halves(banks)
    table = capacitors.ratio_table(halves)
    assert table.ci1 == pytest.approx(3.373, rel=1e-3)
    assert table.ratio("ct1") == pytest.approx(design.ratio("ct1"), rel=0.01)


def test_mismatch_seeds_are_fixed(banks):
    halves = capacitors.read_halves(banks)
    first = capacitors.ratio_table(halves, capacitors.mismatch_draws(halves, 7))
    again = capacitors.ratio_table(halves, capacitors.mismatch_draws(halves, 7))
    assert first == again != capacitors.ratio_table(halves)


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

def test_garbled_netlist_fails_clearly(tmp_path):
    text = BANKS
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(text.replace("w=47.295u l=47.295u", "w=47.295u", 1))
    with pytest.raises(ValueError, match="cap_cmim without w and l"):
        capacitors.read_halves(garbled)
    missing = tmp_path / "missing.spice"
    missing.write_text(text.split(".subckt capbank3")[0])
    with pytest.raises(capacitors.CapacitorError, match="no capbank3 subcircuit"):
        capacitors.read_halves(missing)


def test_garbled_parameters_fail_clearly(design):
    with pytest.raises(errors.ModelError, match="three numbers"):
        errors.Parameters(design, gain=(1000.0, 1000.0))
    with pytest.raises(errors.ModelError, match="positive"):
        errors.Parameters(design, gain=(1000.0, -1.0, 1000.0))
    with pytest.raises(errors.ModelError, match="capacitor ci2"):
        errors.Parameters(ldi.RatioTable(**(design.capacitors() | {"ci2": float("nan")})))


# ----------------------------------------------------------------------------
# Tone fit of the model bench
# ----------------------------------------------------------------------------

def test_tone_amplitude_over_part_of_a_cycle():
    times = np.arange(2e-6, 16e-6, 250e-9)
    values = 0.05 * np.sin(2 * np.pi * 100e3 * times + 0.7) + 3e-3
    assert model_post.tone_amplitude(times, values) == pytest.approx(0.05, rel=1e-9)


# ----------------------------------------------------------------------------
# OTA offset runs of the model bench
# ----------------------------------------------------------------------------

import model_bench  # noqa: E402

HEADER = """\
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerCAP.lib cap_wcs
.option seed=1 reltol=1e-4
.temp -20
"""


def test_mismatch_header_draws_low_voltage_mos_at_seed():
    drawn = model_bench.mismatch_header(HEADER, 7).splitlines()
    assert drawn[0] == ".lib /kit/models/cornerMOSlv.lib mos_ss_mismatch"
    assert drawn[1:3] == HEADER.splitlines()[1:3]
    assert drawn[3] == ".option seed=7 reltol=1e-4"


def test_mismatch_header_needs_its_library_and_seed():
    with pytest.raises(model_post.measure.MeasureError, match="0 low-voltage MOS libraries"):
        model_bench.mismatch_header(HEADER.replace("cornerMOSlv", "cornerMOS"), 7)
    with pytest.raises(model_post.measure.MeasureError, match="0 seed options"):
        model_bench.mismatch_header(HEADER.replace(".option seed=1 ", ".option "), 7)


def test_loop_offset_referred_to_the_input(tmp_path):
    (tmp_path / "run.log").write_text("Note: op\nota_out_diff = 1.000000e-03\n")
    assert model_post.loop_offset_v(tmp_path, 1000.0) == pytest.approx(1.001e-3, rel=1e-12)
    assert model_post.loop_offset_v(tmp_path, 1e9) == pytest.approx(1e-3, rel=1e-8)
    with pytest.raises(model_post.measure.MeasureError, match="gain"):
        model_post.loop_offset_v(tmp_path, 0.5)
    (tmp_path / "run.log").write_text("Note: op\n")
    with pytest.raises(model_post.measure.MeasureError, match="does not print"):
        model_post.loop_offset_v(tmp_path, 999.0)
