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
import model_bench  # noqa: E402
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
    params = errors.Parameters(design, gain=(2000.0,) * 3, summing_pf=(0.3,) * 3, offset_v=(1e-3,) * 3)
    shares = errors.error_shares(design, params, 100e3)
    parts = sum(value for name, value in shares.items() if name != "total")
    assert parts == pytest.approx(shares["total"], abs=1e-12)
    assert shares["gain"] < 0 and shares["ratio"] == pytest.approx(0.0, abs=1e-12)
    assert "offset" not in shares


def test_branches_at_each_summing_node():
    table = unit_table()
    assert [errors.branch_pf(table, index) for index in errors.INTEGRATORS] == [3.75, 2.0, 2.25]


# ----------------------------------------------------------------------------
# Noise drives
# ----------------------------------------------------------------------------

def test_charge_at_node_1_enters_as_the_input_does(design):
    # the input branch brings -cin vin to node 1, so a unit charge there is
    # the input's transfer over cin, with finite gain and parasitics as well
    params = errors.Parameters(design, gain=(2000.0, 1500.0, 2500.0), summing_pf=(0.4, 0.3, 0.5))
    freq = np.linspace(0.0, 1e6, 41)
    charge = np.abs(errors.charge_responses(params, freq)[:, 0])
    assert charge == pytest.approx(np.abs(errors.response(params, freq)) / design.cin, rel=1e-9)


def test_unit_charges_in_phase_1_move_both_outputs():
    # phase 1 with no gain error: -4 v1 + 0.25 v3 = q1 and 0.25 v1 - 5 v3 = q3
    # (ci3 + ct3 = 5), then integrator 2 takes (v1 - v3) / 4 in phase 2
    drives = errors.charge_drives(errors.ideal(unit_table()))
    det = 20.0 - 0.0625
    v1, v3 = -5.0 / det, -0.25 / det
    assert drives[:, 0] == pytest.approx([v1, (v1 - v3) / 4.0, v3], rel=1e-12)
    assert drives[:, 2] == pytest.approx([-0.25 / det, (-0.25 + 4.0) / det / 4.0, -4.0 / det], rel=1e-12)
    assert drives[:, 1] == pytest.approx([0.0, -0.25, 0.0], abs=1e-15)


def test_held_outputs_reach_their_samplers():
    table = unit_table()
    params = errors.ideal(table)
    freq = np.array([0.0, 50e3, 150e3])
    charge = errors.charge_responses(params, freq)
    held = errors.hold_gains(params, freq)
    z = np.exp(2j * np.pi * freq / table.f_clock)
    first = table.ct1 * charge[:, 0] / z - table.c12 * charge[:, 1]
    assert held[:, 0] == pytest.approx(np.abs(first) ** 2, rel=1e-12)
    assert held[:, 1] == pytest.approx(np.abs(table.c21 * charge[:, 0] - table.c23 * charge[:, 2]) ** 2, rel=1e-12)
    assert held[:, 2] == pytest.approx(table.c32 ** 2 * np.abs(charge[:, 1]) ** 2, rel=1e-12)


def test_noise_terms_add_up(design):
    params = errors.Parameters(design, ota_noise_v2=(1e-9,) * 3, ota_hold_v2=(2e-9, 0.0, 4e-9))
    terms = errors.noise_terms(params)
    totals = errors.noise_v2(params)
    assert totals["hold"] == pytest.approx(terms["hold1"] + terms["hold3"], rel=1e-12)
    assert terms["hold2"] == 0.0 and terms["ota2"] > 0.0
    doubled = errors.noise_terms(params.__class__(**(params.__dict__ | {"ota_hold_v2": (4e-9, 0.0, 8e-9)})))
    assert doubled["hold1"] == pytest.approx(2.0 * terms["hold1"], rel=1e-12)
    assert doubled["ktc1"] == pytest.approx(terms["ktc1"], rel=1e-12)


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


def test_corner_coefficients_scale_the_table(banks):
    halves = capacitors.read_halves(banks)
    typical = model_bench.corner_table(halves, ldi.CMIM_AREA_PF, ldi.CMIM_PERIMETER_PF)
    assert typical == capacitors.ratio_table(halves)
    area_only = model_bench.corner_table(halves, 0.9 * ldi.CMIM_AREA_PF, 0.0)
    bare = model_bench.corner_table(halves, ldi.CMIM_AREA_PF, 0.0)
    assert area_only.ci2 == pytest.approx(0.9 * bare.ci2, rel=1e-12)
    assert area_only.ci2 == pytest.approx(0.9 * 1.5e-3 * 47.295 ** 2, rel=1e-9)


def test_mismatch_seeds_are_fixed(banks):
    halves = capacitors.read_halves(banks)
    first = capacitors.ratio_table(halves, capacitors.mismatch_draws(halves, 7))
    again = capacitors.ratio_table(halves, capacitors.mismatch_draws(halves, 7))
    assert first == again != capacitors.ratio_table(halves)


