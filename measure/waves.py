# Waveform data from ngspice

import math
import os
import sys
from pathlib import Path

import numpy as np

MIN_POINTS = 10


# A phase window ends this long before the phase's falling edge crosses mid-supply.
# The switches that end a phase start to open earlier: cdac2's top-plate switch
# opens 0.2 to 0.5 ns before AMP falls, and the auto-zero switches open as AZ
# starts to fall, so the end of amplification or auto-zero lies before the edge.
EDGE_GUARD = 1e-9


class MeasureError(Exception):
    """The data are missing, garbled or lack what a figure needs."""


def read(path, columns):
    """Read a wrdata file (wr_singlescale, wr_vecnames) into named arrays.

    The first column is time. Every name in columns must be present; other
    columns are kept too.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no data file {path}")
    with open(path) as handle:
        header = handle.readline().split()
    if not header:
        raise MeasureError(f"{path} is empty")

    # Header of vector names
    names = [name.lower() for name in header]
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path} has no header line of vector names")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path} repeats a vector name in its header")
    if names[0] != "time":
        raise MeasureError(f"{path} does not start with a time column")
    missing = [name for name in ["time", *columns] if name not in names]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")

    # Rows of numbers
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2, comments=None)
    except ValueError:
        _find_garbled(path, len(names))
        raise
    if table.shape[0] < MIN_POINTS:
        raise MeasureError(f"{path} has {table.shape[0]} points, at least {MIN_POINTS} are needed")
    if table.shape[1] != len(names):
        raise MeasureError(f"{path} has {table.shape[1]} fields a line, the header names {len(names)}")
    if not np.all(np.isfinite(table)):
        number = int(np.nonzero(~np.all(np.isfinite(table), axis=1))[0][0]) + 2
        raise MeasureError(f"{path} line {number} has a value that is not finite")
    time = table[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        number = int(np.nonzero(steps <= 0)[0][0]) + 3
        raise MeasureError(f"{path} line {number}: time does not increase")

    return {name: table[:, index] for index, name in enumerate(names)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _find_garbled(path, width):
    """Raise for the first line that numpy could not read."""
    with open(path) as handle:
        handle.readline()
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != width:
                raise MeasureError(f"{path} line {number} has {len(fields)} fields, the header names {width}")
            for field in fields:
                if not _is_number(field):
                    raise MeasureError(f"{path} line {number} has a non-numeric field '{field}'")


def threshold(waves, name):
    """Logic threshold of a column: half of vdd where there is one, else half its own largest value."""
    if "vdd" in waves:
        return waves["vdd"] / 2
    return np.full_like(waves[name], waves[name].max() / 2)


def crossings(time, values, level, direction):
    """Times at which values cross level, rising or falling, by linear interpolation."""
    offset = np.asarray(values) - level
    above = offset > 0
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"direction must be rise or fall, not {direction}")
    before = offset[index]
    after = offset[index + 1]
    fraction = before / (before - after)
    return time[index] + fraction * (time[index + 1] - time[index])


def edges(waves, name, direction):
    """Crossing times of a logic column at its threshold."""
    return crossings(waves["time"], waves[name], threshold(waves, name), direction)


def pulses(waves, name):
    """Complete high pulses of a logic column, as (rise, fall) pairs in time order."""
    rises = edges(waves, name, "rise")
    falls = edges(waves, name, "fall")
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            found.append((float(rise), float(later[0])))
    return found


def value_at(time, values, when):
    """Value at a time, by linear interpolation; the time must lie inside the record."""
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when:.4g} s lies outside the record")
    return float(np.interp(when, time, values))


def high_at(waves, name, when):
    time = waves["time"]
    return value_at(time, waves[name], when) > value_at(time, threshold(waves, name), when)


def code_at(waves, bits, when):
    """Output code at a time, from bit columns listed MSB first."""
    code = 0
    for name in bits:
        code = 2 * code + int(high_at(waves, name, when))
    return code


def window(time, values, start, end):
    """Samples of a signal from start to end, with interpolated end points."""
    if start < time[0] or end > time[-1] or end <= start:
        raise MeasureError(f"window {start:.4g} s to {end:.4g} s lies outside the record")
    inside = (time > start) & (time < end)
    times = np.concatenate(([start], time[inside], [end]))
    samples = np.concatenate(
        ([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)])
    )
    return times, samples


def mean_over(time, values, start, end):
    """Time average over an interval, by the trapezoidal rule."""
    times, samples = window(time, values, start, end)
    area = np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(times))
    return float(area / (end - start))


def last_outside(times, samples, target, band):
    """Last time at which a signal is farther than band from target.

    The time is where it finally enters the band, by linear interpolation.
    None when it never leaves the band.
    """
    error = np.abs(samples - target) - band
    outside = np.nonzero(error > 0)[0]
    if outside.size == 0:
        return None
    last = outside[-1]
    if last == samples.size - 1:
        return float(times[-1])
    fraction = error[last] / (error[last] - error[last + 1])
    return float(times[last] + fraction * (times[last + 1] - times[last]))


def data_path(bench, arguments):
    """Data file from the first argument, else $SIGNOFF_DIR/BENCH.dat."""
    if arguments:
        return Path(arguments[0])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError(f"give the data file, or set SIGNOFF_DIR to the folder of {bench}.dat")
    return Path(folder) / f"{bench}.dat"


def format_value(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    if not math.isfinite(value):
        raise MeasureError(f"a figure came out as {value}")
    return f"{value:.6g}"


def main(bench, measure, arguments=None):
    """Run one measurement from the command line and print its figures."""
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        figures = measure(data_path(bench, arguments), *arguments[1:])
        lines = [f"{name} = {format_value(value)}" for name, value in figures]
    except MeasureError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


def codes_after_release(waves, bits):
    """(rise, code) of every DVALID pulse after PD's last fall, DOUT read mid-pulse."""
    releases = edges(waves, "pd", "fall")
    if releases.size == 0:
        raise MeasureError("PD never falls")
    release = releases[-1]
    strobes = [(rise, fall) for rise, fall in pulses(waves, "dvalid") if rise > release]
    return release, [(rise, code_at(waves, bits, (rise + fall) / 2)) for rise, fall in strobes]

