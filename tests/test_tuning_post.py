# ------------------------------------------------------------------------------
# test_tuning_post.py  --  tests of the tuning measurement script
# ------------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "tuning_post.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import tuning_post  # noqa: E402

IF_HZ = 1.17e6
F_NOM = 400e6
DEVIATION = 150e6
THIRD = 1.5e6
LAG = 0.5e-9
TONE = 5e-3
VDD = 1.2
SETTLE = 2 / IF_HZ
FMAX = (F_NOM + DEVIATION - THIRD) / 1e6
FMIN = (F_NOM - DEVIATION + THIRD) / 1e6


def synthetic(deviation=DEVIATION, third=THIRD, lag=LAG, tone=TONE, periods=3.01, step=5e-12,
              f_nom=F_NOM, bump=None, sixth=0.0, smooth=False, swing=VDD, early_tone=None):
    """CCO wave whose frequency follows the tone after a known lag.

    bump = (centre, extra, width) adds extra Hz for width seconds around centre.
    smooth gives a sine in place of the square wave, whose edges interpolate
    exactly. early_tone is the tone's amplitude in the settling periods.
    """
    time = np.arange(0, periods / IF_HZ, step)
    omega = 2 * math.pi * IF_HZ
    late = time - lag
    frequency = (f_nom + deviation * np.sin(omega * late) + third * np.sin(3 * omega * late)
                 + sixth * np.sin(6 * omega * late))
    if bump is not None:
        centre, extra, width = bump
        frequency = frequency + extra * (np.abs(time - centre) < width / 2)
    phase = 2 * math.pi * np.cumsum(frequency) * step
    if smooth:
        out = 0.5 * swing * (1 + np.sin(phase))
    else:
        out = np.where(np.sin(phase) > 0, swing, 0.0)
    amplitude = np.full_like(time, tone)
    if early_tone is not None:
        amplitude[time < SETTLE] = early_tone
    source = amplitude * np.sin(omega * time)
    return time, out, source


def write(folder, time, out, source):
    path = os.path.join(folder, "tuning_wave.txt")
    np.savetxt(path, np.column_stack([time, out, time, source]), fmt="%.9e")
    return path


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env, cwd=ROOT)


# ---------------------------------------------------------------- known answers

def test_known_tone():
    figures = tuning_post.measure(*synthetic())
    assert figures["kvco_mhz_per_mv"] == pytest.approx(30.0, rel=0.01)
    assert figures["fnom_mhz"] == pytest.approx(400.0, rel=0.005)
    assert figures["delay_ns"] == pytest.approx(0.5, abs=0.05)
    assert figures["hd3_db"] == pytest.approx(20 * math.log10(THIRD / DEVIATION), abs=1.0)
    assert figures["fmax_mhz"] == pytest.approx(FMAX, rel=0.01)
    assert figures["fmin_mhz"] == pytest.approx(FMIN, rel=0.01)


def test_inverted_tone_gives_negative_gain():
    figures = tuning_post.measure(*synthetic(tone=-TONE))
    assert figures["kvco_mhz_per_mv"] == pytest.approx(-30.0, rel=0.01)


def test_lead_gives_negative_delay():
    figures = tuning_post.measure(*synthetic(lag=-0.8e-9))
    assert figures["delay_ns"] == pytest.approx(-0.8, abs=0.05)


def test_script_prints_figures(tmp_path):
    write(tmp_path, *synthetic())
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["kvco_mhz_per_mv"]) == pytest.approx(30.0, rel=0.01)
    assert float(lines["fnom_mhz"]) == pytest.approx(400.0, rel=0.005)


def test_extremes_to_a_tenth_of_a_percent():
    figures = tuning_post.measure(*synthetic(smooth=True))
    assert figures["fmax_mhz"] == pytest.approx(FMAX, rel=0.001)
    assert figures["fmin_mhz"] == pytest.approx(FMIN, rel=0.001)


# ---------------------------------------------------------------- fit and window

def test_sixth_harmonic_leaves_the_time_weighted_fit():
    # The periods are denser where the ring is fast. Without the weight each
    # period carries, a harmonic above the fitted five leaks into the mean
    # and the fundamental (+0.6% and -0.9% here).
    figures = tuning_post.measure(*synthetic(third=0.0, sixth=40e6, smooth=True))
    assert figures["fnom_mhz"] == pytest.approx(400.0, rel=0.001)
    assert figures["kvco_mhz_per_mv"] == pytest.approx(30.0, rel=0.002)
    assert figures["hd3_db"] < -70


def test_tone_taken_from_the_window_alone():
    figures = tuning_post.measure(*synthetic(early_tone=2 * TONE))
    assert figures["kvco_mhz_per_mv"] == pytest.approx(30.0, rel=0.01)


