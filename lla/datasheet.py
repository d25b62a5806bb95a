# ============================================================================
# datasheet.py    Electrical characteristics of the datasheet from the whole runs
# ============================================================================
"""python3 -m lla.datasheet OUT.rst CONFIG...

For each sign-off configuration, reads what its last whole run left in build/signoff/NAME
(report.json for its verdict and time; spec/table.md for the worst figure, its corner and its
status as signoff judged them; spec/values.csv for the figures at tt) and writes one
list-table row per row of the configuration, in its order. Nothing is judged here.
"""

import csv
import json
import math
import re
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

from .waveform import MeasureError

MODEL_SOURCE = "channel model, from block simulations of the same run"
MODEL_BENCHES = ("model.", "front.")                 # benches whose figures the channel model gives


def source_for(spec, config):
    """Where one row's figure comes from: the channel model, or the configuration's cells."""
    return MODEL_SOURCE if spec["figure"].startswith(MODEL_BENCHES) else source_of(config)


def source_of(config):
    """Where a configuration's transistor figures come from: which of its cells are extracted."""
    data = tomllib.loads(Path(config).read_text())
    cells = data.get("cell", [])
    if not cells:
        raise MeasureError(f"{config} lists no cells")
    drawn = [cell["name"] for cell in cells if cell.get("layout")]
    drawn_only = [cell["name"] for cell in cells if not cell.get("layout")]
    if data.get("kind") == "analog" or not drawn_only:
        return "extracted layout" if len(cells) == 1 else "every block extracted"
    if not drawn:
        return "schematic"
    return f"{', '.join(drawn)} extracted, {', '.join(drawn_only)} schematic"


def rows_of(config):
    """The [[spec]] rows of a configuration and of the limits file it includes, in file order."""
    data = tomllib.loads(Path(config).read_text())
    rows = []
    if "include" in data:
        rows += tomllib.loads(Path(data["include"]).read_text()).get("spec", [])
    return rows + data.get("spec", [])


def signoff_table(path):
    """table.md of a run: Row, Limit, Worst, Unit, Where, Least, Greatest, Status, by the Row text."""
    if not path.is_file():
        raise MeasureError(f"{path} is missing: run the configuration whole first")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no rows")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header[:8] != ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]:
        raise MeasureError(f"{path}: unexpected columns {header}")
    table = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise MeasureError(f"{path}: a row of {len(cells)} cells: {line[:60]!r}")
        table[cells[0]] = dict(zip(header, cells))
    return table


def typical(values, name):
    """The row's figures at tt, by mode where the row has both."""
    found = {}
    for row in values:
        if row["row"] == name and row["where"].startswith("tt"):
            mode = re.search(r"speed=(\d)", row["where"])
            key = {"1": "fast", "0": "slow"}[mode[1]] if mode else ""
            found.setdefault(key, []).append(float(row["value"]))
    parts = []
    for key in ("fast", "slow", ""):
        if key in found:
            low, high = min(found[key]), max(found[key])
            figure = f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"
            parts.append(f"{key} {figure}".strip())
    return ", ".join(parts) or "not run at tt"


