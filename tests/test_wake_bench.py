# ============================================================================
# test_wake_bench.py    Wake bench driver without simulation
# ============================================================================

from pathlib import Path

import pytest

from lla import wake
from lla.waveform import MeasureError

DECK = Path(__file__).resolve().parents[1] / "benches" / "wake.sp"


def test_deck_body_drops_the_title_and_end_and_anchors_includes():
    body = wake.deck_body(DECK)
    assert not body.startswith("wake:")
    assert ".end\n" not in body + "\n" and not body.rstrip().endswith(".end")
    include = next(line for line in body.splitlines() if line.startswith(".include"))
    assert str(DECK.parent / "fixture.spice") in include


def test_a_missing_deck_fails(tmp_path):
    with pytest.raises(MeasureError):
        wake.deck_body(tmp_path / "absent.sp")


def test_the_bench_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_SPEED", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert wake.main([str(DECK)]) == 1
    assert "wake_ns" not in capsys.readouterr().out


def test_the_step_grid_breaks_every_18_ps_over_its_span():
    line = wake.step_grid(45e-9, 25e-9)
    points = line[line.index("PWL(") + 4:line.index(" r=")].split()
    times = [float(word) for word in points[0::2]]
    gaps = [b - a for a, b in zip(times[:-2], times[1:-1])]
    assert times[-1] == pytest.approx(25e-9)
    assert min(gaps) == pytest.approx(18e-12, rel=1e-3) and max(gaps) == pytest.approx(18e-12, rel=1e-3)
    assert times[-2] == pytest.approx(1.7e-9, abs=18e-12)
    assert "td=4.5e-08" in line


def test_a_grid_longer_than_the_period_fails():
    with pytest.raises(MeasureError):
        wake.step_grid(45e-9, 1.5e-9)


@pytest.mark.parametrize("first", [0, 1, 3, 5, 6, 7, 12, 30, 39])
def test_the_search_finds_the_first_correct_slot(first):
    probed = []

    def correct(slot):
        probed.append(slot)
        return slot >= first

    assert wake.first_correct(correct) == first
    assert first in probed and (first == 0 or first - 1 in probed)
    assert len(probed) <= 12 and len(set(probed)) == len(probed)


def test_the_search_gives_nothing_when_no_slot_is_correct():
    probed = []
    assert wake.first_correct(lambda slot: probed.append(slot) or False) is None
    assert probed[-1] == wake.LAST_SLOT


def test_a_slot_next_to_the_guess_takes_two_runs():
    probed = []
    assert wake.first_correct(lambda slot: probed.append(slot) or slot >= wake.FIRST_GUESS + 1) == wake.FIRST_GUESS + 1
    assert probed == [wake.FIRST_GUESS, wake.FIRST_GUESS + 1]


def test_a_slot_just_under_the_guess_takes_two_runs():
    probed = []
    assert wake.first_correct(lambda slot: probed.append(slot) or slot >= wake.FIRST_GUESS) == wake.FIRST_GUESS
    assert probed == [wake.FIRST_GUESS, wake.FIRST_GUESS - 1]
