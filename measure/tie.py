# Codes of an exact 0 V differential input

import sys

from measure.waves import MeasureError, code_at, edges, main, pulses, read

BITS = [f"dout{k}" for k in range(9, -1, -1)]
MIN_STROBES = 4


def measure(path):
    waves = read(path, ["pd", "dvalid", "vdd", *BITS])
    releases = edges(waves, "pd", "fall")
    if releases.size == 0:
        raise MeasureError("PD never falls")

    # Every valid code after the release
    strobes = [(rise, fall) for rise, fall in pulses(waves, "dvalid") if rise > releases[-1]]
    if len(strobes) < MIN_STROBES:
        raise MeasureError(f"{len(strobes)} DVALID pulses after PD falls, at least {MIN_STROBES} are needed")
    codes = [code_at(waves, BITS, (rise + fall) / 2) for rise, fall in strobes]
    return [("code_min", min(codes)), ("code_max", max(codes)), ("codes", len(codes))]


if __name__ == "__main__":
    sys.exit(main("tie", measure))
