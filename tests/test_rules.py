# ============================================================================
# test_rules.py    Judging rules on waveforms with known answers
# ============================================================================

import numpy as np
import pytest

from conftest import VDD, logic_wave
from lla import rules
from lla.waveform import MeasureError

LEVEL = VDD / 2
PULSE = 1.1e-6


# ----------------------------------------------------------------------------
# Hit rule
# ----------------------------------------------------------------------------

def test_a_clean_hit_is_correct_with_its_arrival(fine_time):
    hit = logic_wave(fine_time, [(PULSE + 1.5e-9, PULSE + 3e-9)])
    correct, arrival = rules.hit_correct(fine_time, hit, PULSE, LEVEL)
    assert correct
    assert arrival == pytest.approx(1.5e-9 + 25e-12, abs=2e-12)


@pytest.mark.parametrize("highs", [
    [(PULSE - 5e-9, PULSE - 4e-9), (PULSE + 1.5e-9, PULSE + 3e-9)],   # early false hit
    [(PULSE + 1.5e-9, PULSE + 3e-9), (PULSE + 5e-9, PULSE + 6e-9)],   # second edge
    [(PULSE + 12e-9, PULSE + 14e-9)],                                 # too late
    [(PULSE + 1.5e-9, PULSE + 30e-9)],                                # stuck high
    [],                                                               # missed
    [(0, PULSE + 3e-9)],                                              # high all along
])
def test_faulty_hits_are_not_correct(fine_time, highs):
    hit = logic_wave(fine_time, highs)
    assert not rules.hit_correct(fine_time, hit, PULSE, LEVEL)[0]


def test_a_falling_edge_is_no_hit(fine_time):
    hit = VDD - logic_wave(fine_time, [(PULSE + 1.5e-9, PULSE + 3e-9)])
    assert not rules.hit_correct(fine_time, hit, PULSE, LEVEL)[0]


def test_a_run_too_short_for_the_windows_fails(fine_time):
    hit = logic_wave(fine_time, [])
    with pytest.raises(MeasureError):
        rules.hit_correct(fine_time, hit, 0.5e-6, LEVEL)
    with pytest.raises(MeasureError):
        rules.hit_correct(fine_time, hit, fine_time[-1] - 5e-9, LEVEL)


# ----------------------------------------------------------------------------
# Wake rule
# ----------------------------------------------------------------------------

ENABLE = 20e-9
PERIOD = 25e-9


def train(first_good, slots=60, arrival=1.2e-9, extra=(), late=()):
    time = np.arange(0, ENABLE + (slots + 1) * PERIOD, 10e-12)
    starts = [ENABLE + (index + 1) * PERIOD for index in range(slots)]
    highs = [(start + arrival + (0.2e-9 if index in late else 0), start + arrival + 1.5e-9)
             for index, start in enumerate(starts) if index >= first_good or index in late]
    return time, logic_wave(time, highs + list(extra)), starts


def test_slot_results_of_a_known_train():
    time, hit, starts = train(first_good=4)
    settled = [1.2e-9 + 25e-12] * len(starts)
    results = rules.slot_results(time, hit, starts, LEVEL, ENABLE, settled, 30e-12)
    assert results[:4] == [False] * 4 and all(results[4:])


def test_a_late_arrival_keeps_a_slot_incorrect():
    time, hit, starts = train(first_good=4, late={6})
    settled = [1.2e-9 + 25e-12] * len(starts)
    results = rules.slot_results(time, hit, starts, LEVEL, ENABLE, settled, 30e-12)
    assert not results[6] and all(results[7:]) and all(results[4:6])


