# Stage-1 DAC settling before each comparator clock

import sys

import numpy as np

from measure.waves import MeasureError, crossings, edges, main, read, window

# The clock is taken where CLKC1 starts to rise (a tenth of VDD), before the
# comparator's own kickback reaches the top plates.
CLOCK_LEVEL = 0.1
WINDOW = 0.5e-9
DECISIONS = 5


def clock_starts(waves):
    return crossings(waves["time"], waves["clkc1"], waves["vdd"] * CLOCK_LEVEL, "rise")


def measure(path):
    waves = read(path, ["top", "clkc1", "top1", "vdd"])
    time = waves["time"]
    sampling = edges(waves, "top1", "fall")
    if sampling.size == 0:
        raise MeasureError("no sampling edge (fall of top1)")
    clocks = clock_starts(waves)

    # Check that every search is complete
    bounds = np.append(sampling, time[-1])
    for start, end in zip(bounds[:-1], bounds[1:]):
        count = int(np.count_nonzero((clocks > start) & (clocks < end)))
        if count < DECISIONS:
            raise MeasureError(
                f"the search after the sampling edge at {start * 1e9:.2f} ns has {count} comparator clocks, "
                f"{DECISIONS} are needed"
            )

    # Find the largest movement in the window before each clock
    judged = clocks[clocks > sampling[0]]
    movement = 0.0
    for clock in judged:
        _, samples = window(time, waves["top"], clock - WINDOW, clock)
        movement = max(movement, float(samples.max() - samples.min()))
    return [("movement_mv", movement * 1e3), ("clocks", int(judged.size))]


if __name__ == "__main__":
    sys.exit(main("dac_settle", measure))
