# ------------------------------------------------------------------------------
# test_model_gap.py  --  tests of the model against a transistor conversion
# ------------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "model")
sys.path.insert(0, ROOT)

from model import cco, gap, logic  # noqa: E402
from model.params import Parameters  # noqa: E402

PARAMETERS = Parameters(fnom_mhz=404.9, kvco_mhz_per_mv=23.2, delay_ns=0.877, hd3_db=-52.3,
                        vn_nv_rthz=20.0, hd3_deg=180.0)
FRAME      = 1.0e-6
START      = 0.3          # CCO phase at the frame edge, cycles
DENSITY    = 20e-9        # V/rtHz, as the conversion deck
NOISE_STEP = 1e-9         # the deck's trrandom step
SIM_STEP   = 80e-12       # the deck's largest time step
VDD        = 1.2
EDGE       = 20e-12
PIN_LAG    = 1.0e-9


# ==============================================================================
# Corner header, figures and noise file
# ==============================================================================

def test_corner_header():
    lines = gap.corner_header(os.path.join(CASES, "run_deck.sp")).splitlines()
    assert lines[0] == ".lib models/cornerMOSlv.lib mos_ss"
    assert ".temp -40" in lines and ".param vdd=1.08" in lines
    assert ".option seed=1 method=gear reltol=1e-3" in lines
    assert not any(line.startswith("*") for line in lines)
    assert ".include cells.spice" not in lines
    assert not any(line.startswith("vsupply") for line in lines)


@pytest.mark.parametrize("case", ["run_deck_no_cells.sp", "run_deck_no_models.sp", "absent.sp"])
def test_corner_header_that_cannot_serve_fails(case):
    with pytest.raises(gap.GapError):
        gap.corner_header(os.path.join(CASES, case))


def test_deck_figures(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Note: no compatibility mode\ninput_deg = 73.125\ndecoded_deg = 73.0854\n"
                    "phase_error_deg = 0.0396\n")
    assert gap.deck_figures(str(path)) == {"input_deg": 73.125, "decoded_deg": 73.0854}
    path.write_text("input_deg = 73.125\nphase_error_deg = 0.0396\n")
    with pytest.raises(gap.GapError):
        gap.deck_figures(str(path))


def held_noise(seed=1, duration=3e-6, start=0.5e-6):
    """Noise held for each nanosecond from start, sampled as ngspice writes it.

    Returns the file's times and values and the exact integral at each time.
    """
    rng = np.random.default_rng(seed)
    levels = rng.normal(0.0, DENSITY / math.sqrt(2 * NOISE_STEP), int(duration / NOISE_STEP))
    steps = start + NOISE_STEP * np.arange(len(levels) + 1)
    # a point at each step and one 10 ps after it, and 80 ps points between
    time = np.unique(np.round(np.concatenate([
        np.arange(0.0, start + duration, SIM_STEP), steps, steps + 10e-12]), 15))
    time = time[time <= steps[-1]]

    def exact(at):
        index = np.clip(np.floor((at - start) / NOISE_STEP).astype(int), -1, len(levels) - 1)
        whole = np.concatenate([[0.0], np.cumsum(levels) * NOISE_STEP])
        inside = index >= 0
        part = np.where(inside, (at - start - index * NOISE_STEP) * levels[np.maximum(index, 0)], 0)
        return np.where(inside, whole[np.maximum(index, 0)] + part, 0.0)

    # ngspice's points: the old level at a step, the new one 10 ps on
    value = np.zeros_like(time)
    for k, level in enumerate(levels):
        value[(time > steps[k]) & (time <= steps[k + 1])] = level
    return time, value, exact


def write_noise(folder, time, value, header="time input_noise"):
    path = os.path.join(folder, gap.NOISE_FILE)
    np.savetxt(path, np.column_stack([time, value]), fmt="%.9e", header=header, comments="")
    return path


