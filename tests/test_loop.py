# ============================================================================
# test_loop.py    Double-injection loop gain and phase margin
# ============================================================================

import shutil
import subprocess

import numpy as np
import pytest

from lla import loop
from lla.waveform import MeasureError, read_table


def two_pole(frequency, gain=40.0, first=50e6, second=2e9):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def probe_runs(amplifier, source, load):
    """Both injection runs for a loop with a Thevenin side (gain, impedance) and a load side."""
    denominator = source + (1 + amplifier) * load
    v_in = load / denominator
    v_fb = v_in - 1
    v_joined = source * load / denominator
    i_probe = (1 + amplifier) * v_joined / source
    return v_in, v_fb, i_probe


def analytic_margin(frequency, gain):
    magnitude = np.abs(gain)
    index = np.nonzero(magnitude < 1)[0][0]
    fine = np.logspace(np.log10(frequency[index - 1]), np.log10(frequency[index]), 20001)
    return fine, index


def test_double_injection_recovers_the_loop_gain():
    frequency = np.logspace(4, 11, 701)
    s = 2j * np.pi * frequency
    amplifier = two_pole(frequency)
    source = 300.0 + 0 * s
    load = 1 / (1 / 20e3 + s * 200e-15)
    true = amplifier * load / (source + load)
    assert loop.loop_gain(*probe_runs(amplifier, source, load)) == pytest.approx(true, rel=1e-9)


def test_phase_margin_of_known_two_pole_loops():
    frequency = np.logspace(4, 11, 2001)
    for second, expected in ((2e9, None), (20e9, None)):
        gain = two_pole(frequency, second=second)
        # The margin from the closed form, at the exact unity crossing.
        unity = 50e6 * np.sqrt(40.0)
        for _ in range(50):
            unity = 50e6 * np.sqrt(40.0 ** 2 / (1 + (unity / second) ** 2) - 1)
        expected = 180 - np.degrees(np.arctan(unity / 50e6) + np.arctan(unity / second))
        margin, found = loop.phase_margin(frequency, gain)
        assert margin == pytest.approx(expected, abs=0.3)
        assert found == pytest.approx(unity, rel=0.01)


def test_a_lower_margin_is_reported_lower_whichever_comes_first():
    frequency = np.logspace(4, 11, 2001)
    wide = loop.phase_margin(frequency, two_pole(frequency, second=20e9))[0]
    narrow = loop.phase_margin(frequency, two_pole(frequency, second=1e9))[0]
    assert narrow < wide - 20


def test_loops_that_cannot_give_a_margin_fail():
    frequency = np.logspace(4, 11, 701)
    with pytest.raises(MeasureError):
        loop.phase_margin(frequency, 0.5 * two_pole(frequency) / 40)
    with pytest.raises(MeasureError):
        loop.phase_margin(frequency, -two_pole(frequency))
    with pytest.raises(MeasureError):
        loop.phase_margin(frequency, np.full(len(frequency), 10.0 + 0j))


PROBE_DECK = """probe test: inverting amplifier with a bilateral feedback network
.param gain=40
e1 drive 0 {control} 0 {-gain}
ro drive out 1k
co out 0 0.5p
rf out fb 5k
cf out fb 20f
cin in 0 200f
rin in 0 50k
{probe}
.control
set wr_singlescale
set wr_vecnames
{runs}
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_the_probe_matches_the_return_ratio_in_ngspice(tmp_path):
    probe_lines = "vprobe in fb dc 0 ac 0\niprobe 0 in dc 0 ac 0"
    runs = ("alter @vprobe[acmag]=1\nac dec 40 1e5 1e11\nlet v_in = v(in)\nlet v_fb = v(fb)\nwrdata voltage.txt v_in v_fb\n"
            "alter @vprobe[acmag]=0\nalter @iprobe[acmag]=1\nac dec 40 1e5 1e11\nlet i_probe = i(vprobe)\nwrdata current.txt i_probe")
    (tmp_path / "probe.sp").write_text(PROBE_DECK.replace("{control}", "in").replace("{probe}", probe_lines).replace("{runs}", runs))
    # Return ratio: the amplifier driven from a test source, with the loop closed at the probe.
    closed = "vshort in fb 0\nvtest control 0 dc 0 ac 1"
    ratio_runs = "ac dec 40 1e5 1e11\nlet returned = -v(in)\nwrdata ratio.txt returned"
    (tmp_path / "ratio.sp").write_text(PROBE_DECK.replace("{control}", "control").replace("{probe}", closed).replace("{runs}", ratio_runs))
    for deck in ("probe.sp", "ratio.sp"):
        done = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, capture_output=True, text=True, timeout=60)
        assert done.returncode == 0, done.stdout + done.stderr
    voltage, current, ratio = (read_table(tmp_path / name) for name in ("voltage.txt", "current.txt", "ratio.txt"))
    frequency = voltage["frequency"].real
    gain = loop.loop_gain(voltage["v_in"], voltage["v_fb"], current["i_probe"])
    assert np.abs(gain - ratio["returned"]).max() / np.abs(ratio["returned"]).max() < 1e-3
    margin, _ = loop.phase_margin(frequency, gain)
    assert margin == pytest.approx(loop.phase_margin(frequency, ratio["returned"])[0], abs=0.2)
