# ------------------------------------------------------------------------------
# test_model.py  --  tests of the Python model of kimpad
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

from model import cco, logic, params  # noqa: E402

OMEGA = 2 * math.pi * logic.F_IN
FRAME = 1e-6
WINDOW_START = FRAME + logic.FIRST_TICK * logic.T_REF

# Corner parameters of the extracted core (tuning and gm_noise benches)
CORNERS = {
    "tt":      dict(fnom=404.9e6, kvco=23.2e9, delay=0.65e-9, hd3_db=-52.3, density=18.9e-9),
    "ss_cold": dict(fnom=271.0e6, kvco=17.1e9, delay=0.73e-9, hd3_db=-53.6, density=16.8e-9),
    "ff_hot":  dict(fnom=554.6e6, kvco=30.1e9, delay=0.58e-9, hd3_db=-52.5, density=20.9e-9),
}


def wrap(degrees):
    return (np.asarray(degrees) + 180.0) % 360.0 - 180.0


# ==============================================================================
# Known word
# ==============================================================================

# A tone at 45 deg, in phase with code 4, on a CCO with exactly 85 cycles a
# quarter and a deviation of 20.25 cycles a quarter. From 0.375 cycles at B0
# the phase at B0 .. B4 is 0.375, 105.625, 170.375, 235.125 and 340.375, so
# both edges count 211, 129, 130, 210 and the rising edges 105, 65, 65, 105.
# I = 0 and x0 stays at 512 (code 4). Q = 162 (80), SQ = 16 Q, SF = 16 * 341
# (170). SC = 128 and the CORDIC of (SQ, 0) leaves z within a few units of 0,
# so the word is (262144 + z - 1608 + 8) >> 4 = 16284 (44.725 deg).
KNOWN = {2: dict(x=[512, 723, 852, 722, 512], sum_q=2592, sum_f=5456, fnom=341),
         1: dict(x=[512, 617, 682, 617, 512], sum_q=1280, sum_f=2720, fnom=170)}


def known_phase(times):
    times = np.asarray(times)
    return (0.375 + 85 * logic.F_REF / 8 * (times - WINDOW_START)
            + 20.25 * np.sin(OMEGA * (times - WINDOW_START)))


@pytest.mark.parametrize("edges", [2, 1])
def test_known_word(edges):
    result = logic.convert(known_phase, FRAME, windows=16, edges=edges)
    expected = KNOWN[edges]
    assert result.phase_word == 16284
    assert result.sum_i == 0
    assert result.sum_q == expected["sum_q"]
    assert result.sum_f == expected["sum_f"]
    assert result.sum_c == 128
    assert result.fnom == expected["fnom"]
    assert list(result.codes) == [4] * 17
    assert result.x[5].tolist() == expected["x"]
    assert not result.overrange
    assert result.unrounded_deg == pytest.approx(45 - 1608 * 360 / 2**21, abs=1e-6)


def test_stretch_weights_follow_their_formula():
    steps = np.arange(-7, 8)
    assert np.array_equal(logic.STRETCH_WEIGHT, np.round(1024 * logic.stretch_weight(steps)))


def test_cordic_quadrants():
    for degrees in (3.0, 87.0, 135.0, -30.0, -170.0, 179.0):
        angle = math.radians(degrees)
        z = logic.cordic(round(20000 * math.cos(angle)), round(20000 * math.sin(angle)))
        assert wrap(z * 360 / 2**21 - degrees) == pytest.approx(0, abs=0.002)


# ==============================================================================
# Loop, range and sine law
# ==============================================================================

def tone(phase_deg, fnom=400e6, deviation=150e6, start=0.37, delay=0.0):
    """Frequency fnom + deviation cos(theta), the tone peaking phase_deg after the frame."""
    def phase_at(times):
        theta = OMEGA * (np.asarray(times) - delay - FRAME) - math.radians(phase_deg)
        return start + fnom * (np.asarray(times) - FRAME) + deviation / OMEGA * np.sin(theta)
    return phase_at


