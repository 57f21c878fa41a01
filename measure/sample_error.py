# Stage-1 sampling error after a full-scale input step

import sys

import numpy as np

from measure.waves import MeasureError, crossings, edges, main, read, value_at

# The top plates are read where CLKC1 starts to rise (a tenth of VDD), as the
# first decision starts and before the comparator kicks back.
CLOCK_LEVEL = 0.1
STEP = 1.0
MATCH = 1e-3
LEAST_INPUT = 0.1


def conversions(waves):
    """(input at the sampling edge, top-plate difference at the first clock) of each conversion."""
    time = waves["time"]
    sampling = edges(waves, "top1", "fall")
    clocks = crossings(time, waves["clkc1"], waves["vdd"] * CLOCK_LEVEL, "rise")
    bounds = np.append(sampling, time[-1])
    found = []
    for start, end in zip(bounds[:-1], bounds[1:]):
        after = clocks[(clocks > start) & (clocks < end)]
        if after.size == 0:
            raise MeasureError(f"no comparator clock follows the sampling edge at {start * 1e9:.2f} ns")
        found.append((value_at(time, waves["vsrc"], start), value_at(time, waves["top"], after[0])))
    return found


def measure(path):
    waves = read(path, ["vsrc", "top", "clkc1", "top1", "vdd"])
    found = conversions(waves)
    if len(found) < 3:
        raise MeasureError(f"{len(found)} sampling edges (falls of top1), at least 3 are needed")

    # Sort conversions into those after a full-scale step and those after the same input
    steps = []
    settled = []
    for (previous, _), (vin, top) in zip(found[:-1], found[1:]):
        if abs(vin - previous) > STEP:
            steps.append((vin, top))
        elif abs(vin - previous) < MATCH:
            settled.append((vin, top))
    if not steps:
        raise MeasureError(f"no conversion follows an input step of more than {STEP} V")

    # Compare each step with the last settled conversion of the same input, referred to the input
    error = 0.0
    for vin, top in steps:
        same = [reference for reference in settled if abs(reference[0] - vin) < MATCH]
        if not same:
            raise MeasureError(f"no settled conversion of {vin:+.4f} V to compare with")
        reference_vin, reference_top = same[-1]
        if abs(reference_vin) < LEAST_INPUT or abs(reference_top) < LEAST_INPUT * 0.5:
            raise MeasureError(f"the settled conversion of {vin:+.4f} V gives no usable gain")
        gain = abs(reference_top / reference_vin)
        error = max(error, abs(top - reference_top) / gain)
    return [("error_mv", error * 1e3)]


if __name__ == "__main__":
    sys.exit(main("sample_error", measure))
