# ============================================================================
# post.py    Figures of the channel benches from their wrdata tables
# ============================================================================
"""Run after a bench deck in its run folder: python3 -m lla.post BENCH [--dir D] [--vdd V]."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import loop, rules, walk_correction
from .waveform import (MeasureError, column, edges, longest_step, one_pulse, pulse_charges, pulse_starts, read_points,
                       read_table, supply, value_at, window)


def show(name, value):
    print(f"{name} = {value:.6g}")


# Widest bracket that the offset bench's search may end with
OFFSET_RESOLUTION = 0.25e-3


# Threshold over the FOUT baseline of a channel at the limits of the offset rows: VTH 20 mV over
# the baseline, less a mean offset of 2 mV and three times a sigma of 5 mV
WORST_THRESHOLD = 20e-3 - 2e-3 - 3 * 5e-3


def level_of(vdd):
    return vdd / 2


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def show_hit(time, out, fout, threshold, start, vdd):
    """Prints whether the pulse at start is hit correctly, FOUT's peak and overdrive, and the arrival."""
    correct, arrival = rules.hit_correct(time, out, start, level_of(vdd))
    baseline = value_at(time, fout, start)
    _, pulse = window(time, fout, start, start + rules.RELEASE)
    show("correct", int(correct))
    show("peak_mv", (pulse.max() - baseline) * 1e3)
    show("overdrive_mv", (pulse.max() - threshold) * 1e3)
    if arrival is not None:
        show("arrival_ns", arrival * 1e9)
    return correct


def hit(folder, vdd):
    table = read_table(folder / "hit.txt")
    time, out, fout = column(table, "time"), column(table, "hit_out"), column(table, "fout")
    start = one_pulse(time, column(table, "sensor"), "the hit bench")
    threshold = value_at(time, column(table, "vth_in"), start)
    correct = show_hit(time, out, fout, threshold, start, vdd)
    delay, tot_error = rules.discriminator_timing(time, out, fout, threshold, start, level_of(vdd))
    if correct and delay is not None:
        show("disc_delay_ps", delay * 1e12)
    if correct and tot_error is not None:
        show("tot_error_ns", tot_error * 1e9)


# The drawn channel's bench: its pulse charge and how far the threshold stands over the FOUT
# baseline that the deck read at the operating point
DRAWN_CHARGE     = 8e-15
DRAWN_OFFSET     = 20e-3
DRAWN_TOLERANCE  = 0.05


def drawn_hit(folder, vdd):
    table = read_table(folder / "drawn_hit.txt")
    time, out, fout = column(table, "time"), column(table, "hit_out"), column(table, "fout")
    threshold_line, sensor = column(table, "vth_in"), column(table, "sensor")
    start = one_pulse(time, sensor, "the drawn hit bench")

    # A pulse of another charge, or a threshold not set from FOUT (a probe of the wrong
    # node), would judge some other bench.
    charge = pulse_charges(time, sensor, [start])[0]
    if abs(charge - DRAWN_CHARGE) > DRAWN_TOLERANCE * DRAWN_CHARGE:
        raise MeasureError(f"the drawn hit bench's pulse holds {charge * 1e15:.3g} fC, not {DRAWN_CHARGE * 1e15:.3g}")
    baseline = value_at(time, fout, start)
    threshold = value_at(time, threshold_line, start)
    if abs(threshold - baseline - DRAWN_OFFSET) > DRAWN_OFFSET / 2:
        raise MeasureError(f"VTH stands {(threshold - baseline) * 1e3:.3g} mV over FOUT, "
                           f"not about {DRAWN_OFFSET * 1e3:.3g}")

    show_hit(time, out, fout, threshold, start, vdd)


