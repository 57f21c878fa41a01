# Wake-up from power-down to the first valid code

import sys

import numpy as np

from measure.waves import MeasureError, codes_after_release, main, read

BITS = [f"dout{k}" for k in range(9, -1, -1)]
MIN_STROBES = 6


def measure(path):
    waves = read(path, ["pd", "dvalid", "vdd", *BITS])
    release, strobes = codes_after_release(waves, BITS)
    if len(strobes) < MIN_STROBES:
        raise MeasureError(f"{len(strobes)} DVALID pulses after PD falls, at least {MIN_STROBES} are needed")
    codes = [code for _, code in strobes]

    # Settled code from the last four strobes
    settled = float(np.median(codes[-4:]))
    return [
        ("first_code_ns", (strobes[0][0] - release) * 1e9),
        ("first_code_error_lsb", abs(codes[0] - settled)),
    ]


if __name__ == "__main__":
    sys.exit(main("wakeup", measure))
