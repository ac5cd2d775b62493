#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# conversion_post.py  --  unrounded decoded phase of a conversion
# ------------------------------------------------------------------------------

import math
import os
import sys
from dataclasses import dataclass

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model.logic import ANGLE_BITS, DELAY  # noqa: E402

WAVE_FILE = "conversion_wave.txt"
COLUMNS = ("time", "v(clk_cco)", "v(clk_ref)", "v(q1)", "v(q0)")

# Decoder constants, the same as the logic's
WINDOWS           = 16
DELAY_TURN        = DELAY / 2**ANGLE_BITS
START_CODE        = 4
WINDOW_TICKS      = 32
QUARTER_TICKS     = 8
TICK_TURN         = 1 / 32
MAX_STRETCH       = 7

# Limits on what the waveform may hold
POSITION_TOLERANCE = 0.05      # tick
MAX_PIN_LAG        = 5e-9      # s, clk_ref edge to quarter pin
MIN_SWING          = 0.5       # V
MIN_CCO_PERIOD     = 0.5e-9    # s
MAX_CCO_PERIOD     = 20e-9     # s


class MeasurementError(Exception):
    pass


@dataclass
class Decode:
    phase_deg: float
    codes: list
    stretches: list
    sum_i: float
    sum_q: float
    sum_f: float
    sum_c: int
    tick: float

    @property
    def windows(self):
        return len(self.stretches)

    @property
    def fnom_hz(self):
        return self.sum_f / self.windows / (WINDOW_TICKS * self.tick)


# ==============================================================================
# Decoder in real arithmetic
# ==============================================================================

def stretch_weight(d):
    e = d * math.pi / 32
    return math.sin(e) / (1 + math.sin(e) + math.cos(e))


def window_stretches(boundaries):
    """Stretch d of each window from its own boundary spacing, and the tick."""
    boundaries = np.asarray(boundaries, dtype=float)
    if boundaries.ndim != 1 or len(boundaries) < 5 or (len(boundaries) - 1) % 4:
        raise MeasurementError(f"{len(boundaries)} quarter boundaries, 4N + 1 expected")
    if np.any(np.diff(boundaries) <= 0):
        raise MeasurementError("quarter boundaries do not rise")

    stretches = []
    ticks = []
    for k in range(0, len(boundaries) - 1, 4):
        b = boundaries[k:k + 5] - boundaries[k]
        tick = b[1] / QUARTER_TICKS
        d = round(b[4] / tick - WINDOW_TICKS)
        expected = np.array([0, 8, 16 + d / 2, 24 + d / 2, 32 + d])
        error = np.max(np.abs(b / tick - expected))
        if abs(d) > MAX_STRETCH or error > POSITION_TOLERANCE:
            raise MeasurementError(
                f"window {k // 4} has boundaries at {np.round(b / tick, 3).tolist()} ticks, "
                f"not a window stretched by {d}")
        stretches.append(d)
        ticks.append(tick)
    return stretches, float(np.mean(ticks))


def decode(boundaries, cycles):
    """Decoded phase from the CCO phase (in cycles) at each quarter boundary.

    Counts are two a cycle, as for a counter on both clock edges, and no count
    is rounded.
    """
    cycles = np.asarray(cycles, dtype=float)
    if cycles.shape != np.shape(boundaries):
        raise MeasurementError("one CCO phase is needed at each boundary")
    stretches, tick = window_stretches(boundaries)

    codes = [START_CODE]
    for d in stretches:
        codes.append(codes[-1] + d)
    if min(codes) < 0 or max(codes) > 7:
        raise MeasurementError(f"codes {codes} leave 0 to 7")

    x = 2 * cycles
    sum_i = sum_q = sum_f = 0.0
    sum_c = 0
    for k, d in enumerate(stretches):
        x0, x1, x2, x3, x4 = x[4 * k:4 * k + 5]
        q0, q1, q2, q3 = x1 - x0, x2 - x1, x3 - x2, x4 - x3
        i = q0 + q1 - q2 - q3
        q = q0 - q1 - q2 + q3
        sum_i += i
        sum_q += q + stretch_weight(d) * (i - q)
        sum_f += q0 + q2
        sum_c += codes[k] + codes[k + 1]

    windows = len(stretches)
    turn = sum_c * TICK_TURN / (2 * windows) + math.atan2(sum_i, sum_q) / (2 * math.pi) - DELAY_TURN
    return Decode(phase_deg=360 * (turn % 1), codes=codes, stretches=stretches, sum_i=sum_i,
                  sum_q=sum_q, sum_f=sum_f, sum_c=sum_c, tick=tick)


