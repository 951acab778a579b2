import pathlib

import pytest

from measure import powerdown
from measure.wave import MeasureError, load

CASES = pathlib.Path(__file__).parent / "cases"


def run(case):
    return powerdown.measure(load(CASES / case, powerdown.VECTORS), 1.2)


def test_both_supplies_are_summed():
    figures = run("powerdown_leak.txt")
    assert figures["ipd_ua"] == pytest.approx(0.6, rel=1e-3)
    assert figures["ipd_vdda_ua"] == pytest.approx(0.15, rel=1e-3)
    assert figures["ipd_vddd_ua"] == pytest.approx(0.45, rel=1e-3)


def test_window_too_soon_after_the_request_fails():
    with pytest.raises(MeasureError, match="before the window"):
        run("powerdown_early_window.txt")


def test_garbled_record_fails():
    with pytest.raises(MeasureError):
        run("converter_garbled.txt")
