"""Reading of ngspice wrdata files and the checks every measurement shares."""

import argparse
import math
import os
import pathlib
import sys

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


def add_record_arguments(parser, supplies=("vddd",)):
    """The optional record path and one --SUPPLY option a supply, each in volts."""
    parser.add_argument("record", nargs="?")
    for supply in supplies:
        parser.add_argument(f"--{supply}", type=float, default=None)


def record_inputs(tool, args, name, supplies=("vddd",)):
    """The record's path and the supplies: what was given, else signoff's run folder and settings.

    Returns None, with the missing variable named on stderr, when neither gives a value."""
    try:
        record = args.record or pathlib.Path(os.environ["SIGNOFF_DIR"]) / name
        values = {}
        for supply in supplies:
            given = getattr(args, supply)
            values[supply] = given if given is not None else float(os.environ[f"SIGNOFF_{supply.upper()}"])
    except KeyError as missing:
        print(f"{tool}: {missing} is not set and no value was given", file=sys.stderr)
        return None
    return record, values


def run_folder():
    """The run folder that signoff gives in SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR must be set")
    return pathlib.Path(folder)


def print_figures(tool, compute):
    """Print the figures that compute() returns: 0, or 1 with the reason on stderr."""
    try:
        for name, value in compute().items():
            figure(name, value)
    except MeasureError as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    return 0


def record_main(tool, description, name, compute, argv, supplies=("vddd",)):
    """Main of a measurement that reads one record: prints compute(record, supplies...)'s figures.

    Exits 2 when a value is missing, 1 when the record cannot give a figure, else 0."""
    parser = argparse.ArgumentParser(description=description)
    add_record_arguments(parser, supplies)
    inputs = record_inputs(tool, parser.parse_args(argv), name, supplies)
    if inputs is None:
        return 2
    record, values = inputs
    return print_figures(tool, lambda: compute(record, **values))
