#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bias_loop_post.py  --  phase margin from the ib_cco loop's return ratio
# ------------------------------------------------------------------------------
"""Reads bias_loop_gain.txt from $SIGNOFF_DIR and prints the loop figures.

The file holds the ngspice wrdata columns of the return ratio T: frequency,
real part and imaginary part. T is signed so that the closed loop is
A/(1 + T), which makes it positive at low frequency for negative feedback.
"""

import math
import os
import sys

import numpy as np

GAIN_FILE = "bias_loop_gain.txt"
MIN_POINTS = 20
LOW_PHASE_LIMIT_DEG = 45.0


class MeasurementError(Exception):
    pass


def load(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 3 or data.shape[0] < MIN_POINTS:
        raise MeasurementError(f"{path} holds {data.shape} values, three columns expected")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds values that are not finite")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path} has a frequency axis that does not rise from above 0")
    return frequency, data[:, 1] + 1j * data[:, 2]


def wrap_deg(angle):
    """Angle in (-180, 180]."""
    return angle - 360.0 * math.ceil((angle - 180.0) / 360.0)


def measure(frequency, loop):
    if np.any(loop == 0):
        raise MeasurementError("the return ratio is zero at some frequency")
    gain_db = 20 * np.log10(np.abs(loop))
    # Continuous from the first point, which is taken in (-180, 180].
    phase = np.degrees(np.unwrap(np.angle(loop)))

    # loop sign
    if abs(phase[0]) > LOW_PHASE_LIMIT_DEG:
        raise MeasurementError(f"the phase is {phase[0]:.1f} deg at {frequency[0]:.4g} Hz, more than "
                               f"{LOW_PHASE_LIMIT_DEG:.0f} deg from 0: the feedback is not negative")

    # unity-gain crossing
    if gain_db[0] <= 0 or gain_db[-1] >= 0:
        raise MeasurementError(f"the gain runs from {gain_db[0]:.1f} to {gain_db[-1]:.1f} dB "
                               "and does not fall through 0 dB")
    above = gain_db > 0
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if len(crossings) != 1:
        raise MeasurementError(f"the gain crosses 0 dB {len(crossings)} times")
    k = crossings[0]
    share = gain_db[k] / (gain_db[k] - gain_db[k + 1])
    log_f = np.log10(frequency)
    unity_hz = 10 ** (log_f[k] + share * (log_f[k + 1] - log_f[k]))
    unity_phase = phase[k] + share * (phase[k + 1] - phase[k])

    # The phase is followed continuously from the low end, so a lag beyond
    # 180 deg reads as a negative margin. Wrapping the phase alone would turn
    # a lag of 200 deg into a margin of 340 deg.
    return {
        "phase_margin_deg": wrap_deg(180.0 + unity_phase),
        "ugf_mhz": unity_hz * 1e-6,
        "dc_gain_db": gain_db[0],
        "low_phase_deg": phase[0],
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("bias_loop_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = measure(*load(os.path.join(folder, GAIN_FILE)))
    except MeasurementError as error:
        print(f"bias_loop_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
