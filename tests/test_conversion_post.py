# ------------------------------------------------------------------------------
# test_conversion_post.py  --  tests of the unrounded conversion decode
# ------------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "conversion_post.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import conversion_post  # noqa: E402
from conversion_post import DELAY_TURN, MeasurementError, decode  # noqa: E402

F_IN      = 1.17e6
TICK      = 1 / (32 * F_IN)
T_FRAME   = 1.0e-6
F_NOM     = 400e6
DEVIATION = 150e6
VDD       = 1.2
EDGE      = 20e-12
PIN_LAG   = 1.0e-9
DELAY_DEG = 360 * DELAY_TURN

STEADY   = [4] * 17
SETTLING = [4, 5, 6, 7, 7, 6, 7, 7, 6, 6, 7, 7, 7, 6, 7, 7, 7]
WIDE     = [4, 1, 0, 3, 7, 2, 5, 5, 0, 6, 3, 3, 4, 7, 0, 1, 2]


# ==============================================================================
# Clean FM with a known answer
# ==============================================================================

def schedule(codes):
    """Boundary ticks of a conversion that runs through the given codes."""
    ticks = [4.0]
    start = 4.0
    for c, c_next in zip(codes[:-1], codes[1:]):
        d = c_next - c
        ticks += [start + 8, start + 16 + d / 2, start + 24 + d / 2, start + 32 + d]
        start += 32 + d
    return np.array(ticks)


def cycles_at(time, phase_deg, f_nom=F_NOM, deviation=DEVIATION):
    """CCO phase in cycles for a frequency that peaks phase_deg after tick 0."""
    omega = 2 * math.pi * F_IN
    return f_nom * time + deviation / omega * np.sin(omega * (np.asarray(time) - T_FRAME)
                                                    - math.radians(phase_deg))


def expected_deg(codes, phase_deg):
    """Decoded phase of a sinusoidal FM from the signal parts of I and Qw."""
    s = 2 * math.pi / 32
    sum_sin = sum_cos = 0.0
    for c, c_next in zip(codes[:-1], codes[1:]):
        e = (c_next - c) * s / 2
        theta = math.radians(phase_deg) - s * (c + c_next) / 2
        sum_sin += (1 + math.cos(e)) * math.sin(theta)
        sum_cos += (1 + math.cos(e)) * math.cos(theta)
    windows = len(codes) - 1
    code_mean = sum(c + c_next for c, c_next in zip(codes[:-1], codes[1:])) / (2 * windows)
    turn = code_mean / 32 + math.atan2(sum_sin, sum_cos) / (2 * math.pi) - DELAY_TURN
    return 360 * (turn % 1)


def expected_fnom(codes, phase_deg):
    """Mean frequency over quarters 0 and 2, which a stretch shifts but never lengthens."""
    cycles = cycles_at(T_FRAME + schedule(codes) * TICK, phase_deg)
    quarters = [cycles[4 * k + 1] - cycles[4 * k] + cycles[4 * k + 3] - cycles[4 * k + 2]
                for k in range(len(codes) - 1)]
    return np.mean(quarters) / (16 * TICK)


def angle_error(a, b):
    return (a - b + 180) % 360 - 180


@pytest.mark.parametrize("phase_deg", [0.75, 28.125, 50.625, 73.125, 78.0, 200.0, 330.0])
def test_steady_code_decodes_the_input(phase_deg):
    boundaries = T_FRAME + schedule(STEADY) * TICK
    result = decode(boundaries, cycles_at(boundaries, phase_deg))
    assert abs(angle_error(result.phase_deg, phase_deg - DELAY_DEG)) < 1e-7
    assert result.codes == STEADY
    assert result.windows == 16


@pytest.mark.parametrize("codes", [SETTLING, WIDE])
@pytest.mark.parametrize("phase_deg", [28.125, 73.125])
def test_stretched_windows_follow_the_sine_law(codes, phase_deg):
    boundaries = T_FRAME + schedule(codes) * TICK
    result = decode(boundaries, cycles_at(boundaries, phase_deg))
    assert result.codes == codes
    assert abs(angle_error(result.phase_deg, expected_deg(codes, phase_deg))) < 1e-7


def test_stretch_weight_table():
    # B[d] of the logic is 1024 times the weight, rounded
    table = {-7: -571, -6: -446, -5: -342, -4: -254, -3: -178, -2: -112, -1: -53, 0: 0,
             1: 48, 2: 92, 3: 132, 4: 170, 5: 205, 6: 238, 7: 270}
    for d, weight in table.items():
        assert round(1024 * conversion_post.stretch_weight(d)) == weight


