"""Piecewise-linear waveforms for the synthetic records of the tests, written as ngspice wrdata tables."""

import numpy as np

EDGE = 2e-9


class Wave:
    """A piecewise-linear waveform given by its corners."""

    def __init__(self, start=0.0):
        self.times = [0.0]
        self.values = [start]

    def step(self, at, value, width=EDGE):
        self.times += [at, at + width]
        self.values += [self.values[-1], value]
        return self

    def at(self, grid):
        return np.interp(grid, self.times, self.values)


def write(path, stop, waves, every, until=None, key_width=20):
    """Writes the waves sampled at their corners and every `every` seconds up to `until` (default: stop),
    so that linear interpolation between samples is exact."""
    corners = (t for wave in waves.values() for t in wave.times if t <= stop)
    grid = np.array(sorted({0.0, stop, *corners, *np.arange(0.0, min(stop, until or stop), every)}))
    columns = {"time": grid, **{key: wave.at(grid) for key, wave in waves.items()}}
    header = " ".join(f"{key:<{key_width}s}" for key in columns)
    rows = [" ".join(f"{value: .9e}" for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join([header, *rows]) + "\n")