def test_a_false_hit_at_arm_release_is_forgiven_in_a_train_but_not_before_a_lone_pulse():
    # HIT pulses falsely from 112 to 116 ns as ARM opens. In a train the slot rule looks at HIT
    # only from 20 ns after the previous pulse, so it passes the slot at 125 ns.
    false_hit = (ENABLE + 92e-9, ENABLE + 96e-9)
    time, hit, starts = train(first_good=3, extra=[false_hit])
    settled = [1.2e-9 + 25e-12] * len(starts)
    results = rules.slot_results(time, hit, starts, LEVEL, ENABLE, settled, 30e-12)
    assert results[4]

    # A run whose first pulse comes at that slot judges HIT from EN on, and sees the false hit.
    quiet_time = np.arange(0, 300e-9, 10e-12)
    pulse = starts[4]
    quiet = logic_wave(quiet_time, [false_hit, (pulse + 1.2e-9, pulse + 2.7e-9)])
    assert rules.slot_results(quiet_time, quiet, [pulse], LEVEL, ENABLE, settled[:1], 30e-12) == [False]
    clean = logic_wave(quiet_time, [(pulse + 1.2e-9, pulse + 2.7e-9)])
    assert rules.slot_results(quiet_time, clean, [pulse], LEVEL, ENABLE, settled[:1], 30e-12) == [True]


def test_settled_arrivals_need_one_edge_a_pulse():
    time, hit, starts = train(first_good=0)
    assert rules.settled_arrivals(time, hit, starts, LEVEL) == pytest.approx([1.225e-9] * 60, abs=2e-12)
    time, hit, starts = train(first_good=1)
    with pytest.raises(MeasureError):
        rules.settled_arrivals(time, hit, starts, LEVEL)


# ----------------------------------------------------------------------------
# Start-up, jitter, offset, linearity, mode
# ----------------------------------------------------------------------------

def test_settled_arrival_is_the_median_of_agreeing_slots():
    assert rules.settled_arrival([1.210e-9, 1.214e-9, 1.212e-9], 30e-12) == pytest.approx(1.212e-9, abs=1e-15)


def test_a_settled_run_that_drifts_fails():
    with pytest.raises(MeasureError):
        rules.settled_arrival([1.20e-9, 1.22e-9], 30e-12)
    with pytest.raises(MeasureError):
        rules.settled_arrival([1.22e-9, 1.20e-9], 30e-12)
    with pytest.raises(MeasureError):
        rules.settled_arrival([], 30e-12)


def test_early_rises_before_the_first_pulse():
    time = np.arange(0, 20e-6, 10e-9)
    hit = logic_wave(time, [(2e-6, 2.5e-6), (7e-6, 7.02e-6), (15e-6, 15.5e-6)])
    assert rules.early_rises(time, hit, VDD / 2, 10e-6) == 2
    assert rules.early_rises(time, hit, VDD / 2, 5e-6) == 1
    assert rules.early_rises(time, hit, VDD / 2, 1e-6) == 0
    assert rules.early_rises(time, np.zeros_like(time), VDD / 2, 10e-6) == 0
    with pytest.raises(MeasureError):
        rules.early_rises(time, hit, VDD / 2, 25e-6)
    with pytest.raises(MeasureError):
        rules.early_rises(time, hit, VDD / 2, 0.0)


def test_startup_ratio_only_with_every_hit():
    assert rules.startup_ratio(1.5e-3, 1.5e-3, True) == pytest.approx(1.0)
    assert rules.startup_ratio(3e-3, 1.5e-3, True) == pytest.approx(2.0)
    assert rules.startup_ratio(1.5e-3, 3e-3, True) == pytest.approx(0.5)
    assert rules.startup_ratio(2e-9, 2e-9, False) is None
    with pytest.raises(MeasureError):
        rules.startup_ratio(0.0, 1e-3, True)


def test_white_noise_integrates_to_its_known_rms():
    frequency = np.logspace(5, 10, 251)
    density = np.full_like(frequency, 9.1e-9)
    assert rules.integrated_noise(frequency, density) == pytest.approx(9.1e-9 * np.sqrt(1e10 - 1e5), rel=1e-3)
    with pytest.raises(MeasureError):
        rules.integrated_noise(frequency[10:], density[10:])