def jitter(folder, vdd):
    noise = read_table(folder / "noise.txt")
    rms = rules.integrated_noise(column(noise, "frequency").real, np.abs(column(noise, "fout_density")))
    table = read_table(folder / "slope.txt")
    time = column(table, "time")
    start = one_pulse(time, column(table, "sensor"), "the jitter bench")
    threshold = value_at(time, column(table, "vth_in"), start)
    slope, edge = rules.slope_at(time, column(table, "fout"), threshold, start)
    show("noise_uv", rms * 1e6)
    show("slope_mv_per_ps", slope * 1e3 * 1e-12)
    show("crossing_ns", (edge - start) * 1e9)
    show("jitter_ps", rules.jitter(rms, slope) * 1e12)
    rate, zero_rate = rules.crossing_rate(column(noise, "frequency").real, np.abs(column(noise, "fout_density")), WORST_THRESHOLD)
    show("zero_rate_ghz", zero_rate * 1e-9)
    show("crossing_rate_hz", rate)


def loop_bench(folder, vdd):
    voltage = read_table(folder / "loop_voltage.txt")
    current = read_table(folder / "loop_current.txt")
    frequency = column(voltage, "frequency").real
    if len(frequency) != len(column(current, "frequency")) or np.any(np.abs(column(current, "frequency").real - frequency) > 1e-6 * frequency):
        raise MeasureError("the two injection runs have different frequencies")
    gain = loop.loop_gain(column(voltage, "v_in"), column(voltage, "v_fb"), column(current, "i_probe"))
    margin, unity = loop.phase_margin(frequency, gain)
    show("dc_gain_db", 20 * np.log10(abs(gain[0])))
    show("unity_ghz", unity * 1e-9)
    show("phase_margin_deg", margin)


# The slow ramp is followed by three EN dips, each with its pulse; the fast one stops after its first pulse
STARTUP_RAMPS = {"100us": ("startup.txt", 4), "10us": ("startup_10us.txt", 1)}


def startup_ramp(folder, name, vdd, pulses):
    """Hits and supply currents of one ramp of the startup bench, and HIT's rises before its first pulse."""
    table = read_table(folder / name)
    time, out, current = column(table, "time"), column(table, "hit_out"), -column(table, "supply_current")
    enable = column(table, "en_in")
    starts = pulse_starts(time, column(table, "sensor"))
    if len(starts) != pulses:
        raise MeasureError(f"{name} holds {len(starts)} pulses, not {pulses}")
    if enable.max() < 0.9 * vdd:
        raise MeasureError(f"EN never reaches the supply in {name}")
    if enable[0] > 0.1 * vdd:
        raise MeasureError(f"{name} starts with EN at {enable[0]:.3g} V, not from the foot of a ramp")
    verdicts = [rules.hit_correct(time, out, start, level_of(vdd))[0] for start in starts]
    # Each current is taken over the half microsecond before its pulse.
    currents = [rules.mean_current(time, current, start - 0.5e-6, start - 0.05e-6) for start in starts]
    early = rules.early_rises(time, out, level_of(vdd), starts[0])
    return verdicts, currents, early


def startup(folder, vdd):
    results = {ramp: startup_ramp(folder, name, vdd, pulses) for ramp, (name, pulses) in STARTUP_RAMPS.items()}
    verdicts, currents, _ = results["100us"]
    show("hits_correct", sum(verdicts))
    show("hits_correct_10us", sum(results["10us"][0]))
    show("early_rises", sum(early for _, _, early in results.values()))
    for ramp, (_, _, early) in results.items():
        show(f"early_rises_{ramp}", early)
    for name, amps in zip(("idd_ramp_ua", "idd_dip50_ua", "idd_dip200_ua", "idd_dip2u_ua"), currents):
        show(name, amps * 1e6)
    ratio = rules.startup_ratio(currents[0], currents[3], all(verdicts))
    if ratio is not None:
        show("ratio", ratio)


def offset(folder, vdd):
    points = read_points(folder / "offset.txt", ["vth_in", "hit_out", "fout"])
    if len(points["vth_in"]) < 10:
        raise MeasureError(f"the trip-point search holds {len(points['vth_in'])} points, not ten or more")
    flip = rules.trip_point(points["vth_in"], points["hit_out"], level_of(vdd), OFFSET_RESOLUTION)
    baseline = float(np.median(points["fout"]))
    show("flip_v", flip)
    show("offset_mv", (flip - baseline) * 1e3)


