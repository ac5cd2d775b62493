# ------------------------------------------------------------------------------
# test_values_table.py  --  tests of the sweep table script
# ------------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "tools", "values_table.py")
sys.path.insert(0, os.path.join(ROOT, "tools"))

import values_table  # noqa: E402

CORNERS = ["ss_hot_low", "ff_cold_high"]


def rows(*entries):
    return [dict(row=name, where=where, value=str(value), unit="MHz") for name, where, value in entries]


def test_corner_columns():
    table = values_table.pivot(rows(("fmax", "ss_hot_low", 310.0), ("fmax", "ff_cold_high", 705.5)), CORNERS)
    assert table[("fmax", "", "MHz")] == {"ss_hot_low": 310.0, "ff_cold_high": 705.5}


def test_case_kept_apart():
    table = values_table.pivot(rows(("settle", "ss_hot_low ramp_us=0.1", 1.0),
                                    ("settle", "ss_hot_low ramp_us=10", 3.0)), CORNERS)
    assert table[("settle", "ramp_us=0.1", "MHz")] == {"ss_hot_low": 1.0}
    assert table[("settle", "ramp_us=10", "MHz")] == {"ss_hot_low": 3.0}


def test_case_in_row_label():
    table = values_table.pivot(rows(("settle", "ss_hot_low ramp_us=0.1", 1.0),
                                    ("settle", "ss_hot_low", 3.0)), CORNERS)
    text = values_table.render(table, "t", CORNERS)
    assert "   * - settle (ramp_us=0.1)" in text
    assert "   * - settle\n" in text


@pytest.mark.parametrize("values", [(310.0, 320.0), (320.0, 310.0)])
def test_two_values_at_one_corner_fail(values):
    with pytest.raises(ValueError, match="two values"):
        values_table.pivot(rows(*[("fmax", "ss_hot_low", v) for v in values]), CORNERS)


def test_sample_within_a_case_is_not_pooled():
    table = values_table.pivot(rows(("fnom", "ss_hot_low vin_mv=-5 sample 1", 300.0),
                                    ("fnom", "ss_hot_low vin_mv=5 sample 1", 340.0)), CORNERS)
    assert table[("fnom", "vin_mv=-5 sample 1", "MHz")] == {"ss_hot_low": 300.0}
    assert table[("fnom", "vin_mv=5 sample 1", "MHz")] == {"ss_hot_low": 340.0}
    assert ("fnom", "mean", "MHz") not in table


def test_two_samples_are_enough():
    table = values_table.pivot(rows(("fnom", "ss_hot_low sample 1", 300.0),
                                    ("fnom", "ss_hot_low sample 2", 340.0)), CORNERS)
    assert table[("fnom", "sigma", "MHz")]["ss_hot_low"] == pytest.approx(28.2843, rel=1e-4)


def test_one_sample_fails():
    with pytest.raises(ValueError, match="two or more needed"):
        values_table.pivot(rows(("fnom", "ss_hot_low sample 1", 300.0)), CORNERS)


@pytest.mark.parametrize("values", [[300.0, 340.0, 320.0], [340.0, 320.0, 300.0]])
def test_sample_statistics_in_any_order(values):
    entries = [("fnom", f"ss_hot_low sample {k + 1}", v) for k, v in enumerate(values)]
    table = values_table.pivot(rows(*entries), CORNERS)
    assert table[("fnom", "least", "MHz")]["ss_hot_low"] == 300.0
    assert table[("fnom", "greatest", "MHz")]["ss_hot_low"] == 340.0
    assert table[("fnom", "mean", "MHz")]["ss_hot_low"] == pytest.approx(320.0)
    assert table[("fnom", "sigma", "MHz")]["ss_hot_low"] == pytest.approx(20.0)
    assert table[("fnom", "mean + 3 sigma", "MHz")]["ss_hot_low"] == pytest.approx(380.0)
    assert table[("fnom", "mean - 3 sigma", "MHz")]["ss_hot_low"] == pytest.approx(260.0)


def test_missing_corner_is_not_run():
    text = values_table.render(values_table.pivot(rows(("fmax", "ss_hot_low", 310.0)), CORNERS), "t", CORNERS)
    assert "     - 310" in text
    assert "     - not run" in text


def test_unknown_corner_fails():
    with pytest.raises(ValueError):
        values_table.pivot(rows(("fmax", "tt", 310.0)), CORNERS)


def run_script(path):
    return subprocess.run([sys.executable, SCRIPT, str(path), "t", *CORNERS], capture_output=True, text=True)


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path / "values.csv")
    assert result.returncode != 0
    assert "list-table" not in result.stdout


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nfmax,ss_hot_low,abc,MHz,schematic\n")
    assert run_script(path).returncode != 0
    path.write_text("nothing here\n")
    assert run_script(path).returncode != 0


def test_three_sigma_pair_in_any_order():
    for pair in ((260.0, 380.0), (380.0, 260.0)):
        entries = [("fmin", "ss_hot_low, 3sigma of 20 samples", v) for v in pair]
        table = values_table.pivot(rows(*entries), CORNERS)
        assert table[("fmin", "mean - 3 sigma of 20", "MHz")] == {"ss_hot_low": 260.0}
        assert table[("fmin", "mean + 3 sigma of 20", "MHz")] == {"ss_hot_low": 380.0}


def test_three_sigma_single_value_fails():
    with pytest.raises(ValueError):
        values_table.pivot(rows(("fmin", "ss_hot_low, 3sigma of 20 samples", 260.0)), CORNERS)


def test_three_sigma_unknown_corner_fails():
    with pytest.raises(ValueError):
        values_table.pivot(rows(("fmin", "tt, 3sigma of 20 samples", 260.0),
                                ("fmin", "tt, 3sigma of 20 samples", 380.0)), CORNERS)


def test_table_says_it_is_generated():
    text = values_table.render(values_table.pivot(rows(("fmax", "ss_hot_low", 310.0)), CORNERS), "t", CORNERS)
    assert text.startswith(".. Generated by tools/values_table.py")
