import pytest

from zebcolumn.mode_record import extracted_cells, main, netlist_text, read_figures, record_text
from zebcolumn.waveform import MeasurementError

VALUES = """row,where,value,unit,netlist
clamp_share,tt soft=1.0,0.0431,%,schematic
clamp_share,ff_hot soft=1.0,0.0392,%,schematic
eclipse,ss_cold soft=1.0,1.131,,schematic
eclipse,tt soft=1.0,,,schematic
readout_settling_hot_low_supply,ff_hot soft=1.0 vdd=1.62,0.3136,mV,schematic
"""

CELLS = """* The cells of bench readout
* readout_core, extracted by Magic
.subckt readout_core col shs shr ibias_p pd out_sig out_rst vdd vss
.ends
* pixel3t
.subckt pixel3t diode rst sel col vrd vdd vss
.ends
"""


def write_run(folder, text):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(text)


def test_figures_by_row_and_corner(tmp_path):
    write_run(tmp_path, VALUES)
    figures = read_figures(tmp_path / "spec" / "values.csv")
    assert figures["clamp_share"]["tt"] == "0.0431 %"
    assert figures["clamp_share"]["ff_hot"] == "0.0392 %"
    assert figures["eclipse"]["ss_cold"] == "1.131"
    assert figures["eclipse"]["tt"] == "no figure"
    assert figures["readout_settling_hot_low_supply at vdd=1.62"]["ff_hot"] == "0.3136 mV"


def test_record_places_each_corner_in_its_column(tmp_path):
    write_run(tmp_path, VALUES)
    lines = record_text(read_figures(tmp_path / "spec" / "values.csv"), "abc1234", "every cell").splitlines()
    row = lines.index("   * - clamp_share")
    assert lines[row + 1:row + 4] == ["     - 0.0431 %", "     - no figure", "     - 0.0392 %"]
    assert any("abc1234" in line for line in lines)


def test_missing_run_fails(tmp_path):
    (tmp_path / "commit").write_text("abc1234\n")
    assert main(["--run", str(tmp_path), "--commit", str(tmp_path / "commit"), "--output", str(tmp_path / "out.rst")]) == 1
    assert not (tmp_path / "out.rst").exists()


def test_garbled_values_fail(tmp_path):
    write_run(tmp_path, "name,value\nclamp_share,0.04\n")
    with pytest.raises(MeasurementError):
        read_figures(tmp_path / "spec" / "values.csv")


def test_empty_values_fail(tmp_path):
    write_run(tmp_path, "row,where,value,unit,netlist\n")
    with pytest.raises(MeasurementError):
        read_figures(tmp_path / "spec" / "values.csv")


def test_extracted_cells_come_from_the_runs(tmp_path):
    bench = tmp_path / "spec" / "readout" / "tt_soft_1.0"
    bench.mkdir(parents=True)
    (bench / "cells.spice").write_text(CELLS)
    assert extracted_cells(tmp_path) == ["readout_core"]
    assert netlist_text(["readout_core"]).startswith("readout_core extracted")


def test_missing_cell_listing_fails(tmp_path):
    write_run(tmp_path, VALUES)
    with pytest.raises(MeasurementError):
        extracted_cells(tmp_path)
