# ============================================================================
# model_bench.py    Channel model fitted to block simulations, then held to the channel
# ============================================================================
"""Command bench for signoff: python3 -m lla.model_bench [--front].

With --front, only step 1 runs and the fitted front end is printed. In full, at the corner and
mode that signoff sets:
  1. model_ac.sp     AC and .noise of the TIA and follower in the channel: Z_T, A_F, noise density
  2. model_disc.sp   the discriminator behind the real follower, fed the model's TOUT pulses at
                     8 to 140 mV over VTH: its offset (trip-point search of VTH) and its rise and
                     fall delays against overdrive
  3. model_channel.sp the whole channel at 11 fC, against the model's FOUT peak, arrival, width
                     and jitter
and prints the fitted parameters, the comparison, the model's jitter and walk over charge, and its
walk after the correction from HIT's width.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import rules
from .model import REFERENCE_CHARGE, THRESHOLD, Channel, corrected_walk
from .model_fit import fit_delay, fit_one_pole, fit_two_pole
from .spice import deck_body, printed, signoff_run, simulate
from .waveform import MeasureError, column, one_pulse, read_points, read_table, value_at, window

BENCHES = Path(__file__).resolve().parent.parent / "benches"
TRAIN_OVERDRIVES = (8, 14, 25, 45, 80, 140)      # mV over VTH by the model's gain, as 8 to 40 fC give at tt
TRAIN_PERIOD = 12e-9
TRAIN_FIRST = 5e-9
TRAIN_STOP = 77e-9                                # the tran of model_disc.sp
PWL_STEP = 10e-12                                 # over the edge and peak: every point is a time step
PWL_FINE = 2.5e-9                                 # past HIT's rise and FOUT's fall of every pulse
PWL_TAIL_STEP = 100e-12                           # over the tail
TABLE_CHARGES = (2, 4, 8, 11, 20, 40)             # fC, the model's jitter and walk
CURVE_CHARGES = np.arange(2, 40.5, 0.5)           # fC, model_curve.txt for the datasheet
CORRECTION_CHARGES = np.arange(6, 40.5, 0.5)      # fC, model_correction.txt: the walk bench's span
CHANNEL_PULSE = 2e-9                              # pulse start in model_channel.sp
OFFSET_RESOLUTION = 0.2e-3                        # widest bracket of the VTH search in model_disc.sp


def show(name, value):
    print(f"{name} = {value:.6g}")


# ----------------------------------------------------------------------------
# Fits of the block simulations
# ----------------------------------------------------------------------------

def front_end(folder, log):
    """The model's TIA, follower and noise from the AC and .noise tables."""
    ac = read_table(folder / "model_ac.txt")
    frequency, tout, fout = column(ac, "frequency").real, column(ac, "tout"), column(ac, "fout")
    (r_t, f0, q), tia_error = fit_two_pole(frequency, tout)
    (a_f, f_f), follower_error = fit_one_pole(frequency, fout / tout)
    noise = read_table(folder / "model_noise.txt")
    channel = Channel(r_t, f0, q, a_f, f_f, baseline=printed(log, "fout_rest"),
                      noise_frequency=column(noise, "frequency").real,
                      noise_density=np.abs(column(noise, "fout_density")))
    return channel, printed(log, "tout_rest"), tia_error, follower_error


def train_charges(channel):
    """Charges whose FOUT peaks, by the model's gain, stand TRAIN_OVERDRIVES over VTH.

    The train follows the gain of the corner, and of a faulty TIA, so that its pulses span the
    disc's overdrives wherever the front end puts them.
    """
    return [REFERENCE_CHARGE * (THRESHOLD + overdrive * 1e-3) / channel.peak(REFERENCE_CHARGE) for overdrive in TRAIN_OVERDRIVES]


def pulse_source(channel, tout_rest):
    """The vtout source of model_disc.sp: the model's TOUT pulse at each charge of the train."""
    times, values = [0.0], [tout_rest]
    charges = train_charges(channel)
    for index, charge in enumerate(charges):
        start = TRAIN_FIRST + index * TRAIN_PERIOD
        time, pulse = channel.tout_pulse(charge, span=TRAIN_PERIOD - 1e-9, step=PWL_STEP)
        keep = (time <= PWL_FINE) | (np.round(time / PWL_TAIL_STEP, 6) % 1 == 0)
        times += list(start + time[keep]) + [start + TRAIN_PERIOD - 0.5e-9]
        values += list(tout_rest + pulse[keep]) + [tout_rest]
    if times[-1] > TRAIN_STOP:
        raise MeasureError("the pulse train is longer than the run of model_disc.sp")
    points = "\n".join(f"+ {time:.6e} {value:.6f}" for time, value in zip(times, values))
    listed = ", ".join(f"{charge * 1e15:.3g}" for charge in charges)
    return f"* TOUT pulses of the channel model at {listed} fC, written by lla.model_bench\nvtout tout_drive 0 PWL(\n{points} )\n"


