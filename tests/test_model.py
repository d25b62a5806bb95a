# ============================================================================
# test_model.py    Channel model, its fits and the model bench's measurements
# ============================================================================

from pathlib import Path

import numpy as np
import pytest
from conftest import VDD, logic_wave, triangle_train, write_table

from lla import model_bench, model_sweep, plots, walk_correction
from lla.model import (FALL, PEAK_CURRENT, REFERENCE_CHARGE, RISE, THRESHOLD, Channel, corrected_walk, sensor_current,
                       sensor_spectrum)
from lla.model_fit import fit_delay, fit_one_pole, fit_two_pole
from lla.spice import printed, signoff_run
from lla.waveform import MeasureError, one_pulse

FREQUENCY = np.logspace(6, np.log10(20e9), 200)
CASES = Path(__file__).parent / "cases"


def two_real_poles(f1, f2, r_t=5e3, a_f=0.8, f_f=3e9):
    """A channel whose TIA has real poles at f1 and f2: w0 = sqrt(w1 w2), Q = sqrt(w1 w2) / (w1 + w2)."""
    return Channel(r_t, np.sqrt(f1 * f2), np.sqrt(f1 * f2) / (f1 + f2), a_f, f_f)


def convolved_pulse(f1, f2, f_f, r_t=5e3, a_f=0.8, charge=REFERENCE_CHARGE):
    """FOUT less its baseline for the triangle through three real poles, by direct convolution
    with the impulse response."""
    step = 0.5e-12
    time = np.arange(0, 8e-9, step)
    poles = 2 * np.pi * np.array([f1, f2, f_f])
    # Partial fractions of r_t a_f p1 p2 p3 / ((s + p1)(s + p2)(s + p3))
    impulse = sum(np.exp(-pole * time) / np.prod([other - pole for other in poles if other != pole]) for pole in poles)
    impulse *= r_t * a_f * np.prod(poles)
    return time, np.convolve(sensor_current(time, charge), impulse)[:len(time)] * step


def convolved_peak(f1, f2, f_f, r_t=5e3, a_f=0.8, charge=REFERENCE_CHARGE):
    return convolved_pulse(f1, f2, f_f, r_t, a_f, charge)[1].max()


# ----------------------------------------------------------------------------
# Sensor pulse
# ----------------------------------------------------------------------------

def test_the_sensor_triangle_holds_its_charge_and_shape():
    time = np.arange(0, 3e-9, 1e-13)
    current = sensor_current(time, REFERENCE_CHARGE)
    assert np.trapezoid(current, time) == pytest.approx(REFERENCE_CHARGE, rel=1e-3)
    assert current.max() == pytest.approx(PEAK_CURRENT, rel=1e-3)
    assert time[current.argmax()] == pytest.approx(RISE, abs=1e-12)
    assert current[time > RISE + FALL + 1e-12].max() == 0
    assert np.trapezoid(sensor_current(time, 40e-15), time) == pytest.approx(40e-15, rel=1e-3)


def test_the_sensor_spectrum_is_the_transform_of_the_triangle():
    time = np.arange(0, 3e-9, 1e-13)
    current = sensor_current(time, REFERENCE_CHARGE)
    assert abs(sensor_spectrum(1e3)) == pytest.approx(REFERENCE_CHARGE, rel=1e-4)
    for frequency in (2e8, 7e8, 1.5e9):
        direct = np.trapezoid(current * np.exp(-2j * np.pi * frequency * time), time)
        assert sensor_spectrum(frequency) == pytest.approx(direct, rel=1e-3)


# ----------------------------------------------------------------------------
# Waveform and peak
# ----------------------------------------------------------------------------

def test_with_poles_far_above_the_pulse_fout_is_the_current_times_the_gain():
    channel = Channel(5e3, 200e9, 0.5, 0.8, 1e12)
    assert channel.peak(REFERENCE_CHARGE) == pytest.approx(5e3 * 0.8 * PEAK_CURRENT, rel=2e-3)
    assert channel.peak(22e-15) == pytest.approx(2 * channel.peak(REFERENCE_CHARGE), rel=1e-6)


@pytest.mark.parametrize("f1, f2, f_f", [(400e6, 1.6e9, 3e9), (700e6, 900e6, 1.2e9)])
def test_the_peak_is_that_of_the_triangle_through_the_poles(f1, f2, f_f):
    channel = two_real_poles(f1, f2, f_f=f_f)
    expected = convolved_peak(f1, f2, f_f)
    assert channel.peak(REFERENCE_CHARGE) == pytest.approx(expected, rel=3e-3)
    # A pole a factor of 2 off, or the follower's pole in the TIA's place, misses by far more
    assert two_real_poles(f1 / 2, f2, f_f=f_f).peak(REFERENCE_CHARGE) < 0.9 * expected
    swapped = Channel(5e3, f_f, channel.q, 0.8, channel.f0)
    assert abs(swapped.peak(REFERENCE_CHARGE) / expected - 1) > 0.03


