"""Bode plot of the op-amp's open-loop gain at each corner, from the opamp_ac runs of a sign-off run.

python3 doc/plots/bode.py RUN_SPEC_FOLDER doc/opamp_bode.png, where RUN_SPEC_FOLDER holds opamp_ac/CORNER/opamp_ac.txt.
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure.loop import gains

CORNERS = ["tt", "slow", "fast"]


def main(spec, out):
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    for corner in CORNERS:
        path = pathlib.Path(spec) / "opamp_ac" / corner / "opamp_ac.txt"
        frequency, found = gains(path)
        gain = found["a"]
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=corner)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), label=corner)
    magnitude.axhline(0, color="grey", linewidth=0.5)
    magnitude.set_ylabel("gain (dB)")
    magnitude.legend()
    magnitude.grid(True, which="both", linewidth=0.3)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
