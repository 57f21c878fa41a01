# Tests of the best-fit linearity figures

import numpy as np
import pytest

from measure.linearity import figures
from measure.waves import MeasureError

LEVELS = -0.78 + 0.104 * np.arange(16)


def as_dict(inputs, codes):
    return dict(figures(inputs, codes))


def reference_fit(inputs, codes):
    """Normal equations of the straight line, solved apart from the code under test."""
    matrix = np.array([[len(inputs), np.sum(inputs)], [np.sum(inputs), np.sum(inputs**2)]])
    right = np.array([np.sum(codes), np.sum(inputs * codes)])
    intercept, slope = np.linalg.solve(matrix, right)
    return slope, intercept


def test_ideal_converter_has_no_gain_or_offset_error():
    inputs = np.linspace(-0.8, 0.8, 20001)[:-1]
    codes = np.floor((inputs + 0.8) / (1.6 / 1024))
    result = as_dict(inputs, codes)
    assert abs(result["gain_error_pct"]) < 0.01
    assert abs(result["offset_lsb"]) < 0.01
    assert 0.49 < result["inl_lsb"] < 0.51


@pytest.mark.parametrize("slope, gain", [(600.0, -6.25), (680.0, 6.25)])
def test_gain_error_sign_and_size(slope, gain):
    codes = 511.5 + slope * LEVELS
    result = as_dict(LEVELS, codes)
    assert result["gain_error_pct"] == pytest.approx(gain, abs=1e-9)
    assert result["offset_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert result["inl_lsb"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("offset", [-3.25, 2.5])
def test_offset_sign_and_size(offset):
    codes = 511.5 + offset + 640.0 * LEVELS
    result = as_dict(LEVELS, codes)
    assert result["offset_lsb"] == pytest.approx(offset, abs=1e-9)
    assert result["gain_error_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("bump", [4.0, -4.0])
def test_inl_of_one_bent_code(bump):
    codes = np.round(511.5 + 625.0 * LEVELS)
    codes[5] += bump
    slope, intercept = reference_fit(LEVELS, codes)
    expected = np.max(np.abs(codes - (intercept + slope * LEVELS)))
    result = as_dict(LEVELS, codes)
    assert result["inl_lsb"] == pytest.approx(expected, abs=1e-9)
    assert 3.5 < result["inl_lsb"] < 4.0


@pytest.mark.parametrize("first, second", [(2.0, -5.0), (-5.0, 2.0), (5.0, -2.0), (-2.0, 5.0)])
def test_inl_takes_the_largest_of_unequal_bends(first, second):
    codes = np.round(511.5 + 625.0 * LEVELS)
    codes[3] += first
    codes[11] += second
    slope, intercept = reference_fit(LEVELS, codes)
    expected = np.max(np.abs(codes - (intercept + slope * LEVELS)))
    result = as_dict(LEVELS, codes)
    assert result["inl_lsb"] == pytest.approx(expected, abs=1e-9)
    assert result["inl_lsb"] > 4.0


def test_too_few_or_mismatched_points_fail():
    with pytest.raises(MeasureError):
        figures([0.1, 0.1, 0.2], [1, 2, 3])
    with pytest.raises(MeasureError):
        figures([0.1, 0.2, 0.3], [1, 2])