def test_edges_past_the_window_are_ignored():
    # The window is the third IF period; the run goes on to 3.5 periods.
    figures = tuning_post.measure(*synthetic(periods=3.5, bump=(2.8e-6, 300e6, 20e-9)))
    assert figures["fmax_mhz"] == pytest.approx(FMAX, rel=0.01)
    assert figures["kvco_mhz_per_mv"] == pytest.approx(30.0, rel=0.01)


# ---------------------------------------------------------------- bad input

def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "kvco" not in result.stdout


def test_garbled_file_fails(tmp_path):
    (tmp_path / "tuning_wave.txt").write_text("time v(cco_out)\n1e-9 nan x\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "kvco" not in result.stdout


def test_missing_column_fails(tmp_path):
    time, out, _ = synthetic()
    np.savetxt(tmp_path / "tuning_wave.txt", np.column_stack([time, out]))
    assert run_script(tmp_path).returncode != 0


def test_stalled_ring_fails():
    time, out, source = synthetic()
    with pytest.raises(tuning_post.MeasurementError):
        tuning_post.measure(time, np.full_like(out, 0.6), source)


def test_too_few_periods_fails():
    with pytest.raises(tuning_post.MeasurementError):
        tuning_post.measure(*synthetic(periods=2.5))


# ---------------------------------------------------------------- worst values
# The measurement window is the third IF period, 1.709 to 2.564 us.

def bumped_extreme(centre, extra, width=20e-9):
    omega = 2 * math.pi * IF_HZ
    time = np.linspace(centre - width / 2, centre + width / 2, 201)
    late = time - LAG
    frequency = F_NOM + DEVIATION * np.sin(omega * late) + THIRD * np.sin(3 * omega * late) + extra
    return (frequency.max() if extra > 0 else frequency.min()) / 1e6


@pytest.mark.parametrize("centre", [1.85e-6, 2.45e-6])
def test_fmax_anywhere_in_window(centre):
    figures = tuning_post.measure(*synthetic(bump=(centre, 300e6, 20e-9)))
    assert figures["fmax_mhz"] == pytest.approx(bumped_extreme(centre, 300e6), rel=0.02)
    assert figures["fmin_mhz"] == pytest.approx(FMIN, rel=0.01)


@pytest.mark.parametrize("centre, extra", [(1.85e-6, -300e6), (2.45e-6, -100e6)])
def test_fmin_anywhere_in_window(centre, extra):
    figures = tuning_post.measure(*synthetic(bump=(centre, extra, 50e-9)))
    assert figures["fmin_mhz"] == pytest.approx(bumped_extreme(centre, extra, 50e-9), rel=0.02)
    assert figures["fmax_mhz"] == pytest.approx(FMAX, rel=0.01)


def test_bad_period_before_settling_is_ignored():
    figures = tuning_post.measure(*synthetic(bump=(0.5e-6, 1000e6, 5e-9)))
    assert figures["fmax_mhz"] == pytest.approx(FMAX, rel=0.01)
    assert figures["fmin_mhz"] == pytest.approx(FMIN, rel=0.01)


# ---------------------------------------------------------------- bad waveforms

def test_non_finite_value_fails(tmp_path):
    time, out, source = synthetic()
    out[len(out) // 2] = np.inf
    write(tmp_path, time, out, source)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "kvco" not in result.stdout


def test_falling_time_axis_fails(tmp_path):
    time, out, source = synthetic()
    middle = len(time) // 2
    time[middle], time[middle + 1] = time[middle + 1], time[middle]
    write(tmp_path, time, out, source)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "kvco" not in result.stdout


def test_repeated_time_point_fails(tmp_path):
    time, out, source = synthetic()
    middle = len(time) // 2
    time[middle + 1] = time[middle]
    write(tmp_path, time, out, source)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "kvco" not in result.stdout


@pytest.mark.parametrize("swing", [0.45, 0.3])
def test_small_swing_fails(swing):
    with pytest.raises(tuning_post.MeasurementError, match="swings"):
        tuning_post.measure(*synthetic(swing=swing))


def test_swing_above_half_a_volt_is_measured():
    figures = tuning_post.measure(*synthetic(swing=0.55))
    assert figures["kvco_mhz_per_mv"] == pytest.approx(30.0, rel=0.01)


def test_zero_tone_fails():
    time, out, source = synthetic()
    with pytest.raises(tuning_post.MeasurementError):
        tuning_post.measure(time, out, np.zeros_like(source))


def test_slow_ring_fails():
    with pytest.raises(tuning_post.MeasurementError):
        tuning_post.measure(*synthetic(f_nom=60e6, deviation=20e6, third=0))
