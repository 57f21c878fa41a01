# Wake-up from power-down to the first valid code

import sys

import numpy as np

from measure.waves import MeasureError, code_at, edges, main, pulses, read

BITS = [f"dout{k}" for k in range(9, -1, -1)]
MIN_STROBES = 6


def wakes(waves):
    """Each PD release that DVALID strobes follow before PD rises again, with its (rise, code) strobes."""
    releases = edges(waves, "pd", "fall")
    if releases.size == 0:
        raise MeasureError("PD never falls")
    assertions = edges(waves, "pd", "rise")
    strobes = pulses(waves, "dvalid")
    found = []
    for release in releases:
        later = assertions[assertions > release]
        end = later[0] if later.size else np.inf
        taken = [(rise, code_at(waves, BITS, (rise + fall) / 2)) for rise, fall in strobes if release < rise < end]
        if taken:
            found.append((float(release), taken))
    return found


def measure(path):
    waves = read(path, ["pd", "dvalid", "vdd", *BITS])
    found = wakes(waves)
    if not found:
        raise MeasureError("no DVALID pulse follows a PD release")

    # Wake-up from idle power-down, and the settled code from its last four strobes
    release, strobes = found[0]
    if len(strobes) < MIN_STROBES:
        raise MeasureError(f"{len(strobes)} DVALID pulses after PD falls, at least {MIN_STROBES} are needed")
    codes = [code for _, code in strobes]
    settled = float(np.median(codes[-4:]))
    figures = [
        ("first_code_ns", (strobes[0][0] - release) * 1e9),
        ("first_code_error_lsb", abs(codes[0] - settled)),
    ]

    # Wake-up from a power-down that interrupted a conversion, against the same settled code
    if len(found) > 1:
        release, strobes = found[-1]
        figures.append(("search_first_code_ns", (strobes[0][0] - release) * 1e9))
        figures.append(("search_first_code_error_lsb", abs(strobes[0][1] - settled)))
    return figures


if __name__ == "__main__":
    sys.exit(main("wakeup", measure))
