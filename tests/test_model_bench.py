# ------------------------------------------------------------------------------
# test_model_bench.py  --  tests of the model bench and its reference case
# ------------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "model")
sys.path.insert(0, ROOT)

from model import bench, reference  # noqa: E402

IF_HZ = 1.17e6


# ==============================================================================
# Decks and headers
# ==============================================================================

def test_mismatch_header():
    text = bench.mismatch_header(os.path.join(CASES, "header_ss.spice"), 3)
    lines = text.splitlines()
    assert ".lib models/cornerMOSlv.lib mos_ss_mismatch" in lines
    assert ".lib models/cornerRES.lib res_wcs_mismatch" in lines
    assert ".lib models/cornerHBT.lib hbt_wcs_mismatch" in lines
    assert ".lib models/cornerDIO.lib dio_ss" in lines
    option = [line for line in lines if line.startswith(".option")]
    assert option == [".option method=gear reltol=1e-3 seed=3"]
    assert ".temp -40" in lines


def test_mismatch_header_without_sections_fails():
    with pytest.raises(bench.BenchError):
        bench.mismatch_header(os.path.join(CASES, "header_no_sections.spice"), 1)


def test_deck_takes_the_corner_cells():
    text = bench.deck_text("benches/tuning.sp", "/corner/header.spice", "/corner/cells.spice",
                           bench.CLOCK_WAVE + bench.SHORT_TUNING)
    lines = text.splitlines()
    assert lines[0].startswith("kimpad tuning")
    assert lines[1:3] == [".include /corner/header.spice", ".include /corner/cells.spice"]
    assert not any(line.startswith(".include analog/") for line in lines)
    assert "tran 20p 1.71u 0 40p" in text and "from=0.855u to=1.71u" in text
    assert "wrdata tuning_wave.txt v(clk) v(srcp)-v(srcn)" in text


def test_deck_change_that_does_not_match_fails():
    with pytest.raises(bench.BenchError):
        bench.deck_text("benches/tuning.sp", "h", "n", [("tran 1p 1u", "tran 2p 2u")])


def test_printed_figures():
    text = "noise\nvn_nv_rthz = 18.86\nother = x\n"
    assert bench.printed(text, ["vn_nv_rthz"]) == {"vn_nv_rthz": 18.86}
    for bad in ("nothing here\n", "vn_nv_rthz = nan\n", "vn_nv_rthz = 1.2.3\n"):
        with pytest.raises(bench.BenchError):
            bench.printed(bad, ["vn_nv_rthz"])


# ==============================================================================
# Measurements
# ==============================================================================

def square_wave(frequency, third, periods=3.01, step=5e-12):
    time = np.arange(0, periods / IF_HZ, step)
    omega = 2 * math.pi * IF_HZ
    instantaneous = 400e6 + frequency * np.sin(omega * time) + third * np.sin(3 * omega * time)
    phase = np.cumsum(instantaneous) * step
    return time, np.where(np.sin(2 * math.pi * phase) > 0, 1.2, 0.0)


@pytest.mark.parametrize("third, expected", [(1.5e6, 180.0), (-1.5e6, 0.0)])
def test_third_harmonic_phase(third, expected):
    # A compressive cubic, f = a sin x - b sin^3 x, puts +b/4 on sin 3x.
    time, out = square_wave(150e6, third)
    measured = bench.third_harmonic_deg(time, out, 2)
    assert abs((measured - expected + 180) % 360 - 180) < 10


def test_pooled_rms():
    # deviations 1, -1 and 3, -3 about their means, four values less two means
    assert bench.pooled_rms([[4.0, 2.0], [10.0, 4.0]]) == pytest.approx(math.sqrt(20 / 2))


@pytest.mark.parametrize("values, index", [([12.0, 17.5, 14.0], 1), ([17.5, 12.0, 14.0], 0),
                                           ([12.0, 14.0, 17.5], 2)])
def test_worst_in_any_order(values, index):
    assert bench.worst(values) == (17.5, index)


def test_resolution_near_its_formula():
    # Both edges at 20 MHz/mV give K = 109 counts/rad, and sqrt(2 / (3 N)) / K
    # is 13.4 mdeg at N = 1024; the input noise adds about 6 mdeg in quadrature.
    from model.params import Parameters
    low = bench.resolution_mdeg(Parameters(400.0, 20.0, 0.65, -52.0, 18.9))
    high = bench.resolution_mdeg(Parameters(400.0, 40.0, 0.65, -52.0, 18.9))
    assert 14.7 * 0.8 < low < 14.7 * 1.25
    assert high < low


# ==============================================================================
# Reference case
# ==============================================================================

def test_reference_formula():
    # 38.4 mdeg for 70 MHz at 1.17 MHz and OSR 1024
    assert reference.formula_mdeg() == pytest.approx(38.38, abs=0.01)


def test_reference_noise_lands_near_the_formula():
    figures = reference.run(conversions=64, seed=5)
    assert figures["overranges"] == 0
    assert 0.8 < figures["noise_mdeg"] / figures["formula_mdeg"] < 1.2
