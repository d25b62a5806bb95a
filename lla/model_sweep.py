# ============================================================================
# model_sweep.py    Tables of the channel model beside the transistor points
# ============================================================================
"""python3 -m lla.model_sweep MODEL_RUN POINTS_RUN WALK_RUN OUT.rst

MODEL_RUN is the --out of `signoff sim ... model` at the corners, POINTS_RUN that of
`signoff sim ... hit jitter --at charge=8,11,40` and WALK_RUN that of `signoff sim ... walk`.
Every figure is read from the 'name = number' lines that the benches printed in their run folders.
"""

import re
import sys
import textwrap
from pathlib import Path

from .datasheet import source_of
from .walk_correction import CALIBRATION_FC, HELD_OUT_FC
from .waveform import MeasureError

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
MODES = {1: "fast", 0: "slow"}
MODEL_CHARGES = (2, 4, 8, 11, 20, 40)
POINT_CHARGES = (8, 11, 40)
CONFIG = "signoff/channel.toml"
COMMAND = """signoff sim signoff/channel.toml model --corner tt,ss_cold,ss_hot,ff_hot --out build/model-sweep
signoff sim signoff/channel.toml hit jitter --corner tt,ss_cold,ss_hot,ff_hot --at charge=8,11,40 --out build/model-points
signoff sim signoff/channel.toml walk --corner tt,ss_cold,ss_hot,ff_hot --out build/model-walk
python3 -m lla.model_sweep build/model-sweep build/model-points build/model-walk doc/model_sweep.rst"""
FITTED = (("tia_kohm", "Z_T (kOhm)"), ("tia_f0_mhz", "f0 (MHz)"), ("tia_q", "Q"), ("follower_gain", "A_F"),
          ("follower_pole_ghz", "f_F (GHz)"), ("noise_uv", "noise (uV)"), ("disc_offset_mv", "V_os (mV)"),
          ("min_charge_fc", "Q_min (fC)"), ("peak_error_pct", "peak error (%)"))


def figures(path):
    """The 'name = number' lines of a run's log. A missing log or an unreadable number raises."""
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    found = {}
    for name, value in re.findall(r"^\s*(\w+)\s*=\s*(\S+)\s*$", path.read_text(errors="replace"), re.M):
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: {name} = {value!r} is not a number") from None
    return found


def need(table, name, where):
    if name not in table:
        raise MeasureError(f"{where} printed no {name}")
    return table[name]


def model_figures(run, corner, speed):
    return figures(Path(run) / "spec" / "model" / f"{corner}_speed_{speed}" / "command.log")


def point_figures(run, bench, corner, charge, speed):
    return figures(Path(run) / "spec" / bench / f"{corner}_charge_{float(charge)}_speed_{speed}" / "post.log")


def walk_figures(run, corner, speed):
    return figures(Path(run) / "spec" / "walk" / f"{corner}_speed_{speed}" / "post.log")


def walk_row(model, walk, where):
    """Raw walk, residual walk and width at 11 fC, each of the model beside the walk bench's.

    A figure left out reads as -- only where its reason was printed too: the model's smallest
    charge above the walk train's, or a missed hit in the train. Else its absence raises.
    """
    names = ("raw_walk_ps", "residual_walk_ps", "tot_11fc_ns")
    if need(model, "min_charge_fc", f"model at {where}") < min(CALIBRATION_FC):
        modelled = [need(model, name, f"model at {where}") for name in names]
    else:
        modelled = [None, None, model.get("tot_11fc_ns")]
    if need(walk, "hits_correct", f"walk at {where}") >= len(CALIBRATION_FC) + len(HELD_OUT_FC):
        measured = [need(walk, name, f"walk at {where}") for name in names]
    else:
        measured = [None, None, walk.get("tot_11fc_ns")]
    row = []
    for form, model_value, walk_value in zip(("{:.1f}", "{:.2f}", "{:.3f}"), modelled, measured):
        row += [cell(model_value, form), cell(walk_value, form)]
    return row


def listed(charges):
    return ", ".join(str(charge) for charge in charges[:-1]) + f" and {charges[-1]}"


def cell(value, form="{:.1f}"):
    return "--" if value is None else form.format(value)


