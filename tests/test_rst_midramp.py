import pathlib

import pytest

from measure import rst_midramp
from measure.wave import MeasureError, load

CASES = pathlib.Path(__file__).parent / "cases"


def run(case):
    return rst_midramp.measure(load(CASES / case, rst_midramp.VECTORS), 3.3, 1.2)


def test_ordered_hand_over_passes():
    figures, checks = run("rst_midramp_ordered.txt")
    assert all(checks.values())
    assert figures["gap_ns"] == pytest.approx(5.0, abs=0.01)
    assert figures["ck1_off_ns"] == pytest.approx(1.5, abs=0.01)
    assert figures["overlap_v"] == pytest.approx(0.0, abs=1e-6)
    assert figures["overlap_b_v"] == pytest.approx(3.3, abs=1e-6)


def test_overlap_is_caught():
    figures, checks = run("rst_midramp_overlap.txt")
    assert figures["gap_ns"] == pytest.approx(-0.5, abs=0.01)
    assert figures["overlap_v"] > 1.0
    assert figures["overlap_b_v"] < 2.3
    assert not any(checks.values())


@pytest.mark.parametrize("case, message", [
    ("rst_midramp_ck1_low.txt", "no hand-over"),
    ("rst_midramp_two_pulses.txt", "one RST_N fall"),
])
def test_record_without_one_hand_over_fails(case, message):
    with pytest.raises(MeasureError, match=message):
        run(case)


@pytest.mark.parametrize("case", ["rst_midramp_garbled.txt", "rst_midramp_missing.txt"])
def test_garbled_or_missing_record_fails(case):
    with pytest.raises(MeasureError):
        run(case)


def test_command_fails_on_an_overlap(capsys):
    assert rst_midramp.main([str(CASES / "rst_midramp_overlap.txt"), "--vdd", "3.3", "--vddd", "1.2"]) == 1
    assert "FAIL: ck1 off before ck2 on" in capsys.readouterr().out