def discriminator(folder, vdd):
    """Offset from the VTH search, then the rise and fall delays against overdrive from the train.

    The offset is the VTH at which HIT flips with FOUT at rest, less the rest level, from a
    trip-point search as in the offset bench. The rise delay runs from FOUT rising through the
    firing level (VTH less the offset) to HIT rising through half the supply, the fall delay from
    FOUT falling back through that level to HIT falling through half the supply. The overdrive is
    FOUT's peak over the firing level. Returns the offset and the (overdrives, delays) of each edge.
    """
    search = read_points(folder / "model_offset.txt", ["vth_in", "hit_out", "fout"])
    flip = rules.trip_point(search["vth_in"], search["hit_out"], vdd / 2, OFFSET_RESOLUTION)
    offset = flip - float(np.median(search["fout"]))
    table = read_table(folder / "model_disc.txt")
    time, hit, fout = column(table, "time"), column(table, "hit_out"), column(table, "fout")
    level = float(np.median(column(table, "vth_in"))) - offset
    rises, falls = ([], []), ([], [])
    for index in range(len(TRAIN_OVERDRIVES)):
        start = TRAIN_FIRST + index * TRAIN_PERIOD
        # Each pulse alone, so that one that does not fire borrows no edge from the next
        inside = (time >= start) & (time <= start + TRAIN_PERIOD)
        overdrive = fout[inside].max() - level
        fout_rise, fout_fall = rules.over_threshold(time[inside], fout[inside], level, start)
        hit_rise, hit_fall = rules.over_threshold(time[inside], hit[inside], vdd / 2, start)
        if None in (fout_rise, hit_rise) or hit_rise <= fout_rise:
            continue
        rises[0].append(overdrive)
        rises[1].append(hit_rise - fout_rise)
        if None not in (fout_fall, hit_fall) and hit_fall > fout_fall:
            falls[0].append(overdrive)
            falls[1].append(hit_fall - fout_fall)
    return offset, rises, falls


def channel_run(folder, vdd):
    """FOUT peak over its rest level, HIT arrival and width, and the slope at VTH of the one 11 fC pulse."""
    table = read_table(folder / "model_channel.txt")
    time, fout, hit = column(table, "time"), column(table, "fout"), column(table, "hit_out")
    start = one_pulse(time, column(table, "sensor"), "the channel run")
    baseline, threshold = value_at(time, fout, start), value_at(time, column(table, "vth_in"), start)
    _, pulse = window(time, fout, start, start + 6e-9)
    slope, _ = rules.slope_at(time, fout, threshold, start)
    hit_rise, hit_fall = rules.over_threshold(time, hit, vdd / 2, start)
    if hit_rise is None:
        raise MeasureError("HIT does not rise in the channel run at 11 fC")
    if hit_fall is None:
        raise MeasureError("HIT does not fall again in the channel run at 11 fC")
    return pulse.max() - baseline, hit_rise - start, hit_fall - hit_rise, slope


def write_curve(path, channel, latest):
    """The model's jitter and walk from 2 to 40 fC, where it fires, as a table for the curves."""
    lines = ["charge_fc jitter_ps walk_ps"]
    for charge in CURVE_CHARGES:
        arrival, jitter = channel.arrival(charge * 1e-15), channel.jitter(charge * 1e-15)
        if arrival is not None and jitter is not None:
            lines.append(f"{charge:g} {jitter * 1e12:.6g} {(arrival - latest) * 1e12:.6g}")
    path.write_text("\n".join(lines) + "\n")


