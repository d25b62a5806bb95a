# ============================================================================
# test_datasheet.py    Electrical characteristics read from a run's tables
# ============================================================================

import numpy as np
import pytest

from lla import datasheet
from lla.waveform import MeasureError

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Fast-mode supply power | at most 5 | 3.02 | mW | tt speed=1 | 3.02 | 3.02 | met on the schematic |
"""


def test_the_run_table_is_read_by_row(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    row = datasheet.signoff_table(path)["Fast-mode supply power"]
    assert (row["Worst"], row["Where"], row["Status"]) == ("3.02", "tt speed=1", "met on the schematic")


def test_a_missing_or_garbled_run_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.signoff_table(tmp_path / "table.md")
    (tmp_path / "table.md").write_text(TABLE.replace("| Status |", "| State |"))
    with pytest.raises(MeasureError):
        datasheet.signoff_table(tmp_path / "table.md")
    (tmp_path / "table.md").write_text(TABLE.replace("| 3.02 | mW |", "| 3.02 |"))
    with pytest.raises(MeasureError):
        datasheet.signoff_table(tmp_path / "table.md")


def test_the_typical_figure_is_the_one_at_tt_by_mode():
    values = [{"row": "power", "where": "tt speed=1", "value": "3.02"},
              {"row": "power", "where": "tt speed=0", "value": "1.37"},
              {"row": "power", "where": "ff_hot speed=1", "value": "4.51"},
              {"row": "loop", "where": "tt speed=1 temp=85", "value": "52"},
              {"row": "loop", "where": "tt speed=1 temp=-20", "value": "51"}]
    assert datasheet.typical(values, "power") == "fast 3.02, slow 1.37"
    assert datasheet.typical(values, "loop") == "fast 51 to 52"
    assert datasheet.typical(values, "standby") == "not run at tt"


@pytest.mark.parametrize("cells, kind, source", [
    ([("wake", False), ("tia", True), ("disc", False)], "", "tia extracted, wake, disc schematic"),
    ([("tia", True), ("disc", True)], "", "every block extracted"),
    ([("tia", False)], "", "schematic"),
    ([("tia", True)], 'kind = "analog"', "extracted layout"),
])
def test_the_source_names_the_extracted_blocks(tmp_path, cells, kind, source):
    lines = [kind]
    for name, drawn in cells:
        lines += ["[[cell]]", f'name = "{name}"', f'schematic = "build/netlist/{name}.spice"']
        lines += [f'layout = "build/layout/{name}.gds"'] if drawn else []
    (tmp_path / "block.toml").write_text("\n".join(lines) + "\n")
    assert datasheet.source_of(tmp_path / "block.toml") == source


def test_a_configuration_without_cells_has_no_source(tmp_path):
    (tmp_path / "block.toml").write_text('kind = "analog"\n')
    with pytest.raises(MeasureError):
        datasheet.source_of(tmp_path / "block.toml")


@pytest.mark.parametrize("figure, model", [("model.peak_error_pct", True), ("front.tia_kohm", True),
                                           ("hit.correct", False), ("offset.model_mv", False)])
def test_the_model_benches_name_the_model_as_source(tmp_path, figure, model):
    cells = [f'[[cell]]\nname = "{name}"\nschematic = "build/netlist/{name}.spice"\nlayout = "build/layout/{name}.gds"\n'
             for name in ("tia", "disc")]
    (tmp_path / "block.toml").write_text("".join(cells))
    source = datasheet.source_for({"figure": figure}, tmp_path / "block.toml")
    assert (source == datasheet.MODEL_SOURCE) == model
    assert model or source == "every block extracted"


def crossing_run(folder, mean="1.0", sigma="4.0", noise="500", zero_rate="2.0"):
    spec = folder / "spec"
    (spec / "jitter" / "ff_hot_speed_1").mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n"
                                     f'offset_mean,"ff_hot speed=1, mean of 30 samples",{mean},mV,schematic\n'
                                     f'offset_sigma,"ff_hot speed=1, sigma of 30 samples",{sigma},mV,schematic\n')
    (spec / "jitter" / "ff_hot_speed_1" / "post.log").write_text(f"noise_uv = {noise}\nzero_rate_ghz = {zero_rate}\n")
    return spec


def test_the_crossing_rate_is_taken_at_the_mean_less_three_sigma(tmp_path):
    spec = crossing_run(tmp_path)
    [(corner, mode, mean, sigma, threshold, noise, zero_rate, rate)] = datasheet.crossings(spec)
    assert (corner, mode) == ("ff_hot", "fast")
    assert threshold == pytest.approx(20 - 1 - 12)
    assert rate == pytest.approx(2e9 * np.exp(-(7e-3) ** 2 / (2 * (500e-6) ** 2)))
    higher, = datasheet.crossings(crossing_run(tmp_path / "worse", mean="3.0"))
    assert higher[4] == pytest.approx(5) and higher[7] > rate


def test_a_crossing_table_without_its_noise_or_offsets_fails(tmp_path):
    spec = crossing_run(tmp_path)
    (spec / "jitter" / "ff_hot_speed_1" / "post.log").write_text("noise_uv = 500\n")
    with pytest.raises(MeasureError):
        datasheet.crossings(spec)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(MeasureError):
        datasheet.crossings(spec)
    (spec / "values.csv").unlink()
    with pytest.raises(MeasureError):
        datasheet.crossings(spec)
