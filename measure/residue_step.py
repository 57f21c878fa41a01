# Residue stage step settling

import sys

from measure.waves import EDGE_GUARD, MeasureError, last_outside, main, pulses, read, value_at, window

BAND = 1e-3
MIN_STEP = 0.1


def measure(path):
    waves = read(path, ["amp", "voutp", "voutn"])
    windows = pulses(waves, "amp")
    if not windows:
        raise MeasureError("no complete amp pulse")
    rise, fall = windows[-1]
    end = fall - EDGE_GUARD
    if end <= rise:
        raise MeasureError(f"the amp pulse at {rise * 1e9:.2f} ns is too short")

    time = waves["time"]
    output = waves["voutp"] - waves["voutn"]
    final = value_at(time, output, end)
    step = final - value_at(time, output, rise)
    if abs(step) < MIN_STEP:
        raise MeasureError(f"the output step is {step * 1e3:.1f} mV, under {MIN_STEP * 1e3:.0f} mV")

    times, samples = window(time, output, rise, end)
    last = last_outside(times, samples, final, BAND * abs(step))
    settle = 0.0 if last is None else last - rise

    # Output common mode over the window
    common = (waves["voutp"] + waves["voutn"]) / 2
    _, common_samples = window(time, common, rise, end)
    return [
        ("settle_ns", settle * 1e9),
        ("cm_peak_v", float(common_samples.max())),
        ("cm_end_v", value_at(time, common, end)),
    ]


if __name__ == "__main__":
    sys.exit(main("residue_step", measure))