def test_unweighted_stretch_is_seen():
    """A code that steps by 7 must move the decode when its weight is dropped."""
    codes = [4, 4, 4, 4, 4, 4, 4, 4, 0, 7, 0, 7, 0, 7, 0, 7, 0]
    boundaries = T_FRAME + schedule(codes) * TICK
    cycles = cycles_at(boundaries, 73.125)
    weighted = decode(boundaries, cycles).phase_deg
    weights = conversion_post.stretch_weight
    try:
        conversion_post.stretch_weight = lambda d: 0.0
        unweighted = decode(boundaries, cycles).phase_deg
    finally:
        conversion_post.stretch_weight = weights
    assert abs(angle_error(weighted, expected_deg(codes, 73.125))) < 1e-7
    assert abs(angle_error(unweighted, weighted)) > 0.05


def test_centre_frequency_from_both_edges():
    # with no stretch the deviation cancels between quarters 0 and 2
    boundaries = T_FRAME + schedule(STEADY) * TICK
    for f_nom in (250e6, 405e6, 590e6):
        result = decode(boundaries, cycles_at(boundaries, 73.125, f_nom=f_nom))
        assert result.fnom_hz == pytest.approx(f_nom, rel=1e-9)


def test_centre_frequency_and_gain_cancel():
    boundaries = T_FRAME + schedule(SETTLING) * TICK
    base = decode(boundaries, cycles_at(boundaries, 50.625)).phase_deg
    for f_nom, deviation in ((270e6, 85e6), (555e6, 150e6)):
        other = decode(boundaries, cycles_at(boundaries, 50.625, f_nom, deviation)).phase_deg
        assert abs(angle_error(other, base)) < 1e-7


def test_sign_of_the_input():
    boundaries = T_FRAME + schedule(STEADY) * TICK
    early = decode(boundaries, cycles_at(boundaries, 40.0)).phase_deg
    late = decode(boundaries, cycles_at(boundaries, 41.0)).phase_deg
    assert angle_error(late, early) == pytest.approx(1.0, abs=1e-7)


# ==============================================================================
# Boundary checks
# ==============================================================================

def test_boundary_count_must_be_4n_plus_1():
    boundaries = T_FRAME + schedule(STEADY) * TICK
    with pytest.raises(MeasurementError):
        decode(boundaries[:-1], cycles_at(boundaries[:-1], 73.125))


def test_misplaced_boundary_fails():
    ticks = schedule(STEADY)
    ticks[6] += 0.5
    boundaries = T_FRAME + ticks * TICK
    with pytest.raises(MeasurementError):
        decode(boundaries, cycles_at(boundaries, 73.125))


def test_code_outside_the_dac_fails():
    # a window stretched by +4 from code 7 would need code 11
    codes = [4, 7, 11] + [11] * 14
    boundaries = T_FRAME + schedule(codes) * TICK
    with pytest.raises(MeasurementError):
        decode(boundaries, cycles_at(boundaries, 73.125))


# ==============================================================================
# Waveform file
# ==============================================================================

def square(edges, rising_first, low=0.0, high=VDD, ramp=EDGE):
    """Piecewise-linear clock through the given alternating edges."""
    times, values = [0.0], [low if rising_first else high]
    level = values[0]
    for t in edges:
        target = high if level == low else low
        times += [t - ramp / 2, t + ramp / 2]
        values += [level, target]
        level = target
    return np.array(times), np.array(values)


def pin(changes, initial):
    times, values = [0.0], [float(initial)]
    for t, value in changes:
        times += [t - 5e-12, t + 5e-12]
        values += [values[-1], float(value)]
    return np.array(times), np.array(values)


def cco_edges(phase_deg, end, duty=0.5, f_nom=F_NOM, deviation=DEVIATION):
    """Times of both clk_cco edges, rising where the phase is a whole cycle."""
    grid = np.arange(0.0, end, 0.05e-9)
    phase = cycles_at(grid, phase_deg, f_nom, deviation)
    whole = np.arange(math.ceil(phase[0]) + 1, math.floor(phase[-1]) - 1)
    targets = np.sort(np.concatenate([whole, whole + duty]))
    times = np.interp(targets, phase, grid)
    omega = 2 * math.pi * F_IN
    for _ in range(3):
        error = cycles_at(times, phase_deg, f_nom, deviation) - targets
        rate = f_nom + deviation * np.cos(omega * (times - T_FRAME) - math.radians(phase_deg))
        times -= error / rate
    return times


