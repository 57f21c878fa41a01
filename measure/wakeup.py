# Wake-up from power-down to the first valid code

import sys

import numpy as np

from measure.waves import MeasureError, code_at, edges, main, pulses, read

BITS = [f"dout{k}" for k in range(9, -1, -1)]
MIN_STROBES = 6


def measure(path):
    waves = read(path, ["pd", "dvalid", "vdd", *BITS])
    releases = edges(waves, "pd", "fall")
    if releases.size == 0:
        raise MeasureError("PD never falls")
    release = releases[-1]

    strobes = [(rise, fall) for rise, fall in pulses(waves, "dvalid") if rise > release]
    if len(strobes) < MIN_STROBES:
        raise MeasureError(f"{len(strobes)} DVALID pulses after PD falls, at least {MIN_STROBES} are needed")
    codes = [code_at(waves, BITS, (rise + fall) / 2) for rise, fall in strobes]

    # Settled code from the last four strobes
    settled = float(np.median(codes[-4:]))
    return [
        ("first_code_ns", (strobes[0][0] - release) * 1e9),
        ("first_code_error_lsb", abs(codes[0] - settled)),
    ]


if __name__ == "__main__":
    sys.exit(main("wakeup", measure))
