import pathlib

import pytest

from measure import cvc
from measure.wave import MeasureError, load

CASES = pathlib.Path(__file__).parent / "cases"
VDDD = 1.2


def run(kind, case):
    function, _, vectors = cvc.BENCHES[kind]
    return function(load(CASES / case, vectors), VDDD)


@pytest.mark.parametrize("case, expected", [("cvc_offset_positive.txt", 2.5), ("cvc_offset_negative.txt", -4.0)])
def test_offset_is_read_at_the_end_of_the_last_ck1(case, expected):
    assert run("offset", case)["offset_mv"] == pytest.approx(expected, abs=0.01)


def test_slope_on_theory():
    figures = run("slope", "cvc_slope_exact.txt")
    assert figures["error_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["slope_mv_per_pf"] == pytest.approx(25.0, rel=1e-4)


def test_slope_four_percent_low():
    assert run("slope", "cvc_slope_low.txt")["error_pct"] == pytest.approx(-4.0, abs=0.01)


def test_theory_takes_c_f_at_the_corner():
    figures = run("slope", "cvc_slope_corner_unit.txt")
    assert figures["unit_pf"] == pytest.approx(1.1, rel=1e-3)
    assert figures["error_pct"] == pytest.approx(0.0, abs=0.01)


def test_swapped_sensors_give_a_negative_slope():
    assert run("slope", "cvc_slope_swapped.txt")["error_pct"] == pytest.approx(-200.0, abs=0.1)


def test_missing_vector_fails():
    with pytest.raises(MeasureError, match="missing vectors"):
        run("slope", "cvc_offset_positive.txt")


def test_garbled_record_fails():
    with pytest.raises(MeasureError):
        run("offset", "converter_garbled.txt")
