# ============================================================================
# wake.py    Wake-up bench: train, settled and quiet runs of wake.sp
# ============================================================================
"""Command bench for signoff: python3 -m lla.wake benches/wake.sp.

The first correct slot is searched by runs that hold one pulse each, so the plain deck is driven
from here rather than from one ngspice control block.
"""

import argparse
import sys

from . import rules
from .spice import deck_body, signoff_run, simulate
from .waveform import MeasureError, column, pulse_starts, read_table

PERIOD      = 25e-9
ENABLE_AT   = 20e-9
LAST_SLOT   = 39                         # pulse 1 us after EN, the wake-up limit
FIRST_GUESS = 5                          # 150 ns, near the wake time of the drawn channel
TRAIN_SLOTS = 10                         # correct slots from the wake time on
TOLERANCE   = {0: 60e-12, 1: 30e-12}     # the mode's jitter limit
SETTLED     = 4                          # pulses in the settled run
GRID_STEP   = 18e-12                     # steps of 9.5 ps at most, see step_grid
GRID_SPAN   = 1.7e-9                     # from each pulse start, over the HIT edge


def step_grid(first, period, span=GRID_SPAN, step=GRID_STEP):
    """A source tied to nothing that puts a breakpoint every step over span from each pulse.

    ngspice has no maximum step for part of a run, and a run-wide one of 10 ps would take
    hours over the 1.5 us train. After each breakpoint ngspice restarts at a tenth of the gap
    and doubles, so an 18 ps gap holds the step to about 9.5 ps.
    """
    count = int(round(span / step))
    if not 0 < span < period:
        raise MeasureError(f"a grid of {span * 1e9:g} ns does not fit a period of {period * 1e9:g} ns")
    points = [f"{index * step:.4g} {index % 2}" for index in range(count + 1)] + [f"{period:.6g} 0"]
    return f"vgrid step_grid 0 PWL({' '.join(points)} r=0 td={first:.6g})"


def run(folder, name, body, header, netlist, parameters):
    overrides = "\n".join(f".param {key}={value}" for key, value in parameters.items())
    grid = step_grid(parameters["en_at"] + parameters["first_pulse"], parameters["period"])
    simulate(folder, name, f"wake bench, {name} run", header, netlist, body, f"{overrides}\n{grid}")
    table_path = folder / "wake.txt"
    if not table_path.exists():
        raise MeasureError(f"the {name} run wrote no wake.txt")
    return read_table(table_path.rename(folder / f"{name}.txt"))


def train_starts(table, stop):
    starts = pulse_starts(column(table, "time"), column(table, "sensor"))
    return [start for start in starts if start + rules.HIT_WINDOW <= stop]


def pulse_time(slot):
    return ENABLE_AT + (slot + 1) * PERIOD


def first_correct(correct, guess=FIRST_GUESS, last=LAST_SLOT):
    """Smallest slot in 0..last for which correct(slot) holds, taking correctness to last once
    reached. Probes the guess, then steps away from it by 1, 2, 4 and so on slots until the
    answer changes, and halves the span left. None if even the last slot is not correct."""
    guess = min(max(guess, 0), last)
    known_false, known_true, distance = -1, None, 1
    if correct(guess):
        known_true = guess
        while known_true > 0 and known_false < 0:
            probe = max(0, guess - distance)
            if correct(probe):
                known_true = probe
            else:
                known_false = probe
            distance *= 2
    else:
        known_false = guess
        while known_true is None:
            if known_false >= last:
                return None
            probe = min(last, guess + distance)
            if correct(probe):
                known_true = probe
            else:
                known_false = probe
            distance *= 2
    while known_true - known_false > 1:
        probe = (known_false + known_true) // 2
        if correct(probe):
            known_true = probe
        else:
            known_false = probe
    return known_true


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lla.wake")
    parser.add_argument("deck")
    arguments = parser.parse_args(argv)
    try:
        bench = signoff_run()
        folder, vdd, speed = bench.folder, bench.vdd, bench.speed
        level, tolerance = vdd / 2, TOLERANCE[speed]
        body = deck_body(arguments.deck)
        common = {"speed": speed, "en_at": ENABLE_AT, "period": PERIOD}

        def simulate(name, **parameters):
            return run(folder, name, body, bench.header, bench.netlist, common | parameters)

        # Settled train, short because every settled slot answers alike
        settled_stop = ENABLE_AT + SETTLED * PERIOD + 0.8 * PERIOD
        settled = simulate("settled", awake=1, first_pulse=PERIOD, stop=settled_stop)
        others = train_starts(settled, settled_stop)
        if len(others) != SETTLED:
            raise MeasureError(f"the settled run holds {len(others)} pulses, not {SETTLED}")
        answers = rules.settled_arrivals(column(settled, "time"), column(settled, "hit_out"), others, level)
        arrival = rules.settled_arrival(answers, tolerance)
        print(f"settled_arrival_ns = {arrival * 1e9:.6g}")

        def woken(name, slot, count):
            """Slot results of a run with no pulse from EN to the slot, then count pulses."""
            stop = pulse_time(slot + count - 1) + 0.8 * PERIOD
            period = PERIOD if count > 1 else 1
            table = simulate(name, awake=0, first_pulse=(slot + 1) * PERIOD, period=period, stop=stop)
            starts = train_starts(table, stop)
            expected = [pulse_time(slot + index) for index in range(count)]
            if len(starts) != count or max(abs(a - b) for a, b in zip(starts, expected)) > 5e-12:
                raise MeasureError(f"the {name} run does not hold {count} pulses from {expected[0] * 1e9:.1f} ns")
            return rules.slot_results(column(table, "time"), column(table, "hit_out"), starts, level, ENABLE_AT,
                                      [arrival] * count, tolerance)

        # First slot whose lone pulse is answered correctly, then a train from it
        probes = []

        def lone_pulse_correct(slot):
            probes.append(slot)
            return woken(f"quiet{len(probes) - 1}", slot, 1)[0]

        slot = first_correct(lone_pulse_correct)
        print(f"quiet_runs = {len(probes)}")
        if slot is None:
            print(f"no lone pulse up to {pulse_time(LAST_SLOT) * 1e9 - ENABLE_AT * 1e9:.0f} ns after EN is answered "
                  "correctly, so there is no wake time", file=sys.stderr)
            return 0
        results = woken("train", slot, TRAIN_SLOTS)
        print(f"train_slots = {len(results)}")
        print(f"slots_correct = {sum(results)}")
        if not all(results):
            print(f"the train from slot {slot} holds a wrong slot, so there is no wake time", file=sys.stderr)
            return 0
        print(f"wake_ns = {(pulse_time(slot) - ENABLE_AT) * 1e9:.6g}")
        return 0
    except MeasureError as error:
        print(f"Error: wake: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
