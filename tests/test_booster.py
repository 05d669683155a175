# ============================================================================
# test_booster.py  -  booster bench: split copies and its figures
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import booster  # noqa: E402
import measure  # noqa: E402

FREQ = np.logspace(4, 9, 401)

OTA = """.subckt ota_fc inp inn outp outn cmc vbp vbpc vbnc vbn vdd vss
Cw0 gcn vss 1e-15
XMNCN outn gcn foldn vss sg13_lv_nmos w=4.5e-05 l=1u ng=15
XMBFN gcn foldn btn vdd sg13_lv_pmos w=6e-06 l=2u ng=2
XMNCP outp gcp foldp vss sg13_lv_nmos w=4.5e-05 l=1u ng=15
XMBOP gcp bdp vss vss sg13_lv_nmos w=4e-06 l=2u ng=2
.ends ota_fc"""


# ----------------------------------------------------------------------------
# Split copies
# ----------------------------------------------------------------------------

def test_split_moves_only_the_cascode_gates():
    copy = booster.split(OTA, "ota_fc_boost2", "", 2)
    lines = copy.splitlines()
    assert lines[0].startswith(".subckt ota_fc_boost2 inp inn")
    assert "XMNCN outn gcn_g foldn vss sg13_lv_nmos w=4.5e-05 l=1u ng=15" in lines
    assert "XMNCP outp gcp_g foldp vss sg13_lv_nmos w=4.5e-05 l=1u ng=15" in lines
    # the booster and the extracted capacitance stay on gcn
    assert "XMBFN gcn foldn btn vdd sg13_lv_pmos w=6e-06 l=2u ng=2" in lines
    assert "Cw0 gcn vss 1e-15" in lines
    assert any(line.startswith("vbkn gcn_g gcn dc 0 ac {bsel == 2 && bside == 0") for line in lines)
    assert any(line.startswith("ibkp 0 gcp_g dc 0 ac {bsel == 2 && bside == 1") for line in lines)
    assert lines[-1] == ".ends ota_fc"


def test_split_of_the_flat_integrator():
    flat = OTA.replace("ota_fc inp", "integ1 inp").replace(" gc", " xota_gc").replace(" fold", " xota_fold")
    copy = booster.split(flat, "integ1_boost", "xota_", 1)
    assert "XMNCN outn xota_gcn_g xota_foldn vss" in copy
    assert "vbkp xota_gcp_g xota_gcp dc 0 ac {bsel == 1 && bside == 1 && brun == 1 ? 1 : 0}" in copy


def test_split_finds_a_cascode_with_its_diffusions_swapped():
    # an extracted device may give the fold node as its drain
    swapped = OTA.replace("XMNCN outn gcn foldn", "XMNCN foldn gcn outn")
    copy = booster.split(swapped, "ota_fc_boost2", "", 2)
    assert "XMNCN foldn gcn_g outn vss sg13_lv_nmos w=4.5e-05 l=1u ng=15" in copy.splitlines()


def test_split_needs_each_cascode():
    with pytest.raises(measure.MeasureError):
        booster.split(OTA.replace("XMNCP outp gcp foldp", "XMNCP outp gcp foldn"), "copy", "", 2)
    # the deck check of a netlist with empty cells writes the copy unsplit
    assert "vbk" not in booster.split(".subckt ota_fc a b\n.ends", "copy", "", 2, strict=False)


def test_level_copy_uses_the_split_amplifier():
    text = booster.level_copy(ROOT / "spice" / "integ3.sp", 3)
    assert "ota_fc_boost3" in text and ".subckt integ3_boost " in text
    with pytest.raises(measure.MeasureError):
        booster.level_copy(ROOT / "spice" / "hold_damp.sp", 3)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def _loop(unity, pole2):
    s = 2j * np.pi * FREQ
    return 1000.0 / ((1 + s / (2 * np.pi * unity / 1000.0)) * (1 + s / (2 * np.pi * pole2)))


def _write(folder, stem, loop):
    zero = np.zeros_like(loop)
    for run, vectors in {1: (loop / (1 + loop), zero), 2: (zero, zero)}.items():
        rows = np.column_stack([np.column_stack([FREQ, v.real, v.imag]) for v in vectors])
        np.savetxt(folder / f"{stem}_{run}.txt", rows)


def _bench(folder, slow):
    for index in (1, 2, 3):
        _write(folder, f"main_{index}", _loop(20e6, 1e9))
        for half in ("n", "p"):
            unity = 20e6 if (index, half) == slow else 60e6
            _write(folder, f"boost_{index}_{half}", _loop(unity, 200e6))


def test_booster_ratio_and_margin_worst_in_both_orders(tmp_path):
    main_pm, main_fc = measure.phase_margin(FREQ, _loop(20e6, 1e9))
    slow_pm, slow_fc = measure.phase_margin(FREQ, _loop(20e6, 200e6))
    fast_pm, fast_fc = measure.phase_margin(FREQ, _loop(60e6, 200e6))
    # crossovers where f^2 (1 + f^2 / p2^2) = unity^2: 57.66 MHz and 19.99 MHz
    assert fast_fc / main_fc == pytest.approx(2.884, rel=0.005)
    for slow in ((1, "p"), (3, "n")):
        folder = tmp_path / f"{slow[0]}{slow[1]}"
        folder.mkdir()
        _bench(folder, slow)
        figures = booster.booster_figures(folder)
        assert figures["booster_ratio_min"] == pytest.approx(slow_fc / main_fc, rel=1e-9)
        assert figures["booster_pm_min_deg"] == pytest.approx(fast_pm, abs=1e-9)
        assert figures[f"booster_ratio_int{slow[0]}_{slow[1]}"] == pytest.approx(slow_fc / main_fc)
        assert figures["main_fc_int2_mhz"] == pytest.approx(main_fc / 1e6)


def test_booster_run_missing_fails(tmp_path):
    _bench(tmp_path, (2, "n"))
    (tmp_path / "boost_2_p_2.txt").unlink()
    with pytest.raises(measure.MeasureError):
        booster.booster_figures(tmp_path)
