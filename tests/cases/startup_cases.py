#!/usr/bin/env python3
"""Write the synthetic bias start-up records used by tests/test_startup.py."""

import pathlib

import numpy as np

FOLDER = pathlib.Path(__file__).parent
VDDA = 3.3
RAMP = (0.5e-6, 1.5e-6)
ASSERT = 12e-6
RELEASE = 16e-6
EDGE = 2e-9
END = 28e-6
OUTPUTS = ["i(vreta)", "i(vretb)", "i(vretc)"]

# current in uA against time in us after the event, each output the same unless told
RISE_FAST = [(0.2, 0.0), (0.6, 10.0)]
RISE_OVERSHOOT = [(0.5, 0.0), (1.0, 12.0), (2.0, 10.0)]
RISE_LATE = [(0.5, 0.0), (1.5, 12.0), (2.5, 10.0)]
RISE_SLOW_TAIL = [(0.5, 0.0), (1.0, 12.0), (3.0, 10.0)]
KICK = [(0.0, 0.0), (0.1, 1.5), (1.2, 1.5), (1.3, 0.005)]


def profile(points, event, unit):
    return [(event + t * 1e-6, value * unit) for t, value in points]


def breakpoints(ramp_points, release_points, idle=0.0):
    """One vector over both starts, with idle as its value in power-down."""
    out = [(0.0, 0.0)] + ramp_points
    out += [(ASSERT, ramp_points[-1][1]), (ASSERT + EDGE, idle), (RELEASE + EDGE / 2, idle)]
    out += release_points + [(END, release_points[-1][1])]
    return out


def record(name, ramp=RISE_OVERSHOOT, release=RISE_FAST, slow_output=None, scale=1.0,
           kick_after_release=False, spike=False, leak_ua=0.0, drop=None):
    ramp_event = RAMP[0]
    release_event = RELEASE + EDGE / 2
    vectors = {
        "v(vdda)": [(0.0, 0.0), (RAMP[0], 0.0), (RAMP[1], VDDA), (END, VDDA)],
        "v(pd)": [(0.0, 0.0), (ASSERT, 0.0), (ASSERT + EDGE, VDDA), (RELEASE, VDDA), (RELEASE + EDGE, 0.0), (END, 0.0)],
    }
    kick = KICK[:2] if kick_after_release else KICK
    vectors["v(xdut.start)"] = breakpoints(profile(KICK, ramp_event, 1.0), profile(kick, release_event, 1.0))
    if spike:
        vectors["v(xdut.start)"] = sorted(vectors["v(xdut.start)"] + [(ASSERT + EDGE / 2, 0.5)])
    for output in OUTPUTS:
        first = slow_output[1] if slow_output and slow_output[0] == output else ramp
        vectors[output] = breakpoints(profile(first, ramp_event, 1e-6 * scale),
                                      profile(release, release_event, 1e-6 * scale), leak_ua * 1e-6)
    times = sorted({t for points in vectors.values() for t, _ in points})
    columns = {key: np.interp(times, *zip(*points)) for key, points in vectors.items()}
    columns["i(vvdda)"] = -(sum(columns[output] for output in OUTPUTS) + 8e-6 * (columns["v(vdda)"] > 1.0))
    if drop:
        del columns[drop]
    lines = [" ".join(["time"] + list(columns))]
    for row, t in enumerate(times):
        lines.append(" ".join([f"{t:.9e}"] + [f"{columns[key][row]:.9e}" for key in columns]))
    (FOLDER / f"startup_{name}.txt").write_text("\n".join(lines) + "\n")


def design(name, core_ua, resistor=50e3, points=None):
    """Replica sweep of a square-law pmos, VSG = 0.7 V + sqrt(I / (k W)), whose equation
    VSG(I, one unit) - VSG(I, four units) = I R solves to core_ua."""
    k = 1 / (4 * resistor**2 * core_ua * 1e-6)
    current = np.arange(0.1e-6, 12e-6, 0.1e-6) if points is None else points
    supply = np.full_like(current, VDDA)
    unit = 0.7 + np.sqrt(current / k)
    four = 0.7 + np.sqrt(current / (4 * k))
    columns = [current, supply, supply - unit, supply - four, supply - current * resistor]
    lines = ["i-sweep v(vdes) v(d1) v(d4) v(rr)"]
    lines += [" ".join(f"{column[row]:.9e}" for column in columns) for row in range(current.size)]
    (FOLDER / f"startup_design_{name}.txt").write_text("\n".join(lines) + "\n")


def main():
    design("10ua", 2.5)
    design("7ua", 1.75)
    design("15ua", 3.9)
    design("out_of_sweep", 2.5, points=np.arange(3e-6, 12e-6, 0.1e-6))

    record("ramp_slow")
    record("release_slow", ramp=RISE_FAST, release=RISE_LATE)
    record("one_output_slow", slow_output=("i(vretc)", RISE_SLOW_TAIL))
    record("within", scale=1.2)
    record("high", scale=1.3)
    record("half", scale=0.5)
    record("reversed", scale=-1.0)
    record("kick_stays", kick_after_release=True)
    record("spike_at_power_down", spike=True)
    record("creeping", release=[(0.2, 0.0), (0.6, 9.0), (10.0, 9.0), (11.99, 12.0)])
    record("leaks_in_power_down", leak_ua=0.5)
    record("no_startup_node", drop="v(xdut.start)")
    lines = (FOLDER / "startup_ramp_slow.txt").read_text().splitlines()
    fields = lines[10].split()
    fields[4] = "9.9e-0x"
    lines[10] = " ".join(fields)
    (FOLDER / "startup_garbled.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
