# ============================================================================
# conftest.py    Shared builders of synthetic bench waveforms
# ============================================================================

import os
import sys
from pathlib import Path

# One thread for numpy and scipy, set before they load: on a machine busy with simulations,
# their thread pool waits far longer than it gains
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402
import pytest  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

VDD = 1.8


def logic_wave(time, highs, vdd=VDD, edge=50e-12):
    """A HIT-like signal that is high within each (start, stop) pair, with linear edges."""
    value = np.zeros_like(time)
    for start, stop in highs:
        value = np.maximum(value, np.clip((time - start) / edge, 0, 1) * np.clip((stop - time) / edge, 0, 1))
    return value * vdd


def triangle_train(time, starts, peak=15e-6, rise=455e-12, fall=1010e-12):
    """Sensor current: triangles of the given peak that start at each time."""
    current = np.zeros_like(time)
    for start in starts:
        up = (time - start) / rise
        down = 1 - (time - start - rise) / fall
        current += peak * np.clip(np.minimum(up, down), 0, None) * ((time >= start) & (time <= start + rise + fall))
    return current


def printed(capsys):
    """The 'name = number' lines that a post printed, as a dict."""
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(f"{name:>16}" for name in names)]
    lines += [" ".join(f"{value: .9e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


@pytest.fixture
def fine_time():
    return np.arange(0, 1.2e-6, 10e-12)