def linearity(folder, vdd):
    table = read_table(folder / "linearity.txt")
    time, fout, sensor = column(table, "time"), column(table, "fout"), column(table, "sensor")
    starts = pulse_starts(time, sensor)
    charges = pulse_charges(time, sensor, starts)
    peaks = []
    for start in starts:
        _, pulse = window(time, fout, start, start + rules.RELEASE)
        peaks.append(pulse.max() - value_at(time, fout, start))
    for charge, peak in zip(charges, peaks):
        show(f"peak_{round(charge * 1e15)}fc_mv", peak * 1e3)
    show("nonlinearity_pct", rules.nonlinearity(charges, peaks))


# Pulses up to 45 fC are the walk train, whose correction is fitted on the charges of
# walk_correction.CALIBRATION_FC and judged on the others. Larger pulses are the large charges,
# each of which must give one HIT edge.
LARGEST_WALK_FC = 45
RESOLUTION_FC = 11
WALK_SPAN_FC = (8, 40)
SLOPE_SPAN = 10e-12
EDGE_STEP  = 10e-12       # longest time step allowed round a timed HIT edge


def nominal_charges(charges):
    """Charges in fC to two figures, failing on a pulse that is not within 2% of such a charge."""
    nominal = []
    for charge in charges:
        whole = round(float(f"{charge * 1e15:.2g}"))
        if whole < 1 or abs(charge * 1e15 - whole) > 0.02 * whole:
            raise MeasureError(f"a pulse of {charge * 1e15:.3g} fC is not a charge of two figures in fC")
        nominal.append(whole)
    if len(set(nominal)) != len(nominal):
        raise MeasureError("two pulses of the train carry the same charge")
    return nominal