def synthetic_wave(phase_deg, codes=SETTLING, pin_lag=PIN_LAG, duty=0.5):
    ticks = schedule(codes)
    end = T_FRAME + (ticks[-1] + 20) * TICK

    ref_edges = T_FRAME + np.arange(-30, ticks[-1] + 19, 0.5) * TICK
    ref_time, ref_wave = square(ref_edges, rising_first=True)

    # 00 -> 01 on arming at tick 0, then the Gray steps of every window
    gray = [0, 1, 3, 2]
    index_changes = [(0.0, 1), (ticks[0], 0)]
    for k in range(len(codes) - 1):
        for j in range(1, 5):
            index_changes.append((ticks[4 * k + j], gray[j % 4]))
    q1_changes, q0_changes = [], []
    previous = 0
    for tick, value in index_changes:
        t = T_FRAME + tick * TICK + pin_lag
        if (previous ^ value) & 2:
            q1_changes.append((t, value >> 1))
        if (previous ^ value) & 1:
            q0_changes.append((t, value & 1))
        previous = value
    q1_time, q1_wave = pin(q1_changes, 0)
    q0_time, q0_wave = pin(q0_changes, 0)

    cco_time, cco_wave = square(cco_edges(phase_deg, end, duty), rising_first=True)

    time = np.unique(np.concatenate([cco_time, ref_time, q1_time, q0_time, [end]]))
    columns = [np.interp(time, t, w) for t, w in
               ((cco_time, cco_wave), (ref_time, ref_wave), (q1_time, q1_wave), (q0_time, q0_wave))]
    return np.column_stack([time] + columns)


def write(folder, data, header=" time            v(clk_cco)      v(clk_ref)      v(q1)           v(q0)"):
    path = os.path.join(folder, conversion_post.WAVE_FILE)
    np.savetxt(path, data, fmt="%.9e", header=header, comments="")
    return path


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env, cwd=ROOT)


def figure(output, name):
    for line in output.splitlines():
        key, _, value = line.partition("=")
        if key.strip() == name:
            return float(value)
    raise AssertionError(f"{name} not printed in {output!r}")


@pytest.mark.parametrize("phase_deg, codes", [(73.125, SETTLING), (28.125, WIDE)])
def test_script_on_a_synthetic_wave(tmp_path, phase_deg, codes):
    write(tmp_path, synthetic_wave(phase_deg, codes))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    unrounded = figure(result.stdout, "unrounded_deg")
    assert abs(angle_error(unrounded, expected_deg(codes, phase_deg))) < 2e-3
    assert figure(result.stdout, "unrounded_fnom_mhz") == pytest.approx(
        expected_fnom(codes, phase_deg) / 1e6, rel=1e-5)
    assert figure(result.stdout, "windows") == 16


def test_pin_lag_is_taken_out(tmp_path):
    """Boundaries come from the clk_ref edges, whatever the quarter pins' delay."""
    short = conversion_post.unrounded(write(tmp_path, synthetic_wave(73.125, pin_lag=0.1e-9)))
    long = conversion_post.unrounded(write(tmp_path, synthetic_wave(73.125, pin_lag=3e-9)))
    assert abs(angle_error(short.phase_deg, long.phase_deg)) < 1e-6


def test_quarter_change_far_from_clk_ref_fails(tmp_path):
    write(tmp_path, synthetic_wave(73.125, pin_lag=8e-9))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "unrounded_deg" not in result.stdout


def test_swapped_quarter_pins_fail(tmp_path):
    data = synthetic_wave(73.125)
    write(tmp_path, data[:, [0, 1, 2, 4, 3]])
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "unrounded_deg" not in result.stdout


@pytest.mark.parametrize("duty", [0.3, 0.7])
def test_clock_duty_cycle_does_not_matter(tmp_path, duty):
    """Only rising clk_cco edges count as cycles, so the duty cycle moves nothing."""
    path = write(tmp_path, synthetic_wave(73.125, duty=duty))
    result = conversion_post.unrounded(path)
    assert abs(angle_error(result.phase_deg, expected_deg(SETTLING, 73.125))) < 2e-3
    assert result.fnom_hz == pytest.approx(expected_fnom(SETTLING, 73.125), rel=1e-5)


# ==============================================================================
# Missing or garbled input
# ==============================================================================

def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "unrounded_deg" not in result.stdout


@pytest.mark.parametrize("garble", ["text", "header", "columns", "nan", "truncated", "no_cco",
                                    "backwards", "no_conversion"])
def test_garbled_file_fails(tmp_path, garble):
    data = synthetic_wave(73.125)
    header = " time            v(clk_cco)      v(clk_ref)      v(q1)           v(q0)"
    if garble == "text":
        path = write(tmp_path, data)
        with open(path, "a") as handle:
            handle.write("simulation interrupted\n")
    elif garble == "header":
        write(tmp_path, data, header=" time v(clk_ref) v(clk_cco) v(q1) v(q0)")
    elif garble == "columns":
        write(tmp_path, data[:, :4], header=" time v(clk_cco) v(clk_ref) v(q1)")
    elif garble == "nan":
        data[len(data) // 2, 1] = np.nan
        write(tmp_path, data, header)
    elif garble == "truncated":
        write(tmp_path, data[: len(data) * 3 // 4], header)
    elif garble == "no_cco":
        data[:, 1] = 0.6
        write(tmp_path, data, header)
    elif garble == "backwards":
        data[100:200, 0] = data[100:200, 0][::-1]
        write(tmp_path, data, header)
    elif garble == "no_conversion":
        data[:, 3] = 0.0
        data[:, 4] = 0.0
        write(tmp_path, data, header)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "unrounded_deg" not in result.stdout
