"""Reading of ngspice wrdata files and the checks every measurement shares."""

import math
import pathlib

import numpy as np


class MeasureError(Exception):
    """A waveform that cannot give the figure asked of it."""


def load(path, names=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by lower-case vector name, the scale
    (time or frequency) first.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty waveform file")
    header = lines[0].split()
    if not header or not all(_is_name(word) for word in header):
        raise MeasureError(f"{path}: first line is not a row of vector names (set wr_vecnames)")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a sample is not a finite number")
    waves = {name.lower(): data[:, column] for column, name in enumerate(header)}
    scale = data[:, 0]
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: the scale is not monotonic")
    if names:
        missing = [name for name in names if name.lower() not in waves]
        if missing:
            raise MeasureError(f"{path}: missing vectors {', '.join(missing)}")
    return waves


def _is_name(word):
    try:
        float(word)
    except ValueError:
        return True
    return False


def figure(name, value):
    """Print a figure as 'name = value', refusing a value that is not a finite number."""
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name}: no finite value")
    print(f"{name} = {value:.6g}")