def walk(folder, vdd):
    """Hits, arrivals and widths over the walk train, the correction from the width, and the large charges."""
    table = read_table(folder / "walk.txt")
    time, out, sensor = column(table, "time"), column(table, "hit_out"), column(table, "sensor")
    fout, threshold = column(table, "fout"), column(table, "vth_in")
    starts = pulse_starts(time, sensor)
    charges = nominal_charges(pulse_charges(time, sensor, starts))
    train = [(start, charge) for start, charge in zip(starts, charges) if charge <= LARGEST_WALK_FC]
    large = [(start, charge) for start, charge in zip(starts, charges) if charge > LARGEST_WALK_FC]
    if len(train) < 2:
        raise MeasureError(f"the walk bench holds {len(train)} pulses up to {LARGEST_WALK_FC} fC, not two or more")
    level = level_of(vdd)

    # Walk train
    arrivals, widths, correct = {}, {}, 0
    for index, (start, charge) in enumerate(train):
        quiet_from = time[0] if index == 0 else train[index - 1][0] + rules.RELEASE
        good, arrival = rules.hit_correct(time, out, start, level, quiet_from=quiet_from)
        correct += int(good)
        show(f"correct_{charge}fc", int(good))
        rise, fall = rules.over_threshold(time, out, level, start)
        if good and fall is not None:
            for edge in (rise, fall):
                step = longest_step(time, edge - 20e-12, edge + 20e-12)
                if step > EDGE_STEP:
                    raise MeasureError(f"HIT's edge at {charge} fC lies on a step of {step * 1e12:.3g} ps, outside the step grid")
            arrivals[charge], widths[charge] = arrival, fall - rise
            show(f"arrival_{charge}fc_ns", arrival * 1e9)
            show(f"tot_{charge}fc_ns", (fall - rise) * 1e9)
    show("hits_correct", correct)
    if all(charge in arrivals for charge in WALK_SPAN_FC):
        show("walk_ps", (arrivals[WALK_SPAN_FC[0]] - arrivals[WALK_SPAN_FC[1]]) * 1e12)

    # Correction fitted on the calibration charges and judged on the others
    fitted = [charge for _, charge in train if charge in walk_correction.CALIBRATION_FC]
    held_out = [charge for _, charge in train if charge not in walk_correction.CALIBRATION_FC]
    if all(charge in arrivals for _, charge in train) and held_out:
        correction = walk_correction.fit([widths[q] for q in fitted], [arrivals[q] for q in fitted])
        show("raw_walk_ps", np.ptp([arrivals[q] for q in held_out]) * 1e12)
        show("residual_walk_ps", walk_correction.residual_walk(
            correction, [widths[q] for q in held_out], [arrivals[q] for q in held_out]) * 1e12)

        # Resolution at 11 fC: FOUT noise over its slopes where it rises and falls through VTH
        if RESOLUTION_FC in arrivals:
            noise = read_table(folder / "noise.txt")
            rms = rules.integrated_noise(column(noise, "frequency").real, np.abs(column(noise, "fout_density")))
            start = dict((charge, start) for start, charge in train)[RESOLUTION_FC]
            vth = value_at(time, threshold, start)
            rising, _ = rules.slope_at(time, fout, vth, start, "rise", SLOPE_SPAN)
            falling, _ = rules.slope_at(time, fout, vth, start, "fall", SLOPE_SPAN)
            arrival_jitter, width_jitter = rules.jitter(rms, rising), rules.jitter(rms, -falling)
            slope = walk_correction.slope(correction, widths[RESOLUTION_FC])
            resolution = walk_correction.corrected_resolution(arrival_jitter, width_jitter, slope)
            show("arrival_jitter_ps", arrival_jitter * 1e12)
            show("tot_jitter_ps", width_jitter * 1e12)
            show("walk_slope", slope)
            show("corrected_resolution_ps", resolution * 1e12)
            show("resolution_ratio", resolution / arrival_jitter)

    # Large charges: one HIT edge each, and HIT low again before the next pulse
    if large:
        single = 0
        for index, (start, charge) in enumerate(large):
            stop = large[index + 1][0] if index + 1 < len(large) else time[-1]
            rises = rules.rises_between(time, out, level, start, stop)
            low_again = value_at(time, out, stop) < level
            show(f"rises_{charge}fc", len(rises))
            single += int(len(rises) == 1 and low_again)
        show("large_single_hits", single)


def mode(folder, vdd):
    """Hits across SPEED edges with EN high, pulses in flight at the edges, and when FAST switches."""
    table = read_table(folder / "mode.txt")
    time, out = column(table, "time"), column(table, "hit_out")
    starts = pulse_starts(time, column(table, "sensor"))
    speed_edges = edges(time, column(table, "speed_in"), level_of(vdd))
    if len(speed_edges) != 2:
        raise MeasureError(f"SPEED changes {len(speed_edges)} times in the mode bench, not twice")
    flight = [start for start in starts if any(0 <= edge - start <= rules.FLIGHT for edge in speed_edges)]
    settled = [start for start in starts if start not in flight]
    if len(flight) != 2 or len(settled) < 2:
        raise MeasureError(f"the mode bench holds {len(flight)} pulses in flight at a SPEED edge and {len(settled)} others")
    false_hits, _ = rules.false_and_missed(time, out, starts, level_of(vdd))
    _, missed = rules.false_and_missed(time, out, settled, level_of(vdd))
    flight_rises = max(len(rules.rises_between(time, out, level_of(vdd), start, start + rules.RELEASE)) for start in flight)
    show("false_hits", false_hits)
    show("missed_hits", missed)
    show("flight_rises", flight_rises)
    show("fast_switched_armed", rules.switched_while_high(time, column(table, "fast"), column(table, "arm"), level_of(vdd)))


