# ============================================================================
# walk_correction.py    Walk correction of HIT's arrival from its width
# ============================================================================
"""Off-chip correction of a leading-edge arrival from the time over threshold.

The arrival t of a leading-edge hit walks with the charge, and so does HIT's width, the time
over threshold T. Both follow from the one pulse shape, so the walk is a smooth function w(T)
and the corrected time is

    t_c = t - w(T),    w(T) = c0 + c1 x + c2 x^2 + c3 x^3,    x = (T - T_mid) / T_half

with T_mid and T_half the middle and half-span of the calibration widths. The coefficients are
fitted by least squares on calibration charges and the correction is judged on others. The
noise on T reaches the corrected time through the slope of w, so at one charge

    sigma_c = sqrt(sigma_t^2 + (dw/dT sigma_T)^2).
"""

import math

import numpy as np

from .waveform import MeasureError

DEGREE = 3

# Sensor charges of the walk train in fC: the fit uses the first set and is judged on the second
CALIBRATION_FC = (6, 8, 11, 16, 25, 40)
HELD_OUT_FC    = (7, 10, 13, 20, 30)


def fit(widths, arrivals, degree=DEGREE):
    """The walk w(T) fitted to calibration widths and arrivals (seconds), as a numpy Polynomial."""
    widths, arrivals = np.asarray(widths, dtype=float), np.asarray(arrivals, dtype=float)
    if widths.shape != arrivals.shape or widths.ndim != 1:
        raise MeasureError("the calibration widths and arrivals are not two lists of one length")
    if not (np.all(np.isfinite(widths)) and np.all(np.isfinite(arrivals))):
        raise MeasureError("a calibration width or arrival is not a number")
    if len(widths) < degree + 2:
        raise MeasureError(f"{len(widths)} calibration points cannot check a fit of degree {degree}")
    if len(np.unique(widths)) != len(widths):
        raise MeasureError("two calibration charges give the same width")
    return np.polynomial.Polynomial.fit(widths, arrivals, degree)


def corrected(walk, widths, arrivals):
    """Arrivals less the walk at their widths."""
    return np.asarray(arrivals, dtype=float) - walk(np.asarray(widths, dtype=float))


def residual_walk(walk, widths, arrivals):
    """Peak to peak of the corrected arrivals of charges that the fit did not use."""
    if len(widths) < 2:
        raise MeasureError(f"{len(widths)} held-out charges give no spread")
    return float(np.ptp(corrected(walk, widths, arrivals)))


def slope(walk, width):
    """dw/dT at one width."""
    return float(walk.deriv()(width))


def corrected_resolution(arrival_jitter, width_jitter, walk_slope):
    """Time resolution after the correction, arrival and width noise taken as independent."""
    if not (arrival_jitter > 0 and width_jitter > 0 and math.isfinite(walk_slope)):
        raise MeasureError("the jitters must be positive and the slope a number")
    return math.hypot(arrival_jitter, walk_slope * width_jitter)
