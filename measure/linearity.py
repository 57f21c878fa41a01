# Static linearity against a best-fit line

import numpy as np

from measure.waves import MeasureError

CODES = 1024
FULL_SCALE = 1.6
IDEAL_SLOPE = CODES / FULL_SCALE

# Best-fit code at 0 V of the ideal converter floor((Vin + 0.8 V) / 1.5625 mV)
IDEAL_MIDSCALE = CODES / 2 - 0.5


def best_fit(inputs, codes):
    """Least-squares line through codes against inputs, as (slope, intercept)."""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if inputs.size != codes.size:
        raise MeasureError(f"{inputs.size} inputs but {codes.size} codes")
    if np.unique(inputs).size < 3:
        raise MeasureError("a best-fit line needs at least three distinct inputs")
    centre = inputs.mean()
    slope = np.sum((inputs - centre) * (codes - codes.mean())) / np.sum((inputs - centre) ** 2)
    intercept = codes.mean() - slope * centre
    return float(slope), float(intercept)


def figures(inputs, codes):
    """INL, gain error and offset of codes against their inputs (V)."""
    slope, intercept = best_fit(inputs, codes)
    fit = intercept + slope * np.asarray(inputs, dtype=float)
    return [
        ("inl_lsb", float(np.max(np.abs(np.asarray(codes, dtype=float) - fit)))),
        ("gain_error_pct", 100 * (slope / IDEAL_SLOPE - 1)),
        ("offset_lsb", intercept - IDEAL_MIDSCALE),
    ]
