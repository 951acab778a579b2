import pathlib
import shutil

import pytest

from measure import startup
from measure.wave import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"
RECORD_US = 28.0


def run(tmp_path, case, design="10ua"):
    shutil.copy(CASES / f"startup_{case}.txt", tmp_path / startup.WAVE_FILE)
    shutil.copy(CASES / f"startup_design_{design}.txt", tmp_path / startup.DESIGN_FILE)
    return startup.measure(tmp_path)


def test_ramp_slower_than_release(tmp_path):
    figures = run(tmp_path, "ramp_slow")
    assert figures["ramp_us"] == pytest.approx(1.75, abs=0.01)
    assert figures["release_us"] == pytest.approx(0.58, abs=0.01)
    assert figures["start_us"] == pytest.approx(1.75, abs=0.01)


def test_release_slower_than_ramp(tmp_path):
    figures = run(tmp_path, "release_slow")
    assert figures["ramp_us"] == pytest.approx(0.58, abs=0.01)
    assert figures["release_us"] == pytest.approx(2.25, abs=0.01)
    assert figures["start_us"] == pytest.approx(2.25, abs=0.01)


def test_slowest_output_counts(tmp_path):
    assert run(tmp_path, "one_output_slow")["start_us"] == pytest.approx(2.5, abs=0.01)


def test_spike_at_power_down_edge_ignored(tmp_path):
    assert run(tmp_path, "spike_at_power_down")["start_us"] == pytest.approx(1.75, abs=0.01)


def test_settled_current_and_supply(tmp_path):
    figures = run(tmp_path, "ramp_slow")
    assert figures["iout_ua"] == pytest.approx(10.0, rel=1e-3)
    assert figures["idd_ua"] == pytest.approx(38.0, rel=1e-3)
    assert figures["ipd_na"] == pytest.approx(8000.0, rel=1e-3)


def test_current_within_tolerance_of_design(tmp_path):
    figures = run(tmp_path, "within")
    assert figures["iout_ua"] == pytest.approx(12.0, rel=1e-3)
    assert figures["start_us"] == pytest.approx(1.75, abs=0.01)


@pytest.mark.parametrize("case", ["high", "half", "reversed", "kick_stays", "creeping"])
def test_never(tmp_path, case, capsys):
    assert run(tmp_path, case)["start_us"] == pytest.approx(RECORD_US)
    assert "never after the" in capsys.readouterr().out


def test_design_from_replicas(tmp_path):
    assert run(tmp_path, "ramp_slow")["design_ua"] == pytest.approx(10.0, rel=2e-3)
    assert run(tmp_path, "ramp_slow", "15ua")["design_ua"] == pytest.approx(15.6, rel=2e-3)


def test_design_follows_the_simulated_corner(tmp_path):
    # 10 uA lies 43% over a 7 uA design and 36% under a 15.6 uA one
    assert run(tmp_path, "ramp_slow", "7ua")["start_us"] == pytest.approx(RECORD_US)
    assert run(tmp_path, "ramp_slow", "15ua")["start_us"] == pytest.approx(RECORD_US)


def test_design_outside_the_sweep(tmp_path):
    with pytest.raises(MeasureError, match="0 solutions"):
        run(tmp_path, "ramp_slow", "out_of_sweep")


def test_missing_design_sweep(tmp_path):
    shutil.copy(CASES / "startup_ramp_slow.txt", tmp_path / startup.WAVE_FILE)
    with pytest.raises(MeasureError, match="no such waveform file"):
        startup.measure(tmp_path)


def test_current_left_in_power_down(tmp_path):
    with pytest.raises(MeasureError, match="in power-down"):
        run(tmp_path, "leaks_in_power_down")


def test_missing_vector(tmp_path):
    with pytest.raises(MeasureError, match="missing vectors"):
        run(tmp_path, "no_startup_node")


def test_garbled(tmp_path):
    with pytest.raises(MeasureError):
        run(tmp_path, "garbled")


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such waveform file"):
        startup.measure(tmp_path)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "startup_release_slow.txt", tmp_path / startup.WAVE_FILE)
    shutil.copy(CASES / "startup_design_10ua.txt", tmp_path / startup.DESIGN_FILE)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main() == 0
    assert "start_us = 2.25" in capsys.readouterr().out


def test_main_fails_without_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main() == 1
    assert "no such waveform file" in capsys.readouterr().err