def test_the_tia_alone_lacks_only_the_follower():
    channel = Channel(5e3, 900e6, 0.6, 0.8, 1e12)
    _, tout = channel.tout_pulse(REFERENCE_CHARGE)
    assert channel.peak(REFERENCE_CHARGE) == pytest.approx(0.8 * tout.max(), rel=1e-3)


# ----------------------------------------------------------------------------
# Jitter, arrival, smallest charge
# ----------------------------------------------------------------------------

def flat_noise(channel, density, top=1e10):
    channel.noise_frequency = np.linspace(0, top, 1001)
    channel.noise_density = np.full(1001, density)
    return channel


def test_jitter_is_the_noise_over_the_slope_at_vth():
    # FOUT follows the current: 75 mV in 455 ps at 11 fC, so the slope at 20 mV is 0.165 mV/ps
    channel = flat_noise(Channel(5e3, 500e9, 0.5, 1.0, 5e12, baseline=0.2), 10e-9)
    assert channel.noise() == pytest.approx(1e-3, rel=1e-6)
    slope = 5e3 * PEAK_CURRENT / RISE
    assert channel.jitter(REFERENCE_CHARGE) == pytest.approx(1e-3 / slope, rel=0.01)
    assert channel.jitter(2 * REFERENCE_CHARGE) == pytest.approx(0.5e-3 / slope, rel=0.01)


def test_the_arrival_is_the_crossing_of_the_firing_level_plus_the_delay():
    channel = flat_noise(Channel(5e3, 500e9, 0.5, 1.0, 5e12, baseline=0.2, delay=(300e-12, 100e-12 * 1e-3, 1.0)), 1e-9)
    ramp = 5e3 * PEAK_CURRENT / RISE
    # No offset: crosses 20 mV at 121 ps; overdrive 55 mV adds 300 ps + 100 ps/55
    assert channel.arrival(REFERENCE_CHARGE) == pytest.approx(20e-3 / ramp + 300e-12 + 100e-12 / 55, abs=2e-12)
    # A positive offset fires early, at 15 mV, with 60 mV of overdrive
    channel.offset = 5e-3
    assert channel.arrival(REFERENCE_CHARGE) == pytest.approx(15e-3 / ramp + 300e-12 + 100e-12 / 60, abs=2e-12)
    # Jitter stays at VTH, where the rows define it
    assert channel.jitter(REFERENCE_CHARGE) == pytest.approx(channel.noise() / ramp, rel=0.01)


def test_below_the_smallest_charge_no_hit_comes():
    channel = flat_noise(Channel(5e3, 500e9, 0.5, 1.0, 5e12, baseline=0.2, offset=-5e-3), 1e-9)
    # 25 mV of 75 mV at 11 fC
    assert channel.min_charge() == pytest.approx(REFERENCE_CHARGE / 3, rel=2e-3)
    assert channel.arrival(3.5e-15) is None and channel.jitter(3.5e-15) is None
    assert channel.arrival(3.8e-15) is not None


def test_the_model_without_a_noise_density_fails():
    with pytest.raises(MeasureError):
        Channel(5e3, 1e9, 0.6, 0.8, 3e9).noise()


# ----------------------------------------------------------------------------
# HIT's fall, width and the walk correction
# ----------------------------------------------------------------------------

def following(**parameters):
    """A channel whose FOUT is the sensor triangle times 5 kOhm: 75 mV at 11 fC, baseline 0.2 V."""
    return Channel(5e3, 500e9, 0.5, 1.0, 5e12, baseline=0.2, **parameters)


def test_the_width_runs_from_the_arrival_to_fouts_fall_plus_the_fall_delay():
    channel = following(delay=(300e-12, 100e-12 * 1e-3, 1.0), fall_delay=(800e-12, 50e-12 * 1e-3 ** 0.5, 0.5))
    # Over 20 mV from 20/75 of the rise to 55/75 of the fall, with 55 mV of overdrive
    rise, fall = 20 / 75 * RISE, RISE + 55 / 75 * FALL
    rise_delay, fall_delay = 300e-12 + 100e-12 / 55, 800e-12 + 50e-12 / np.sqrt(55)
    assert channel.fall_crossing(REFERENCE_CHARGE) == pytest.approx(fall, abs=2e-12)
    assert channel.fall(REFERENCE_CHARGE) == pytest.approx(fall + fall_delay, abs=2e-12)
    assert channel.width(REFERENCE_CHARGE) == pytest.approx(fall + fall_delay - rise - rise_delay, abs=1e-12)
    # A positive offset fires early and falls late, at 15 mV, with 60 mV of overdrive
    channel.offset = 5e-3
    rise, fall = 15 / 75 * RISE, RISE + 60 / 75 * FALL
    rise_delay, fall_delay = 300e-12 + 100e-12 / 60, 800e-12 + 50e-12 / np.sqrt(60)
    assert channel.width(REFERENCE_CHARGE) == pytest.approx(fall + fall_delay - rise - rise_delay, abs=1e-12)