def run_of(config):
    """Verdict and finishing time of the configuration's last whole run."""
    path = Path("build/signoff") / Path(config).stem / "report.json"
    if not path.is_file():
        raise MeasureError(f"{path} is missing: run the configuration whole first")
    try:
        verdict = json.loads(path.read_text())["verdict"]
    except (ValueError, KeyError):
        raise MeasureError(f"{path} gives no verdict") from None
    finished = datetime.fromtimestamp(path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return verdict, finished


def rows(config):
    name = Path(config).stem
    folder = Path("build/signoff") / name / "spec"
    table = signoff_table(folder / "table.md")
    values_path = folder / "values.csv"
    if not values_path.is_file():
        raise MeasureError(f"{values_path} is missing")
    with open(values_path) as handle:
        values = list(csv.DictReader(handle))
    out = []
    for spec in rows_of(config):
        about = spec.get("about", spec["name"])
        if about not in table:
            raise MeasureError(f"the run of {name} has no row {about!r}")
        entry = table[about]
        source = source_for(spec, config)
        worst = f"{entry['Worst']} ({entry['Where']})" if entry["Worst"] else "none"
        stretch = " (stretch)" if spec.get("stretch") and "stretch" not in about else ""
        # signoff words every figure of a configuration of kind models as met "on the schematic",
        # whichever cells are extracted, so the words are dropped and the source column says it
        status = entry["Status"].replace(" on the schematic", "")
        status += "; out of reach, three attempts recorded" if spec.get("out_of_reach") else ""
        out.append([about + stretch, entry["Limit"], entry["Unit"], worst, typical(values, spec["name"]), source, status])
    return out


def figures_of(log):
    """The 'name = number' lines of a post's log."""
    if not log.is_file():
        raise MeasureError(f"{log} is missing")
    found = {}
    for line in log.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise MeasureError(f"{log}: {match[2]!r} is not a number") from None
    return found


def crossings(folder, vth_over_baseline=20e-3):
    """Rice's rate of noise crossings at each corner and mode's own 3-sigma threshold.

    The threshold is VTH's 20 mV over the baseline less the mean and three sigma of the offset
    rows; the FOUT noise and its zero-crossing rate are the jitter bench's. Rows of (corner,
    mode, mean mV, sigma mV, threshold mV, noise uV, zero rate GHz, rate Hz).
    """
    values_path = folder / "values.csv"
    if not values_path.is_file():
        raise MeasureError(f"{values_path} is missing")
    with open(values_path) as handle:
        values = list(csv.DictReader(handle))
    statistics = {}
    for row in values:
        if row["row"] in ("offset_mean", "offset_sigma"):
            where = re.match(r"(\w+) speed=(\d)", row["where"])
            if not where:
                raise MeasureError(f"{values_path}: unreadable place {row['where']!r}")
            statistics.setdefault((where[1], int(where[2])), {})[row["row"]] = float(row["value"]) * 1e-3
    if not statistics:
        raise MeasureError(f"{values_path} holds no offset rows")
    table = []
    for (corner, speed), found in sorted(statistics.items()):
        if len(found) != 2:
            raise MeasureError(f"{values_path} lacks the mean or the sigma at {corner} speed={speed}")
        noise = figures_of(folder / "jitter" / f"{corner}_speed_{speed}" / "post.log")
        if "noise_uv" not in noise or "zero_rate_ghz" not in noise:
            raise MeasureError(f"the jitter run at {corner} speed={speed} printed no noise or zero-crossing rate")
        sigma_noise, zero_rate = noise["noise_uv"] * 1e-6, noise["zero_rate_ghz"] * 1e9
        threshold = vth_over_baseline - found["offset_mean"] - 3 * found["offset_sigma"]
        rate = zero_rate * math.exp(-threshold ** 2 / (2 * sigma_noise ** 2)) if threshold > 0 else zero_rate
        table.append((corner, "fast" if speed else "slow", found["offset_mean"] * 1e3, found["offset_sigma"] * 1e3,
                      threshold * 1e3, sigma_noise * 1e6, zero_rate * 1e-9, rate))
    return table


def crossings_lines(folder):
    lines = ["Noise crossings at each corner and mode's own 3-sigma threshold (VTH 20 mV over the baseline, less the "
             "mean and three sigma of its offset samples), by Rice's formula on the jitter bench's FOUT density, "
             f"from the same run ({folder}):", "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Mode", "     - Mean offset (mV)", "     - Sigma (mV)", "     - Threshold (mV)",
             "     - FOUT noise (uV)", "     - Zero crossings (GHz)", "     - Rate (Hz)"]
    for corner, mode, mean, sigma, threshold, noise, zero_rate, rate in crossings(folder):
        cells = [mode, f"{mean:.2f}", f"{sigma:.2f}", f"{threshold:.2f}", f"{noise:.0f}", f"{zero_rate:.2f}", f"{rate:.3g}"]
        lines += [f"   * - {corner}"] + [f"     - {cell}" for cell in cells]
    return lines + [""]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python3 -m lla.datasheet OUT.rst CONFIG...", file=sys.stderr)
        return 2
    out, configs = argv[0], argv[1:]
    try:
        lines = [".. Generated by make datasheet (lla/datasheet.py) from the last whole signoff runs; do not edit.", ""]
        for config in configs:
            verdict, finished = run_of(config)
            lines += [f"The rows of {config}, from ``signoff run {config}`` finished {finished} (SIGNOFF {verdict}):",
                      "", ".. list-table::", "   :header-rows: 1", "   :widths: 30 12 6 22 16 14 12", ""]
            header = ["Characteristic", "Limit", "Unit", "Worst (where)", "Typical at tt", "Source", "Status"]
            for row in [header] + rows(config):
                lines.append(f"   * - {row[0]}")
                lines += [f"     - {cell}" for cell in row[1:]]
            lines.append("")
            if any(spec["name"] == "offset_mean" for spec in rows_of(config)):
                lines += crossings_lines(Path("build/signoff") / Path(config).stem / "spec")
    except MeasureError as error:
        print(f"Error: datasheet: {error}", file=sys.stderr)
        return 1
    Path(out).write_text("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
