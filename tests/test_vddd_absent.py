import pathlib

import pytest

from measure import vddd_absent
from measure.wave import MeasureError, load

CASES = pathlib.Path(__file__).parent / "cases"


def run(case):
    return vddd_absent.measure(load(CASES / case, vddd_absent.VECTORS), 3.3)


def test_settled_currents_are_magnitudes():
    figures = run("vddd_absent_settled.txt")
    assert figures["vdda_ua"] == pytest.approx(0.09, rel=1e-3)
    assert figures["vr1_ua"] == pytest.approx(0.04, rel=1e-3)
    assert figures["vr2_ua"] == pytest.approx(0.02, rel=1e-3)
    assert figures["vcr_ua"] == pytest.approx(0.0003, rel=1e-3)


def test_reference_short_is_reported():
    figures = run("vddd_absent_reference_short.txt")
    assert figures["vr1_ua"] == pytest.approx(1760, rel=1e-3)
    assert figures["vr2_ua"] == pytest.approx(1760, rel=1e-3)
    assert figures["vdda_ua"] == pytest.approx(194, rel=1e-3)


@pytest.mark.parametrize("case, message", [
    ("vddd_absent_vddd_up.txt", "must stay at 0 V"),
    ("vddd_absent_clock_running.txt", "must stay at 0 V"),
    ("vddd_absent_vdda_low.txt", "VDDA is below"),
    ("vddd_absent_still_settling.txt", "still settling"),
])
def test_wrong_or_unsettled_record_fails(case, message):
    with pytest.raises(MeasureError, match=message):
        run(case)


@pytest.mark.parametrize("case", ["vddd_absent_garbled.txt", "vddd_absent_missing.txt"])
def test_garbled_or_missing_record_fails(case):
    with pytest.raises(MeasureError):
        run(case)


def test_command_fails_without_a_record(tmp_path):
    assert vddd_absent.main([str(tmp_path / "vddd_absent.txt"), "--vdd", "3.3"]) == 1


def test_command_needs_the_supply(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert vddd_absent.main([str(CASES / "vddd_absent_settled.txt")]) == 2