def test_the_fall_through_real_poles_matches_a_direct_convolution():
    f1, f2, f_f = 400e6, 1.6e9, 3e9
    channel = two_real_poles(f1, f2, f_f=f_f)
    channel.baseline, channel.delay, channel.fall_delay = 0.2, (300e-12, 0.0, 1.0), (850e-12, -3e-12 * 1e-3 ** -0.6, -0.6)
    time, pulse = convolved_pulse(f1, f2, f_f)
    above = np.nonzero(pulse >= THRESHOLD)[0]
    first, last = above[0], above[-1]
    rise = np.interp(THRESHOLD, pulse[first - 1:first + 1], time[first - 1:first + 1])
    fall = np.interp(THRESHOLD, pulse[last:last + 2][::-1], time[last:last + 2][::-1])
    overdrive = pulse.max() - THRESHOLD
    fall_delay = 850e-12 - 3e-12 * (overdrive / 1e-3) ** 0.6
    assert channel.fall_crossing(REFERENCE_CHARGE) == pytest.approx(fall, abs=1e-12)
    assert channel.width(REFERENCE_CHARGE) == pytest.approx(fall + fall_delay - rise - 300e-12, abs=1.5e-12)


def test_no_hit_gives_no_fall_and_a_fall_before_the_rise_or_past_the_span_fails():
    channel = following(delay=(300e-12, 0.0, 1.0))
    assert channel.fall(2e-15) is None and channel.width(2e-15) is None
    # FOUT is over 20 mV for 70 ps at 21 mV of peak, which the 300 ps rise delay outlasts
    with pytest.raises(MeasureError):
        channel.width(REFERENCE_CHARGE * 21 / 75)
    # A 30 MHz follower pole holds FOUT over the level for 15 ns, past the model's span
    with pytest.raises(MeasureError):
        Channel(5e4, 500e9, 0.5, 1.0, 30e6).fall(40e-15)


def timing_by_hand(charge, rise_delay, fall_delay):
    """Arrival and width of the following() channel at a charge in fC, from the triangle alone."""
    peak = 75e-3 * charge / 11
    rise, fall = THRESHOLD / peak * RISE, RISE + (1 - THRESHOLD / peak) * FALL
    overdrive = peak - THRESHOLD
    return rise + rise_delay(overdrive), fall + fall_delay(overdrive) - rise - rise_delay(overdrive)


def test_constant_delays_leave_no_walk_after_the_correction():
    # Arrival and width are then both linear in 1/charge, so the cubic takes out all the walk
    channel = following(delay=(300e-12, 0.0, 1.0), fall_delay=(850e-12, 0.0, 1.0))
    correction = corrected_walk(channel)
    assert correction.raw == pytest.approx(THRESHOLD * RISE * 11 / 75e-3 * (1 / 7 - 1 / 30), abs=1e-12)
    assert correction.residual < 0.05e-12


def test_the_models_residual_walk_is_that_of_its_own_timing():
    channel = following(delay=(250e-12, 600e-12 * 1e-3 ** 0.5, 0.5), fall_delay=(910e-12, -2.6e-12 * 1e-3 ** -0.6, -0.6))

    def rise_delay(overdrive):
        return 250e-12 + 600e-12 * (overdrive / 1e-3) ** -0.5

    def fall_delay(overdrive):
        return 910e-12 - 2.6e-12 * (overdrive / 1e-3) ** 0.6

    fitted = np.array([timing_by_hand(q, rise_delay, fall_delay) for q in walk_correction.CALIBRATION_FC])
    judged = np.array([timing_by_hand(q, rise_delay, fall_delay) for q in walk_correction.HELD_OUT_FC])
    walk = walk_correction.fit(fitted[:, 1], fitted[:, 0])
    residual = walk_correction.residual_walk(walk, judged[:, 1], judged[:, 0])
    correction = corrected_walk(channel)
    assert residual > 1e-12
    assert correction.residual == pytest.approx(residual, abs=0.1e-12)
    assert correction.raw == pytest.approx(np.ptp(judged[:, 0]), abs=1e-12)


def test_the_correction_table_holds_the_width_and_the_corrected_arrival(tmp_path):
    channel = following(delay=(300e-12, 0.0, 1.0), fall_delay=(850e-12, 0.0, 1.0))
    model_bench.write_correction(tmp_path / "model_correction.txt", channel, corrected_walk(channel).walk)
    lines = (tmp_path / "model_correction.txt").read_text().splitlines()
    assert lines[0] == "charge_fc tot_ns corrected_ps"
    table = np.loadtxt(tmp_path / "model_correction.txt", skiprows=1)
    assert table[:, 0] == pytest.approx(model_bench.CORRECTION_CHARGES)
    _, width = timing_by_hand(11, lambda v: 300e-12, lambda v: 850e-12)
    assert table[table[:, 0] == 11, 1] == pytest.approx(width * 1e9, abs=1e-3)
    assert np.abs(table[:, 2]).max() < 0.05


