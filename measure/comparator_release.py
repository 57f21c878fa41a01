# Decisions of a free-running comparator loop

import sys

import numpy as np

from measure.waves import MeasureError, edges, main, read

# A loop that stops deciding near the end of the record still shows as a long
# last gap, so the record must hold some time after EN rises.
MIN_RECORD = 50e-9


def measure(path):
    waves = read(path, ["ready", "en", "vdd"])
    time = waves["time"]
    starts = edges(waves, "en", "rise")
    if starts.size != 1:
        raise MeasureError(f"EN rises {starts.size} times, once is expected")
    start = float(starts[0])
    end = float(time[-1])
    if end - start < MIN_RECORD:
        raise MeasureError(f"the record ends {(end - start) * 1e9:.1f} ns after EN rises, "
                           f"at least {MIN_RECORD * 1e9:.0f} ns are needed")

    # Count READY rises after EN, and the longest wait for one
    rises = edges(waves, "ready", "rise")
    rises = rises[rises > start]
    marks = np.concatenate(([start], rises, [end]))
    longest = float(np.max(np.diff(marks)))
    return [("decisions", int(rises.size)), ("longest_gap_ns", longest * 1e9)]


if __name__ == "__main__":
    sys.exit(main("comparator_release", measure))