@pytest.mark.parametrize("edges", [2, 1])
@pytest.mark.parametrize("phase", [28.125, 50.625, 73.125])
def test_tone_decodes(edges, phase):
    result = logic.convert(tone(phase), FRAME, windows=16, edges=edges, delay=0)
    assert abs(wrap(result.phase_deg - phase)) < 0.35
    assert abs(wrap(result.unrounded_deg - phase)) < 0.05
    assert not result.overrange


def test_quadrants_of_the_decoder_are_not_swapped():
    # A tone of the opposite polarity settles against a DAC end.
    result = logic.convert(tone(50.625, deviation=-150e6), FRAME, windows=16, delay=0)
    assert abs(wrap(result.phase_deg - 50.625)) > 20


def noisy_batch(corner, phase, seeds, windows, kvco=None):
    values = CORNERS[corner]
    duration = FRAME + (windows + 2) * logic.TICKS * logic.T_REF
    noise = cco.NoiseRecord.white(values["density"], 1e-9, duration, seeds)
    start = np.random.default_rng(seeds[0]).random(len(seeds))
    return cco.Cco(values["fnom"], kvco or values["kvco"], phase, FRAME, delay=values["delay"],
                   hd3_db=values["hd3_db"], noise=noise, start_phase=start)


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
@pytest.mark.parametrize("phase", [0.75, 78.0])
def test_range_ends_over_1024_windows(corner, phase):
    seeds = [11, 12, 13, 14]
    oscillator = noisy_batch(corner, phase, seeds, 1024)
    result = logic.convert(oscillator.phase_at, np.full(len(seeds), FRAME), windows=1024)
    assert not result.overrange.any()
    assert np.all(np.abs(wrap(result.phase_deg - phase)) < 0.1)


def test_largest_gain_at_range_ends():
    for phase in (0.75, 78.0):
        oscillator = noisy_batch("ff_hot", phase, [21, 22], 1024, kvco=40e9)
        result = logic.convert(oscillator.phase_at, np.full(2, FRAME), windows=1024)
        assert not result.overrange.any()
        assert np.all(np.abs(wrap(result.phase_deg - phase)) < 0.1)


def test_beyond_the_range_raises_overrange():
    oscillator = noisy_batch("tt", 84.0, [31, 32], 1024)
    result = logic.convert(oscillator.phase_at, np.full(2, FRAME), windows=1024)
    assert result.overrange.all()


def test_counter_wraps_in_the_arithmetic():
    # 84 deg walks x0 up to the top of the counter, where it wraps to 0.
    oscillator = noisy_batch("tt", 84.0, [31], 1024)
    result = logic.convert(oscillator.phase_at, FRAME, windows=1024)
    starts = result.x[:, 0]
    assert starts.max() > 1000 and starts.min() < 24
    assert 0 in result.codes and 7 in result.codes


def test_batch_matches_single_runs():
    oscillator = noisy_batch("tt", 50.625, [41, 42, 43], 16)
    batch = logic.convert(oscillator.phase_at, np.full(3, FRAME))
    for row in range(3):
        single = logic.convert(lambda t, r=row: oscillator.phase_at(np.full(3, t[0]))[r:r + 1], FRAME)
        assert single.phase_word == batch.phase_word[row]
        assert single.fnom == batch.fnom[row]


def test_rejects_bad_settings():
    with pytest.raises(ValueError):
        logic.convert(known_phase, FRAME, windows=24)
    with pytest.raises(ValueError):
        logic.convert(known_phase, FRAME, edges=3)


# ==============================================================================
# CCO and noise
# ==============================================================================

