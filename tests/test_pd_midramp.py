import pathlib

import pytest

from measure import pd_midramp
from measure.wave import MeasureError, load

CASES = pathlib.Path(__file__).parent / "cases"


def run(case):
    return pd_midramp.measure(load(CASES / case, pd_midramp.VECTORS), 3.3, 1.2)


def test_nominal_sequence_passes():
    figures, checks = run("pd_midramp_nominal.txt")
    assert all(checks.values())
    assert figures["overlap_ns"] == 0
    assert figures["gap_ns"] == pytest.approx(62.5, abs=0.01)
    assert figures["request_cycles"] == pytest.approx(1.0, abs=0.01)
    assert figures["ramp_before_cycles"] == pytest.approx(2.0, abs=0.01)
    assert figures["ramp_after_cycles"] == pytest.approx(2.0, abs=0.01)
    assert figures["fout_at_request_v"] == pytest.approx(1.2)
    assert figures["fout_asleep_v"] == pytest.approx(0.0, abs=1e-6)


def test_overlap_is_caught():
    figures, checks = run("pd_midramp_overlap.txt")
    assert figures["overlap_ns"] == pytest.approx(18, abs=2.5)
    assert not checks["no overlap of ck1 and ck2"]


def test_fout_high_in_power_down_is_caught():
    _, checks = run("pd_midramp_fout_high.txt")
    assert not checks["FOUT low in power-down"]
    assert checks["no overlap of ck1 and ck2"]


def test_fout_half_low_in_power_down_is_caught():
    figures, checks = run("pd_midramp_fout_half_low.txt")
    assert figures["fout_asleep_v"] == pytest.approx(0.4, abs=1e-6)
    assert not checks["FOUT low in power-down"]


def test_partial_ramp_after_wake_is_caught():
    figures, checks = run("pd_midramp_partial_ramp.txt")
    assert figures["ramp_after_cycles"] == pytest.approx(1.0, abs=0.01)
    assert not checks["first ramp after wake a full one"]


@pytest.mark.parametrize("case, gap", [("pd_midramp_short_gap_ck1_first.txt", 40.0),
                                       ("pd_midramp_short_gap_ck2_first.txt", 30.0)])
def test_least_gap_is_kept_in_either_handover(case, gap):
    figures, checks = run(case)
    assert figures["gap_ns"] == pytest.approx(gap, abs=0.01)
    assert checks["no overlap of ck1 and ck2"]


@pytest.mark.parametrize("case", ["pd_midramp_one_release.txt", "pd_midramp_garbled.txt", "pd_midramp_absent.txt"])
def test_incomplete_or_garbled_record_fails(case):
    with pytest.raises(MeasureError):
        run(case)


def test_command_exits_nonzero_on_a_failed_check():
    assert pd_midramp.main([str(CASES / "pd_midramp_partial_ramp.txt"), "--vdd", "3.3", "--vddd", "1.2"]) == 1
    assert pd_midramp.main([str(CASES / "pd_midramp_nominal.txt"), "--vdd", "3.3", "--vddd", "1.2"]) == 0


def test_command_needs_the_supplies(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDD"):
        monkeypatch.delenv(name, raising=False)
    assert pd_midramp.main([str(CASES / "pd_midramp_nominal.txt")]) == 2


def test_command_takes_the_supplies_from_the_run(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    assert pd_midramp.main([str(CASES / "pd_midramp_nominal.txt")]) == 0
    assert pd_midramp.main([]) == 1
