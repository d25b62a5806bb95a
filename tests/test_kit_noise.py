# ============================================================================
# test_kit_noise.py    Poly resistor noise in .noise against 4kTR
# ============================================================================

import os
import subprocess

import numpy as np
import pytest

from lla.waveform import read_table

BOLTZMANN = 1.380649e-23

DECK = """lone resistor noise
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.options sparse
.temp 27
ibias 0 out dc 10u ac 1
xr out 0 0 sky130_fd_pr__res_high_po w=0.69 l=9.6
.control
op
let resistance = v(out) / 10u
print resistance
noise v(out) ibias lin 3 1e6 3e6
setplot noise1
let density = onoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise.txt density
.endc
.end
"""


def test_res_high_po_makes_its_thermal_noise(tmp_path):
    pdk = os.environ.get("PDK_ROOT")
    assert pdk and os.path.isdir(f"{pdk}/sky130A"), "PDK_ROOT must point at the kit"
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (tmp_path / "noise.sp").write_text(DECK.format(pdk=pdk))
    done = subprocess.run(["ngspice", "-b", "noise.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:]
    resistance = float(done.stdout.split("resistance = ")[1].split()[0])
    assert 4.5e3 < resistance < 5.5e3
    density = np.abs(read_table(tmp_path / "noise.txt")["density"])
    expected = np.sqrt(4 * BOLTZMANN * 300.15 * resistance)
    assert density == pytest.approx(np.full_like(density, expected), rel=0.03)
