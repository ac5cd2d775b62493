# ------------------------------------------------------------------------------
# test_datasheet_plots.py  --  tests of the datasheet plot readers
# ------------------------------------------------------------------------------

import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "datasheet")
VALUES = os.path.join(CASES, "spec", "values.csv")
MISMATCH = os.path.join(CASES, "mismatch_table.rst")
sys.path.insert(0, os.path.join(ROOT, "tools"))

import datasheet_plots as plots  # noqa: E402
from datasheet_plots import DataError  # noqa: E402


def copy_case(tmp_path):
    target = tmp_path / "case"
    shutil.copytree(CASES, target)
    return target, str(target / "spec" / "values.csv")


def replace_in(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# ---------------------------------------------------------------- values.csv

def test_values_rows():
    rows = plots.read_values(VALUES)
    assert rows[0] == ("phase16_typical", "tt phase_deg=28.125", 0.25, "deg")
    assert plots.row_values(rows, "tuning_gain") == {"tt": 23.2}


def test_missing_row_fails():
    with pytest.raises(DataError, match="no row cco_fmax"):
        plots.row_values(plots.read_values(VALUES), "cco_fmax")


def test_garbled_value_fails(tmp_path):
    case, values = copy_case(tmp_path)
    replace_in(case / "spec" / "values.csv", "23.2,", "23.2x,")
    with pytest.raises(DataError, match="not a number"):
        plots.read_values(values)


def test_not_finite_value_fails(tmp_path):
    case, values = copy_case(tmp_path)
    replace_in(case / "spec" / "values.csv", "23.2,", "nan,")
    with pytest.raises(DataError, match="not finite"):
        plots.read_values(values)


def test_missing_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("tuning_gain,tt,23.2,MHz/mV,schematic\n")
    with pytest.raises(DataError, match="header"):
        plots.read_values(str(path))


def test_short_line_fails(tmp_path):
    case, values = copy_case(tmp_path)
    replace_in(case / "spec" / "values.csv", "tuning_gain,tt,23.2,MHz/mV,schematic", "tuning_gain,tt")
    with pytest.raises(DataError, match="fields"):
        plots.read_values(values)


def test_missing_file_fails(tmp_path):
    with pytest.raises(DataError, match="cannot read"):
        plots.read_values(str(tmp_path / "values.csv"))


def test_where_split():
    assert plots.split_where("ss_cold phase_deg=73.125") == ("ss_cold", {"phase_deg": 73.125})
    with pytest.raises(DataError, match="corner"):
        plots.split_where("nocorner phase_deg=73.125")
    with pytest.raises(DataError, match="key=value"):
        plots.split_where("tt phase_deg")


# ---------------------------------------------------------------- conversions

def test_conversion_signs_from_logs():
    points = plots.conversion_points(VALUES)
    assert [(point[0], point[1]) for point in points] == [
        ("tt", 28.125), ("tt", 73.125), ("ss_cold", 73.125), ("ff_hot", 73.125)]
    errors = {(point[0], point[1]): point[3] for point in points}
    assert errors[("tt", 28.125)] == pytest.approx(0.25)
    assert errors[("tt", 73.125)] == pytest.approx(-0.5)
    assert errors[("ss_cold", 73.125)] == pytest.approx(-1.25)
    assert errors[("ff_hot", 73.125)] == pytest.approx(0.125)


def test_log_that_disagrees_with_row_fails(tmp_path):
    case, values = copy_case(tmp_path)
    replace_in(case / "spec" / "conversion" / "ff_hot_phase_deg_73.125" / "run.log",
               "decoded_deg = 73.25", "decoded_deg = 73.375")
    with pytest.raises(DataError, match="differs"):
        plots.conversion_points(values)


def test_missing_conversion_log_fails(tmp_path):
    case, values = copy_case(tmp_path)
    os.remove(case / "spec" / "conversion" / "tt_phase_deg_28.125" / "run.log")
    with pytest.raises(DataError, match="cannot read"):
        plots.conversion_points(values)


def test_log_without_decoded_word_fails(tmp_path):
    case, values = copy_case(tmp_path)
    replace_in(case / "spec" / "conversion" / "ss_cold_phase_deg_73.125" / "run.log",
               "decoded_deg = 71.875", "decoded_deg =")
    with pytest.raises(DataError, match="prints no decoded_deg"):
        plots.conversion_points(values)


def test_missing_conversion_row_fails(tmp_path):
    case, values = copy_case(tmp_path)
    path = case / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True)
                            if not line.startswith("phase16_corners")))
    with pytest.raises(DataError, match="no row phase16_corners"):
        plots.conversion_points(values)


# ---------------------------------------------------------------- model figures

def test_model_figures():
    figures = plots.model_figures(VALUES)
    assert figures["fnom_mhz"] == 400.5
    assert figures["kvco_mhz_per_mv"] == 23.25
    assert figures["vn_nv_rthz"] == 18.75


