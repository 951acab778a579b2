import pathlib
import shutil

import pytest

from measure import comparator
from measure.wave import MeasureError, load

CASES = pathlib.Path(__file__).parent / "cases"


def measure(case):
    return comparator.measure(load(CASES / f"comparator_{case}.txt"))


def test_offset_and_hysteresis():
    figures = measure("nominal")
    assert figures["offset_mv"] == pytest.approx(1.3, abs=0.05)
    assert figures["hysteresis_mv"] == pytest.approx(0.6, abs=0.11)


def test_negative_offset():
    figures = measure("slow_rise")
    assert figures["offset_mv"] == pytest.approx(-0.7, abs=0.05)
    assert figures["hysteresis_mv"] == pytest.approx(0.0, abs=0.11)


def test_falling_decision_slower():
    figures = measure("nominal")
    assert figures["delay_ns"] == pytest.approx(7.0, abs=0.01)
    assert figures["delay_2mv_ns"] == pytest.approx(12.0, abs=0.01)


def test_rising_decision_slower():
    figures = measure("slow_rise")
    assert figures["delay_ns"] == pytest.approx(7.0, abs=0.01)
    assert figures["delay_2mv_ns"] == pytest.approx(12.0, abs=0.01)


def test_trip_point_decision_falling_slower():
    assert measure("nominal")["delay_trip_ns"] == pytest.approx(4.0, abs=0.01)


def test_trip_point_decision_rising_slower():
    assert measure("slow_rise")["delay_trip_ns"] == pytest.approx(4.0, abs=0.01)


def test_offset_beyond_the_small_steps(capsys):
    figures = measure("far_offset")
    assert figures["offset_mv"] == pytest.approx(-2.5, abs=0.05)
    assert "delay_2mv_ns" not in figures
    assert "delay_2mv_ns not taken" in capsys.readouterr().err
    assert figures["delay_ns"] == pytest.approx(1.0, abs=0.01)


def test_supply_and_power_down_current():
    figures = measure("nominal")
    assert figures["idd_ua"] == pytest.approx(41.0, abs=0.01)
    assert figures["ipd_na"] == pytest.approx(2.5, abs=0.01)


def test_clear_holds_trip_low():
    assert measure("nominal")["trip_clr_mv"] == pytest.approx(0.0, abs=0.01)


def test_clear_that_fails_shows():
    assert measure("stuck_clear")["trip_clr_mv"] == pytest.approx(1200.0, abs=1.0)


def test_inverted_sense_fails():
    with pytest.raises(MeasureError, match="went low on the rising ramp"):
        measure("inverted")


def test_trip_that_never_moves_fails():
    with pytest.raises(MeasureError, match="never changed"):
        measure("stuck_low")


def test_garbled_file_fails():
    with pytest.raises(MeasureError, match="could not convert"):
        measure("garbled")


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert comparator.main() == 1
    assert "no such waveform file" in capsys.readouterr().err


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "comparator_nominal.txt", tmp_path / comparator.WAVE_FILE)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert comparator.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["delay_ns"]) == pytest.approx(7.0, abs=0.01)
    assert float(printed["offset_mv"]) == pytest.approx(1.3, abs=0.05)


def test_missing_vector_fails(tmp_path):
    lines = (CASES / "comparator_nominal.txt").read_text().splitlines()
    dropped = [" ".join(line.split()[:5] + line.split()[6:]) for line in lines]
    (tmp_path / "record.txt").write_text("\n".join(dropped) + "\n")
    with pytest.raises(MeasureError, match=r"missing vectors v\(clr\)"):
        comparator.measure(load(tmp_path / "record.txt", comparator.VECTORS))