def test_cco_phase_integrates_its_frequency():
    noise = cco.NoiseRecord.white(20e-9, 1e-9, 3e-6, [5])
    oscillator = cco.Cco(400e6, 30e9, 73.125, FRAME, delay=0.6e-9, hd3_db=-40, noise=noise)
    times = np.linspace(FRAME, FRAME + 1.5e-6, 300001)
    frequency = oscillator.frequency_at(times)
    numeric = np.concatenate([[0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(times))])
    assert np.max(np.abs(oscillator.phase_at(times) - numeric)) < 1e-3


def test_cco_tone_peaks_at_its_phase_after_the_delay():
    oscillator = cco.Cco(400e6, 30e9, 60.0, FRAME, delay=0.5e-9)
    peak = FRAME + 60.0 / 360 / logic.F_IN + 0.5e-9
    assert oscillator.frequency_at(peak) == pytest.approx(400e6 + 150e6, rel=1e-9)
    assert oscillator.frequency_at(peak + 0.5 / logic.F_IN) == pytest.approx(250e6, rel=1e-9)


def test_cco_third_harmonic_level():
    oscillator = cco.Cco(400e6, 30e9, 0.0, 0.0, hd3_db=-40, hd3_deg=0.0)
    times = np.arange(4096) / (4096 * logic.F_IN)
    spectrum = np.fft.rfft(oscillator.frequency_at(times))
    assert abs(spectrum[3]) / abs(spectrum[1]) == pytest.approx(0.01, rel=1e-6)
    assert abs(spectrum[1]) * 2 / 4096 == pytest.approx(150e6, rel=1e-6)


def test_cco_edges_fall_on_whole_and_half_cycles():
    oscillator = cco.Cco(400e6, 30e9, 30.0, FRAME, start_phase=0.2)
    rising, falling = oscillator.edges(FRAME, FRAME + 0.5e-6)
    distance = (oscillator.phase_at(rising) + 0.5) % 1.0 - 0.5
    assert np.max(np.abs(distance)) < 1e-9
    assert np.max(np.abs(oscillator.phase_at(falling) % 1.0 - 0.5)) < 1e-9
    assert abs(len(rising) - 200) <= 80 and abs(len(rising) - len(falling)) <= 1


def test_noise_density():
    density, step = 20e-9, 1e-9
    record = cco.NoiseRecord.white(density, step, 2e-3, [7])
    span = 0.2e-6
    edges = np.arange(0, 2e-3, span)
    increments = np.diff(record.integral(edges[None, :])[0])
    # one-sided density d: the integral over T has variance d^2 T / 2
    assert np.var(increments) / (density**2 * span / 2) == pytest.approx(1, abs=0.1)


def test_noise_seeds_are_fixed_and_distinct():
    first = cco.NoiseRecord.white(20e-9, 1e-9, 1e-6, [1, 2])
    again = cco.NoiseRecord.white(20e-9, 1e-9, 1e-6, [1, 2])
    assert np.array_equal(first.values, again.values)
    assert not np.array_equal(first.values[0], first.values[1])


# ==============================================================================
# Parameter files
# ==============================================================================

def test_parameters_load():
    loaded = params.load(os.path.join(CASES, "tt.params"))
    assert loaded.fnom_mhz == pytest.approx(404.9)
    assert loaded.kvco_mhz_per_mv == pytest.approx(23.2)
    assert loaded.vn_nv_rthz == pytest.approx(18.9)
    oscillator = loaded.cco(73.125, FRAME)
    assert float(oscillator.kvco) == pytest.approx(23.2e9)
    assert float(oscillator.delay) * 1e9 == pytest.approx(0.65)


@pytest.mark.parametrize("name", ["garbled.params", "missing_value.params", "not_finite.params",
                                  "no_such_file.params"])
def test_bad_parameter_files_fail(name):
    path = os.path.join(CASES, name)
    with pytest.raises(params.ParameterError):
        params.load(path)
    command = subprocess.run([sys.executable, "-m", "model.params", path],
                             capture_output=True, text=True, cwd=ROOT)
    assert command.returncode != 0
    assert "model.params" in command.stderr