def test_a_channel_that_misses_a_walk_charge_gives_no_correction():
    # Firing 40 mV over the baseline, the channel needs 5.9 fC, so 6 fC fires and 5 fC does not
    channel = following(offset=-20e-3, delay=(300e-12, 0.0, 1.0), fall_delay=(850e-12, 0.0, 1.0))
    assert corrected_walk(channel) is not None
    assert corrected_walk(channel, calibration=(5, 8, 11, 16, 25, 40)) is None


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("f0, q", [(900e6, 0.58), (470e6, 1.0), (600e6, 0.35)])
def test_the_two_pole_fit_recovers_the_tia(f0, q):
    truth = Channel(4.87e3, f0, q, 1, 1e12)
    (r_t, fitted_f0, fitted_q), error = fit_two_pole(FREQUENCY, truth.transimpedance(FREQUENCY))
    assert (r_t, fitted_f0, fitted_q) == pytest.approx((4.87e3, f0, q), rel=1e-4)
    assert error < 1e-4


def test_the_one_pole_fit_recovers_the_follower():
    truth = Channel(1, 1e9, 0.5, 0.83, 2.7e9)
    (a_f, f_f), error = fit_one_pole(FREQUENCY, truth.follower(FREQUENCY))
    assert (a_f, f_f) == pytest.approx((0.83, 2.7e9), rel=1e-4)
    assert error < 1e-4


def test_a_fit_of_a_response_with_a_zero_or_a_short_band_fails():
    response = Channel(5e3, 1e9, 0.6, 1, 1e12).transimpedance(FREQUENCY)
    response[50] = 0
    with pytest.raises(MeasureError):
        fit_two_pole(FREQUENCY, response)
    with pytest.raises(MeasureError):
        fit_two_pole(FREQUENCY[:20], response[:20])
    with pytest.raises(MeasureError):
        fit_one_pole(FREQUENCY, response[:-1])


def test_the_delay_fit_recovers_its_law():
    overdrive = np.array([2, 5, 9, 14, 27, 49, 85, 157]) * 1e-3
    delay = 270e-12 + 320e-12 * (overdrive / 1e-3) ** -0.23
    (t0, k, n), worst = fit_delay(overdrive, delay)
    assert t0 == pytest.approx(270e-12, rel=1e-3)
    assert k * 1e-3 ** -n == pytest.approx(320e-12, rel=1e-3)
    assert n == pytest.approx(0.23, rel=1e-3)
    assert worst < 0.01e-12
    with pytest.raises(MeasureError):
        fit_delay(overdrive[:3], delay[:3])
    with pytest.raises(MeasureError):
        fit_delay(-overdrive, delay)


def test_the_signed_delay_fit_recovers_a_fall_delay_that_shrinks_faster_at_large_overdrive():
    overdrive = np.array([10.6, 16.8, 28.1, 48.8, 85.5, 149.8]) * 1e-3
    delay = 910e-12 - 2.6e-12 * (overdrive / 1e-3) ** 0.62
    (t0, k, n), worst = fit_delay(overdrive, delay, signed=True)
    assert (t0, k * 1e-3 ** -n, n) == pytest.approx((910e-12, -2.6e-12, -0.62), rel=1e-3)
    assert worst < 0.01e-12
    # The rise fit, held to a falling law, cannot follow it
    assert fit_delay(overdrive, delay)[1] > 3e-12


def test_the_signed_delay_fit_keeps_its_law_or_else_a_constant():
    overdrive = np.array([12.9, 18.9, 30, 50, 85.3, 146.5]) * 1e-3
    delay = 1098e-12 + 180e-12 * (overdrive / 1e-3) ** -0.94
    (t0, k, n), _ = fit_delay(overdrive, delay, signed=True)
    assert (t0, k * 1e-3 ** -n, n) == pytest.approx((1098e-12, 180e-12, 0.94), rel=1e-3)
    # A delay that dips by 9 ps and comes back is held at the middle of its span
    delay = np.array([859.3, 854.5, 852.1, 852.3, 855.0, 860.7]) * 1e-12
    (t0, k, n), worst = fit_delay(overdrive, delay, signed=True)
    assert (t0, k, n) == (pytest.approx(856.4e-12, abs=0.01e-12), 0, 0)
    assert worst == pytest.approx(4.3e-12, abs=0.01e-12)


# ----------------------------------------------------------------------------
# The model bench's measurements on synthetic tables
# ----------------------------------------------------------------------------

def write_search(path, rest, flip, window=16e-3, steps=10):
    """The VTH search of model_disc.sp, one appended operating point at a time, round a known flip."""
    low, high = rest - window, rest + window
    lines = []
    for step in range(steps):
        point = low if step == 0 else high if step == 1 else (low + high) / 2
        hit = VDD if point < flip else 0.0
        lines += ["vth_in hit_out fout", f"{point:.9e} {hit:.6e} {rest:.9e}"]
        if step > 1:
            low, high = (point, high) if hit > VDD / 2 else (low, point)
    path.write_text("\n".join(lines) + "\n")


