import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from measure import loop

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).parent.parent


def figures(capsys, *arguments):
    assert loop.main(list(arguments)) == 0
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def two_pole(gain, first_hz, second_hz):
    """Unity-gain frequency and phase margin of gain / ((1 + s/p1) (1 + s/p2)), in closed form."""
    a, b, c = 1 / (first_hz * second_hz) ** 2, 1 / first_hz ** 2 + 1 / second_hz ** 2, 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / first_hz) + math.atan(unity / second_hz))
    return unity, margin


def test_amplifier_figures(capsys):
    found = figures(capsys, "amplifier", str(CASES / "loop_two_pole.txt"))
    unity, margin = two_pole(1e4, 1e3, 3e7)
    assert found["gain_db"] == pytest.approx(80.0, abs=0.01)
    assert found["ugbw_mhz"] == pytest.approx(unity / 1e6, rel=0.005)
    assert found["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert 50 < margin < 80


@pytest.mark.parametrize("case", ["worst_first", "worst_last"])
def test_least_margin_in_either_order(capsys, case):
    found = figures(capsys, "loops", str(CASES / f"loop_{case}.txt"))
    expected = {name: two_pole(1e4, 1e3, second) for name, second in
                (("narrow", 1e7), ("mid", 3e7), ("wide", 1e8))}
    for name, (unity, margin) in expected.items():
        assert found[f"pm_{name}"] == pytest.approx(margin, abs=0.3)
        assert found[f"fc_{name}_mhz"] == pytest.approx(unity / 1e6, rel=0.005)
    assert found["pm_deg"] == pytest.approx(expected["narrow"][1], abs=0.3)
    assert found["pm_deg"] < expected["mid"][1] - 10


def test_later_crossing_with_less_margin(capsys):
    frequency = np.logspace(0, 9, 400001)
    sys.path.insert(0, str(CASES))
    try:
        import loop_cases
    finally:
        sys.path.pop(0)
    gain = loop_cases.peaking(frequency)
    level = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    down = np.flatnonzero((level[:-1] >= 0) & (level[1:] < 0))
    assert down.size >= 2
    margins = 180 + phase[down]
    assert margins.argmin() > 0

    found = figures(capsys, "loops", str(CASES / "loop_peaking.txt"))
    assert found["pm_deg"] == pytest.approx(margins.min(), abs=1.0)
    assert found["fc_peak_mhz"] == pytest.approx(frequency[down[0]] / 1e6, rel=0.01)


def test_run_folder_from_environment(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    found = figures(capsys, "amplifier", "loop_two_pole.txt")
    assert found["gain_db"] == pytest.approx(80.0, abs=0.01)


@pytest.mark.parametrize("mode, case, message", [
    ("amplifier", "inverted", "sign or loop break"),
    ("amplifier", "no_crossing", "does not fall through unity"),
    ("amplifier", "unpaired", "has no a_im"),
    ("amplifier", "garbled", "could not convert"),
    ("amplifier", "worst_first", "3 gains"),
    ("loops", "missing", "no such waveform file"),
])
def test_bad_input_fails(capsys, mode, case, message):
    assert loop.main([mode, str(CASES / f"loop_{case}.txt")]) == 1
    assert message in capsys.readouterr().err


def test_exit_status_as_a_post_script():
    run = subprocess.run([sys.executable, "-m", "measure.loop", "loops", str(CASES / "loop_missing.txt")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert "no such waveform file" in run.stderr
    assert run.stdout == ""
