# DC linearity on the 16 levels

import sys
from pathlib import Path

import numpy as np

from measure import linearity
from measure.waves import MeasureError, code_at, edges, main, pulses, read, value_at

LEVELS = Path(__file__).resolve().parent.parent / "tests" / "cases" / "dc16_levels.txt"
LEVEL_COUNT = 16
BITS = [f"dout{k}" for k in range(9, -1, -1)]
MATCH = 10e-6
LATENCY = 2


def read_levels(path):
    """Input levels in volts, one a line, with '#' comments."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no level file {path}")
    levels = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            try:
                levels.append(float(text))
            except ValueError:
                raise MeasureError(f"{path} line {number} is not a level in volts: '{text}'") from None
    if len(levels) != LEVEL_COUNT:
        raise MeasureError(f"{path} holds {len(levels)} levels, {LEVEL_COUNT} are needed")
    spacing = np.diff(np.sort(levels))
    if np.any(spacing <= 2 * MATCH):
        raise MeasureError(f"{path} has two levels within {2 * MATCH * 1e6:.0f} uV of each other")
    return levels


def measure(path, levels_path=LEVELS):
    levels = np.array(read_levels(levels_path))
    waves = read(path, ["vsrc", "top1", "amp", "dvalid", "vdd", *BITS])
    time = waves["time"]

    sampling = edges(waves, "top1", "fall")
    if sampling.size < LATENCY + 1:
        raise MeasureError(f"{sampling.size} sampling edges (falls of top1), at least {LATENCY + 1} are needed")
    period = float(np.median(np.diff(sampling)))
    strobes = pulses(waves, "dvalid")
    if not strobes:
        raise MeasureError("no complete DVALID pulse")

    # Attribute each strobe to its sample
    # The strobe's own edge is the sampling edge nearest to the DVALID rise, which is
    # the latest one at or before it unless the logic answers faster than TOP1 falls.
    codes = {}
    for rise, fall in strobes:
        own = int(np.argmin(np.abs(sampling - rise)))
        if abs(sampling[own] - rise) > period / 4:
            raise MeasureError(f"DVALID rises at {rise * 1e9:.2f} ns, away from every sampling edge")
        taken = own - LATENCY
        if taken < 0:
            raise MeasureError(f"the strobe at {rise * 1e9:.2f} ns belongs to a sample before the record")
        vin = value_at(time, waves["vsrc"], sampling[taken])
        distance = np.abs(levels - vin)
        index = int(np.argmin(distance))
        if distance[index] > MATCH:
            raise MeasureError(
                f"the sample at {sampling[taken] * 1e9:.2f} ns has input {vin:+.6f} V, none of the levels"
            )
        codes[index] = code_at(waves, BITS, (rise + fall) / 2)

    missing = [f"{levels[index]:+.6f} V" for index in range(LEVEL_COUNT) if index not in codes]
    if missing:
        raise MeasureError(f"no code for {', '.join(missing)}")
    ordered = [codes[index] for index in range(LEVEL_COUNT)]

    # Search and amplification windows
    amp_rises = edges(waves, "amp", "rise")
    searches = [amp_rises[amp_rises > edge][0] - edge for edge in sampling if np.any(amp_rises > edge)]
    if not searches:
        raise MeasureError("no amp rise follows a sampling edge")
    windows = [fall - rise for rise, fall in pulses(waves, "amp")]
    if not windows:
        raise MeasureError("no complete amp pulse")

    figures = linearity.figures(levels, ordered)
    figures.append(("search_max_ns", float(np.max(searches)) * 1e9))
    figures.append(("amp_min_ns", float(np.min(windows)) * 1e9))
    figures.extend((f"code_{index:02d}", code) for index, code in enumerate(ordered))
    return figures


if __name__ == "__main__":
    sys.exit(main("dc16", measure))
