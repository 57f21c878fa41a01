# Power-down current

import sys

from measure.waves import MeasureError, main, mean_over, read

SOURCES = ["ivdd", "ivrefp", "ivrefn", "ivcm"]
SPAN = 200e-9


def measure(path):
    waves = read(path, SOURCES)
    time = waves["time"]
    end = float(time[-1])
    if end - SPAN < time[0]:
        raise MeasureError(f"the record is shorter than {SPAN * 1e9:.0f} ns")

    # Each source on its own, so currents of opposite sign do not cancel
    total = sum(abs(mean_over(time, waves[name], end - SPAN, end)) for name in SOURCES)
    return [("current_ua", total * 1e6)]


if __name__ == "__main__":
    sys.exit(main("powerdown", measure))