def table(title, header, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [title, "", rule, "  ".join(str(item).ljust(width) for item, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(item).ljust(width) for item, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def sweep(model_run, points_run, walk_run):
    lines = []
    rows = []
    for corner in CORNERS:
        for speed, mode in MODES.items():
            model = model_figures(model_run, corner, speed)
            rows.append([corner, mode] + [f"{need(model, name, corner):.4g}" for name, _ in FITTED])
    lines += table("Fitted parameters and the model's FOUT peak error at 11 fC, by corner and mode:",
                   ["corner", "mode"] + [label for _, label in FITTED], rows)
    for corner in CORNERS:
        for speed, mode in MODES.items():
            model = model_figures(model_run, corner, speed)
            hits = {charge: point_figures(points_run, "hit", corner, charge, speed) for charge in POINT_CHARGES}
            jitters = {charge: point_figures(points_run, "jitter", corner, charge, speed) for charge in POINT_CHARGES}
            latest = need(hits[40], "arrival_ns", f"hit at {corner} {mode} 40 fC")
            rows = []
            for charge in sorted(set(MODEL_CHARGES) | set(POINT_CHARGES)):
                row = [f"{charge}", cell(model.get(f"model_jitter_{charge}fc_ps"), "{:.2f}"),
                       cell(model.get(f"model_walk_{charge}fc_ps"))]
                if charge in POINT_CHARGES:
                    where = f"{corner} {mode} {charge} fC"
                    correct = need(hits[charge], "correct", f"hit at {where}")
                    arrival = hits[charge].get("arrival_ns") if correct else None
                    row += [cell(need(jitters[charge], "jitter_ps", f"jitter at {where}"), "{:.2f}"),
                            cell(None if arrival is None else (arrival - latest) * 1e3)]
                else:
                    row += ["", ""]
                rows.append(row)
            lines += table(f"{corner}, {mode} mode: jitter and walk against charge (walk is the HIT arrival less that at 40 fC; "
                           f"-- where no HIT comes):",
                           ["charge (fC)", "model jitter (ps)", "model walk (ps)", "transistor jitter (ps)", "transistor walk (ps)"],
                           rows)
    rows = []
    for corner in CORNERS:
        for speed, mode in MODES.items():
            where = f"{corner} {mode}"
            rows.append([corner, mode] + walk_row(model_figures(model_run, corner, speed), walk_figures(walk_run, corner, speed), where))
    lines += table("Walk over the held-out charges before and after the correction from HIT's width, and the width "
                   "at 11 fC, by corner and mode (-- where a charge of the walk train gives no HIT):",
                   ["corner", "mode", "model raw (ps)", "transistor raw (ps)", "model residual (ps)",
                    "transistor residual (ps)", "model width (ns)", "transistor width (ns)"], rows)
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print("usage: python3 -m lla.model_sweep MODEL_RUN POINTS_RUN WALK_RUN OUT.rst", file=sys.stderr)
        return 2
    model_run, points_run, walk_run, out = argv
    try:
        body = sweep(model_run, points_run, walk_run)
    except MeasureError as error:
        print(f"Error: model_sweep: {error}", file=sys.stderr)
        return 1
    sources = ("The model figures come from the model bench at each corner and mode, fitted to block simulations "
               "of the channel. The transistor points come from the hit bench (arrival), the jitter bench (.noise "
               "at FOUT over the transient slope at VTH) and the walk bench (arrival and width of HIT from "
               f"{min(CALIBRATION_FC)} to {max(CALIBRATION_FC)} fC) on the whole channel. In both, {source_of(CONFIG)}. "
               f"The walk correction, a cubic in HIT's width, is fitted on {listed(CALIBRATION_FC)} fC and judged "
               f"on {listed(HELD_OUT_FC)} fC, on the model's own widths and arrivals as on the transistors'.")
    head = ["Channel model against charge", "============================", "",
            "Generated by ``make model-sweep`` with lla/model_sweep.py; do not edit. The commands:", "",
            "::", ""] + ["    " + line for line in COMMAND.splitlines()] + [""] + textwrap.wrap(sources, 95) + [""]
    Path(out).write_text("\n".join(head + body))
    return 0


if __name__ == "__main__":
    sys.exit(main())