def write_discriminator(folder, offset, delays, fall_delays=None, level_shift=0.0, silent=()):
    """An offset sweep that flips at rest + offset, and a train whose HIT rises delays after FOUT
    rises through VTH - offset and falls fall_delays (850 ps unless given) after FOUT falls through it."""
    rest, vth = 0.2, 0.22
    fall_delays = np.full(len(delays), 850e-12) if fall_delays is None else fall_delays
    write_search(folder / "model_offset.txt", rest, rest + offset)
    time = np.arange(0, model_bench.TRAIN_STOP, 10e-12)
    starts = [model_bench.TRAIN_FIRST + index * model_bench.TRAIN_PERIOD for index in range(len(delays))]
    peaks = np.linspace(30e-3, 150e-3, len(delays))
    fout = rest + sum(peak / PEAK_CURRENT * triangle_train(time, [start]) for start, peak in zip(starts, peaks))
    level = vth - offset + level_shift
    highs = []
    for index, (start, peak, delay, fall_delay) in enumerate(zip(starts, peaks, delays, fall_delays)):
        rising = start + (level - rest) / peak * RISE
        falling = start + RISE + (1 - (level - rest) / peak) * FALL
        if index not in silent:
            highs.append((rising + delay, falling + fall_delay))
    write_table(folder / "model_disc.txt", {"time": time, "hit_out": logic_wave(time, highs, edge=20e-12), "fout": fout,
                                            "vth_in": np.full(len(time), vth), "tout": fout})
    return rest + peaks - (vth - offset)


def test_the_discriminator_offset_and_delays_are_measured(tmp_path):
    delays = np.linspace(500e-12, 370e-12, len(model_bench.TRAIN_OVERDRIVES))
    fall_delays = np.linspace(900e-12, 850e-12, len(model_bench.TRAIN_OVERDRIVES))
    overdrives = write_discriminator(tmp_path, 3e-3, delays, fall_delays)
    offset, (rise_overdrives, rise_delays), (fall_overdrives, measured_falls) = model_bench.discriminator(tmp_path, VDD)
    assert offset == pytest.approx(3e-3, abs=0.2e-3)
    assert rise_overdrives == pytest.approx(list(overdrives), rel=0.015, abs=0.4e-3)   # peaks sampled every 10 ps
    assert fall_overdrives == rise_overdrives
    # HIT's 20 ps edges cross half the supply 10 ps after the rise starts and 10 ps before the fall ends
    assert rise_delays == pytest.approx(list(delays + 10e-12), abs=3e-12)
    assert measured_falls == pytest.approx(list(fall_delays - 10e-12), abs=3e-12)


def test_a_negative_offset_moves_the_firing_level_up(tmp_path):
    delays = np.full(len(model_bench.TRAIN_OVERDRIVES), 400e-12)
    write_discriminator(tmp_path, -3e-3, delays)
    offset, (_, rise_delays), (_, fall_delays) = model_bench.discriminator(tmp_path, VDD)
    assert offset == pytest.approx(-3e-3, abs=0.2e-3)
    assert rise_delays == pytest.approx(list(delays + 10e-12), abs=3e-12)
    assert fall_delays == pytest.approx([840e-12] * len(delays), abs=3e-12)


def test_a_pulse_that_does_not_fire_gives_no_delay_and_borrows_none(tmp_path):
    delays = np.linspace(500e-12, 370e-12, len(model_bench.TRAIN_OVERDRIVES))
    overdrives = write_discriminator(tmp_path, 0, delays, silent=(0, 3))
    _, (rise_overdrives, rise_delays), (_, fall_delays) = model_bench.discriminator(tmp_path, VDD)
    kept = [index for index in range(len(delays)) if index not in (0, 3)]
    assert rise_delays == pytest.approx(list(delays[kept] + 10e-12), abs=3e-12)
    assert rise_overdrives == pytest.approx(list(overdrives[kept]), rel=0.015, abs=0.4e-3)
    assert fall_delays == pytest.approx([840e-12] * len(kept), abs=3e-12)


def test_a_hit_that_stays_high_gives_a_rise_delay_but_no_fall_delay(tmp_path):
    delays = np.full(len(model_bench.TRAIN_OVERDRIVES), 400e-12)
    fall_delays = np.full(len(delays), 850e-12)
    # The third HIT falls 0.2 ns into the next pulse's window, before that pulse's own rise
    fall_delays[2] = 10.95e-9
    write_discriminator(tmp_path, 0, delays, fall_delays)
    _, (rise_overdrives, _), (fall_overdrives, measured_falls) = model_bench.discriminator(tmp_path, VDD)
    assert len(rise_overdrives) == len(delays)
    assert fall_overdrives == [rise_overdrives[index] for index in range(len(delays)) if index != 2]
    assert measured_falls == pytest.approx([840e-12] * (len(delays) - 1), abs=3e-12)