# ==============================================================================
# Waveform
# ==============================================================================

def load(path):
    try:
        with open(path) as handle:
            names = handle.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if tuple(name.lower() for name in names) != COLUMNS:
        raise MeasurementError(f"{path} has columns {names}, {list(COLUMNS)} expected")
    if data.shape[1] != len(COLUMNS) or data.shape[0] < 100:
        raise MeasurementError(f"{path} holds {data.shape} values")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds values that are not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path} has a time axis that does not rise")
    return data.T


def crossings(time, wave, level, direction):
    """Times at which wave crosses level, rising (+1), falling (-1) or both (0)."""
    above = wave > level
    index = np.nonzero(above[:-1] != above[1:])[0]
    if direction:
        index = index[above[index + 1] == (direction > 0)]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def swing_level(name, wave):
    high, low = np.max(wave), np.min(wave)
    if high - low < MIN_SWING:
        raise MeasurementError(f"{name} swings only {high - low:.3f} V")
    return 0.5 * (high + low)


def quarter_boundaries(time, clk_ref, q1, q0):
    """Times of the quarter index changes after the arming one.

    The quarter pins come out of the logic late, so each change is put back on
    the clk_ref edge that made it.
    """
    index = 2 * (q1 > 0.5) + (q0 > 0.5)
    changes = np.nonzero(index[1:] != index[:-1])[0]
    if len(changes) < 2:
        raise MeasurementError("the quarter index does not change")
    if index[changes[0]] != 0 or index[changes[0] + 1] != 1 or index[changes[1] + 1] != 0:
        raise MeasurementError("the conversion does not begin with the arming step 00, 01, 00")

    edges = crossings(time, clk_ref, swing_level("clk_ref", clk_ref), 0)
    boundaries = []
    for n in changes[1:]:
        old, new = index[n], index[n + 1]
        if bin(old ^ new).count("1") != 1:
            raise MeasurementError(f"quarter index jumps from {old} to {new} at {time[n + 1]:.4e} s")
        pin = q1 if (old ^ new) & 2 else q0
        span = slice(n, n + 2)
        pin_time = crossings(time[span], pin[span], 0.5, 0)[0]
        earlier = edges[edges <= pin_time]
        if len(earlier) == 0 or pin_time - earlier[-1] > MAX_PIN_LAG:
            raise MeasurementError(f"no clk_ref edge before the quarter change at {pin_time:.4e} s")
        boundaries.append(earlier[-1])
    return np.array(boundaries)


def cco_cycles(time, clk_cco, at):
    """CCO phase in cycles at the given times, from clk_cco's rising crossings."""
    edges = crossings(time, clk_cco, swing_level("clk_cco", clk_cco), +1)
    at = np.asarray(at, dtype=float)
    if len(edges) < 2 or at[0] <= edges[0] or at[-1] >= edges[-1]:
        raise MeasurementError("clk_cco does not run through the whole conversion")
    inside = edges[(edges >= at[0]) & (edges <= at[-1])]
    periods = np.diff(inside)
    if len(periods) == 0 or periods.min() < MIN_CCO_PERIOD or periods.max() > MAX_CCO_PERIOD:
        raise MeasurementError("clk_cco has periods outside 0.5 to 20 ns during the conversion")
    return np.interp(at, edges, np.arange(len(edges), dtype=float))


def unrounded(path):
    time, clk_cco, clk_ref, q1, q0 = load(path)
    boundaries = quarter_boundaries(time, clk_ref, q1, q0)
    return decode(boundaries, cco_cycles(time, clk_cco, boundaries))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = unrounded(os.path.join(folder, WAVE_FILE))
    except MeasurementError as error:
        print(f"conversion_post: {error}", file=sys.stderr)
        return 1
    if result.windows != WINDOWS:
        print(f"conversion_post: {result.windows} windows, {WINDOWS} expected", file=sys.stderr)
        return 1
    print(f"unrounded_deg = {result.phase_deg:.4f}")
    print(f"unrounded_fnom_mhz = {result.fnom_hz / 1e6:.4f}")
    print(f"windows = {result.windows}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