def test_band_limited_white_noise_crosses_zero_at_its_band_over_root_three():
    # Flat density to 1 GHz: m0 = S B, m2 = S B^3 / 3, so sqrt(m2 / m0) = B / sqrt(3)
    frequency = np.linspace(1e5, 1e10, 200001)
    density = np.where(frequency <= 1e9, 20e-9, 0.0)
    rms = 20e-9 * np.sqrt(1e9 - 1e5)
    rate, zero_rate = rules.crossing_rate(frequency, density, 0.0)
    assert zero_rate == pytest.approx(1e9 / np.sqrt(3), rel=2e-3)
    assert rate == pytest.approx(zero_rate)
    at_three_sigma, _ = rules.crossing_rate(frequency, density, 3 * rms)
    assert at_three_sigma == pytest.approx(zero_rate * np.exp(-4.5), rel=1e-3)
    assert rules.crossing_rate(frequency, density, -3 * rms)[0] == pytest.approx(at_three_sigma)
    doubled, _ = rules.crossing_rate(frequency, 2 * density, 3 * rms)
    assert doubled == pytest.approx(zero_rate * np.exp(-4.5 / 4), rel=1e-3)


@pytest.mark.parametrize("density", [np.array([1e-9, np.nan, 1e-9]), np.zeros(3), np.ones(2) * 1e-9])
def test_a_garbled_or_empty_density_gives_no_crossing_rate(density):
    with pytest.raises(MeasureError):
        rules.crossing_rate(np.array([1e5, 1e9, 1e10]), density, 1e-3)


def test_slope_at_a_threshold_on_a_known_edge():
    time = np.arange(0, 3e-9, 1e-12)
    signal = 0.2 + np.clip(time - 1e-9, 0, None) * 1e8          # 0.1 mV/ps from 1 ns
    slope, edge = rules.slope_at(time, signal, 0.22, 0.5e-9)
    assert slope == pytest.approx(1e8, rel=1e-3)
    assert edge == pytest.approx(1.2e-9, abs=1e-12)
    with pytest.raises(MeasureError):
        rules.slope_at(time, 0.4 - signal, 0.22, 0.5e-9)
    assert rules.jitter(1e-3, 1e8) == pytest.approx(10e-12)
    with pytest.raises(MeasureError):
        rules.jitter(1e-3, -1e8)


def test_flip_point_of_a_known_transfer():
    threshold = np.linspace(0.15, 0.25, 1001)
    hit = np.where(threshold < 0.2035, VDD, 0.0)
    assert rules.flip_point(threshold, hit, LEVEL) == pytest.approx(0.2035, abs=1e-4)
    with pytest.raises(MeasureError):
        rules.flip_point(threshold, VDD - hit, LEVEL)
    chatter = np.where((threshold < 0.2) | ((threshold > 0.21) & (threshold < 0.22)), VDD, 0.0)
    with pytest.raises(MeasureError):
        rules.flip_point(threshold, chatter, LEVEL)


def test_trip_point_takes_the_middle_of_the_last_bracket():
    threshold = np.array([0.15, 0.25, 0.2, 0.225, 0.2125, 0.20625, 0.203125, 0.2046875])
    hit = np.where(threshold < 0.2035, VDD, 0.0)
    assert rules.trip_point(threshold, hit, LEVEL, 2e-3) == pytest.approx((0.203125 + 0.2046875) / 2)
    with pytest.raises(MeasureError):
        rules.trip_point(threshold, hit, LEVEL, 1e-3)
    with pytest.raises(MeasureError):
        rules.trip_point(threshold, VDD - hit, LEVEL, 2e-3)
    with pytest.raises(MeasureError):
        rules.trip_point(threshold, np.full_like(threshold, VDD), LEVEL, 2e-3)


def test_nonlinearity_picks_the_worst_in_either_order():
    charges = np.array([2, 5, 11, 20, 30]) * 1e-15
    linear = charges * 5e12
    assert rules.nonlinearity(charges, linear) == pytest.approx(0, abs=1e-9)
    compressed = linear * np.array([1.0, 1.0, 1.0, 0.98, 0.94])
    assert rules.nonlinearity(charges, compressed) == pytest.approx(6.0)
    expanded = linear * np.array([1.06, 1.02, 1.0, 1.0, 1.0])
    assert rules.nonlinearity(charges, expanded) == pytest.approx(6.0)
    assert rules.nonlinearity(charges[::-1], compressed[::-1]) == pytest.approx(6.0)
    with pytest.raises(MeasureError):
        rules.nonlinearity(charges[[0, 1, 3]], linear[[0, 1, 3]])