# ----------------------------------------------------------------------------
def test_wire_load_counts_the_pair_capacitor_twice_each_side(tmp_path):
    deck = tmp_path / "wire.spice"
    deck.write_text(".subckt cell xp xn vss\n"
                    "c1 xp vss 10f\n"
                    "c2 xn vss 30f\n"
                    "c3 xp xn 5f\n"
                    "c4 vss out 99f\n"
                    ".ends cell\n")
    assert capacitors.wire_pf(deck, "cell") == pytest.approx((0.010 + 0.030) / 2 + 2 * 0.005)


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


def test_three_tones_fitted_together():
    times = np.arange(2e-6, 18e-6, 250e-9)
    values = (0.03 * np.sin(2 * np.pi * 100e3 * times + 0.7) + 0.029 * np.cos(2 * np.pi * 190e3 * times)
              + 1.7e-3 * np.sin(2 * np.pi * 600e3 * times - 1.1) + 2e-3)
    found = model_post.tone_amplitudes(times, values)
    assert found == pytest.approx([0.03, 0.029, 1.7e-3], rel=1e-9)
    with pytest.raises(model_post.measure.MeasureError, match="cannot fit"):
        model_post.tone_amplitudes(times[:36], values[:36])


def test_worst_tone_difference_keeps_its_sign():
    assert model_post.worst_difference_db({"100k": 0.01, "190k": -0.03, "600k": 0.02}) == ("190k", -0.03)
    assert model_post.worst_difference_db({"100k": -0.03, "190k": 0.04, "600k": 0.02}) == ("190k", 0.04)
    with pytest.raises(model_post.measure.MeasureError, match="not a number"):
        model_post.worst_difference_db({"100k": 0.01, "600k": math.nan})


def test_read_point_ahead_of_the_early_phase(tmp_path):
    # early phase 1 falls at 2.1 us + n 250 ns; the output is a ramp of
    # 1 V per us, so each read gives its own instant
    time = np.arange(0.0, 14e-6, 1e-9)
    early = np.where(((time - 2.1e-6) % 250e-9) > 125e-9, 1.2, 0.0)
    early[time < 2e-6] = 0.0
    falls = 2.1e-6 + 250e-9 * np.arange(0, 48)
    vin = np.sin(2 * np.pi * 100e3 * time)
    np.savetxt(tmp_path / "tone.txt", np.column_stack([time, 1e6 * time, time, vin, time, early]))
    times, out, _ = model_post.tone_samples(tmp_path)
    assert times[:47] == pytest.approx(falls[:47], abs=1e-9)
    assert out == pytest.approx(1e6 * (times - 3e-9), abs=1e-9)
    (tmp_path / "tone.txt").unlink()
    with pytest.raises(model_post.measure.MeasureError, match="missing"):
        model_post.tone_samples(tmp_path)


# ----------------------------------------------------------------------------
# Closed loops and cap_cmim of the model bench
# ----------------------------------------------------------------------------

def test_closed_loop_bandwidth_of_one_pole():
    freq = np.logspace(0, 9, 181)
    transfer = 2.5 / (1 + 1j * freq / 20e6)
    assert model_post.bandwidth_hz(freq, transfer) == pytest.approx(20e6, rel=0.01)
    with pytest.raises(model_post.measure.MeasureError, match="does not fall"):
        model_post.bandwidth_hz(freq, 2.5 / (1 + 1j * freq / 5e9))


def test_sampled_noise_through_one_pole():
    freq = np.logspace(1, 9, 161)
    density = np.full_like(freq, 10e-9)
    transfer = 1.0 / (1 + 1j * freq / 20e6)
    expected = 1e-16 * 20e6 * (np.arctan(1e9 / 20e6) - np.arctan(10 / 20e6))
    assert model_post.sampled_v2(freq, density, freq, transfer) == pytest.approx(expected, rel=0.01)
    assert model_post.sampled_v2(freq, density, freq, 2.0 * transfer) == pytest.approx(4 * expected, rel=0.01)
    with pytest.raises(model_post.measure.MeasureError, match="transfer known"):
        model_post.sampled_v2(freq, density, freq[10:], transfer[10:])


def test_cmim_coefficients_from_two_units(tmp_path):
    units = ((8.0, 8.0), (40.0, 40.0))
    area, perimeter = 1.35e-3, 40e-6
    rows = []
    for hz in (1e6, 1e7):
        row = []
        for w, l in units:
            pf = area * w * l + perimeter * 2 * (w + l)
            row += [hz, 0.0, -2 * np.pi * hz * pf * 1e-12]
        rows.append(row)
    np.savetxt(tmp_path / "cap_ac.txt", rows)
    assert model_post.cmim_coefficients(tmp_path, units) == pytest.approx((area, perimeter), rel=1e-9)
    with pytest.raises(model_post.measure.MeasureError, match="one shape"):
        model_post.cmim_coefficients(tmp_path, ((8.0, 8.0), (6.0, 12.0)))
    (tmp_path / "cap_ac.txt").unlink()
    with pytest.raises(model_post.measure.MeasureError, match="missing"):
        model_post.cmim_coefficients(tmp_path, units)


# ----------------------------------------------------------------------------
# OTA offset runs of the model bench
# ----------------------------------------------------------------------------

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