def test_noise_record_keeps_the_integral(tmp_path):
    time, value, exact = held_noise()
    record = gap.noise_record(write_noise(tmp_path, time, value))
    at = np.linspace(0.2e-6, 3.4e-6, 57)
    # the run's points, linear between them, exactly
    trapezoid = np.concatenate([[0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))])
    np.testing.assert_allclose(record.integral(at), np.interp(at, time, trapezoid),
                               rtol=1e-7, atol=1e-20)
    # the 10 ps ramp after each step is the deck's own, 5 ps of the level each
    ramp = 0.5 * 10e-12 * DENSITY / math.sqrt(2 * NOISE_STEP) * math.sqrt(at.max() / NOISE_STEP)
    assert np.max(np.abs(record.integral(at) - exact(at))) < 4 * ramp
    assert np.max(np.abs(exact(at))) > 20 * ramp
    assert record.value(np.array([0.5e-6 + 0.5e-9])) == pytest.approx(value[time > 0.5e-6][1])


@pytest.mark.parametrize("density", [10e-9, 20e-9, 40e-9])
def test_density_of_a_record(tmp_path, density):
    # 20 us of held samples give 200 blocks, so the estimate is known to about 5%
    rng = np.random.default_rng(7)
    levels = rng.normal(0.0, density / math.sqrt(2 * NOISE_STEP), 20000)
    steps = 1e-6 + NOISE_STEP * np.arange(len(levels))
    time = np.concatenate([[0.0], np.ravel(np.column_stack([steps, steps + NOISE_STEP - 1e-12]))])
    value = np.concatenate([[0.0], np.repeat(levels, 2)])
    record = gap.noise_record(write_noise(tmp_path, time, value))
    assert gap.density_nv_rthz(record) == pytest.approx(density * 1e9, rel=0.15)


def test_density_of_an_empty_record_fails():
    time = np.linspace(0.0, 20e-6, 1000)
    with pytest.raises(gap.GapError):
        gap.density_nv_rthz(cco.SampledNoise(time, np.zeros_like(time)))


@pytest.mark.parametrize("garble", ["header", "text", "nan", "short", "absent"])
def test_noise_file_that_cannot_serve_fails(tmp_path, garble):
    time, value, _ = held_noise()
    if garble == "header":
        write_noise(tmp_path, time, value, header="time v(ifp_noisy)")
    elif garble == "text":
        with open(write_noise(tmp_path, time, value), "a") as handle:
            handle.write("simulation interrupted\n")
    elif garble == "nan":
        value[40] = np.nan
        write_noise(tmp_path, time, value)
    elif garble == "short":
        write_noise(tmp_path, time[:50], value[:50])
    with pytest.raises(gap.GapError):
        gap.noise_record(os.path.join(tmp_path, gap.NOISE_FILE))


def test_angle_gap_wraps():
    assert gap.angle_gap(359.9, 0.2) == pytest.approx(0.3)
    assert gap.angle_gap(0.2, 359.9) == pytest.approx(0.3)
    assert gap.angle_gap(73.0, 73.5) == pytest.approx(0.5)


# ==============================================================================
# Model against a wave made by the model
# ==============================================================================

def square(edges, rising_first=True, low=0.0, high=VDD, ramp=EDGE):
    """Piecewise-linear clock through alternating edges."""
    level = low if rising_first else high
    times, values = [0.0], [level]
    for t in edges:
        target = high if level == low else low
        times += [t - ramp / 2, t + ramp / 2]
        values += [level, target]
        level = target
    return np.array(times), np.array(values)


def pin(changes):
    times, values = [0.0], [0.0]
    for t, value in changes:
        times += [t - 5e-12, t + 5e-12]
        values += [values[-1], float(value)]
    return np.array(times), np.array(values)