def test_a_missing_or_garbled_discriminator_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.discriminator(tmp_path, VDD)
    write_discriminator(tmp_path, 0, np.full(len(model_bench.TRAIN_OVERDRIVES), 400e-12))
    (tmp_path / "model_disc.txt").write_text((CASES / "garbled_table.txt").read_text())
    with pytest.raises(MeasureError):
        model_bench.discriminator(tmp_path, VDD)


def test_an_offset_outside_the_search_window_or_a_short_search_fails(tmp_path):
    write_discriminator(tmp_path, 0, np.full(len(model_bench.TRAIN_OVERDRIVES), 400e-12))
    write_search(tmp_path / "model_offset.txt", 0.2, 0.2 + 17e-3)
    with pytest.raises(MeasureError):
        model_bench.discriminator(tmp_path, VDD)
    write_search(tmp_path / "model_offset.txt", 0.2, 0.2 + 3e-3, steps=6)
    with pytest.raises(MeasureError):
        model_bench.discriminator(tmp_path, VDD)


def write_channel(folder, arrival, peak=46e-3, rest=0.2, hit=True, stop=8e-9):
    time = np.arange(0, 30e-9, 5e-12)
    sensor = triangle_train(time, [2e-9])
    fout = rest + peak / PEAK_CURRENT * sensor
    out = logic_wave(time, [(2e-9 + arrival, stop)], edge=20e-12) if hit else np.zeros_like(time)
    write_table(folder / "model_channel.txt", {"time": time, "hit_out": out, "fout": fout,
                                               "vth_in": np.full(len(time), rest + 0.02), "sensor": sensor})


def test_the_channel_run_gives_peak_arrival_width_and_slope(tmp_path):
    write_channel(tmp_path, 0.9e-9)
    peak, arrival, width, slope = model_bench.channel_run(tmp_path, VDD)
    assert peak == pytest.approx(46e-3, rel=1e-3)
    assert arrival == pytest.approx(0.91e-9, abs=2e-12)
    # HIT is at half the supply from 2.91 to 7.99 ns
    assert width == pytest.approx(5.08e-9, abs=2e-12)
    assert slope == pytest.approx(46e-3 / RISE, rel=0.01)


def test_a_channel_run_without_hit_its_fall_or_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.channel_run(tmp_path, VDD)
    write_channel(tmp_path, 0.9e-9, hit=False)
    with pytest.raises(MeasureError):
        model_bench.channel_run(tmp_path, VDD)
    write_channel(tmp_path, 0.9e-9, stop=40e-9)
    with pytest.raises(MeasureError):
        model_bench.channel_run(tmp_path, VDD)


def test_the_front_end_needs_its_tables_and_printed_rest_levels(tmp_path):
    log = "tout_rest = 8.0e-01\nfout_rest = 2.2e-01\n"
    with pytest.raises(MeasureError):
        model_bench.front_end(tmp_path, log)
    truth = Channel(4.87e3, 900e6, 0.58, 0.83, 2.7e9)
    tout, fout = truth.transimpedance(FREQUENCY), truth.transimpedance(FREQUENCY) * truth.follower(FREQUENCY)
    write_table(tmp_path / "model_ac.txt", {"frequency": FREQUENCY, "tout": tout.real, "tout ": tout.imag,
                                            "fout": fout.real, "fout ": fout.imag})
    # wrdata names a complex vector twice; the helper's names are stripped when the table is read
    text = (tmp_path / "model_ac.txt").read_text().replace("tout ", "tout").replace("fout ", "fout")
    (tmp_path / "model_ac.txt").write_text(text)
    write_table(tmp_path / "model_noise.txt", {"frequency": FREQUENCY, "fout_density": np.full(len(FREQUENCY), 10e-9)})
    channel, tout_rest, _, _ = model_bench.front_end(tmp_path, log)
    assert (channel.r_t, channel.f0, channel.q, channel.a_f, channel.f_f) == pytest.approx((4.87e3, 900e6, 0.58, 0.83, 2.7e9), rel=1e-3)
    assert (tout_rest, channel.baseline) == (0.8, 0.22)
    with pytest.raises(MeasureError):
        model_bench.front_end(tmp_path, "tout_rest = 8.0e-01\n")
    with pytest.raises(MeasureError):
        printed("fout_rest = nan-ish\n", "fout_rest")


def test_the_bench_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_SPEED", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1
    assert "peak_error_pct" not in capsys.readouterr().out
    assert model_bench.main(["--front"]) == 1
    assert "tia_kohm" not in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Sweep tables
# ----------------------------------------------------------------------------

