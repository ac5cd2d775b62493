# ------------------------------------------------------------------------------
# test_bias_loop_post.py  --  tests of the bias loop's phase-margin measurement
# ------------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "bias_loop_post.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import bias_loop_post  # noqa: E402

# the bench's own sweep: 40 points a decade from 1 kHz to 10 GHz
FREQUENCY = 10 ** np.arange(3, 10 + 1e-9, 1 / 40)


def poles(gain, *corners_hz, frequency=FREQUENCY):
    loop = np.full(len(frequency), complex(gain))
    for corner in corners_hz:
        loop = loop / (1 + 1j * frequency / corner)
    return loop


def two_pole():
    """Second pole exactly at unity gain: margin 135 deg - atan(f2/f1)."""
    f1, f2 = 10e3, 10e6
    gain = math.sqrt(1 + (f2 / f1) ** 2) * math.sqrt(2)
    return poles(gain, f1, f2), 135 - math.degrees(math.atan(f2 / f1)), f2


def three_pole():
    """Double pole at unity gain, first pole at f2/sqrt(3): margin 30 deg."""
    f2 = 2e6
    f1 = f2 / math.sqrt(3)
    gain = 2 * math.sqrt(1 + (f2 / f1) ** 2)
    return poles(gain, f1, f2, f2), 30.0, f2


def unstable_three_pole():
    """Three equal poles with 200 deg of lag at unity gain: margin -20 deg."""
    ratio = math.tan(math.radians(200 / 3))
    corner = 1e6
    gain = (1 + ratio ** 2) ** 1.5
    return poles(gain, corner, corner, corner), -20.0, corner * ratio


def write(folder, loop, frequency=FREQUENCY):
    path = os.path.join(folder, "bias_loop_gain.txt")
    np.savetxt(path, np.column_stack([frequency, loop.real, loop.imag]), fmt="%.9e")
    return path


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env, cwd=ROOT)


def printed(result):
    return dict(line.split(" = ") for line in result.stdout.splitlines())


# ---------------------------------------------------------------- known loops

@pytest.mark.parametrize("case", [two_pole, three_pole, unstable_three_pole])
def test_known_margin(case):
    loop, margin, unity_hz = case()
    figures = bias_loop_post.measure(FREQUENCY, loop)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=1.0)
    assert figures["ugf_mhz"] == pytest.approx(unity_hz * 1e-6, rel=0.01)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(abs(loop[0])), abs=0.01)


def test_script_prints_margin(tmp_path):
    loop, margin, _ = two_pole()
    write(tmp_path, loop)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert float(printed(result)["phase_margin_deg"]) == pytest.approx(margin, abs=1.0)


def test_margin_is_that_of_the_only_crossing():
    low, _, _ = three_pole()
    high, _, _ = two_pole()
    assert bias_loop_post.measure(FREQUENCY, low)["phase_margin_deg"] < \
        bias_loop_post.measure(FREQUENCY, high)["phase_margin_deg"]


# ---------------------------------------------------------------- wrong sign

@pytest.mark.parametrize("case", [two_pole, three_pole])
def test_negated_loop_fails(case, tmp_path):
    loop, _, _ = case()
    with pytest.raises(bias_loop_post.MeasurementError, match="not negative"):
        bias_loop_post.measure(FREQUENCY, -loop)
    write(tmp_path, -loop)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "phase_margin_deg" not in result.stdout


def test_quarter_turn_at_low_frequency_fails():
    loop, _, _ = two_pole()
    with pytest.raises(bias_loop_post.MeasurementError):
        bias_loop_post.measure(FREQUENCY, 1j * loop)


def test_lag_past_half_turn_reads_negative():
    loop, _, _ = unstable_three_pole()
    assert bias_loop_post.measure(FREQUENCY, loop)["phase_margin_deg"] < 0


@pytest.mark.parametrize("angle, wrapped", [(255, -105), (180, 180), (-180, 180), (75, 75), (-20, -20), (540, 180)])
def test_wrap(angle, wrapped):
    assert bias_loop_post.wrap_deg(angle) == pytest.approx(wrapped)


# ---------------------------------------------------------------- no single crossing

def test_gain_below_unity_fails():
    with pytest.raises(bias_loop_post.MeasurementError):
        bias_loop_post.measure(FREQUENCY, poles(0.5, 1e6, 1e8))


def test_gain_above_unity_at_the_end_fails():
    with pytest.raises(bias_loop_post.MeasurementError):
        bias_loop_post.measure(FREQUENCY, poles(1e6, 1e9))


def test_second_crossing_fails():
    loop, _, _ = two_pole()
    # a resonance that lifts the gain above 0 dB again near 100 MHz
    resonance = 1 / (1 - (FREQUENCY / 1e8) ** 2 + 1j * 0.01 * FREQUENCY / 1e8)
    with pytest.raises(bias_loop_post.MeasurementError, match="3 times"):
        bias_loop_post.measure(FREQUENCY, loop * resonance)


# ---------------------------------------------------------------- bad input

def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "phase_margin_deg" not in result.stdout


def test_garbled_file_fails(tmp_path):
    (tmp_path / "bias_loop_gain.txt").write_text("frequency tl\n1e3 nan x\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "phase_margin_deg" not in result.stdout


def test_missing_column_fails(tmp_path):
    loop, _, _ = two_pole()
    np.savetxt(tmp_path / "bias_loop_gain.txt", np.column_stack([FREQUENCY, loop.real]))
    assert run_script(tmp_path).returncode != 0


def test_non_finite_value_fails(tmp_path):
    loop, _, _ = two_pole()
    loop[100] = complex(np.inf, 0)
    write(tmp_path, loop)
    assert run_script(tmp_path).returncode != 0


def test_falling_frequency_axis_fails(tmp_path):
    loop, _, _ = two_pole()
    frequency = FREQUENCY.copy()
    frequency[50], frequency[51] = frequency[51], frequency[50]
    write(tmp_path, loop, frequency)
    assert run_script(tmp_path).returncode != 0
