# ------------------------------------------------------------------------------
# test_coefficients.py : leapfrog ratios against known answers
# ------------------------------------------------------------------------------
import math
from fractions import Fraction

import numpy as np
import pytest

from cayo import coefficients


def test_undamped_gives_butterworth_ratios():
    wc = 2 * math.pi * 20e3
    result = coefficients.design(wc, 0.0, 20e3)
    assert result["d1"] == pytest.approx(1.8478, abs=1e-4)
    assert result["d2"] == pytest.approx(1.0, abs=1e-12)
    assert result["d3"] == pytest.approx(0.7654, abs=1e-4)
    assert result["d4"] == pytest.approx(1.0, abs=1e-12)
    assert result["dc_gain"] == pytest.approx(1.0)


def test_damped_section_known_answer():
    # w0 = wc = 1, w1 = 0.05, Q = 1 / 1.8478: da = 1.8478 - 0.1,
    # db = 1 - 0.0025 - da * 0.05
    da, db = coefficients.section(1.0, 0.05, 1.0, 1 / 1.8478)
    assert da == pytest.approx(1.7478, abs=1e-9)
    assert db == pytest.approx(0.91011, abs=1e-9)


def test_damped_loop_is_butterworth():
    w0 = 2 * math.pi * 21e3
    w1 = 0.04 * w0
    result = coefficients.design(w0, w1, 19.1e3)
    frequencies = np.logspace(2, 6, 200)
    built = coefficients.response(w0, w1, result, frequencies)
    ideal = coefficients.butterworth(19.1e3, frequencies)
    assert np.max(np.abs(built - ideal)) < 1e-9


def test_wrong_damping_sign_breaks_response():
    w0 = 2 * math.pi * 19.1e3
    result = coefficients.design(w0, 0.05 * w0, 19.1e3)
    built = coefficients.response(w0, -0.05 * w0, result, [19.1e3])
    assert abs(abs(built[0]) - 1 / math.sqrt(2)) > 0.05


def test_dc_gain_follows_w0():
    wc = 2 * math.pi * 19.1e3
    result = coefficients.design(2 * wc, 0.0, 19.1e3)
    assert result["dc_gain"] == pytest.approx(16.0)
    assert result["scale"] == pytest.approx(1 / 16)


def test_excess_damping_is_refused():
    wc = 2 * math.pi * 19.1e3
    with pytest.raises(ValueError):
        coefficients.design(wc, 0.5 * wc, 19.1e3)


def test_unit_ratio_and_error():
    ratio = coefficients.unit_ratio(1.8478, 13)
    assert ratio == Fraction(24, 13)
    assert coefficients.error_pct(ratio, 1.8478) == pytest.approx(-0.09, abs=0.01)
