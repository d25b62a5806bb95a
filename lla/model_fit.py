# ============================================================================
# model_fit.py    Parameters of the channel model from block simulations
# ============================================================================
"""Least-squares fits of the model's equations to AC and transient tables.

A transfer function is fitted on the logarithm of its ratio to the simulation, whose real part
is the error in gain (nepers) and whose imaginary part is the error in phase (radians). Each
frequency weighs by the magnitude of the sensor pulse's spectrum there, so the fit is made
where the pulse has its content: flat to a few hundred MHz, falling as 1/f^2 above 1 GHz.
"""

import numpy as np
from scipy import optimize

from .model import sensor_spectrum
from .waveform import MeasureError

# Band of the fits: above the bias lines' slow doublets (1% of the gain, below 30 MHz) and up to
# where the pulse's spectrum is a thousandth of its low-frequency level
BAND = (10e6, 10e9)


def in_band(frequency, response, band):
    frequency, response = np.asarray(frequency, float), np.asarray(response, complex)
    if frequency.shape != response.shape or frequency.ndim != 1:
        raise MeasureError("the frequency and response columns differ in length")
    keep = (frequency >= band[0]) & (frequency <= band[1])
    if keep.sum() < 8:
        raise MeasureError(f"fewer than 8 points between {band[0]:.3g} and {band[1]:.3g} Hz")
    if not np.all(np.isfinite(response[keep])) or np.any(response[keep] == 0):
        raise MeasureError("the response holds zeros or values that are not finite")
    return frequency[keep], response[keep]


def pulse_weight(frequency):
    spectrum = np.abs(sensor_spectrum(frequency))
    return spectrum / spectrum.max()


def log_residual(model, response, weight):
    ratio = np.log(model / response)
    return np.concatenate([ratio.real * weight, np.angle(model / response) * weight])


def fit_two_pole(frequency, response, band=BAND):
    """R_T, f0, Q of R_T / (1 + s/(Q w0) + s^2/w0^2) to a transimpedance, ohms against Hz."""
    frequency, response = in_band(frequency, response, band)
    s, weight = 2j * np.pi * frequency, pulse_weight(frequency)
    start = [np.log(abs(response[0])), np.log(frequency[np.argmin(abs(np.angle(response) + np.pi / 2))]), np.log(0.6)]

    def residual(p):
        r_t, w0, q = np.exp(p[0]), 2 * np.pi * np.exp(p[1]), np.exp(p[2])
        return log_residual(r_t / (1 + s / (q * w0) + s ** 2 / w0 ** 2), response, weight)

    result = optimize.least_squares(residual, start, method="lm")
    if not result.success:
        raise MeasureError(f"the two-pole fit does not converge: {result.message}")
    return tuple(float(value) for value in np.exp(result.x)), fit_error(frequency, residual(result.x))


def fit_one_pole(frequency, response, band=BAND):
    """A, f_p of A / (1 + s/w_p) to a voltage gain against Hz."""
    frequency, response = in_band(frequency, response, band)
    s, weight = 2j * np.pi * frequency, pulse_weight(frequency)
    start = [np.log(abs(response[0])), np.log(frequency[len(frequency) // 2])]

    def residual(p):
        return log_residual(np.exp(p[0]) / (1 + s / (2 * np.pi * np.exp(p[1]))), response, weight)

    result = optimize.least_squares(residual, start, method="lm")
    if not result.success:
        raise MeasureError(f"the one-pole fit does not converge: {result.message}")
    return tuple(float(value) for value in np.exp(result.x)), fit_error(frequency, residual(result.x))


def fit_error(frequency, residual):
    """Largest error of a fit in gain, as a fraction, up to 1 GHz where the pulse has its content."""
    half = len(residual) // 2
    gain = residual[:half] / pulse_weight(frequency)
    return float(np.max(np.abs(np.expm1(gain[frequency <= 1e9]))))


def fit_delay(overdrive, delay, signed=False):
    """t_0, k, n of t_d = t_0 + k / V_od^n, from delays (s) at overdrives (V).

    The fit is made in picoseconds and millivolts, where the three parameters are of a size. The
    rise delay falls with the overdrive, so k and n are held positive. With signed, for HIT's fall
    delay, they may take either sign. That delay falls by about 50 ps over the train in slow mode,
    fastest at the largest overdrives, and stays within 10 ps in fast mode (tt). The signed fit
    starts from a linear fit in V_od^-n at each of four exponents and keeps the best result. Where
    that betters a constant delay by less than 1 ps in the worst error, the constant is kept (k and
    n of zero), because a near-flat delay otherwise ends with t_0 and k large, of opposite sign
    and on their bounds.
    """
    overdrive, delay = np.asarray(overdrive, float), np.asarray(delay, float)
    if overdrive.shape != delay.shape or len(overdrive) < 4:
        raise MeasureError(f"the delay fit needs four or more points, not {len(overdrive)}")
    if np.any(overdrive <= 0) or not np.all(np.isfinite(delay)):
        raise MeasureError("an overdrive is not positive or a delay is not finite")
    millivolts, picoseconds = overdrive * 1e3, delay * 1e12

    def law(v, t0, k, n):
        return t0 + k / v ** n

    if signed:
        bounds = ([0, -1e5, -3], [3000, 1e5, 3])
        starts = []
        for n in (-1, -0.5, 0.5, 1):
            k, t0 = np.polyfit(millivolts ** -n, picoseconds, 1)
            starts.append([float(np.clip(t0, 1, 2999)), float(np.clip(k, -9e4, 9e4)), n])
    else:
        bounds = ([0, 0, 0.02], [2000, 1e5, 3])
        starts = [[picoseconds.min(), (picoseconds.max() - picoseconds.min()) * millivolts.min() ** 0.5, 0.5]]
    fits, failure = [], None
    for start in starts:
        try:
            parameters, _ = optimize.curve_fit(law, millivolts, picoseconds, p0=start, bounds=bounds)
        except (RuntimeError, ValueError) as error:
            failure = error
            continue
        fits.append((float(np.max(np.abs(law(millivolts, *parameters) - picoseconds))), tuple(parameters)))
    if not fits:
        raise MeasureError(f"the delay fit does not converge: {failure}")
    worst, (t0, k, n) = min(fits)
    if signed and np.ptp(picoseconds) / 2 < worst + 1:
        worst, (t0, k, n) = np.ptp(picoseconds) / 2, ((picoseconds.max() + picoseconds.min()) / 2, 0.0, 0.0)
    return (t0 * 1e-12, k * 1e-12 * 1e-3 ** n, float(n)), worst * 1e-12
