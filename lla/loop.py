# ============================================================================
# loop.py    Loop gain by double injection, and its phase margin
# ============================================================================

import numpy as np

from .waveform import MeasureError


def loop_gain(v_in, v_fb, i_probe):
    """Loop gain from two AC runs of a probe between FB (a) and IN (b).

    Run 1: a 1 V series source, positive at IN, with the shunt source off, gives v_in and v_fb.
    Run 2: a 1 A shunt source into IN, with the series source at 0 V, gives i_probe, the
    current from IN to FB through the series source. Middlebrook's combination of the voltage
    and current loop gains then holds for a bilateral loop.
    """
    voltage_gain = -v_fb / v_in
    current_gain = i_probe / (1 - i_probe)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def phase_margin(frequency, gain):
    """Phase margin in degrees and unity-gain frequency of a loop gain (negative feedback at DC)."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, below one")
    if gain[0].real <= 0:
        raise MeasureError("the loop gain is not negative feedback at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if not len(below):
        raise MeasureError("the loop gain never falls below one in the sweep")
    index = below[0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    span = np.log10(magnitude[index - 1]) - np.log10(magnitude[index])
    fraction = np.log10(magnitude[index - 1]) / span
    log_frequency = np.log10(frequency[index - 1]) + fraction * (np.log10(frequency[index]) - np.log10(frequency[index - 1]))
    crossing_phase = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return 180 + crossing_phase, 10 ** log_frequency
