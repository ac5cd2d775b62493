# ------------------------------------------------------------------------------
# gap.py  --  model against a transistor conversion
# ------------------------------------------------------------------------------
"""python3 -m model.gap runs after each run of the conversion bench in
signoff/kimpad.toml, in the run's folder ($SIGNOFF_DIR)."""

import os
import sys

import numpy as np

from model import bench, cco, logic
from model.params import write_figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import conversion_post  # noqa: E402

# ==============================================================================
# Settings
# ==============================================================================

RUN_LOG     = "run.log"
RUN_DECK    = "run.sp"
CELLS       = "cells.spice"
NOISE_FILE  = "conversion_noise.txt"
NOISE_NAMES = ("time", "input_noise")
TUNING_DIR  = "model_tuning"

# Blocks of the record whose integrals give its density, long against the
# deck's 1 ns noise step
DENSITY_BLOCK = 100e-9

DECK_FIGURES = ("input_deg", "decoded_deg")


class GapError(Exception):
    pass


# ==============================================================================
# What the conversion run left
# ==============================================================================

def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise GapError(f"cannot read {path}: {error}") from error


def corner_header(run_deck):
    """The corner's model, option, temperature and parameter lines of a run's deck."""
    lines = read_text(run_deck).splitlines()
    stripped = [line.strip().lower() for line in lines]
    if f".include {CELLS}" not in stripped:
        raise GapError(f"{run_deck} has no '.include {CELLS}' line")
    header = lines[1:stripped.index(f".include {CELLS}")]
    if not any(line.lower().startswith(".lib") for line in header):
        raise GapError(f"{run_deck} names no model library ahead of its cells")
    return "\n".join(header) + "\n"


def noise_record(path):
    """The input noise that the deck applied, at the run's own time points."""
    try:
        with open(path) as handle:
            names = tuple(handle.readline().split())
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise GapError(f"cannot read {path}: {error}") from error
    if tuple(name.lower() for name in names) != NOISE_NAMES or data.shape[1] != 2:
        raise GapError(f"{path} has columns {list(names)}, {list(NOISE_NAMES)} expected")
    time, value = data[:, 0], data[:, 1]
    if len(time) < 100 or not np.all(np.isfinite(data)) or np.any(np.diff(time) < 0):
        raise GapError(f"{path} holds no usable noise record")
    return cco.SampledNoise(time, value)


def density_nv_rthz(noise, block=DENSITY_BLOCK):
    """One-sided density of the record where it runs, from the spread of its
    integral over blocks: the variance of a block's integral is S^2 T / 2."""
    running = np.nonzero(noise.values)[0]
    if len(running) < 2:
        raise GapError("the noise record is zero throughout")
    edges = np.arange(noise.times[running[0]], noise.times[running[-1]], block)
    if len(edges) < 11:
        raise GapError("the noise record is shorter than ten blocks")
    integrals = np.diff(noise.integral(edges))
    return 1e9 * np.sqrt(2 * np.mean(integrals ** 2) / block)


def deck_figures(path):
    text = read_text(path)
    try:
        return bench.printed(text, DECK_FIGURES)
    except bench.BenchError as error:
        raise GapError(f"{path}: {error}") from error


# ==============================================================================
# Model conversion beside the transistor one
# ==============================================================================

def angle_gap(first, second):
    return abs((first - second + 180) % 360 - 180)


def model_conversion(parameters, wave, noise, phase_deg):
    """The model's conversion and the transistor run's unrounded decode.

    The model's frame is the frame edge four ticks before B0 and its CCO
    starts at the phase that clk_cco has there.
    """
    time, clk_cco, clk_ref, q1, q0 = wave
    try:
        boundaries = conversion_post.quarter_boundaries(time, clk_ref, q1, q0)
        frame = boundaries[0] - logic.FIRST_TICK * logic.T_REF
        cycles = conversion_post.cco_cycles(time, clk_cco, np.concatenate([[frame], boundaries]))
        transistor = conversion_post.decode(boundaries, cycles[1:])
    except conversion_post.MeasurementError as error:
        raise GapError(f"conversion wave: {error}") from error
    if transistor.windows != conversion_post.WINDOWS:
        raise GapError(f"{transistor.windows} windows, {conversion_post.WINDOWS} expected")
    oscillator = parameters.cco(phase_deg, frame, noise=noise, start_phase=cycles[0] % 1.0)
    model = logic.convert(oscillator.phase_at, frame, windows=transistor.windows,
                          edges=bench.EDGES)
    return model, transistor


def run(folder):
    deck = deck_figures(os.path.join(folder, RUN_LOG))
    noise = noise_record(os.path.join(folder, NOISE_FILE))
    density = density_nv_rthz(noise)
    try:
        wave = conversion_post.load(os.path.join(folder, conversion_post.WAVE_FILE))
    except conversion_post.MeasurementError as error:
        raise GapError(str(error)) from error

    # tuning deck at the run's corner, on the run's own cells
    tuning_folder = os.path.join(folder, TUNING_DIR)
    os.makedirs(tuning_folder, exist_ok=True)
    header = os.path.join(tuning_folder, "header.spice")
    with open(header, "w") as handle:
        handle.write(corner_header(os.path.join(folder, RUN_DECK)))
    try:
        figures = bench.tuning(tuning_folder, header, os.path.join(folder, CELLS))
        parameters = bench.parameters_of(figures, density)
    except bench.BenchError as error:
        raise GapError(str(error)) from error

    model, transistor = model_conversion(parameters, wave, noise, deck["input_deg"])
    return {
        "gap_deg": angle_gap(model.phase_deg, deck["decoded_deg"]),
        "unrounded_gap_deg": angle_gap(model.unrounded_deg, transistor.phase_deg),
        "model_deg": model.phase_deg,
        "model_unrounded_deg": model.unrounded_deg,
        "record_noise_nv_rthz": density,
        "model_fnom_mhz": parameters.fnom_mhz,
        "model_kvco_mhz_per_mv": parameters.kvco_mhz_per_mv,
        "model_delay_ns": parameters.delay_ns,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("model.gap: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = run(folder)
    except GapError as error:
        print(f"model.gap: {error}", file=sys.stderr)
        return 1
    write_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