def test_the_sweep_reads_printed_figures_and_fails_on_a_garbled_one(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("note: a line of words\ntia_kohm = 4.87\nmodel_jitter_8fc_ps = 6.57\n")
    assert model_sweep.figures(log) == {"tia_kohm": 4.87, "model_jitter_8fc_ps": 6.57}
    log.write_text("tia_kohm = 4.8.7\n")
    with pytest.raises(MeasureError):
        model_sweep.figures(log)
    with pytest.raises(MeasureError):
        model_sweep.figures(tmp_path / "absent.log")


WALK_FC = sorted(walk_correction.CALIBRATION_FC + walk_correction.HELD_OUT_FC)


def walk_log(hits=len(WALK_FC), residual=3.5, leave_out=()):
    """post.log of a walk bench whose arrival is 2 ns less half the width, and 2 ps later on the
    held-out charges."""
    figures = {}
    for charge in WALK_FC[:hits]:
        width = 0.9 + charge / 40
        late = 2e-3 if charge in walk_correction.HELD_OUT_FC else 0
        figures |= {f"arrival_{charge}fc_ns": 2 - width / 2 + late, f"tot_{charge}fc_ns": width}
    figures |= {"hits_correct": hits, "raw_walk_ps": 496.9, "residual_walk_ps": residual}
    return "".join(f"{name} = {value:.9g}\n" for name, value in figures.items() if name not in leave_out)


def write_runs(root, min_charge=4.4):
    """Made-up runs of make model-sweep and make plots: blocks/ (model, walk) and points/ (hit, jitter)."""
    model = {name: 1.0 for name, _ in model_sweep.FITTED} | {"min_charge_fc": min_charge, "raw_walk_ps": 514.1,
                                                          "residual_walk_ps": 2.16, "tot_11fc_ns": 1.587}
    model |= {f"model_{kind}_{charge}fc_ps": 5.0 for kind in ("walk", "jitter") for charge in model_sweep.MODEL_CHARGES}
    for corner in model_sweep.CORNERS:
        for speed in model_sweep.MODES:
            folder = root / "blocks" / "spec" / "model" / f"{corner}_speed_{speed}"
            folder.mkdir(parents=True)
            (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in model.items()))
            (folder / "model_curve.txt").write_text("charge_fc jitter_ps walk_ps\n4.5 9 800\n11 6 330\n40 3 0\n")
            (folder / "model_correction.txt").write_text("charge_fc tot_ns corrected_ps\n6 1.1 0.4\n11 1.6 -0.3\n40 2.2 0.1\n")
            folder = root / "blocks" / "spec" / "walk" / f"{corner}_speed_{speed}"
            folder.mkdir(parents=True)
            (folder / "post.log").write_text(walk_log())
            for charge in model_sweep.POINT_CHARGES:
                for bench, text in (("hit", f"correct = 1\narrival_ns = {1 + 10 / charge}\n"), ("jitter", "jitter_ps = 5.5\n")):
                    folder = root / "points" / "spec" / bench / f"{corner}_charge_{float(charge)}_speed_{speed}"
                    folder.mkdir(parents=True)
                    (folder / "post.log").write_text(text)


def test_the_sweep_sets_the_models_corrected_walk_beside_the_walk_bench(tmp_path, capsys):
    write_runs(tmp_path)
    out = tmp_path / "sweep.rst"
    assert model_sweep.main([str(tmp_path / "blocks"), str(tmp_path / "points"), str(tmp_path / "blocks"), str(out)]) == 0
    rows = [line.split() for line in out.read_text().splitlines() if line.startswith("ss_hot   slow")]
    assert rows[-1] == ["ss_hot", "slow", "514.1", "496.9", "2.16", "3.50", "1.587", "1.175"]
    (tmp_path / "blocks" / "spec" / "walk" / "ff_hot_speed_0" / "post.log").unlink()
    assert model_sweep.main([str(tmp_path / "blocks"), str(tmp_path / "points"), str(tmp_path / "blocks"), str(out)]) == 1
    assert "ff_hot_speed_0" in capsys.readouterr().err


def test_a_walk_figure_reads_as_missing_only_where_its_reason_was_printed():
    model = {"min_charge_fc": 4.4, "raw_walk_ps": 514.1, "residual_walk_ps": 2.16, "tot_11fc_ns": 1.587}
    walk = {"hits_correct": 11, "raw_walk_ps": 496.9, "residual_walk_ps": 3.5, "tot_11fc_ns": 1.576}
    assert model_sweep.walk_row(model, walk, "tt fast") == ["514.1", "496.9", "2.16", "3.50", "1.587", "1.576"]
    # A missed hit of the train, or a model that needs more than 6 fC, leaves its walk out
    assert model_sweep.walk_row(model, walk | {"hits_correct": 10}, "tt fast")[:4] == ["514.1", "--", "2.16", "--"]
    assert model_sweep.walk_row({"min_charge_fc": 7.1}, walk, "tt fast") == ["--", "496.9", "--", "3.50", "--", "1.576"]
    # Without that reason, a missing figure fails
    for broken_model, broken_walk in (({"min_charge_fc": 4.4}, walk), (model, {"hits_correct": 11}), ({}, walk), (model, {})):
        with pytest.raises(MeasureError):
            model_sweep.walk_row(broken_model, broken_walk, "tt fast")


# ----------------------------------------------------------------------------
# Datasheet curve against charge
# ----------------------------------------------------------------------------