def write_correction(path, channel, walk):
    """The model's width and corrected arrival over the walk bench's span, as a table for the curves."""
    lines = ["charge_fc tot_ns corrected_ps"]
    for charge in CORRECTION_CHARGES:
        arrival, width = channel.arrival(charge * 1e-15), channel.width(charge * 1e-15)
        lines.append(f"{charge:g} {width * 1e9:.6g} {(arrival - walk(width)) * 1e12:.6g}")
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# The bench
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="lla.model_bench")
    parser.add_argument("--front", action="store_true", help="fit the TIA and follower alone")
    arguments = parser.parse_args(argv)
    try:
        bench = signoff_run()
        folder, vdd = bench.folder, bench.vdd
        mode = f".param speed={bench.speed}"

        def run(name, extra=""):
            return simulate(folder, name, f"model bench, {name}", bench.header, bench.netlist, deck_body(BENCHES / f"{name}.sp"), f"{mode}\n{extra}")

        # 1. The TIA and follower
        channel, tout_rest, tia_error, follower_error = front_end(folder, run("model_ac"))
        show("tia_kohm", channel.r_t * 1e-3)
        show("tia_f0_mhz", channel.f0 * 1e-6)
        show("tia_q", channel.q)
        show("tia_fit_error_pct", tia_error * 100)
        show("follower_gain", channel.a_f)
        show("follower_pole_ghz", channel.f_f * 1e-9)
        show("follower_fit_error_pct", follower_error * 100)
        show("noise_uv", channel.noise() * 1e6)
        if arguments.front:
            return 0

        # 2. The discriminator
        (folder / "model_pulses.spice").write_text(pulse_source(channel, tout_rest))
        run("model_disc")
        channel.offset, rises, falls = discriminator(folder, vdd)
        channel.delay, delay_error = fit_delay(*rises)
        channel.fall_delay, fall_error = fit_delay(*falls, signed=True)
        show("disc_offset_mv", channel.offset * 1e3)
        show("disc_delay_t0_ps", channel.delay[0] * 1e12)
        show("disc_delay_k_ps", channel.delay[1] * 1e12 * 1e-3 ** -channel.delay[2])   # ps at 1 mV
        show("disc_delay_n", channel.delay[2])
        show("disc_delay_fit_error_ps", delay_error * 1e12)
        show("disc_fall_t0_ps", channel.fall_delay[0] * 1e12)
        show("disc_fall_k_ps", channel.fall_delay[1] * 1e12 * 1e-3 ** -channel.fall_delay[2])
        show("disc_fall_n", channel.fall_delay[2])
        show("disc_fall_fit_error_ps", fall_error * 1e12)
        show("min_charge_fc", channel.min_charge() * 1e15)

        # 3. The whole channel at 11 fC
        run("model_channel", f".param t_pulse={CHANNEL_PULSE}")
        peak, arrival, width, slope = channel_run(folder, vdd)
        model_peak = channel.peak(REFERENCE_CHARGE)
        show("channel_peak_mv", peak * 1e3)
        show("model_peak_mv", model_peak * 1e3)
        show("peak_error_pct", abs(model_peak - peak) / peak * 100)
        show("channel_arrival_ns", arrival * 1e9)
        show("channel_tot_ns", width * 1e9)
        show("channel_jitter_ps", rules.jitter(channel.noise(), slope) * 1e12)
        if channel.arrival(REFERENCE_CHARGE) is None or channel.jitter(REFERENCE_CHARGE) is None:
            print("the model gives no HIT at 11 fC, where the channel fires", file=sys.stderr)
        else:
            show("model_arrival_ns", channel.arrival(REFERENCE_CHARGE) * 1e9)
            show("tot_11fc_ns", channel.width(REFERENCE_CHARGE) * 1e9)
            show("model_jitter_ps", channel.jitter(REFERENCE_CHARGE) * 1e12)

        # The model over charge; walk is the arrival less that at 40 fC
        latest = channel.arrival(TABLE_CHARGES[-1] * 1e-15)
        for charge in TABLE_CHARGES:
            arrival, jitter = channel.arrival(charge * 1e-15), channel.jitter(charge * 1e-15)
            if arrival is None:
                print(f"the model gives no HIT at {charge} fC (below {channel.min_charge() * 1e15:.3g} fC)", file=sys.stderr)
                continue
            show(f"model_walk_{charge}fc_ps", (arrival - latest) * 1e12)
            if jitter is None:
                print(f"at {charge} fC FOUT fires the disc below VTH and does not reach VTH, so the model gives no jitter", file=sys.stderr)
                continue
            show(f"model_jitter_{charge}fc_ps", jitter * 1e12)
        write_curve(folder / "model_curve.txt", channel, latest)

        # Walk corrected from the width, fitted and judged on the walk bench's charges
        correction = corrected_walk(channel)
        if correction is None:
            print(f"the model gives no HIT below {channel.min_charge() * 1e15:.3g} fC, so no walk correction over the walk train", file=sys.stderr)
        else:
            show("raw_walk_ps", correction.raw * 1e12)
            show("residual_walk_ps", correction.residual * 1e12)
            write_correction(folder / "model_correction.txt", channel, correction.walk)
        return 0
    except MeasureError as error:
        print(f"Error: model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
