# ============================================================================
# test_walk_correction.py    Walk fit, residual and corrected resolution
# ============================================================================

import math

import numpy as np
import pytest

from lla import walk_correction
from lla.waveform import MeasureError

PS, NS = 1e-12, 1e-9


def cubic_walk(width):
    return 2.0 * NS - 0.3 * (width - 3 * NS) + 0.02 * (width - 3 * NS) ** 2 / NS


def test_an_exact_cubic_leaves_no_residual_and_its_own_slope():
    widths = np.linspace(1.5, 5.0, 8) * NS
    walk = walk_correction.fit(widths, cubic_walk(widths))
    held_out = np.array([1.8, 2.7, 3.9, 4.6]) * NS
    assert walk_correction.residual_walk(walk, held_out, cubic_walk(held_out)) < 0.01 * PS
    # dw/dT of the cubic at 3 ns is -0.3, and at 4 ns -0.3 + 0.04 = -0.26
    assert walk_correction.slope(walk, 3 * NS) == pytest.approx(-0.3, abs=1e-6)
    assert walk_correction.slope(walk, 4 * NS) == pytest.approx(-0.26, abs=1e-6)


def test_a_known_offset_on_the_held_out_arrivals_is_the_residual():
    widths = np.linspace(1.5, 5.0, 8) * NS
    walk = walk_correction.fit(widths, cubic_walk(widths))
    held_out = np.array([1.8, 2.7, 3.9]) * NS
    arrivals = cubic_walk(held_out) + np.array([0.0, 6.0, -4.0]) * PS
    assert walk_correction.residual_walk(walk, held_out, arrivals) == pytest.approx(10 * PS, abs=0.01 * PS)
    assert walk_correction.residual_walk(walk, held_out[::-1], arrivals[::-1]) == pytest.approx(10 * PS, abs=0.01 * PS)


def test_a_walk_of_the_inverse_charge_kind_is_corrected_to_a_few_picoseconds():
    # A triangle's crossing walks as 1/Q and its width grows as a - b/Q.
    charges = np.array([6, 8, 10, 13, 17, 23, 30, 40.0])
    held = np.array([7, 9, 11, 15, 20, 26, 35.0])
    arrival = lambda q: 0.9 * NS + 2.4 * NS / q
    width = lambda q: 4.0 * NS - 9.0 * NS / q
    walk = walk_correction.fit(width(charges), arrival(charges))
    raw = np.ptp(arrival(held))
    assert raw > 200 * PS
    assert walk_correction.residual_walk(walk, width(held), arrival(held)) < 1 * PS


def test_corrected_resolution_adds_in_quadrature():
    assert walk_correction.corrected_resolution(3 * PS, 4 * PS, 1.0) == pytest.approx(5 * PS)
    assert walk_correction.corrected_resolution(3 * PS, 4 * PS, -1.0) == pytest.approx(5 * PS)
    assert walk_correction.corrected_resolution(3 * PS, 4 * PS, 0.5) == pytest.approx(math.sqrt(13) * PS)
    assert walk_correction.corrected_resolution(3 * PS, 4 * PS, 2.0) == pytest.approx(math.sqrt(73) * PS)


@pytest.mark.parametrize("widths, arrivals", [
    ([1, 2, 3, 4], [1, 2, 3, 4]),
    ([1, 2, 3, 4, 5], [1, 2, 3, 4]),
    ([1, 2, float("nan"), 4, 5], [1, 2, 3, 4, 5]),
    ([1, 2, 2, 4, 5], [1, 2, 3, 4, 5]),
])
def test_fit_fails_on_too_few_or_garbled_points(widths, arrivals):
    with pytest.raises(MeasureError):
        walk_correction.fit(np.array(widths) * NS, np.array(arrivals) * NS)


def test_residual_and_resolution_fail_on_bad_input():
    widths = np.linspace(1.5, 5.0, 8) * NS
    walk = walk_correction.fit(widths, cubic_walk(widths))
    with pytest.raises(MeasureError):
        walk_correction.residual_walk(walk, [2 * NS], [1 * NS])
    with pytest.raises(MeasureError):
        walk_correction.corrected_resolution(0.0, 4 * PS, 1.0)
    with pytest.raises(MeasureError):
        walk_correction.corrected_resolution(3 * PS, 4 * PS, float("nan"))