def test_model_figure_missing_fails(tmp_path):
    case, values = copy_case(tmp_path)
    replace_in(case / "spec" / "model" / "tt" / "command.log", "delay_ns = 0.875\n", "")
    with pytest.raises(DataError, match="delay_ns"):
        plots.model_figures(values)


# ---------------------------------------------------------------- phase noise

def test_phase_noise_estimate_and_ring_term():
    figures = plots.phase_noise([VALUES])
    assert figures == {"tt": (-71.5, -94.5), "ss_cold": (-75.25, -101.0), "ff_hot": (-68.25, -89.25)}


def test_phase_noise_missing_ring_term_fails(tmp_path):
    case, values = copy_case(tmp_path)
    replace_in(case / "spec" / "phase_noise" / "ss_cold" / "run.log", "pn_ring_dbc_hz = -101.0", "")
    with pytest.raises(DataError, match="pn_ring_dbc_hz"):
        plots.phase_noise([values])


def test_phase_noise_missing_row_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ntuning_gain,tt,23.2,MHz/mV,schematic\n")
    with pytest.raises(DataError, match="no row cco_phase_noise"):
        plots.phase_noise([str(path)])


# ---------------------------------------------------------------- mismatch table

def test_frequency_spread_by_column_name():
    spread = plots.frequency_spread(MISMATCH)
    assert spread["ss_cold"] == {"fmin": 185.0, "fmax": 355.0, "fmin_low": 57.5, "fmax_high": 499.0}
    assert spread["ff_hot"] == {"fmin": 404.0, "fmax": 705.0, "fmin_low": 172.5, "fmax_high": 964.0}


def test_frequency_spread_missing_row_fails(tmp_path):
    path = tmp_path / "table.rst"
    path.write_text(open(MISMATCH).read().replace("cco_fmin_mismatch (mean - 3 sigma of 20)", "other"))
    with pytest.raises(DataError, match="no row cco_fmin_mismatch"):
        plots.frequency_spread(str(path))


def test_frequency_spread_garbled_fails(tmp_path):
    path = tmp_path / "table.rst"
    path.write_text(open(MISMATCH).read().replace("- 172.5", "- 17x.5"))
    with pytest.raises(DataError, match="not a number"):
        plots.frequency_spread(str(path))


def test_frequency_spread_short_row_fails(tmp_path):
    path = tmp_path / "table.rst"
    path.write_text(open(MISMATCH).read().replace("     - 709.0\n", ""))
    with pytest.raises(DataError, match="cells"):
        plots.frequency_spread(str(path))


def test_frequency_spread_no_table_fails(tmp_path):
    path = tmp_path / "table.rst"
    path.write_text("Nothing here.\n")
    with pytest.raises(DataError, match="no list-table"):
        plots.frequency_spread(str(path))


# ---------------------------------------------------------------- tuning sweep

def test_sweep_points_sorted():
    text = "sweep_point = 1 428.5\nnoise\nsweep_point = -1 381.5\nsweep_point = 0 405\n"
    assert plots.read_sweep(text) == [(-1.0, 381.5), (0.0, 405.0), (1.0, 428.5)]


def test_sweep_garbled_fails():
    with pytest.raises(DataError, match="not a number"):
        plots.read_sweep("sweep_point = 1 428.5\nsweep_point = 2 \n".replace("2 ", "2 abc"))


def test_sweep_without_points_fails():
    with pytest.raises(DataError, match="0 sweep points"):
        plots.read_sweep("Error: measure tfirst failed\n")


def test_sweep_repeated_input_fails():
    with pytest.raises(DataError, match="repeats"):
        plots.read_sweep("sweep_point = 1 428.5\nsweep_point = 1 430\n")


def test_header_of_run_deck(tmp_path):
    header = plots.header_of(os.path.join(CASES, "run.sp"))
    assert header.splitlines() == [".lib models/cornerMOSlv.lib mos_tt",
                                   ".option seed=1 method=gear reltol=1e-3",
                                   ".temp 27", ".param vdd=1.2"]
    path = tmp_path / "run.sp"
    path.write_text("* title\n.temp 27\n")
    with pytest.raises(DataError, match="cells.spice"):
        plots.header_of(str(path))


# ---------------------------------------------------------------- netlist kind

def test_core_netlist_kind(tmp_path):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text("* The cells of bench tuning\n* kimpad_core, extracted by the project\n"
                         "* kimpad_core\n.subckt kimpad_core vdd vss inp inn out ib_gm ib_cco\n")
    schematic = tmp_path / "schematic.spice"
    schematic.write_text("* The cells of bench tuning\n.subckt kimpad_core vdd vss inp inn out ib_gm ib_cco\n")
    other = tmp_path / "other.spice"
    other.write_text("* The cells of bench buffer\n.subckt kimpad_buffer vdd vss in clk ib\n")
    assert plots.core_netlist(str(extracted)) == "extracted core"
    assert plots.core_netlist(str(schematic)) == "schematic core"
    with pytest.raises(DataError, match="kimpad_core"):
        plots.core_netlist(str(other))
    with pytest.raises(DataError, match="cannot read"):
        plots.core_netlist(str(tmp_path / "missing.spice"))
