# ============================================================================
# test_plots.py  -  datasheet plots on a synthetic run
# ============================================================================

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "tests" / "cases" / "plots" / "spec"
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402
import measure  # noqa: E402

F_CLOCK = 4e6


def test_response_gains_at_both_tones():
    gains = plots.response_gains(SPEC / "response" / "tt", F_CLOCK)
    assert sorted(gains) == [100e3, 600e3]
    assert gains[100e3] == pytest.approx(-6.021, abs=0.01)
    assert gains[600e3] == pytest.approx(-26.021, abs=0.01)


def test_spectrum_shows_the_third_harmonic():
    freq, dbc, thd = plots.spectrum(SPEC / "thd" / "tt", F_CLOCK)
    assert freq[0] == pytest.approx(25e3)
    assert dbc[1] == pytest.approx(0.0, abs=1e-6)
    assert dbc[5] == pytest.approx(-60.0, abs=0.1)
    assert dbc[3] < -100.0
    assert thd == pytest.approx(-60.0, abs=0.1)


def test_cycles_stop_and_read():
    runs = plots.cycle_runs(SPEC / "testmode" / "tt")
    assert [run["selected"] for run in runs] == [1, 2, 3]
    assert runs[0]["transfers"] == 20
    assert runs[0]["stop"] == pytest.approx(5.9375e-6, abs=1e-9)
    assert runs[0]["read"] == pytest.approx(7.9375e-6, abs=1e-9)
    assert [round(run["held"], 4) for run in runs] == [0.201, 0.202, 0.203]


def test_plots_written_small(tmp_path):
    assert plots.main([str(SPEC), "--out", str(tmp_path), "--run", "synthetic case"]) == 0
    names = sorted(path.name for path in tmp_path.iterdir())
    assert names == ["response_tt.png", "testmode_tt.png", "thd_tt.png"]
    for path in tmp_path.iterdir():
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert 5_000 < path.stat().st_size < 60_000


@pytest.mark.parametrize("victim", ["thd/tt/thd.txt", "testmode/tt/int3/cycle.txt", "response/tt"])
def test_missing_input_fails(tmp_path, capsys, victim):
    spec = tmp_path / "spec"
    shutil.copytree(SPEC, spec)
    target = spec / victim
    shutil.rmtree(target) if target.is_dir() else target.unlink()
    assert plots.main([str(spec), "--out", str(tmp_path / "img")]) == 1
    assert "is missing" in capsys.readouterr().err
    assert not (tmp_path / "img").exists()


def test_garbled_input_fails(tmp_path, capsys):
    spec = tmp_path / "spec"
    shutil.copytree(SPEC, spec)
    path = spec / "response" / "tt" / "response.txt"
    path.write_text(path.read_text().replace("e-06", "e-0x", 1))
    assert plots.main([str(spec), "--out", str(tmp_path / "img")]) == 1
    assert "unreadable line" in capsys.readouterr().err


def test_missing_spec_folder_fails():
    with pytest.raises(measure.MeasureError, match="spec folder"):
        plots.make_plots(SPEC / "absent", SPEC.parent / "unused")
