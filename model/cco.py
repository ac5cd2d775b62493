# ------------------------------------------------------------------------------
# cco.py  --  CCO phase from the IF tone and input noise
# ------------------------------------------------------------------------------
"""Cco(...).phase_at(times) is the CCO phase in cycles for model.logic.convert, and
Cco.edges(start, stop) the clk_cco edge times of one CCO. NoiseRecord holds seeded
white input noise for the model's own conversions, and SampledNoise the input
noise that a transistor run wrote."""

import math

import numpy as np

from model.logic import F_IN

# Tone amplitude at which the tuning bench measures K_VCO and HD3 (peak, differential)
TUNING_AMPLITUDE = 5e-3


# ==============================================================================
# Input noise
# ==============================================================================

class NoiseRecord:
    """Input noise, linear between samples spaced by step, zero outside the record.

    values has one row per conversion of a batch.
    """

    def __init__(self, values, step, start=0.0):
        self.values = np.atleast_2d(np.asarray(values, dtype=float))
        self.step = float(step)
        self.start = float(start)
        segments = 0.5 * (self.values[:, 1:] + self.values[:, :-1]) * self.step
        self.cumulative = np.concatenate([np.zeros((len(self.values), 1)),
                                          np.cumsum(segments, axis=1)], axis=1)

    @classmethod
    def white(cls, density, step, duration, seeds, start=0.0):
        """Gaussian samples whose one-sided density at low frequency is density (V/rtHz)."""
        points = int(math.ceil(duration / step)) + 1
        sigma = density / math.sqrt(2 * step)
        rows = [np.random.default_rng(seed).normal(0.0, sigma, points) for seed in np.atleast_1d(seeds)]
        return cls(np.array(rows), step, start)

    def _locate(self, times):
        times = np.asarray(times, dtype=float)
        position = (times - self.start) / self.step
        last = self.values.shape[1] - 1
        index = np.clip(np.floor(position), 0, last - 1).astype(np.int64)
        fraction = np.clip(position - index, 0.0, 1.0)
        inside = (position >= 0) & (position <= last)
        rows = np.arange(len(self.values)).reshape((-1,) + (1,) * max(times.ndim - 1, 0))
        return rows, index, fraction, inside, position >= last

    def value(self, times):
        rows, index, fraction, inside, _ = self._locate(times)
        low = self.values[rows, index]
        high = self.values[rows, index + 1]
        return np.where(inside, low + (high - low) * fraction, 0.0)

    def integral(self, times):
        """Integral of the noise from the record's start (V s)."""
        rows, index, fraction, inside, after = self._locate(times)
        low = self.values[rows, index]
        high = self.values[rows, index + 1]
        part = self.cumulative[rows, index] + self.step * fraction * (low + 0.5 * (high - low) * fraction)
        return np.where(after, self.cumulative[rows, -1], np.where(inside, part, 0.0))


class SampledNoise:
    """One noise record at arbitrary, rising times, linear between them and zero
    outside, as a simulator's written waveform."""

    def __init__(self, times, values):
        self.times = np.asarray(times, dtype=float)
        self.values = np.asarray(values, dtype=float)
        steps = 0.5 * (self.values[1:] + self.values[:-1]) * np.diff(self.times)
        self.cumulative = np.concatenate([[0.0], np.cumsum(steps)])

    def value(self, times):
        return np.interp(times, self.times, self.values, left=0.0, right=0.0)

    def integral(self, times):
        """Integral of the noise from the record's start (V s)."""
        return np.interp(times, self.times, self.cumulative)


# ==============================================================================
# CCO
# ==============================================================================

class Cco:
    """Phase of a CCO driven by the IF tone (amplitude V peak, differential).

    The frequency is F_NOM + K_VCO u + H3 cos(3 theta + hd3_deg) with
    u = amplitude cos(theta) + noise, all delayed by the control-path delay,
    and theta = 2 pi F_IN (t - frame_edge) - phase: the tone peaks phase after
    frame_edge. H3 follows hd3_db at the tuning amplitude and scales with the
    cube of the amplitude. Any parameter may be an array over a batch.
    """

    def __init__(self, fnom, kvco, phase_deg, frame_edge, amplitude=TUNING_AMPLITUDE,
                 delay=0.0, hd3_db=None, hd3_deg=180.0, noise=None, start_phase=0.0):
        self.fnom = np.asarray(fnom, dtype=float)
        self.kvco = np.asarray(kvco, dtype=float)
        self.phase = np.radians(phase_deg)
        self.frame_edge = np.asarray(frame_edge, dtype=float)
        self.amplitude = np.asarray(amplitude, dtype=float)
        self.delay = np.asarray(delay, dtype=float)
        self.noise = noise
        self.start_phase = np.asarray(start_phase, dtype=float)
        self.omega = 2 * math.pi * F_IN
        if hd3_db is None:
            self.third = np.zeros(())
        else:
            scale = (self.amplitude / TUNING_AMPLITUDE) ** 2
            self.third = self.kvco * self.amplitude * 10 ** (np.asarray(hd3_db) / 20) * scale
        self.third_phase = np.radians(hd3_deg)

    def _theta(self, times):
        return self.omega * (times - self.delay - self.frame_edge) - self.phase

    def phase_at(self, times):
        """CCO phase in cycles, zero at frame_edge apart from start_phase."""
        times = np.asarray(times, dtype=float)
        theta = self._theta(times)
        theta_0 = self._theta(self.frame_edge)
        tone = self.kvco * self.amplitude / self.omega * (np.sin(theta) - np.sin(theta_0))
        third = self.third / (3 * self.omega) * (np.sin(3 * theta + self.third_phase)
                                                 - np.sin(3 * theta_0 + self.third_phase))
        total = self.start_phase + self.fnom * (times - self.frame_edge) + tone + third
        if self.noise is not None:
            late = times - self.delay
            total = total + self.kvco * (self.noise.integral(late)
                                         - self.noise.integral(self.frame_edge - self.delay))
        return total

    def frequency_at(self, times):
        times = np.asarray(times, dtype=float)
        theta = self._theta(times)
        total = (self.fnom + self.kvco * self.amplitude * np.cos(theta)
                 + self.third * np.cos(3 * theta + self.third_phase))
        if self.noise is not None:
            total = total + self.kvco * self.noise.value(times - self.delay)
        return total

    def edges(self, start, stop, grid=0.1e-9):
        """Times of the rising (whole cycle) and falling (half cycle) edges of one CCO."""
        coarse = np.arange(start, stop + grid, grid)
        phase = self.phase_at(coarse)
        if phase.ndim != 1 or np.any(np.diff(phase) <= 0):
            raise ValueError("edges needs one CCO whose frequency stays positive")
        halves = np.arange(math.ceil(2 * phase[0]), math.floor(2 * phase[-1]) + 1)
        targets = 0.5 * halves
        times = np.interp(targets, phase, coarse)
        for _ in range(4):
            times = times - (self.phase_at(times) - targets) / self.frequency_at(times)
        rising = (halves % 2) == 0
        return times[rising], times[~rising]
