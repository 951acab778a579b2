"""Gain, unity-gain frequency and phase margin from the AC sweeps that a deck writes with wrdata."""

import os
import pathlib
import sys

import numpy as np

from measure.wave import MeasureError, figure, load

# a loop gain may start with some lead from switch leakage on a summing node, but an
# inverted one starts near 180 degrees
START_PHASE_LIMIT_DEG = 90.0


def gains(path):
    """The frequency and a complex gain for every NAME_re, NAME_im pair of a wrdata file.

    ngspice's wrdata writes a complex vector as two columns under one name, so the deck
    writes the real and imaginary parts as separate vectors.
    """
    waves = load(path)
    names = list(waves)
    frequency = waves[names[0]]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: the frequency must rise from above zero")
    found = {}
    for name in names[1:]:
        if name.endswith("_re"):
            base = name[:-3]
            if base + "_im" not in waves:
                raise MeasureError(f"{path}: {name} has no {base}_im")
            found[base] = waves[name] + 1j * waves[base + "_im"]
        elif name.endswith("_im"):
            if name[:-3] + "_re" not in waves:
                raise MeasureError(f"{path}: {name} has no {name[:-3]}_re")
        else:
            raise MeasureError(f"{path}: vector {name} is neither NAME_re nor NAME_im")
    if not found:
        raise MeasureError(f"{path}: no NAME_re, NAME_im pair")
    return frequency, found


def margins(frequency, gain, name="gain"):
    """DC gain in dB, the first unity-gain frequency, and the least phase margin over every
    downward crossing of unity gain."""
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError(f"{name}: zero gain at some frequency")
    level = 20 * np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > START_PHASE_LIMIT_DEG:
        raise MeasureError(f"{name}: phase {phase[0]:.1f} deg at {frequency[0]:g} Hz, so the gain is inverting "
                           "(sign or loop break wrong)")
    if level[0] <= 0:
        raise MeasureError(f"{name}: gain {level[0]:.1f} dB at the start of the sweep is not above unity")
    down = np.flatnonzero((level[:-1] >= 0) & (level[1:] < 0))
    if down.size == 0:
        raise MeasureError(f"{name}: the gain does not fall through unity within the sweep")
    logf = np.log10(frequency)
    crossings = []
    for index in down:
        share = level[index] / (level[index] - level[index + 1])
        at = logf[index] + share * (logf[index + 1] - logf[index])
        crossings.append((10 ** at, 180 + phase[index] + share * (phase[index + 1] - phase[index])))
    return level[0], crossings[0][0], min(margin for _, margin in crossings)


def resolve(argument):
    """A relative file name is taken from the run folder that signoff gives in SIGNOFF_DIR."""
    path = pathlib.Path(argument)
    if not path.is_absolute() and os.environ.get("SIGNOFF_DIR"):
        path = pathlib.Path(os.environ["SIGNOFF_DIR"]) / path
    return path


def amplifier(path):
    frequency, found = gains(path)
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} gains where the amplifier figures need one")
    (name, gain), = found.items()
    dc_db, unity_hz, margin = margins(frequency, gain, name)
    figure("gain_db", dc_db)
    figure("ugbw_mhz", unity_hz / 1e6)
    figure("pm_deg", margin)


def loops(path):
    frequency, found = gains(path)
    least = None
    for name, gain in found.items():
        _, unity_hz, margin = margins(frequency, gain, name)
        figure(f"fc_{name}_mhz", unity_hz / 1e6)
        figure(f"pm_{name}", margin)
        least = margin if least is None else min(least, margin)
    figure("pm_deg", least)


def main(arguments):
    modes = {"amplifier": amplifier, "loops": loops}
    if len(arguments) != 2 or arguments[0] not in modes:
        print("usage: python3 -m measure.loop amplifier|loops FILE", file=sys.stderr)
        return 2
    try:
        modes[arguments[0]](resolve(arguments[1]))
    except MeasureError as error:
        print(f"measure.loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
