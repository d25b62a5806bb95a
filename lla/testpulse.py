# ============================================================================
# testpulse.py    Test-pulse bench: CINJ charge, hits and CAL edges
# ============================================================================
"""Command bench for signoff: python3 -m lla.testpulse benches/testpulse.sp [--calibration].

The injection capacitor's current is read inside the kit's MIM subcircuit and on the extracted
capacitors beside it, whose names the extracted netlist gives, so the deck is written from here
with those names filled in.
"""

import argparse
import os
import re
import sys

import numpy as np

from . import rules
from .spice import deck_body, signoff_run, simulate
from .post import show
from .waveform import MeasureError, column, crossings, pulse_starts, read_table, value_at, window

FULL_STOP        = 4.7e-6
CALIBRATION_STOP = 230e-9        # the sensor pulse and the test pulse at rest, no more
CHARGE_WINDOW    = (-1e-9, 20e-9)  # the charges are integrated over this round the first CAL rise
CAUSE_GROUP      = 5e-9          # causes this close answer with one HIT


def injection_paths(netlist_text):
    """The capacitances that couple IN to the injection side inside the inject cell, as ngspice
    current vectors with the sign that makes each the current drawn out of IN: the MIM
    capacitor on IN (its c1 element) and, in an extracted cell, its fringe and any other
    capacitor from IN to a net other than the supplies."""
    match = re.search(r"^\.subckt\s+inject\b.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise MeasureError("the netlist holds no inject cell")
    mims, couplings = [], []
    for line in match[0].splitlines():
        words = line.split()
        if len(words) < 4 or "IN" not in words[1:3]:
            continue
        sign = 1 if words[1] == "IN" else -1
        other = words[2] if sign == 1 else words[1]
        if words[3].lower() == "sky130_fd_pr__cap_mim_m3_1":
            mims.append((f"@c.xdut.xopen.xinject.{words[0].lower()}.c1[i]", sign))
        elif words[0][0] in "cC" and other not in ("VSS", "VDD"):
            couplings.append((f"@c.xdut.xopen.xinject.{words[0].lower()}[i]", sign))
    if len(mims) != 1:
        raise MeasureError(f"the inject cell holds {len(mims)} MIM capacitors on IN, not one")
    return mims + couplings


def causes(time, sensor, cal, level):
    """Sensor pulse starts and CAL rises, the second of two within CAUSE_GROUP dropped."""
    events = sorted(pulse_starts(time, sensor) + list(crossings(time, cal, level, "rise")))
    grouped = []
    for event in events:
        if not grouped or event - grouped[-1] > CAUSE_GROUP:
            grouped.append(event)
    return grouped


def edge_faults(time, hit, events, level):
    """HIT rises that answer no cause, more than one rise for a cause, and causes with none."""
    rises = crossings(time, hit, level, "rise")
    false = sum(1 for rise in rises if not any(event <= rise <= event + rules.HIT_WINDOW for event in events))
    extra = sum(max(len(rules.rises_between(time, hit, level, event, event + rules.RELEASE)) - 1, 0) for event in events)
    missed = sum(1 for event in events if not rules.rises_between(time, hit, level, event, event + rules.HIT_WINDOW))
    return false, extra, missed


def timing(time, hit, start, level):
    """Arrival and width of the first HIT pulse after start."""
    rise, fall = rules.over_threshold(time, hit, level, start)
    if rise is None or fall is None:
        return None, None
    return rise - start, fall - rise


def judge(table, vdd, cinj_drawn, calibration):
    time, out = column(table, "time"), column(table, "hit_out")
    sensor, cal = column(table, "sensor"), column(table, "cal_in")
    level = vdd / 2
    sensor_starts = pulse_starts(time, sensor)
    cal_rises = list(crossings(time, cal, level, "rise"))
    if not sensor_starts or not cal_rises:
        raise MeasureError("the test-pulse run holds no sensor pulse or no CAL rise")
    first_sensor, first_rise = sensor_starts[0], cal_rises[0]
    if first_rise < first_sensor + rules.RELEASE:
        raise MeasureError("the first CAL rise does not come after the first sensor pulse has ended")

    # Sensor pulse and test pulse at rest
    sensor_good, sensor_arrival = rules.hit_correct(time, out, first_sensor, level, quiet_from=time[0])
    pulse_good, pulse_arrival = rules.hit_correct(time, out, first_rise, level, quiet_from=first_sensor + rules.RELEASE)
    show("sensor_correct", int(sensor_good))
    show("tp_correct", int(pulse_good))
    if sensor_good and pulse_good:
        show("sensor_arrival_ps", sensor_arrival * 1e12)
        show("tp_arrival_ps", pulse_arrival * 1e12)
        show("calibrated_arrival_ps", (sensor_arrival - pulse_arrival) * 1e12)
    if calibration:
        return

    # Injected charge against a kit MIM of CINJ's drawn size stepped by VCAL
    start, stop = first_rise + CHARGE_WINDOW[0], first_rise + CHARGE_WINDOW[1]
    inside, current = window(time, column(table, "cinj_current"), start, stop)
    injected = np.trapezoid(current, inside)
    inside, current = window(time, column(table, "ref_current"), start, stop)
    reference = np.trapezoid(current, inside)
    if not reference > 0:
        raise MeasureError("the reference MIM takes no charge")
    vcal = value_at(time, column(table, "vcal_in"), first_rise)
    show("tp_charge_fc", injected * 1e15)
    show("reference_charge_fc", reference * 1e15)
    show("cinj_drawn_vcal_fc", cinj_drawn * vcal * 1e15)
    show("tp_charge_error_pct", abs(injected / reference - 1) * 100)

    # Walk of the test pulse beside the sensor's, for the record
    for name, start in (("sensor", first_sensor), ("tp", first_rise)):
        arrival, width = timing(time, out, start, level)
        if arrival is not None:
            show(f"{name}_tot_ns", width * 1e9)

    # Every CAL edge at rest and in flight
    if len(cal_rises) != 2 or len(crossings(time, cal, level, "fall")) != 2 or len(sensor_starts) != 3:
        raise MeasureError("the test-pulse run does not hold two CAL pulses and three sensor pulses")
    false, extra, missed = edge_faults(time, out, causes(time, sensor, cal, level), level)
    show("false_edges", false + extra)
    show("missed_hits", missed)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lla.testpulse")
    parser.add_argument("deck")
    parser.add_argument("--calibration", action="store_true", help="the sensor pulse and one test pulse at rest only")
    arguments = parser.parse_args(argv)
    try:
        bench = signoff_run()
        with open(bench.netlist) as handle:
            paths = injection_paths(handle.read())
        body = deck_body(arguments.deck)
        drawn = re.search(r"cinj_drawn=(\S+?)f\b", body)
        if not drawn:
            raise MeasureError("the deck sets no cinj_drawn in fF")
        stop = CALIBRATION_STOP if arguments.calibration else FULL_STOP
        current = " + ".join(f"{sign} * {path}" for path, sign in paths)
        body = (body.replace("CINJ_SAVES", " ".join(path for path, _ in paths))
                .replace("CINJ_CURRENT", current).replace("STOP_TIME", f"{stop:.6g}"))
        overrides = f".param speed={bench.speed}"
        if os.environ.get("SIGNOFF_CHARGE"):
            overrides += f"\n.param charge={float(os.environ['SIGNOFF_CHARGE']):g}"
        simulate(bench.folder, "testpulse", "test-pulse bench", bench.header, bench.netlist, body, overrides)
        table_path = bench.folder / "testpulse.txt"
        if not table_path.exists():
            raise MeasureError("the run wrote no testpulse.txt")
        judge(read_table(table_path), bench.vdd, float(drawn[1]) * 1e-15, arguments.calibration)
    except (MeasureError, OSError) as error:
        print(f"Error: testpulse: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
