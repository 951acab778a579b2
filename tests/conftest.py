import pathlib
import subprocess
import sys

CASES = pathlib.Path(__file__).parent / "cases"


def pytest_sessionstart(session):
    # the synthetic waveform records are written afresh by their generators before any test reads them
    for generator in sorted(CASES.glob("*_cases.py")):
        subprocess.run([sys.executable, generator.name], cwd=CASES, check=True, stdout=subprocess.DEVNULL)
