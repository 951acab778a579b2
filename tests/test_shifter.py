import pathlib
import shutil

import pytest

from measure import shifter
from measure.wave import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"


def run(tmp_path, case):
    shutil.copy(CASES / f"shifter_{case}.txt", tmp_path / shifter.WAVE_FILE)
    return shifter.measure(tmp_path)


def test_worst_on_rising_input(tmp_path):
    figures = run(tmp_path, "nominal")
    assert figures["delay_ns"] == pytest.approx(1.9, abs=0.01)
    assert figures["skew_ns"] == pytest.approx(0.4, abs=0.01)
    assert figures["edge_ns"] == pytest.approx(1.2, abs=0.01)
    assert figures["idd_ua"] == pytest.approx(7.6, rel=1e-3)


def test_worst_on_falling_input(tmp_path):
    figures = run(tmp_path, "fall_worst")
    assert figures["delay_ns"] == pytest.approx(2.3, abs=0.01)
    assert figures["skew_ns"] == pytest.approx(0.9, abs=0.01)
    assert figures["edge_ns"] == pytest.approx(1.5, abs=0.01)
    assert figures["idd_ua"] == pytest.approx(3.5, rel=1e-3)


def test_swapped_outputs(tmp_path):
    with pytest.raises(MeasureError, match="wrong way"):
        run(tmp_path, "swapped")


def test_stuck_output(tmp_path):
    with pytest.raises(MeasureError, match="OUT_B crosses"):
        run(tmp_path, "stuck")


def test_supply_outside_corners(tmp_path):
    with pytest.raises(MeasureError, match="outside the corners"):
        run(tmp_path, "low_supply")


def test_garbled(tmp_path):
    with pytest.raises(MeasureError, match="fields where the header has"):
        run(tmp_path, "garbled")


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such waveform file"):
        shifter.measure(tmp_path)


def test_main(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "shifter_fall_worst.txt", tmp_path / shifter.WAVE_FILE)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert shifter.main() == 0
    out = capsys.readouterr().out
    assert "delay_ns = 2.3" in out
    assert "skew_ns = 0.9" in out


def test_main_fails_without_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert shifter.main() == 1
    assert "no such waveform file" in capsys.readouterr().err