def model_wave(phase_deg, noise):
    """clk_cco, clk_ref and quarter pins of the model's own conversion."""
    oscillator = PARAMETERS.cco(phase_deg, FRAME, noise=noise, start_phase=START)
    result = logic.convert(oscillator.phase_at, FRAME, windows=16, edges=2)
    boundaries = np.concatenate([result.times[:, :4].ravel(), [result.times[-1, 4]]])
    end = boundaries[-1] + 20 * logic.T_REF

    ref_edges = FRAME + np.arange(-30, (end - FRAME) / logic.T_REF, 0.5) * logic.T_REF
    ref_time, ref_wave = square(ref_edges)

    # 00 -> 01 on arming at the frame edge, back to 00 at B0, then Gray steps
    gray = [0, 1, 3, 2]
    changes = [(FRAME, 1), (boundaries[0], 0)]
    changes += [(t, gray[n % 4]) for n, t in enumerate(boundaries[1:], 1)]
    q1_changes, q0_changes, previous = [], [], 0
    for t, value in changes:
        if (previous ^ value) & 2:
            q1_changes.append((t + PIN_LAG, value >> 1))
        if (previous ^ value) & 1:
            q0_changes.append((t + PIN_LAG, value & 1))
        previous = value
    q1_time, q1_wave = pin(q1_changes)
    q0_time, q0_wave = pin(q0_changes)

    rising, falling = oscillator.edges(0.2e-6, end + 10e-9)
    cco_time, cco_wave = square(np.sort(np.concatenate([rising, falling])), rising[0] < falling[0])

    time = np.unique(np.concatenate([cco_time, ref_time, q1_time, q0_time, [end]]))
    columns = [np.interp(time, t, w) for t, w in
               ((cco_time, cco_wave), (ref_time, ref_wave), (q1_time, q1_wave), (q0_time, q0_wave))]
    return result, (time, *columns)


def sampled_noise(folder, seed=3, duration=20e-6, start=FRAME):
    """A noise record, linear between nanosecond samples, and the file of its
    values at ngspice-like time points, read back."""
    truth = cco.NoiseRecord.white(DENSITY, NOISE_STEP, duration, [seed], start=start)
    time = np.unique(np.round(np.concatenate([
        np.arange(0.0, start + duration, SIM_STEP),
        start + NOISE_STEP * np.arange(int(duration / NOISE_STEP) + 1)]), 15))
    record = gap.noise_record(write_noise(folder, time, truth.value(time)))
    return truth, record


@pytest.mark.parametrize("phase_deg", [28.125, 73.125])
def test_model_against_its_own_wave(tmp_path, phase_deg):
    truth_noise, record = sampled_noise(tmp_path)
    truth, wave = model_wave(phase_deg, truth_noise)
    model, transistor = gap.model_conversion(PARAMETERS, wave, record, phase_deg)
    assert np.array_equal(model.codes, truth.codes)
    assert model.phase_word == truth.phase_word
    # The start phase is read linear between clk_cco edges, which the noise
    # bends, so it carries a small constant offset. The record's times, written
    # to ten digits here, move its integral by about 1e-15 V s.
    offset = model.phi - truth.phi
    assert np.max(np.abs(offset)) < 0.01
    assert np.ptp(offset) < 1e-4
    assert gap.angle_gap(model.unrounded_deg, transistor.phase_deg) < 0.02


@pytest.mark.parametrize("shift", [None, 1e-9])
def test_record_missing_or_misplaced_moves_the_model(tmp_path, shift):
    truth_noise, record = sampled_noise(tmp_path)
    truth, wave = model_wave(73.125, truth_noise)
    if shift is not None:
        record = cco.SampledNoise(record.times + shift, record.values)
    model, _ = gap.model_conversion(PARAMETERS, wave, None if shift is None else record, 73.125)
    assert np.ptp(model.phi - truth.phi) > 1e-3


def test_wave_without_a_conversion_fails():
    time = np.linspace(0, 20e-6, 2000)
    flat = np.zeros_like(time)
    clock = np.where(np.sin(2 * math.pi * 37.44e6 * time) > 0, VDD, 0.0)
    with pytest.raises(gap.GapError):
        gap.model_conversion(PARAMETERS, (time, clock, clock, flat, flat), None, 73.125)


# ==============================================================================
# Command
# ==============================================================================

def test_command_without_its_files_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "model.gap"], capture_output=True, text=True,
                            env=env, cwd=ROOT)
    assert result.returncode != 0
    assert "gap_deg" not in result.stdout


def test_command_without_its_folder_fails():
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "model.gap"], capture_output=True, text=True,
                            env=env, cwd=ROOT)
    assert result.returncode == 2
