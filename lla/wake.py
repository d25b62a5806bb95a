# ============================================================================
# wake.py    Wake-up bench: train, settled and quiet runs of wake.sp
# ============================================================================
"""Command bench for signoff: python3 -m lla.wake benches/wake.sp.

The quiet run needs the train's result for the time of its one pulse, so the three runs of the
plain deck are driven from here rather than from one ngspice control block.
"""

import argparse
import sys

from . import rules
from .spice import deck_body, signoff_run, simulate
from .waveform import MeasureError, column, pulse_starts, read_table

PERIOD      = 25e-9
ENABLE_AT   = 20e-9
TRAIN_SPAN  = 1.5e-6
SHORT_SLOTS = 20                         # first train; the long one only if it shows no wake time
QUIET_TRIES = 4
TOLERANCE   = {0: 60e-12, 1: 30e-12}     # the mode's jitter limit
SETTLED     = 6                          # pulses in the settled run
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lla.wake")
    parser.add_argument("deck")
    arguments = parser.parse_args(argv)
    try:
        bench = signoff_run()
        folder, vdd, speed = bench.folder, bench.vdd, bench.speed
        level, tolerance = vdd / 2, TOLERANCE[speed]
        body = deck_body(arguments.deck)
        stop = ENABLE_AT + TRAIN_SPAN + 0.8 * PERIOD
        common = {"speed": speed, "en_at": ENABLE_AT, "period": PERIOD, "stop": stop}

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

        # Woken train of SHORT_SLOTS slots, then over the whole span only if that one shows no wake time
        short_stop = ENABLE_AT + SHORT_SLOTS * PERIOD + 0.8 * PERIOD
        for name, train_stop in (("train", short_stop), ("train_long", stop)):
            train = simulate(name, awake=0, first_pulse=PERIOD, stop=train_stop)
            starts = train_starts(train, train_stop)
            if max(abs(a - b) for a, b in zip(others, starts)) > 5e-12:
                raise MeasureError("the settled and woken trains have different pulses")
            arrivals = [arrival] * len(starts)
            results = rules.slot_results(column(train, "time"), column(train, "hit_out"), starts, level, ENABLE_AT, arrivals, tolerance)
            woken = rules.wake_time(results, starts, ENABLE_AT)
            if woken is not None:
                break
        print(f"train_slots = {len(results)}")
        print(f"slots_correct = {sum(results)}")
        if woken is None:
            print("the woken train does not end in ten correct slots, so there is no wake time", file=sys.stderr)
            return 0
        print(f"train_wake_ns = {woken * 1e9:.6g}")

        # Quiet runs: no pulse until the wake time, then one
        first = round(woken / PERIOD) - 1
        for attempt in range(QUIET_TRIES):
            slot = first + attempt
            if slot >= len(starts):
                break
            quiet = simulate(f"quiet{attempt}", awake=0, first_pulse=(slot + 1) * PERIOD, period=1,
                             stop=starts[slot] + 2 * rules.RELEASE)
            time, out = column(quiet, "time"), column(quiet, "hit_out")
            pulse = starts[slot]
            found = pulse_starts(time, column(quiet, "sensor"))
            if len(found) != 1 or abs(found[0] - pulse) > 5e-12:
                raise MeasureError(f"the quiet run does not hold one pulse at {pulse * 1e9:.1f} ns")
            correct, arrival = rules.hit_correct(time, out, pulse, level, quiet_from=ENABLE_AT)
            if correct and abs(arrival - arrivals[slot]) <= tolerance and all(results[slot:]):
                print(f"quiet_runs = {attempt + 1}")
                print(f"wake_ns = {(pulse - ENABLE_AT) * 1e9:.6g}")
                return 0
        print(f"no quiet run from slot {first} on gives a correct first hit, so there is no wake time", file=sys.stderr)
        return 0
    except MeasureError as error:
        print(f"Error: wake: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
