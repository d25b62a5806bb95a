# ============================================================================
# rules.py    Judging rules and figures of the channel benches
# ============================================================================

import math

import numpy as np

from .waveform import MeasureError, average, crossings, edges, value_at, window

QUIET_BEFORE = 1e-6       # hit bench: HIT low for this long before the pulse
HIT_WINDOW   = 10e-9      # one rising edge within this of the pulse start
RELEASE      = 20e-9      # HIT low again this long after the pulse start
SLOT_LOW     = 20e-9      # wake slot: low from this long after the previous pulse
FLIGHT       = 5e-9       # a pulse is in flight at an edge that comes this long after its start, or less


# ----------------------------------------------------------------------------
# One pulse
# ----------------------------------------------------------------------------

def rises_between(time, hit, level, start, stop):
    return [edge for edge in crossings(time, hit, level, "rise") if start <= edge <= stop]


def hit_correct(time, hit, start, level, quiet_from=None):
    """Whether HIT answers the pulse at start correctly, and its arrival time after start.

    HIT must be low from quiet_from (default: a microsecond before) until start, rise exactly
    once within HIT_WINDOW, rise no more until RELEASE and be low at RELEASE.
    """
    quiet_from = start - QUIET_BEFORE if quiet_from is None else quiet_from
    if quiet_from < time[0] or start + RELEASE > time[-1]:
        raise MeasureError(f"the run ({time[0]:.4g} to {time[-1]:.4g} s) does not hold the pulse at {start:.4g} s and its windows")
    _, before = window(time, hit, quiet_from, start)
    edges = rises_between(time, hit, level, start, start + RELEASE)
    answered = [edge for edge in edges if edge <= start + HIT_WINDOW]
    correct = (before.max() < level and len(edges) == 1 and len(answered) == 1
               and value_at(time, hit, start + RELEASE) < level)
    return correct, (answered[0] - start if answered else None)


def over_threshold(time, signal, threshold, after):
    """First rise of signal through threshold after a given time, and the fall that follows."""
    rises = [edge for edge in crossings(time, signal, threshold, "rise") if edge >= after]
    if not rises:
        return None, None
    falls = [edge for edge in crossings(time, signal, threshold, "fall") if edge > rises[0]]
    return rises[0], (falls[0] if falls else None)


def high_pulses(time, signal, level):
    """Start and width of each pulse that rises and falls again within the run."""
    falls = crossings(time, signal, level, "fall")
    pulses = []
    for rise in crossings(time, signal, level, "rise"):
        later = falls[falls > rise]
        if len(later):
            pulses.append((rise, later[0] - rise))
    return pulses


def discriminator_timing(time, hit, fout, threshold, start, level):
    """Delay from FOUT crossing the threshold to HIT rising, and HIT's width less FOUT's time over it.

    Either is None where an edge it needs is missing.
    """
    fout_rise, fout_fall = over_threshold(time, fout, threshold, start)
    hit_rise, hit_fall = over_threshold(time, hit, level, start)
    delay = hit_rise - fout_rise if hit_rise is not None and fout_rise is not None else None
    if None in (fout_rise, fout_fall, hit_rise, hit_fall):
        return delay, None
    return delay, (hit_fall - hit_rise) - (fout_fall - fout_rise)


# ----------------------------------------------------------------------------
# Wake-up train
# ----------------------------------------------------------------------------

def slot_results(time, hit, starts, level, enable, settled, tolerance):
    """Correctness of each slot of a wake train.

    A slot is correct when HIT is low from SLOT_LOW after the previous pulse (from enable, for
    the first slot) until its pulse, rises once within HIT_WINDOW, and arrives within tolerance
    of the settled channel's arrival for the same slot.
    """
    if len(settled) != len(starts):
        raise MeasureError(f"{len(starts)} pulses in the wake train but {len(settled)} settled arrivals")
    results = []
    for index, start in enumerate(starts):
        low_from = enable if index == 0 else starts[index - 1] + SLOT_LOW
        _, before = window(time, hit, low_from, start)
        answered = rises_between(time, hit, level, start, start + HIT_WINDOW)
        on_time = len(answered) == 1 and abs((answered[0] - start) - settled[index]) <= tolerance
        results.append(bool(before.max() < level and on_time))
    return results


