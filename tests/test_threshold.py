import pathlib

import pytest

from measure import threshold
from measure.wave import MeasureError, load

CASES = pathlib.Path(__file__).parent / "cases"
VDDA = 3.3
VDDD = 1.2


def run(case, transfers=4):
    return threshold.measure(load(CASES / f"threshold_{case}.txt", threshold.VECTORS), transfers, VDDA, VDDD)


def test_early_trip_reads_negative():
    # seven halvings of 72 mV leave 0.5625 mV between the last levels around the true one
    figures = run("early_12p")
    assert figures["error_mv"] == pytest.approx(-3.0, abs=0.29)
    assert figures["ideal_v"] == pytest.approx(2.1)
    assert figures["resolution_mv"] == pytest.approx(0.5625, rel=1e-3)


def test_late_trip_reads_positive():
    assert run("late_24p", transfers=2)["error_mv"] == pytest.approx(5.0, abs=0.29)


def test_transfer_count_sets_the_ideal_level():
    # the 24 pF record read as four transfers puts the ideal level 0.44 V too high
    assert run("late_24p", transfers=4)["ideal_v"] == pytest.approx(1.6 + 0.5 * 45 / 25)


@pytest.mark.parametrize("case, message", [
    ("never", "trips at no level"),
    ("at_once", "trips at every level"),
    ("bouncing", "not monotonic"),
    ("few", "only 5 comparator decisions"),
    ("no_checks", "only 7 comparator decisions"),
    ("coarse", "mV between its levels"),
    ("cut_short", "record ends before"),
])
def test_undecided_searches_fail(case, message):
    with pytest.raises(MeasureError, match=message):
        run(case)


def test_missing_vector():
    with pytest.raises(MeasureError, match="missing vectors"):
        run("no_trip_vector")


def test_garbled():
    with pytest.raises(MeasureError, match="could not convert|threshold_garbled"):
        run("garbled")


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / threshold.WAVE_FILE).write_text((CASES / "threshold_early_12p.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    assert threshold.main(["4"]) == 0
    assert "error_mv = -3.09" in capsys.readouterr().out


def test_main_needs_the_transfer_count(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert threshold.main([]) == 1
    assert "usage" in capsys.readouterr().err


def test_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    assert threshold.main(["4"]) == 1
    assert "no such waveform file" in capsys.readouterr().err