def test_false_and_missed_hits_are_counted(fine_time):
    starts = [200e-9, 600e-9]
    hit = logic_wave(fine_time, [(201e-9, 202e-9), (400e-9, 420e-9)])
    assert rules.false_and_missed(fine_time, hit, starts, LEVEL) == (1, 1)
    hit = logic_wave(fine_time, [(201e-9, 202e-9), (601e-9, 602e-9)])
    assert rules.false_and_missed(fine_time, hit, starts, LEVEL) == (0, 0)


# ----------------------------------------------------------------------------
# EN edges
# ----------------------------------------------------------------------------

US = 1e-6
NS = 1e-9
# EN and HIT edges are 50 ps long, so a time between crossings is 50 ps short of the one between edge starts
POWERDOWN_STARTS = [0.3 * US, 1.2 * US, 1.9 * US, 2.0997 * US, 2.6 * US]
ENABLE_LOW = [(0.5 * US, 0.7 * US), (1.2003 * US, 1.4 * US), (1.9008 * US, 2.1 * US)]


def powerdown_waves(highs):
    time = np.arange(0, 2.63 * US, 50e-12)
    enable = VDD - logic_wave(time, ENABLE_LOW)
    return time, logic_wave(time, highs), enable


def test_enable_edges_of_a_clean_powerdown():
    highs = [(0.3 * US + 1 * NS, 0.3 * US + 2 * NS), (1.9 * US + 0.6 * NS, 1.9 * US + 1.0 * NS),
             (2.6 * US + 1 * NS, 2.6 * US + 2 * NS)]
    time, hit, enable = powerdown_waves(highs)
    false, rises, high = rules.enable_edges(time, hit, enable, POWERDOWN_STARTS, LEVEL)
    assert (false, rises) == (0, 1)
    assert high == pytest.approx(0.15 * NS, abs=0.01 * NS)


@pytest.mark.parametrize("first, second, longest", [(3.3, 0.5, 2.95), (0.5, 3.3, 2.45)])
def test_enable_edges_take_the_longest_high_in_either_order(first, second, longest):
    highs = [(1.2 * US + 0.2 * NS, 1.2 * US + first * NS), (1.9 * US + 0.6 * NS, 1.9 * US + second * NS)]
    time, hit, enable = powerdown_waves(highs)
    _, _, high = rules.enable_edges(time, hit, enable, POWERDOWN_STARTS, LEVEL)
    assert high == pytest.approx(longest * NS, abs=0.01 * NS)


def test_enable_edges_count_a_pulse_at_power_down_and_a_second_rise():
    time, hit, enable = powerdown_waves([(0.5 * US + 1.16 * NS, 0.5 * US + 1.99 * NS)])
    assert rules.enable_edges(time, hit, enable, POWERDOWN_STARTS, LEVEL)[0] == 1
    time, hit, enable = powerdown_waves([(1.9 * US + 0.6 * NS, 1.9 * US + 1.0 * NS),
                                         (1.9 * US + 1.5 * NS, 1.9 * US + 2.0 * NS)])
    assert rules.enable_edges(time, hit, enable, POWERDOWN_STARTS, LEVEL)[1] == 2


def test_enable_edges_refuse_a_run_without_the_cases():
    time, hit, enable = powerdown_waves([(1.9 * US + 0.6 * NS, 2.2 * US)])
    with pytest.raises(MeasureError):
        rules.enable_edges(time, hit, enable, POWERDOWN_STARTS, LEVEL)
    time, hit, enable = powerdown_waves([])
    with pytest.raises(MeasureError):
        rules.enable_edges(time, hit, enable, [0.3 * US, 2.6 * US], LEVEL)
