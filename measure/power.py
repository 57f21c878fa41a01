# Active power of the analog blocks

import sys

from measure.waves import MeasureError, edges, main, mean_over, read


def measure(path):
    waves = read(path, ["top1", "pwr"])
    sampling = edges(waves, "top1", "fall")
    if sampling.size < 3:
        raise MeasureError(f"{sampling.size} sampling edges (falls of top1), at least 3 are needed")

    # Whole conversions from the second sampling edge to the last
    power = mean_over(waves["time"], waves["pwr"], sampling[1], sampling[-1])
    return [("analog_mw", power * 1e3)]


if __name__ == "__main__":
    sys.exit(main("power", measure))
