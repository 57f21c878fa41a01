# Codes of an exact 0 V differential input

import sys

from measure.waves import MeasureError, codes_after_release, main, read

BITS = [f"dout{k}" for k in range(9, -1, -1)]
MIN_STROBES = 4


def measure(path):
    waves = read(path, ["pd", "dvalid", "vdd", *BITS])
    _, strobes = codes_after_release(waves, BITS)
    if len(strobes) < MIN_STROBES:
        raise MeasureError(f"{len(strobes)} DVALID pulses after PD falls, at least {MIN_STROBES} are needed")
    codes = [code for _, code in strobes]
    return [("code_min", min(codes)), ("code_max", max(codes)), ("codes", len(codes))]


if __name__ == "__main__":
    sys.exit(main("tie", measure))
