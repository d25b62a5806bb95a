# ============================================================================
# test_testpulse.py    Test-pulse bench figures on written waves
# ============================================================================

import numpy as np
import pytest

from conftest import VDD, logic_wave, printed, triangle_train
from lla import testpulse
from lla.waveform import MeasureError

CINJ = 25.3e-15
VCAL = 11e-15 / CINJ

NETLIST = """
.subckt tia VDD VSS IN FB OUT
X0 IN OUT sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
.ends
.subckt inject VDD VSS IN CAL VCAL
X3 VSS INJ sky130_fd_pr__cap_mim_m3_1 w=18 l=18
X7 {first} {second} sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
X8 INJ PULL VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15
Cw3 IN VSS 2.0e-16
Cw4 inj IN 1.42e-15
Cw9 VCAL VSS 3.8e-16
.ends
"""


def test_injection_paths_are_the_mim_and_its_fringe_with_their_signs():
    assert testpulse.injection_paths(NETLIST.format(first="IN", second="INJ")) == [
        ("@c.xdut.xopen.xinject.x7.c1[i]", 1), ("@c.xdut.xopen.xinject.cw4[i]", -1)]
    assert testpulse.injection_paths(NETLIST.format(first="INJ", second="IN"))[0] == ("@c.xdut.xopen.xinject.x7.c1[i]", -1)


def test_injection_paths_fail_without_one_mim_on_in():
    with pytest.raises(MeasureError):
        testpulse.injection_paths(NETLIST.format(first="INJ", second="VSS"))
    with pytest.raises(MeasureError):
        testpulse.injection_paths(NETLIST.replace("X3 VSS INJ", "X3 IN INJ").format(first="IN", second="INJ"))
    with pytest.raises(MeasureError):
        testpulse.injection_paths(NETLIST.replace("inject", "other").format(first="IN", second="INJ"))


SENSOR = (100e-9, 4000e-9, 4100e-9)
CAL    = ((200e-9, 300e-9), (4001e-9, 4101e-9))
HITS   = {100e-9: (1.2e-9, 1.6e-9), 200e-9: (0.9e-9, 1.5e-9), 4000e-9: (1.0e-9, 2.0e-9), 4100e-9: (1.2e-9, 1.6e-9)}


def table(extra_highs=(), drop=(), charge=11e-15, cinj_sign=1):
    windows = [start - 2e-9 + np.arange(0, 32e-9, 5e-12) for start in (100e-9, 200e-9, 300e-9, 4000e-9, 4100e-9)]
    time = np.unique(np.round(np.concatenate([np.arange(0, 6.2e-6, 5e-9)] + windows), 14))
    highs = [(start + arrival - 25e-12, start + arrival + width + 25e-12)
             for start, (arrival, width) in HITS.items() if start not in drop] + list(extra_highs)
    cal = logic_wave(time, [(rise - 25e-12, fall + 25e-12) for rise, fall in CAL])
    # CINJ's current rises and decays over 50 ps after the first CAL rise and holds the given
    # charge; the reference takes 12.1 fC a little earlier
    after = np.clip(time - 200e-9, 0, None)
    current = cinj_sign * charge * after / 50e-12 ** 2 * np.exp(-after / 50e-12)
    before = np.clip(time - 199.9e-9, 0, None)
    reference = 1.1 * 11e-15 * before / 20e-12 ** 2 * np.exp(-before / 20e-12)
    return {"time": time, "hit_out": logic_wave(time, highs), "fout": np.full_like(time, 0.2),
            "vth_in": np.full_like(time, 0.22), "cal_in": cal, "vcal_in": np.full_like(time, VCAL),
            "sensor": triangle_train(time, SENSOR), "cinj_current": current, "ref_current": reference}


def test_a_clean_run_gives_its_hits_charge_and_no_false_edge(capsys):
    testpulse.judge(table(), VDD, CINJ, calibration=False)
    found = printed(capsys)
    assert found["sensor_correct"] == 1 and found["tp_correct"] == 1
    assert found["sensor_arrival_ps"] == pytest.approx(1200, abs=2)
    assert found["tp_arrival_ps"] == pytest.approx(900, abs=2)
    assert found["calibrated_arrival_ps"] == pytest.approx(300, abs=3)
    assert found["tp_charge_fc"] == pytest.approx(11, rel=0.01)
    assert found["reference_charge_fc"] == pytest.approx(12.1, rel=0.01)
    assert found["cinj_drawn_vcal_fc"] == pytest.approx(11, rel=1e-3)
    assert found["tp_charge_error_pct"] == pytest.approx(100 / 11, abs=0.5)
    assert found["sensor_tot_ns"] == pytest.approx(1.6, abs=0.003)
    assert found["tp_tot_ns"] == pytest.approx(1.5, abs=0.003)
    assert found["false_edges"] == 0 and found["missed_hits"] == 0


def test_half_the_charge_or_the_wrong_sign_is_a_charge_error(capsys):
    testpulse.judge(table(charge=12.1e-15 / 2), VDD, CINJ, calibration=False)
    assert printed(capsys)["tp_charge_error_pct"] == pytest.approx(50, abs=1)
    testpulse.judge(table(charge=12.1e-15 * 2), VDD, CINJ, calibration=False)
    assert printed(capsys)["tp_charge_error_pct"] == pytest.approx(100, abs=1)
    testpulse.judge(table(charge=12.1e-15, cinj_sign=-1), VDD, CINJ, calibration=False)
    assert printed(capsys)["tp_charge_error_pct"] == pytest.approx(200, abs=2)


def test_a_hit_on_the_return_edge_and_a_missed_flight_are_counted(capsys):
    testpulse.judge(table(extra_highs=[(305e-9, 306e-9)], drop=(4100e-9,)), VDD, CINJ, calibration=False)
    found = printed(capsys)
    assert found["false_edges"] == 1 and found["missed_hits"] == 1


def test_a_second_rise_for_one_pulse_is_a_false_edge(capsys):
    testpulse.judge(table(extra_highs=[(4000e-9 + 5e-9, 4000e-9 + 6e-9)]), VDD, CINJ, calibration=False)
    assert printed(capsys)["false_edges"] == 1


def test_the_calibration_run_gives_the_arrivals_alone(capsys):
    columns = table()
    inside = columns["time"] <= 230e-9
    testpulse.judge({name: value[inside] for name, value in columns.items()}, VDD, CINJ, calibration=True)
    found = printed(capsys)
    assert found["calibrated_arrival_ps"] == pytest.approx(300, abs=3)
    assert "false_edges" not in found


def test_a_missing_column_fails():
    columns = table()
    del columns["cinj_current"]
    with pytest.raises(MeasureError):
        testpulse.judge(columns, VDD, CINJ, calibration=False)
