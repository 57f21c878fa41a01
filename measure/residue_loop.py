# Residue stage limit-cycle ripple

import sys

from measure.waves import EDGE_GUARD, MeasureError, main, pulses, read, window

SPAN = 10e-9


def tail(waves, phase):
    """Last SPAN of the last high pulse of a phase, up to the edge guard."""
    found = pulses(waves, phase)
    if not found:
        raise MeasureError(f"no complete {phase} pulse")
    rise, fall = found[-1]
    if fall - rise < SPAN + EDGE_GUARD:
        raise MeasureError(f"the {phase} pulse at {rise * 1e9:.2f} ns is shorter than {SPAN * 1e9:.0f} ns")
    return fall - EDGE_GUARD - SPAN, fall - EDGE_GUARD


def peak_to_peak(waves, signal, start, end):
    _, samples = window(waves["time"], signal, start, end)
    return float(samples.max() - samples.min())


def measure(path):
    waves = read(path, ["amp", "az", "voutp", "voutn", "g1p", "g1n", "o1p", "o1n"])

    # Differential and common mode of each pair, so a common-mode cycle shows too
    ripples = []
    start, end = tail(waves, "amp")
    for positive, negative in [("voutp", "voutn")]:
        ripples.append(peak_to_peak(waves, waves[positive] - waves[negative], start, end))
        ripples.append(peak_to_peak(waves, (waves[positive] + waves[negative]) / 2, start, end))
    start, end = tail(waves, "az")
    for positive, negative in [("g1p", "g1n"), ("o1p", "o1n")]:
        ripples.append(peak_to_peak(waves, waves[positive] - waves[negative], start, end))
        ripples.append(peak_to_peak(waves, (waves[positive] + waves[negative]) / 2, start, end))

    return [("ripple_mv", max(ripples) * 1e3)]


if __name__ == "__main__":
    sys.exit(main("residue_loop", measure))
