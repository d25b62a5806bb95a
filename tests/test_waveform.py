# ============================================================================
# test_waveform.py    Tables, edges and pulses
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from conftest import VDD, logic_wave, triangle_train, write_table
from lla.waveform import (MeasureError, average, crossings, edges, longest_step, pulse_charges, pulse_starts, read_table,
                          supply)


def test_crossings_of_a_ramp_tell_rise_from_fall():
    time = np.linspace(0, 4, 401)
    value = np.interp(time, [0, 1, 3, 4], [0, 1, -1, 0])
    assert crossings(time, value, 0.5, "rise") == pytest.approx([0.5])
    assert crossings(time, value, 0.5, "fall") == pytest.approx([1.5])
    assert crossings(time, value, -0.5, "rise") == pytest.approx([3.5])


def test_average_of_a_known_current():
    time = np.linspace(0, 2e-6, 2001)
    current = np.where(time < 1e-6, 1e-3, 3e-3)
    assert average(time, current, 1.2e-6, 1.8e-6) == pytest.approx(3e-3)
    assert average(time, current, 0, 2e-6) == pytest.approx(2e-3, rel=1e-2)


def test_pulse_starts_and_charge_of_an_eleven_femtocoulomb_triangle():
    time = np.arange(0, 200e-9, 5e-12)
    current = triangle_train(time, [20e-9, 120e-9])
    assert pulse_starts(time, current) == pytest.approx([20e-9, 120e-9], abs=10e-12)
    charges = pulse_charges(time, current, pulse_starts(time, current))
    assert charges == pytest.approx([10.99e-15, 10.99e-15], rel=5e-3)


def test_a_small_pulse_after_a_large_one_starts_at_its_own_corner():
    time = np.arange(0, 200e-9, 1e-12)
    current = triangle_train(time, [10e-9], peak=1.4e-3) + triangle_train(time, [110e-9], peak=8e-6)
    starts = pulse_starts(time, current)
    assert starts == pytest.approx([10e-9, 110e-9], abs=0.5e-12)
    current = triangle_train(time, [10e-9], peak=8e-6) + triangle_train(time, [110e-9], peak=1.4e-3)
    starts = pulse_starts(time, current)
    assert starts == pytest.approx([10e-9, 110e-9], abs=0.5e-12)


def test_longest_step_over_a_window():
    time = np.array([0, 10, 20, 25, 30, 60, 70.0]) * 1e-12
    assert longest_step(time, 21e-12, 29e-12) == pytest.approx(5e-12)
    assert longest_step(time, 21e-12, 31e-12) == pytest.approx(30e-12)
    assert longest_step(time, 0, 20e-12) == pytest.approx(10e-12)
    with pytest.raises(MeasureError):
        longest_step(time, 80e-12, 90e-12)


def test_table_joins_complex_columns(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency v(b) v(b) i(v1)\n 1e6 1.0 -0.5 2e-3\n 1e7 0.5 -0.25 1e-3\n 1e8 0.1 -0.1 0\n")
    table = read_table(path)
    assert table["v(b)"][0] == pytest.approx(1.0 - 0.5j)
    assert table["i(v1)"][1] == pytest.approx(1e-3)


CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("case", ["garbled_table.txt", "short_rows_table.txt", "nan_table.txt"])
def test_garbled_tables_fail(case):
    with pytest.raises(MeasureError):
        read_table(CASES / case)


def test_missing_and_backward_tables_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt")
    backwards = tmp_path / "backwards.txt"
    write_table(backwards, {"time": np.array([0, 2e-9, 1e-9]), "hit_out": np.zeros(3)})
    with pytest.raises(MeasureError):
        read_table(backwards)


def test_supply_must_be_a_voltage():
    assert supply("1.71") == pytest.approx(1.71)
    for bad in (None, "", "fast", "0", "nan"):
        with pytest.raises(MeasureError):
            supply(bad)


def test_edges_are_both_directions_in_time_order():
    time = np.arange(0, 10e-9, 10e-12)
    value = logic_wave(time, [(2e-9, 4e-9), (6e-9, 7e-9)])
    found = edges(time, value, VDD / 2)
    assert np.allclose(found, [2.025e-9, 3.975e-9, 6.025e-9, 6.975e-9], atol=2e-12)