def test_the_walk_benchs_corrected_arrivals_are_its_own_fit_applied(tmp_path):
    write_runs(tmp_path)
    charges, corrected, fitted = plots.walk_points(tmp_path, 0)
    assert list(charges) == WALK_FC
    assert list(charges[fitted]) == sorted(walk_correction.CALIBRATION_FC)
    # The fit takes out the line of the calibration charges and leaves the 2 ps of the others
    assert corrected[fitted] == pytest.approx(np.zeros(fitted.sum()), abs=1e-15)
    assert corrected[~fitted] == pytest.approx(np.full((~fitted).sum(), 2e-12), abs=1e-15)
    log = tmp_path / "blocks" / "spec" / "walk" / "tt_speed_0" / "post.log"
    log.write_text(walk_log(hits=len(WALK_FC) - 1))
    assert plots.walk_points(tmp_path, 0) is None
    log.write_text(walk_log(leave_out=("tot_13fc_ns",)))
    with pytest.raises(MeasureError):
        plots.walk_points(tmp_path, 0)
    log.unlink()
    with pytest.raises(MeasureError):
        plots.walk_points(tmp_path, 0)


def test_the_charge_curve_is_drawn_and_fails_without_the_models_correction(tmp_path, monkeypatch):
    monkeypatch.chdir(Path(__file__).resolve().parents[1])
    write_runs(tmp_path)
    plots.charge_plot(tmp_path, tmp_path)
    assert (tmp_path / "charge.png").stat().st_size > 10000
    correction = tmp_path / "blocks" / "spec" / "model" / "tt_speed_1" / "model_correction.txt"
    correction.write_text("charge_fc tot_ns\n6 1.1\n11 1.6\n")
    with pytest.raises(MeasureError):
        plots.charge_plot(tmp_path, tmp_path)
    correction.unlink()
    with pytest.raises(MeasureError):
        plots.charge_plot(tmp_path, tmp_path)


def test_a_pulse_that_fires_below_vth_has_an_arrival_but_no_jitter():
    # A 5 mV offset fires at 15 mV; 2.6 fC peaks near 17.7 mV, over the firing level and under VTH
    channel = flat_noise(Channel(5e3, 500e9, 0.5, 1.0, 5e12, baseline=0.2, offset=5e-3, delay=(300e-12, 0, 1)), 1e-9)
    assert channel.arrival(2.6e-15) is not None
    assert channel.jitter(2.6e-15) is None


def test_the_tout_source_holds_each_pulse_of_the_train_in_rising_time():
    channel = Channel(5e3, 900e6, 0.58, 0.83, 2.7e9)
    line = model_bench.pulse_source(channel, 0.8)
    points = [word for row in line.splitlines() if row.startswith("+") for word in row[1:].replace(")", " ").split()]
    times, values = np.array(points[0::2], float), np.array(points[1::2], float)
    assert np.all(np.diff(times) > 0) and times[-1] <= model_bench.TRAIN_STOP
    assert values[0] == 0.8 and values[-1] == 0.8
    charges = model_bench.train_charges(channel)
    # The pulses stand 8 to 140 mV over the 20 mV of VTH by the model's own gain
    assert [channel.peak(charge) for charge in charges] == pytest.approx([0.028, 0.034, 0.045, 0.065, 0.1, 0.16], rel=1e-6)
    _, tout = channel.tout_pulse(charges[-1], step=model_bench.PWL_STEP)
    last = model_bench.TRAIN_FIRST + (len(model_bench.TRAIN_OVERDRIVES) - 1) * model_bench.TRAIN_PERIOD
    inside = (times >= last) & (times < last + model_bench.PWL_FINE)
    assert values[inside].max() == pytest.approx(0.8 + tout.max(), abs=2e-6)
    assert np.diff(times[inside]).max() == pytest.approx(model_bench.PWL_STEP, rel=1e-3)


def test_a_run_with_two_pulses_or_none_fails():
    time = np.arange(0, 20e-9, 10e-12)
    assert one_pulse(time, triangle_train(time, [2e-9]), "a run") == pytest.approx(2e-9, abs=10e-12)
    with pytest.raises(MeasureError):
        one_pulse(time, triangle_train(time, [2e-9, 10e-9]), "a run")
    with pytest.raises(MeasureError):
        one_pulse(time, np.zeros_like(time), "a run")


def test_the_command_benches_read_their_run_from_signoff(tmp_path):
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice",
                   "SIGNOFF_SPEED": "0", "SIGNOFF_VDD": "1.71"}
    run = signoff_run(environment)
    assert (run.folder, run.vdd, run.speed, run.header, run.netlist) == (tmp_path, 1.71, 0, "h.spice", "n.spice")
    for name, value in (("SIGNOFF_SPEED", "fast"), ("SIGNOFF_VDD", "x"), ("SIGNOFF_NETLIST", "")):
        with pytest.raises(MeasureError):
            signoff_run(environment | {name: value})
