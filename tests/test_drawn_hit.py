# ============================================================================
# test_drawn_hit.py    Post of the drawn channel's hit bench
# ============================================================================

import numpy as np
import pytest

from conftest import VDD, logic_wave, printed, triangle_train, write_table
from lla import post

PULSE = 1.1e-6
PEAK  = 15e-6 * 8 / 11


def drawn_table(folder, highs, peak=PEAK, offset=0.02):
    time = np.arange(0, 1.15e-6, 20e-12)
    sensor = triangle_train(time, [PULSE], peak=peak)
    fout = 0.2 + 0.04 * sensor / PEAK
    write_table(folder / "drawn_hit.txt", {"time": time, "hit_out": logic_wave(time, highs), "fout": fout,
                                           "vth_in": np.full_like(time, 0.2 + offset), "sensor": sensor})


def run(folder):
    return post.main(["drawn_hit", "--dir", str(folder), "--vdd", str(VDD)])


def test_a_clean_hit_is_correct(tmp_path, capsys):
    drawn_table(tmp_path, [(PULSE + 1.3e-9, PULSE + 2.5e-9)])
    assert run(tmp_path) == 0
    found = printed(capsys)
    assert found["correct"] == 1
    assert found["peak_mv"] == pytest.approx(40, abs=0.5)
    assert found["overdrive_mv"] == pytest.approx(20, abs=0.5)
    assert found["arrival_ns"] == pytest.approx(1.325, abs=0.02)


# A dead channel gives no HIT, a broken one a HIT that chatters or stays high
@pytest.mark.parametrize("highs", [
    [],
    [(PULSE + 1.3e-9, PULSE + 2.0e-9), (PULSE + 3.0e-9, PULSE + 3.5e-9)],
    [(PULSE + 1.3e-9, PULSE + 40e-9)],
    [(0.6e-6, 0.6e-6 + 1e-9), (PULSE + 1.3e-9, PULSE + 2.5e-9)],
])
def test_a_missing_or_false_hit_is_not_correct(tmp_path, capsys, highs):
    drawn_table(tmp_path, highs)
    assert run(tmp_path) == 0
    found = printed(capsys)
    assert found["correct"] == 0
    if not highs:
        assert "arrival_ns" not in found


def test_missing_or_garbled_input_fails(tmp_path, capsys):
    assert run(tmp_path) == 1
    (tmp_path / "drawn_hit.txt").write_text(" time hit_out fout vth_in sensor\n 0 0 0.2 0.22 0\n 1e-9 garbage 0.2 0.22 0\n")
    assert run(tmp_path) == 1
    drawn_table(tmp_path, [(PULSE + 1.3e-9, PULSE + 2.5e-9)])
    assert post.main(["drawn_hit", "--dir", str(tmp_path), "--vdd", "nothing"]) == 1
    assert capsys.readouterr().out == ""


def test_another_charge_or_threshold_fails(tmp_path, capsys):
    drawn_table(tmp_path, [(PULSE + 1.3e-9, PULSE + 2.5e-9)], peak=15e-6)
    assert run(tmp_path) == 1
    drawn_table(tmp_path, [(PULSE + 1.3e-9, PULSE + 2.5e-9)], offset=0.2)
    assert run(tmp_path) == 1
    assert capsys.readouterr().out == ""
