import pathlib

import pytest

from measure import powerdown
from measure.wave import MeasureError, load

CASES = pathlib.Path(__file__).parent / "cases"


def run(case):
    return powerdown.measure(load(CASES / case, powerdown.VECTORS), 1.2)


def test_both_supplies_are_summed():
    figures = run("powerdown_settled.txt")
    assert figures["ipd_ua"] == pytest.approx(0.75, rel=1e-3)
    assert figures["ipd_vdda_ua"] == pytest.approx(0.3, rel=1e-3)
    assert figures["ipd_vddd_ua"] == pytest.approx(0.45, rel=1e-3)


def test_shares_follow_their_supplies():
    figures = run("powerdown_logic_heavy.txt")
    assert figures["ipd_ua"] == pytest.approx(0.76, rel=1e-3)
    assert figures["ipd_vdda_ua"] == pytest.approx(0.12, rel=1e-3)
    assert figures["ipd_vddd_ua"] == pytest.approx(0.64, rel=1e-3)


def test_entry_is_timed_from_the_request_to_the_header():
    figures = run("powerdown_settled.txt")
    assert figures["entry_us"] == pytest.approx(0.354, abs=0.002)
    assert figures["vdds_v"] == pytest.approx(0.05, abs=1e-3)


@pytest.mark.parametrize("case, message", [
    ("powerdown_early_entry.txt", "before the window"),
    ("powerdown_still_settling.txt", "still settling"),
    ("powerdown_rail_falling.txt", "VDDS is still moving"),
    ("powerdown_header_stays_on.txt", "never turned off"),
    ("powerdown_header_returns.txt", "turned on again"),
])
def test_unsettled_or_missing_power_down_fails(case, message):
    with pytest.raises(MeasureError, match=message):
        run(case)


@pytest.mark.parametrize("case", ["powerdown_garbled.txt", "powerdown_no_gate.txt", "powerdown_absent.txt"])
def test_garbled_or_missing_record_fails(case):
    with pytest.raises(MeasureError):
        run(case)


def test_command_fails_without_a_record(tmp_path):
    assert powerdown.main([str(tmp_path / "powerdown.txt"), "--vddd", "1.2"]) == 1
