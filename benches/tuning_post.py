#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tuning_post.py  --  CCO frequency figures from the tuning waveform
# ------------------------------------------------------------------------------
"""Reads tuning_wave.txt from $SIGNOFF_DIR and prints the tuning figures.

The file holds the ngspice wrdata columns: time, CCO output, time and the
differential IF source voltage.
"""

import math
import os
import sys

import numpy as np

IF_HZ = 1.17e6
SETTLE_PERIODS = 2
HARMONICS = 5
MIN_CYCLES_PER_IF = 100


class MeasurementError(Exception):
    pass


def load(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 4 or data.shape[0] < 1000:
        raise MeasurementError(f"{path} holds {data.shape} values, four columns expected")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds values that are not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path} has a time axis that does not rise")
    return time, data[:, 1], data[:, 3]


def rising_edges(time, wave, threshold):
    below = wave < threshold
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def fit_harmonics(time, values, frequency, harmonics):
    """Least-squares fit of a mean and the first harmonics, as complex phasors."""
    omega = 2 * math.pi * frequency
    columns = [np.ones_like(time)]
    for h in range(1, harmonics + 1):
        columns += [np.cos(h * omega * time), np.sin(h * omega * time)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    # a cos + b sin = Re((a - jb) exp(j w t)), amplitude |a - jb|
    phasors = [complex(coefficients[2 * h - 1], -coefficients[2 * h]) for h in range(1, harmonics + 1)]
    return coefficients[0], phasors


def measure(time, out, source, if_hz=IF_HZ, settle_periods=SETTLE_PERIODS):
    period_if = 1 / if_hz
    start = time[0] + settle_periods * period_if
    whole = int(math.floor((time[-1] - start) / period_if + 1e-6))
    if whole < 1:
        raise MeasurementError("the run ends before one IF period after settling")
    stop = start + whole * period_if

    high, low = np.max(out[time >= start]), np.min(out[time >= start])
    if high - low < 0.5:
        raise MeasurementError(f"the CCO output swings only {high - low:.3f} V")
    edges = rising_edges(time, out, 0.5 * (high + low))
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < MIN_CYCLES_PER_IF * whole:
        raise MeasurementError(f"only {len(edges)} CCO periods in {whole} IF periods")

    periods = np.diff(edges)
    centres = 0.5 * (edges[1:] + edges[:-1])
    frequency = 1 / periods

    window = (time >= start) & (time <= stop)
    _, source_phasors = fit_harmonics(time[window], source[window], if_hz, 1)
    tone = source_phasors[0]
    if abs(tone) <= 0:
        raise MeasurementError("the IF source carries no tone")

    # Time-weighted fit, each period counts for its own length.
    weight = np.sqrt(periods)
    omega = 2 * math.pi * if_hz
    columns = [np.ones_like(centres)]
    for h in range(1, HARMONICS + 1):
        columns += [np.cos(h * omega * centres), np.sin(h * omega * centres)]
    matrix = np.column_stack(columns) * weight[:, None]
    coefficients, *_ = np.linalg.lstsq(matrix, frequency * weight, rcond=None)
    mean = coefficients[0]
    fundamental = complex(coefficients[1], -coefficients[2])
    third = complex(coefficients[5], -coefficients[6])

    lag = np.angle(tone / fundamental)
    delay = lag / omega
    in_phase = abs(fundamental) * math.cos(lag)
    return {
        "kvco_mhz_per_mv": in_phase / 1e6 / (abs(tone) * 1e3),
        "fnom_mhz": mean / 1e6,
        "fmax_mhz": frequency.max() / 1e6,
        "fmin_mhz": frequency.min() / 1e6,
        "delay_ns": delay * 1e9,
        "hd3_db": 20 * math.log10(abs(third) / abs(fundamental)),
        "cycles": len(periods),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("tuning_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = measure(*load(os.path.join(folder, "tuning_wave.txt")))
    except MeasurementError as error:
        print(f"tuning_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
