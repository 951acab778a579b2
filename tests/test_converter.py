import pathlib

import pytest

from measure import converter
from measure.wave import MeasureError, load

CASES = pathlib.Path(__file__).parent / "cases"
VDDD = 1.2


def measure(case):
    return converter.measure(load(CASES / case, converter.VECTORS), VDDD)


def test_step_count_and_ratio_at_12p():
    figures = measure("converter_12p.txt")
    assert (figures["n1"], figures["n2"], figures["n3"]) == (4, 4, 4)
    assert figures["n_ratio"] == pytest.approx(1.6 * 20 / 9, rel=1e-3)
    assert figures["n_error"] == pytest.approx(4 - 1.6 * 20 / 9, abs=1e-3)
    assert figures["f_khz"] == pytest.approx(250, rel=1e-3)


def test_step_count_at_24p():
    figures = measure("converter_24p.txt")
    assert figures["n_ratio"] == pytest.approx(1.6 * 20 / 21, rel=1e-3)
    assert figures["n_error"] == pytest.approx(2 - 1.6 * 20 / 21, abs=1e-3)
    assert figures["f_khz"] == pytest.approx(500, rel=1e-3)


@pytest.mark.parametrize("case", ["converter_worst_first.txt", "converter_worst_second.txt"])
def test_worse_ramp_is_kept_whichever_comes_first(case):
    figures = measure(case)
    assert figures["n_error"] == pytest.approx(3 - 1.6 * 20 / 9, abs=1e-3)


def test_unit_capacitor_sets_the_ratio():
    figures = measure("converter_corner_unit.txt")
    assert figures["unit_pf"] == pytest.approx(1.1, rel=1e-3)
    assert figures["n_ratio"] == pytest.approx(1.6 * 22 / (12 - 3.3), rel=1e-3)


def test_wake_runs_from_pd_release_to_the_first_edge():
    figures = measure("converter_12p.txt")
    first_edge = 4.2e-6 - 3 * 62.5e-9 + 4 * 500e-9 + 4e-9
    assert figures["wake_us"] == pytest.approx((first_edge - 0.501e-6) * 1e6, abs=1e-3)


def test_supply_current_between_first_and_second_trip_only():
    assert measure("converter_12p.txt")["idd_ma"] == pytest.approx(1.3, rel=2e-3)
    assert measure("converter_24p.txt")["idd_ma"] == pytest.approx(1.5, rel=2e-3)


def test_two_ramps_are_judged_without_a_third():
    figures = measure("converter_two_trips.txt")
    assert (figures["n1"], figures["n2"]) == (4, 3)
    assert "n3" not in figures
    assert figures["n_error"] == pytest.approx(3 - 1.6 * 20 / 9, abs=1e-3)


def test_counts_on_the_design_rule_are_no_error():
    assert measure("converter_12p.txt")["rule_error"] == 0
    assert measure("converter_24p.txt")["rule_error"] == 0


@pytest.mark.parametrize("case", ["converter_two_trips.txt", "converter_worst_first.txt"])
def test_lost_step_against_the_design_rule(case):
    assert measure(case)["rule_error"] == -1


def test_design_rule_rounds_half_a_step():
    assert converter.rule_count(32.03) == 32
    assert converter.rule_count(1.524) == 2
    assert converter.rule_count(7.49) == 7
    assert converter.rule_count(3.5) == 3


def test_one_ramp_is_not_enough():
    with pytest.raises(MeasureError, match="two judged ramps"):
        measure("converter_one_trip.txt")


def test_run_without_pd_release_fails():
    with pytest.raises(MeasureError, match="one PD release, found 0"):
        measure("converter_no_release.txt")


def test_fout_toggling_in_power_down_fails():
    with pytest.raises(MeasureError, match="before PD release"):
        measure("converter_early_fout.txt")


def test_garbled_record_fails():
    with pytest.raises(MeasureError):
        measure("converter_garbled.txt")


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        converter.measure(load(tmp_path / "converter.txt", converter.VECTORS), VDDD)


def test_command_line_fails_on_missing_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    assert converter.main([]) == 1
