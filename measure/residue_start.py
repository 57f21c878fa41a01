# Residue stage start-up into auto-zero

import sys

from measure.waves import EDGE_GUARD, MeasureError, last_outside, main, pulses, read, value_at, window

BAND = 1e-3


def measure(path):
    waves = read(path, ["az", "g1p", "g1n", "o1p", "o1n"])
    found = pulses(waves, "az")
    if not found:
        raise MeasureError("no complete az pulse")
    rise, fall = found[0]
    end = fall - EDGE_GUARD
    if end <= rise:
        raise MeasureError(f"the az pulse at {rise * 1e9:.2f} ns is too short")

    time = waves["time"]
    signals = [waves["g1p"], waves["g1n"], (waves["o1p"] + waves["o1n"]) / 2]
    settle = 0.0
    for signal in signals:
        times, samples = window(time, signal, rise, end)
        last = last_outside(times, samples, value_at(time, signal, end), BAND)
        if last is not None:
            settle = max(settle, last - rise)
    return [("settle_ns", settle * 1e9)]


if __name__ == "__main__":
    sys.exit(main("residue_start", measure))