def settled_arrivals(time, hit, starts, level):
    """Arrival of each pulse in a run that starts awake. Every pulse must be answered once."""
    arrivals = []
    for start in starts:
        answered = rises_between(time, hit, level, start, start + HIT_WINDOW)
        if len(answered) != 1:
            raise MeasureError(f"the settled channel answers the pulse at {start * 1e9:.1f} ns with {len(answered)} edges")
        arrivals.append(answered[0] - start)
    return arrivals


def settled_arrival(arrivals, tolerance):
    """The arrival of a settled channel: the median of its slots, which must agree within half the tolerance."""
    if not arrivals:
        raise MeasureError("the settled run answers no pulse")
    spread = max(arrivals) - min(arrivals)
    if spread > tolerance / 2:
        raise MeasureError(f"the settled arrivals spread over {spread * 1e12:.1f} ps, so the channel is not settled")
    return float(np.median(arrivals))


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

def early_rises(time, hit, level, first_pulse):
    """HIT rises from the start of the run to the first sensor pulse, none of which a pulse caused."""
    if not time[0] < first_pulse <= time[-1]:
        raise MeasureError(f"the first pulse at {first_pulse:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    return len(rises_between(time, hit, level, time[0], first_pulse))


def startup_ratio(after_ramp, after_dip, all_correct):
    """Supply current after the ramp over that after the longest EN dip, only if every pulse was hit."""
    if not all_correct:
        return None
    if not after_dip > 0 or not after_ramp > 0:
        raise MeasureError(f"supply currents {after_ramp:.4g} A and {after_dip:.4g} A are not both positive")
    return after_ramp / after_dip


# ----------------------------------------------------------------------------
# Jitter
# ----------------------------------------------------------------------------

def integrated_noise(frequency, density, low=1e5, high=1e10):
    """RMS of a noise density (V/sqrt(Hz)) integrated from low to high."""
    if frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise MeasureError(f"the noise sweep ({frequency[0]:.3g} to {frequency[-1]:.3g} Hz) does not cover {low:.3g} to {high:.3g} Hz")
    inside = (frequency >= low * 0.999) & (frequency <= high * 1.001)
    return math.sqrt(np.trapezoid(density[inside] ** 2, frequency[inside]))


def slope_at(time, signal, threshold, after, direction="rise", span=None):
    """Slope of signal where it first crosses threshold in the given direction after a given time.

    The slope is taken over span either side of the crossing, by default two median steps.
    """
    edges = [edge for edge in crossings(time, signal, threshold, direction) if edge >= after]
    if not edges:
        raise MeasureError(f"the signal never {direction}s through {threshold:.4g} V after {after:.4g} s")
    edge = edges[0]
    span = 2 * max(np.median(np.diff(time)), 1e-13) if span is None else span
    before, later = value_at(time, signal, edge - span), value_at(time, signal, edge + span)
    return (later - before) / (2 * span), edge


def crossing_rate(frequency, density, level, low=1e5, high=1e10):
    """Rice's rate of upcrossings of a level by Gaussian noise of one-sided density (V/sqrt(Hz)).

    nu(u) = sqrt(m2 / m0) exp(-u^2 / 2 m0), with m0 the integral of S(f) and m2 that of f^2 S(f)
    over the band. Returns the rate in Hz and the rate of zero upcrossings.
    """
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.shape != density.shape or not len(frequency) or not np.all(np.isfinite(density)):
        raise MeasureError("the noise density is empty, unequal in length to its frequencies or not finite")
    variance = integrated_noise(frequency, density, low, high) ** 2
    inside = (frequency >= low * 0.999) & (frequency <= high * 1.001)
    second = np.trapezoid(frequency[inside] ** 2 * density[inside] ** 2, frequency[inside])
    if not variance > 0:
        raise MeasureError("the noise density integrates to nothing")
    zero_rate = math.sqrt(second / variance)
    return zero_rate * math.exp(-level ** 2 / (2 * variance)), zero_rate


def jitter(noise_rms, slope):
    if not slope > 0:
        raise MeasureError(f"slope of {slope:.4g} V/s at the threshold is not rising")
    return noise_rms / slope


# ----------------------------------------------------------------------------
# Offset and linearity
# ----------------------------------------------------------------------------

def flip_point(threshold, hit, level):
    """The threshold at which HIT falls as the threshold sweeps up. Exactly one fall is allowed."""
    falls = crossings(threshold, hit, level, "fall")
    rises = crossings(threshold, hit, level, "rise")
    if len(falls) != 1 or len(rises):
        raise MeasureError(f"HIT flips {len(falls)} times down and {len(rises)} times up in the threshold sweep")
    return float(falls[0])


def trip_point(threshold, hit, level, resolution):
    """Middle of the narrowest bracket of a trip-point search: HIT is high below it and low above it."""
    threshold, hit = np.asarray(threshold, float), np.asarray(hit, float)
    high, low = threshold[hit > level], threshold[hit <= level]
    if not len(high) or not len(low):
        raise MeasureError("the search has no point on one side of the flip")
    if high.max() >= low.min():
        raise MeasureError(f"HIT is high at {high.max():.5f} V but low at {low.min():.5f} V below it")
    if low.min() - high.max() > resolution:
        raise MeasureError(f"the search ends with a bracket of {(low.min() - high.max()) * 1e3:.3f} mV")
    return float((low.min() + high.max()) / 2)


def nonlinearity(charges, peaks, reference=11e-15):
    """Largest departure, in percent, of peak over charge from its value at the reference charge."""
    charges, peaks = np.asarray(charges), np.asarray(peaks)
    nearest = int(np.argmin(np.abs(charges - reference)))
    if abs(charges[nearest] - reference) > 0.05 * reference:
        raise MeasureError(f"no pulse of {reference * 1e15:g} fC among {np.round(charges * 1e15, 2)}")
    gain = peaks[nearest] / charges[nearest]
    if not gain > 0:
        raise MeasureError("the reference pulse gives no peak")
    others = [index for index in range(len(charges)) if index != nearest]
    return max(abs(peaks[index] / charges[index] / gain - 1) for index in others) * 100


# ----------------------------------------------------------------------------
# Mode changes
# ----------------------------------------------------------------------------

def false_and_missed(time, hit, starts, level):
    """HIT rises that answer no pulse, and pulses that get no rise within HIT_WINDOW."""
    edges = crossings(time, hit, level, "rise")
    answering = [any(start <= edge <= start + HIT_WINDOW for start in starts) for edge in edges]
    missed = sum(1 for start in starts if not any(start <= edge <= start + HIT_WINDOW for edge in edges))
    return answering.count(False), missed


def switched_while_high(time, switched, enable, level):
    """Edges of switched, either way, at which enable is high."""
    return sum(1 for edge in edges(time, switched, level) if value_at(time, enable, edge) > level)


def enable_edges(time, hit, enable, starts, level):
    """HIT around EN edges: rises that answer no pulse, and for each EN fall within HIT_WINDOW of a
    pulse start, the rises from that start to the next EN rise and how long HIT stays high after the fall.

    Returns (false rises, most rises for one pulse in flight, longest time high after an EN fall).
    """
    rises = crossings(time, hit, level, "rise")
    hit_falls = crossings(time, hit, level, "fall")
    enable_falls = crossings(time, enable, level, "fall")
    enable_rises = crossings(time, enable, level, "rise")

    counts, highs = [], []
    for fall in enable_falls:
        owners = [start for start in starts if start <= fall <= start + HIT_WINDOW]
        if not owners:
            continue
        start = owners[-1]
        later = [rise for rise in enable_rises if rise > fall]
        if not later:
            raise MeasureError(f"EN does not rise again after its fall at {fall:.4g} s")
        stop = later[0]
        counts.append(sum(1 for edge in rises if start <= edge <= stop))
        if value_at(time, hit, stop) > level:
            raise MeasureError(f"HIT is still high when EN rises at {stop:.4g} s")
        high_after = value_at(time, hit, fall) > level or any(fall <= edge <= stop for edge in rises)
        last_fall = max((edge for edge in hit_falls if fall <= edge <= stop), default=fall)
        highs.append(last_fall - fall if high_after else 0.0)
    if not counts:
        raise MeasureError("no EN fall lands within a pulse")
    return false_and_missed(time, hit, starts, level)[0], max(counts), max(highs)


def mean_current(time, current, start, stop):
    return average(time, current, start, stop)