def powerdown(folder, vdd):
    """EN edges at rest and with pulses in flight, and the hits away from every EN edge."""
    table = read_table(folder / "powerdown.txt")
    time, out, enable = column(table, "time"), column(table, "hit_out"), column(table, "en_in")
    starts = pulse_starts(time, column(table, "sensor"))
    false_edges, flight_rises, high_after = rules.enable_edges(time, out, enable, starts, level_of(vdd))
    enable_edges = edges(time, enable, level_of(vdd))
    quiet = [start for start in starts if not any(start - 0.4e-6 <= edge <= start + rules.RELEASE for edge in enable_edges)]
    if len(quiet) < 2:
        raise MeasureError(f"the powerdown bench holds {len(quiet)} pulses away from EN edges, not two")
    correct = sum(rules.hit_correct(time, out, start, level_of(vdd), quiet_from=max(start - 0.4e-6, time[0]))[0]
                  for start in quiet)
    show("false_edges", false_edges)
    show("flight_rises", flight_rises)
    show("high_after_fall_ns", high_after * 1e9)
    show("hits_correct", correct)


ARM_LAGS = ("-0.2n", "0", "0.3n", "0.6n")
RUNT     = 1e-9


def arm(folder, vdd):
    """Shortest ARM pulse and HIT runts when SPEED changes near the end of SETTLE with a pulse over VTH."""
    widths, runts = [], 0
    for lag in ARM_LAGS:
        table = read_table(folder / f"arm_{lag}.txt")
        time, armed, out = column(table, "time"), column(table, "arm"), column(table, "hit_out")
        fout, threshold = column(table, "fout"), column(table, "vth_in")
        for rise, width in rules.high_pulses(time, armed, level_of(vdd)):
            _, over = window(time, fout - threshold, rise, rise + width)
            if over.max() <= 0:
                raise MeasureError(f"FOUT is not over VTH during the ARM pulse of the run with lag {lag}, so the case is not exercised")
            widths.append(width)
        runts += sum(1 for _, width in rules.high_pulses(time, out, level_of(vdd)) if width < RUNT)
    if widths:
        show("arm_pulse_ns", min(widths) * 1e9)
    show("hit_runts", runts)


BLOCKS = ("bias", "tia", "follower", "disc", "wake", "inject")


def noise_share(folder, vdd):
    """Share of each block in the FOUT noise power, from ngspice's integrated noise of every device."""
    path = folder / "noise_devices.txt"
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            if line.strip():
                raise MeasureError(f"{path}: unreadable line {line.strip()[:60]!r}")
            continue
        try:
            values[match[1]] = float(match[2])
        except ValueError:
            raise MeasureError(f"{path}: {match[2]!r} is not a number") from None
    total = values.get("onoise_total")
    if not total or not total > 0:
        raise MeasureError(f"{path} has no total output noise")
    # A device's own total, not its parts (id, 1overf, thermal and so on)
    devices = {name: value for name, value in values.items()
               if re.fullmatch(r"onoise_total\.m\.\S+\.msky130_fd_pr__\w+", name)
               or re.fullmatch(r"onoise_total_r\.\S+\.r(body|head)", name)}
    power = sum(value ** 2 for value in devices.values())
    if abs(power / total ** 2 - 1) > 0.02:
        raise MeasureError(f"the devices' noise adds up to {power ** 0.5:.4g} V, not the total {total:.4g} V")
    shares = dict.fromkeys(BLOCKS, 0.0)
    for name, value in devices.items():
        block = re.search(r"\.xopen\.x(\w+?)\.", name)
        if block and block[1] in shares:
            shares[block[1]] += value ** 2 / total ** 2 * 100
    show("noise_uv", total * 1e6)
    for block, share in shares.items():
        show(f"{block}_share_pct", share)


BENCHES = {"arm": arm, "hit": hit, "drawn_hit": drawn_hit, "jitter": jitter, "loop": loop_bench, "startup": startup,
           "offset": offset, "linearity": linearity, "mode": mode, "powerdown": powerdown, "walk": walk, "noise": noise_share}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lla.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"))
    arguments = parser.parse_args(argv)
    try:
        if not arguments.dir:
            raise MeasureError("no run folder: give --dir or SIGNOFF_DIR")
        BENCHES[arguments.bench](Path(arguments.dir), supply(arguments.vdd))
    except MeasureError as error:
        print(f"Error: {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
