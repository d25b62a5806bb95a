# ============================================================================
# test_post.py    Post scripts on written tables, good and bad
# ============================================================================

import numpy as np
import pytest

from conftest import VDD, logic_wave, printed, triangle_train, write_table
from lla import post


def hit_table(folder, highs, pulse=1.1e-6):
    time = np.arange(0, 1.15e-6, 20e-12)
    fout = 0.2 + 0.055 * triangle_train(time, [pulse]) / 15e-6
    write_table(folder / "hit.txt", {"time": time, "hit_out": logic_wave(time, highs), "fout": fout,
                                     "vth_in": np.full_like(time, 0.22), "sensor": triangle_train(time, [pulse])})


def test_hit_post_prints_a_correct_hit(tmp_path, capsys):
    hit_table(tmp_path, [(1.1e-6 + 1.3e-9, 1.1e-6 + 2.5e-9)])
    assert post.main(["hit", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 0
    found = printed(capsys)
    assert found["correct"] == 1
    assert found["peak_mv"] == pytest.approx(55, abs=0.5)
    assert found["arrival_ns"] == pytest.approx(1.325, abs=0.02)
    assert found["overdrive_mv"] == pytest.approx(35, abs=0.5)


# FOUT is over 0.22 V from 165.5 ps to 1097.7 ps after the pulse start
@pytest.mark.parametrize("high_from, high_to, delay_ps, tot_error_ns", [
    (1.3e-9, 2.5e-9, 1325 - 165.5, 1.15 - 0.9322),
    (0.4e-9, 0.9e-9, 425 - 165.5, 0.45 - 0.9322),
])
def test_hit_post_times_the_discriminator(tmp_path, capsys, high_from, high_to, delay_ps, tot_error_ns):
    hit_table(tmp_path, [(1.1e-6 + high_from, 1.1e-6 + high_to)])
    assert post.main(["hit", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 0
    found = printed(capsys)
    assert found["disc_delay_ps"] == pytest.approx(delay_ps, abs=3)
    assert found["tot_error_ns"] == pytest.approx(tot_error_ns, abs=0.005)


def test_hit_post_prints_a_false_hit_as_incorrect(tmp_path, capsys):
    hit_table(tmp_path, [(0.5e-6, 0.5e-6 + 1e-9), (1.1e-6 + 1.3e-9, 1.1e-6 + 2.5e-9)])
    assert post.main(["hit", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 0
    assert printed(capsys)["correct"] == 0


def test_post_fails_on_missing_or_garbled_input(tmp_path, capsys):
    assert post.main(["hit", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 1
    (tmp_path / "hit.txt").write_text(" time hit_out fout sensor\n 0 0 0.2 0\n 1e-9 garbage 0.2 0\n")
    assert post.main(["hit", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 1
    hit_table(tmp_path, [])
    assert post.main(["hit", "--dir", str(tmp_path), "--vdd", "nothing"]) == 1
    assert post.main(["hit", "--vdd", str(VDD)]) == 1
    assert capsys.readouterr().out == ""


def test_hit_post_needs_exactly_one_pulse(tmp_path, capsys):
    time = np.arange(0, 1.15e-6, 20e-12)
    write_table(tmp_path / "hit.txt", {"time": time, "hit_out": 0 * time, "fout": 0.2 + 0 * time,
                                       "sensor": triangle_train(time, [0.5e-6, 1.1e-6])})
    assert post.main(["hit", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 1


def search_points(folder, flip, steps=10, baseline=0.2, flip_of=None):
    """A bisection of VTH round the baseline, as the offset bench writes it."""
    flip_of = flip_of or (lambda threshold: threshold < flip)
    low, high, lines = baseline - 0.03, baseline + 0.03, []
    for step in range(steps):
        point = low if step == 0 else high if step == 1 else (low + high) / 2
        hit = VDD if flip_of(point) else 0.0
        lines += [f" {'v-sweep':>16} {'vth_in':>16} {'hit_out':>16} {'fout':>16}",
                  f" {point: .9e} {point: .9e} {hit: .9e} {baseline: .9e}"]
        if step > 1:
            low, high = (point, high) if hit > VDD / 2 else (low, point)
    (folder / "offset.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("flip, offset_mv", [(0.20321, 3.21), (0.19679, -3.21)])
def test_offset_post_gives_the_flip_less_the_baseline(tmp_path, capsys, flip, offset_mv):
    search_points(tmp_path, flip)
    assert post.main(["offset", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 0
    assert printed(capsys)["offset_mv"] == pytest.approx(offset_mv, abs=0.12)


def test_offset_post_fails_on_a_search_that_did_not_close(tmp_path, capsys):
    search_points(tmp_path, 0.2032, steps=9)
    assert post.main(["offset", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 1
    search_points(tmp_path, 0.232)
    assert post.main(["offset", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 1


def test_offset_post_fails_on_a_transfer_that_flips_twice(tmp_path, capsys):
    search_points(tmp_path, 0.0, flip_of=lambda threshold: threshold < 0.2032 or 0.22 < threshold)
    assert post.main(["offset", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 1


def test_offset_post_fails_on_garbled_points(tmp_path, capsys):
    search_points(tmp_path, 0.2032)
    text = (tmp_path / "offset.txt").read_text().splitlines()
    (tmp_path / "offset.txt").write_text("\n".join(text[:-1]) + "\n")
    assert post.main(["offset", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 1
    (tmp_path / "offset.txt").write_text("\n".join(text[:-1] + [text[-1].replace("e-01", "e-0x")]) + "\n")
    assert post.main(["offset", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 1


STARTUP_FILES = {100e-6: "startup.txt", 10e-6: "startup_10us.txt"}


def startup_table(folder, ramp, early=(), missed=0, current=-1.5e-3):
    """One ramp of the startup bench: 10 ns steps over the ramp, 1 ns after it, EN following the supply.
    The slow ramp runs through its three EN dips, the fast one stops after its first pulse."""
    after = 7100 if ramp == 100e-6 else 1100
    time = np.concatenate((np.arange(round(ramp / 10e-9)) * 10e-9, ramp + np.arange(after) * 1e-9))
    starts = [ramp + offset for offset in (1.0e-6, 2.25e-6, 3.7e-6, 7.0e-6) if offset < after * 1e-9]
    hits = [(start + 1.5e-9, start + 3e-9) for start in starts[missed:]]
    table = {"time": time, "hit_out": logic_wave(time, list(early) + hits), "en_in": np.clip(time / ramp, 0, 1) * VDD,
             "supply_current": np.full_like(time, current), "sensor": triangle_train(time, starts)}
    write_table(folder / STARTUP_FILES[ramp], table)
    return table


def run_startup(folder):
    return post.main(["startup", "--dir", str(folder), "--vdd", str(VDD)])


def test_startup_post_withholds_the_ratio_after_a_missed_hit(tmp_path, capsys):
    startup_table(tmp_path, 100e-6)
    startup_table(tmp_path, 10e-6)
    assert run_startup(tmp_path) == 0
    found = printed(capsys)
    assert found["ratio"] == pytest.approx(1.0) and found["hits_correct"] == 4 and found["hits_correct_10us"] == 1
    assert found["idd_ramp_ua"] == pytest.approx(1500) and found["early_rises"] == 0

    startup_table(tmp_path, 100e-6, missed=1)
    assert run_startup(tmp_path) == 0
    found = printed(capsys)
    assert "ratio" not in found and found["hits_correct"] == 3

    # A miss on the fast ramp alone leaves the ratio, which the slow ramp gives
    startup_table(tmp_path, 100e-6)
    startup_table(tmp_path, 10e-6, missed=1)
    assert run_startup(tmp_path) == 0
    found = printed(capsys)
    assert found["ratio"] == pytest.approx(1.0) and found["hits_correct_10us"] == 0


def test_startup_post_counts_early_rises_on_both_ramps(tmp_path, capsys):
    startup_table(tmp_path, 100e-6, early=[(58e-6, 58.2e-6)])
    startup_table(tmp_path, 10e-6, early=[(5.0e-6, 5.1e-6), (6.0e-6, 6.05e-6)])
    assert run_startup(tmp_path) == 0
    found = printed(capsys)
    assert found["early_rises"] == 3
    assert found["early_rises_100us"] == 1 and found["early_rises_10us"] == 2
    assert found["hits_correct"] == 4 and found["ratio"] == pytest.approx(1.0)

    startup_table(tmp_path, 100e-6, early=[(20e-6, 20.1e-6), (40e-6, 40.1e-6), (60e-6, 60.1e-6)])
    startup_table(tmp_path, 10e-6)
    assert run_startup(tmp_path) == 0
    found = printed(capsys)
    assert found["early_rises"] == 3 and found["early_rises_100us"] == 3 and found["early_rises_10us"] == 0


def test_startup_post_fails_on_missing_or_garbled_input(tmp_path, capsys):
    startup_table(tmp_path, 100e-6)
    assert run_startup(tmp_path) == 1
    (tmp_path / "startup_10us.txt").write_text(" time hit_out en_in supply_current sensor\n 0 0 0 0 0\n 1e-9 x 0 0 0\n")
    assert run_startup(tmp_path) == 1

    # EN held high from the start: the run holds no ramp
    table = startup_table(tmp_path, 10e-6)
    table["en_in"] = np.full_like(table["time"], VDD)
    write_table(tmp_path / "startup_10us.txt", table)
    assert run_startup(tmp_path) == 1

    # Two pulses where the fast ramp has one, and three where the slow one has four
    table = startup_table(tmp_path, 10e-6)
    table["sensor"] = triangle_train(table["time"], [11e-6, 11.05e-6])
    write_table(tmp_path / "startup_10us.txt", table)
    assert run_startup(tmp_path) == 1
    startup_table(tmp_path, 10e-6)
    table = startup_table(tmp_path, 100e-6)
    table["sensor"] = triangle_train(table["time"], [101e-6, 102.25e-6, 103.7e-6])
    write_table(tmp_path / "startup.txt", table)
    assert run_startup(tmp_path) == 1


def noise_devices(folder, bias=3e-4, tia=4e-4, parts=True, total=None, inject=0.0):
    rows = {
        "inoise_total": 7e-6,
        "onoise_total.m.xdut.xopen.xbias.xmt2.msky130_fd_pr__nfet_01v8": bias,
        "onoise_total.m.xdut.xopen.xtia.xm1.msky130_fd_pr__nfet_01v8": tia,
        "onoise_total_r.xdut.xopen.xtia.xr1.rbody": 0.0,
        "onoise_total_r.xdut.xopen.xinject.xr_hold.rbody": inject,
    }
    if parts:
        rows["onoise_total.m.xdut.xopen.xbias.xmt2.msky130_fd_pr__nfet_01v8.id"] = bias
        rows["onoise_total_r.xdut.xopen.xtia.xr1.rbody_thermal"] = 0.0
    rows["onoise_total"] = total if total is not None else (bias ** 2 + tia ** 2 + inject ** 2) ** 0.5
    (folder / "noise_devices.txt").write_text("".join(f"{name} = {value:.10e}\n" for name, value in rows.items()))


def jitter_tables(folder, density=20e-9):
    frequency = np.linspace(1e5, 1e10, 20001)
    write_table(folder / "noise.txt", {"frequency": frequency, "fout_density": np.full_like(frequency, density)})
    time = np.arange(0, 1.2e-6, 10e-12)
    pulse = 1.1e-6
    fout = 0.2 + np.clip(time - pulse, 0, 1e-9) * 50e6                  # 50 mV/ns from the pulse start
    write_table(folder / "slope.txt", {"time": time, "fout": fout, "vth_in": np.full_like(time, 0.22),
                                       "sensor": triangle_train(time, [pulse])})


def test_jitter_post_gives_noise_over_slope_and_rices_rate(tmp_path, capsys):
    jitter_tables(tmp_path)
    assert post.main(["jitter", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 0
    found = printed(capsys)
    rms = 20e-9 * np.sqrt(1e10 - 1e5)
    assert found["noise_uv"] == pytest.approx(rms * 1e6, rel=1e-3)
    assert found["slope_mv_per_ps"] == pytest.approx(0.05, rel=1e-3)
    assert found["jitter_ps"] == pytest.approx(rms / 50e6 * 1e12, rel=1e-3)
    assert found["zero_rate_ghz"] == pytest.approx(10 / np.sqrt(3), rel=1e-3)
    margin = 20e-3 - 2e-3 - 15e-3
    assert found["crossing_rate_hz"] == pytest.approx(1e10 / np.sqrt(3) * np.exp(-margin ** 2 / 2 / rms ** 2), rel=1e-2)


def test_jitter_post_fails_without_its_noise(tmp_path, capsys):
    jitter_tables(tmp_path)
    (tmp_path / "noise.txt").write_text("frequency fout_density\n1e5 garbled\n")
    assert post.main(["jitter", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 1
    (tmp_path / "noise.txt").unlink()
    assert post.main(["jitter", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 1


def test_noise_share_of_known_contributions(tmp_path, capsys):
    noise_devices(tmp_path)
    assert post.main(["noise", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 0
    found = printed(capsys)
    assert found["bias_share_pct"] == pytest.approx(36.0)
    assert found["tia_share_pct"] == pytest.approx(64.0)
    assert found["noise_uv"] == pytest.approx(500.0)
    assert found["inject_share_pct"] == 0
    noise_devices(tmp_path, bias=4e-4, tia=3e-4)
    assert post.main(["noise", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 0
    assert printed(capsys)["bias_share_pct"] == pytest.approx(64.0)
    noise_devices(tmp_path, bias=3e-4, tia=3e-4, inject=1e-4)
    assert post.main(["noise", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 0
    assert printed(capsys)["inject_share_pct"] == pytest.approx(100 / 19)


def test_noise_share_fails_on_bad_input(tmp_path, capsys):
    assert post.main(["noise", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 1
    noise_devices(tmp_path, total=1e-3)
    assert post.main(["noise", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 1
    noise_devices(tmp_path)
    with open(tmp_path / "noise_devices.txt", "a") as handle:
        handle.write("onoise_total.m.xdut.xopen.xdisc.xm1.msky130_fd_pr__pfet_01v8_lvt = garbage\n")
    assert post.main(["noise", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 1


WALK_FC  = (6, 7, 8, 10, 11, 13, 16, 20, 25, 30, 40)
LARGE_FC = (50, 100, 200, 400, 700, 1000)


def walk_arrival(charge):
    return 0.9e-9 + 2.4e-9 / charge


def walk_width(charge):
    return 4e-9 - 9e-9 / charge


def walk_table(folder, missed=(), split=(), noise=True, fine=5e-12):
    """A walk train whose arrival and width follow 1/Q, FOUT at 11 fC crossing 0.22 V at 50 and -12.5 mV/ns."""
    starts = [(100e-9 + 60e-9 * index, charge) for index, charge in enumerate(WALK_FC)]
    starts += [(1000e-9 + 100e-9 * index, charge) for index, charge in enumerate(LARGE_FC)]
    time = np.unique(np.round(np.concatenate([np.arange(0, 1.56e-6, 1e-9)]
                                             + [start + np.arange(0, 12e-9, fine) for start, _ in starts]), 14))
    sensor = sum(triangle_train(time, [start], peak=15e-6 * charge / 11) for start, charge in starts)
    highs = []
    for start, charge in starts:
        if charge in missed:
            continue
        rise = start + walk_arrival(min(charge, 40))
        fall = rise + walk_width(min(charge, 40))
        if charge in split:
            highs += [(rise - 25e-12, rise + 0.5e-9), (rise + 1.2e-9, fall + 25e-12)]
        else:
            highs.append((rise - 25e-12, fall + 25e-12))
    start_11 = starts[WALK_FC.index(11)][0]
    fout = 0.2 + np.interp(time, start_11 + np.array([0, 1, 5]) * 1e-9, [0, 0.05, 0], left=0, right=0)
    write_table(folder / "walk.txt", {"time": time, "hit_out": logic_wave(time, highs), "fout": fout,
                                      "vth_in": np.full_like(time, 0.22), "sensor": sensor})
    if noise:
        # 0.5 mV rms over 100 kHz to 10 GHz
        frequency = np.logspace(5, 10, 251)
        write_table(folder / "noise.txt", {"frequency": frequency,
                                           "fout_density": np.full_like(frequency, 0.5e-3 / np.sqrt(1e10 - 1e5))})


def test_walk_post_gives_hits_walk_and_correction(tmp_path, capsys):
    walk_table(tmp_path)
    assert post.main(["walk", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 0
    found = printed(capsys)
    assert found["hits_correct"] == 11
    assert found["correct_6fc"] == 1 and found["correct_8fc"] == 1
    assert found["arrival_8fc_ns"] == pytest.approx(1.2, abs=0.002)
    assert found["tot_40fc_ns"] == pytest.approx(3.775, abs=0.002)
    assert found["walk_ps"] == pytest.approx(2400 / 8 - 2400 / 40, abs=2)
    assert found["raw_walk_ps"] == pytest.approx(2400 / 7 - 2400 / 30, abs=2)
    assert found["residual_walk_ps"] < 2
    # 0.5 mV over 50 mV/ns and 12.5 mV/ns, and dw/dT = -2.4 / 9
    assert found["arrival_jitter_ps"] == pytest.approx(10, rel=0.02)
    assert found["tot_jitter_ps"] == pytest.approx(40, rel=0.02)
    assert found["walk_slope"] == pytest.approx(-2.4 / 9, rel=0.02)
    assert found["corrected_resolution_ps"] == pytest.approx(np.hypot(10, 40 * 2.4 / 9), rel=0.02)
    assert found["resolution_ratio"] == pytest.approx(np.hypot(10, 40 * 2.4 / 9) / 10, rel=0.02)
    assert found["large_single_hits"] == 6


def test_walk_post_counts_misses_and_split_large_hits(tmp_path, capsys):
    walk_table(tmp_path, missed=(10,), split=(400,))
    assert post.main(["walk", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 0
    found = printed(capsys)
    assert found["hits_correct"] == 10
    assert found["correct_10fc"] == 0 and found["correct_8fc"] == 1
    assert "residual_walk_ps" not in found and "resolution_ratio" not in found
    assert found["rises_400fc"] == 2
    assert found["large_single_hits"] == 5


def test_walk_post_fails_without_its_noise(tmp_path, capsys):
    walk_table(tmp_path, noise=False)
    assert post.main(["walk", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 1


def test_walk_post_fails_on_an_edge_off_the_step_grid(tmp_path, capsys):
    walk_table(tmp_path, fine=20e-12)
    assert post.main(["walk", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 1
    assert "outside the step grid" in capsys.readouterr().err


def test_arm_post_fails_on_a_missing_lag(tmp_path, capsys):
    assert post.main(["arm", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 1


def arm_tables(folder, arm_widths, hit_widths, over=True):
    time = np.arange(100e-9, 130e-9, 10e-12)
    for lag, arm_width, hit_width in zip(post.ARM_LAGS, arm_widths, hit_widths):
        hit = logic_wave(time, [(110e-9, 110e-9 + hit_width)] if hit_width else [])
        write_table(folder / f"arm_{lag}.txt", {"time": time, "arm": logic_wave(time, [(110e-9, 110e-9 + arm_width)]),
                                                "hit_out": hit, "fout": np.full_like(time, 0.25 if over else 0.2),
                                                "vth_in": np.full_like(time, 0.22)})


def test_arm_post_gives_the_shortest_arm_pulse_and_counts_runts(tmp_path, capsys):
    arm_tables(tmp_path, [2e-9, 3e-9, 3e-9, 3e-9], [None, 0.5e-9, 2e-9, None])
    assert post.main(["arm", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 0
    found = printed(capsys)
    assert found["arm_pulse_ns"] == pytest.approx(1.95, abs=0.01)
    assert found["hit_runts"] == 1
    arm_tables(tmp_path, [3e-9, 3e-9, 3e-9, 2e-9], [None, None, None, None])
    assert post.main(["arm", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 0
    found = printed(capsys)
    assert found["arm_pulse_ns"] == pytest.approx(1.95, abs=0.01)
    assert found["hit_runts"] == 0


def test_arm_post_fails_when_fout_is_not_over_vth(tmp_path, capsys):
    arm_tables(tmp_path, [2e-9, 3e-9, 3e-9, 3e-9], [None] * 4, over=False)
    assert post.main(["arm", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 1


def test_powerdown_post_counts_edges_and_hits(tmp_path, capsys):
    time = np.arange(0, 2.63e-6, 20e-12)
    starts = [0.3e-6, 1.2e-6, 1.9e-6, 2.0997e-6, 2.6e-6]
    enable = VDD - logic_wave(time, [(0.5e-6, 0.7e-6), (1.2003e-6, 1.4e-6), (1.9008e-6, 2.1e-6)])
    highs = [(0.3e-6 + 1e-9, 0.3e-6 + 2e-9), (1.9e-6 + 0.6e-9, 1.9e-6 + 1.1e-9), (2.6e-6 + 1e-9, 2.6e-6 + 2e-9)]
    table = {"time": time, "hit_out": logic_wave(time, highs), "en_in": enable, "sensor": triangle_train(time, starts)}
    write_table(tmp_path / "powerdown.txt", table)
    assert post.main(["powerdown", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 0
    found = printed(capsys)
    assert (found["false_edges"], found["flight_rises"], found["hits_correct"]) == (0, 1, 2)
    assert found["high_after_fall_ns"] == pytest.approx(0.25, abs=0.01)

    table["hit_out"] = logic_wave(time, highs[1:])
    write_table(tmp_path / "powerdown.txt", table)
    assert post.main(["powerdown", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 0
    assert printed(capsys)["hits_correct"] == 1

    del table["en_in"]
    write_table(tmp_path / "powerdown.txt", table)
    assert post.main(["powerdown", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 1


def mode_table(folder, highs, fast_edge=205e-9):
    time = np.arange(0, 1.5e-6, 20e-12)
    starts = [100e-9, 199.7e-9, 600e-9, 999.7e-9, 1400e-9]
    speed = logic_wave(time, [(-1e-9, 200e-9), (1000e-9, 1.6e-6)])
    armed = VDD - logic_wave(time, [(202.5e-9, 300e-9), (1002.5e-9, 1100e-9)])
    fast = logic_wave(time, [(-1e-9, fast_edge), (1005e-9, 1.6e-6)])
    write_table(folder / "mode.txt", {"time": time, "hit_out": logic_wave(time, highs), "sensor": triangle_train(time, starts),
                                      "speed_in": speed, "arm": armed, "fast": fast})


MODE_HITS = [(101e-9, 102e-9), (601e-9, 602e-9), (1401e-9, 1402e-9)]


def test_mode_post_counts_hits_flights_and_switching(tmp_path, capsys):
    mode_table(tmp_path, MODE_HITS + [(200.5e-9, 202.6e-9)])
    assert post.main(["mode", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 0
    found = printed(capsys)
    assert (found["false_hits"], found["missed_hits"], found["flight_rises"], found["fast_switched_armed"]) == (0, 0, 1, 0)

    mode_table(tmp_path, MODE_HITS[1:] + [(200.5e-9, 201e-9), (201.5e-9, 202.6e-9), (250e-9, 251e-9)], fast_edge=201e-9)
    assert post.main(["mode", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 0
    found = printed(capsys)
    assert (found["false_hits"], found["missed_hits"], found["flight_rises"], found["fast_switched_armed"]) == (1, 1, 2, 1)


def test_mode_post_fails_without_its_columns(tmp_path, capsys):
    time = np.arange(0, 1.5e-6, 20e-12)
    write_table(tmp_path / "mode.txt", {"time": time, "hit_out": 0 * time, "sensor": triangle_train(time, [100e-9, 600e-9])})
    assert post.main(["mode", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 1
