#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic_bench.py   Logic testbench around the model
# ---------------------------------------------------------------------------

import argparse
import math
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import logic as model  # noqa: E402
from model.cco import Cco  # noqa: E402

# ===========================================================================
# Constants
# ===========================================================================

T_REF        = model.T_REF
F_IN         = model.F_IN
REF_ORIGIN   = 1e-9
RELEASE_EDGE = 3
PIN_START    = 0
PIN_RESET    = 1
CASE_MAGIC   = b"KIMPADC1"
DRIVER       = ROOT / "build" / "logic" / "kimpad_logic_tb"
WORK         = ROOT / "build" / "logic" / "bench"

# Tone of the benches: 5 mV at 30 MHz/mV, delayed like the control path
TONE_FNOM    = 400e6
TONE_KVCO    = 30e9
DELAY_TIME   = model.DELAY / (1 << model.ANGLE_BITS) / F_IN
DELAY_DEG    = model.DELAY * 360.0 / (1 << model.ANGLE_BITS)

# Bisection steps of an edge inside one grid step, and the grid step
EDGE_GRID    = 0.1e-9
EDGE_STEPS   = 40
CHUNK        = 1 << 20

# Closest approach of a boundary to a CCO edge, in cycles, below which
# the order of the two events would decide the count
TIE_LIMIT    = 1e-8

# Output word: {phase[16:0], code[2:0], quarter[1:0], done, overrange,
# busy, miscount, fnom[10:0]}
FIELDS = {
    "fnom":      (0, 11),
    "miscount":  (11, 1),
    "busy":      (12, 1),
    "overrange": (13, 1),
    "done":      (14, 1),
    "quarter":   (15, 2),
    "code":      (17, 3),
    "phase":     (20, 17),
}
RESET_VALUES = {"fnom": 0, "miscount": 0, "busy": 0, "overrange": 0, "done": 0,
                "quarter": 0, "code": 4, "phase": 0}
GRAY = (0, 1, 3, 2)


class BenchError(Exception):
    pass


def ref_edge(index):
    return REF_ORIGIN + index * T_REF


def wrap_degrees(value):
    return (value + 180.0) % 360.0 - 180.0


# ===========================================================================
# CCO phase functions
# ===========================================================================

class Piecewise:
    """Phase through (time, phase) points, with a fixed frequency outside."""

    def __init__(self, times, phases, frequency):
        self.times = np.asarray(times, dtype=float)
        self.phases = np.asarray(phases, dtype=float)
        self.frequency = frequency

    def phase_at(self, times):
        times = np.asarray(times, dtype=float)
        inside = np.interp(times, self.times, self.phases)
        before = self.phases[0] + self.frequency * (times - self.times[0])
        after = self.phases[-1] + self.frequency * (times - self.times[-1])
        return np.where(times < self.times[0], before,
                        np.where(times > self.times[-1], after, inside))


class Stalled:
    """Another phase that stands still from start to stop."""

    def __init__(self, base, start, stop=math.inf):
        self.base = base
        self.start = start
        self.stop = stop
        self.held = float(base.phase_at(np.array([start]))[0])
        self.lost = 0.0 if math.isinf(stop) else \
            float(base.phase_at(np.array([stop]))[0]) - self.held

    def phase_at(self, times):
        times = np.asarray(times, dtype=float)
        late = self.base.phase_at(times) - self.lost
        return np.where(times < self.start, self.base.phase_at(times),
                        np.where(times <= self.stop, self.held, late))


class Switched:
    """One phase until a time, then the increments of another."""

    def __init__(self, first, second, at):
        self.first = first
        self.second = second
        self.at = at
        self.join = float(first.phase_at(np.array([at]))[0]) - \
            float(second.phase_at(np.array([at]))[0])

    def phase_at(self, times):
        times = np.asarray(times, dtype=float)
        return np.where(times < self.at, self.first.phase_at(times),
                        self.second.phase_at(times) + self.join)


def tone(phase_deg, frame_edge, fnom=TONE_FNOM, kvco=TONE_KVCO, start_phase=0.37):
    return Cco(fnom, kvco, phase_deg, frame_edge, delay=DELAY_TIME, start_phase=start_phase)


def clock_edges(phase, stop):
    """Times of the clk_cco transitions up to stop, and the level at time 0."""
    first = float(phase.phase_at(np.array([0.0]))[0])
    level = int(math.floor(2 * first)) % 2 == 0
    found = []
    points = int(math.ceil(stop / EDGE_GRID)) + 1
    for begin in range(0, points, CHUNK):
        grid = np.arange(begin, min(points, begin + CHUNK + 1)) * EDGE_GRID
        halves = np.floor(2 * phase.phase_at(grid))
        step = np.diff(halves)
        if np.any(step < 0) or np.any(step > 1):
            raise BenchError("the CCO phase must rise by at most half a cycle a grid step")
        index = np.nonzero(step)[0]
        low, high = grid[index], grid[index + 1]
        target = 0.5 * (halves[index] + 1)
        for _ in range(EDGE_STEPS):
            middle = 0.5 * (low + high)
            above = phase.phase_at(middle) >= target
            high = np.where(above, middle, high)
            low = np.where(above, low, middle)
        found.append(high)
    edges = np.concatenate(found) if found else np.zeros(0)
    return np.unique(edges[edges <= stop]), level


# ===========================================================================
# Stimulus and replay
# ===========================================================================

@dataclass
class Stimulus:
    windows: int
    phase: object
    release: int = RELEASE_EDGE
    controls: list = field(default_factory=list)

    def __post_init__(self):
        self.controls = [(0.0, PIN_RESET, 0), (ref_edge(self.release) - 0.3 * T_REF, PIN_RESET, 1)]
        self.first_frame = self.release + 1

    def start(self, edge):
        """start rises 0.4 of a period after ref edge `edge` and lasts three periods."""
        self.controls.append((ref_edge(edge) + 0.4 * T_REF, PIN_START, 1))
        self.controls.append((ref_edge(edge) + 3.4 * T_REF, PIN_START, 0))
        return edge

    def reset(self, low, release):
        self.controls.append((low, PIN_RESET, 0))
        self.controls.append((ref_edge(release) - 0.3 * T_REF, PIN_RESET, 1))
        self.first_frame = release + 1

    def frame_after(self, edge):
        """First tick-0 edge at or after `edge`."""
        first = self.first_frame
        if edge <= first:
            return first
        return first + 32 * ((edge - first + 31) // 32)


def start_edge(frame, tick, first=RELEASE_EDGE + 1):
    return first + 32 * frame + tick


def write_case(path, stimulus, stop):
    edges, level = clock_edges(stimulus.phase, stop)
    controls = sorted(stimulus.controls)
    record = np.array(controls, dtype=[("time", "<f8"), ("pin", "<i8"), ("value", "<i8")])
    with open(path, "wb") as out:
        out.write(CASE_MAGIC)
        np.array([stimulus.windows], dtype="<i8").tofile(out)
        np.array([REF_ORIGIN, T_REF, stop], dtype="<f8").tofile(out)
        np.array([int(level), len(edges)], dtype="<i8").tofile(out)
        edges.astype("<f8").tofile(out)
        np.array([len(record)], dtype="<i8").tofile(out)
        record.tofile(out)
    return len(edges)


class Trace:
    """Output changes recorded by the driver."""

    def __init__(self, path):
        data = np.fromfile(path, dtype=[("time", "<f8"), ("word", "<u8")])
        if len(data) == 0:
            raise BenchError(f"{path} holds no output record")
        self.times = data["time"]
        self.words = data["word"].astype(np.int64)

    def field(self, name):
        shift, width = FIELDS[name]
        return (self.words >> shift) & ((1 << width) - 1)

    def at(self, time, name):
        """Value just after the events at `time`."""
        index = np.searchsorted(self.times, time, side="right") - 1
        return int(self.field(name)[max(index, 0)])

    def changes(self, name, begin=-math.inf, end=math.inf):
        values = self.field(name)
        moved = np.nonzero(np.diff(values))[0] + 1
        return [(float(self.times[i]), int(values[i])) for i in moved
                if begin <= self.times[i] <= end]


def replay(name, stimulus, stop):
    WORK.mkdir(parents=True, exist_ok=True)
    case_path = WORK / f"{name}.case"
    record_path = WORK / f"{name}.record"
    record_path.unlink(missing_ok=True)
    write_case(case_path, stimulus, stop)
    result = subprocess.run([str(DRIVER), "replay", str(case_path), str(record_path)],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise BenchError(f"driver failed on {name}: {result.stderr.strip()}")
    return Trace(record_path)


def conversion_time(windows):
    """Longest time from a frame edge to done: N windows, the end of a code
    walk, the drain and the decoder."""
    return (4 + 32 * windows + 3 + 160) * T_REF


# ===========================================================================
# Checks
# ===========================================================================

class Report:
    def __init__(self):
        self.checks = 0
        self.failures = 0
        self.steps = set()
        self.negative = 0
        self.overrange = 0

    def check(self, ok, name, text):
        self.checks += 1
        self.failures += 0 if ok else 1
        print(f"{'PASS' if ok else 'FAIL'} {name:44s} {text}", flush=True)
        return ok


def close(a, b, limit=1e-13):
    return abs(a - b) <= limit


def done_rise(trace, after, before):
    rises = [t for t, v in trace.changes("done", after, before) if v == 1]
    return rises[0] if rises else None


def check_model_conversion(report, name, trace, stimulus, frame, request, held_after=False):
    """A conversion that the model knows: every word, code and boundary."""
    windows = stimulus.windows
    frame_edge = ref_edge(frame)
    result = model.convert(stimulus.phase.phase_at, frame_edge, windows=windows)
    times = np.asarray(result.times)
    report.steps.update(int(d) for d in np.diff(result.codes))
    report.negative += int(result.sum_q < 0)
    report.overrange += int(result.overrange)
    last_b4 = float(times[-1, 4])

    # boundaries against the model's own loop
    near = np.abs(2 * np.asarray(result.phi) - np.round(2 * np.asarray(result.phi)))
    report.check(near.min() > TIE_LIMIT, f"{name}.no_tie",
                 f"closest boundary {near.min():.2e} half cycles from a CCO edge")

    expected = [(frame_edge, 1)]
    for k in range(windows):
        expected += [(float(times[k, j]), GRAY[j]) for j in range(4)]
    expected.append((last_b4, 0))
    got = trace.changes("quarter", frame_edge - 1e-15, last_b4 + 1e-15)
    ok = len(got) == len(expected) and all(
        close(a[0], b[0]) and a[1] == b[1] for a, b in zip(got, expected))
    report.check(ok, f"{name}.quarter_boundaries",
                 f"{len(got)} index changes, {len(expected)} from the model")

    codes = np.asarray(result.codes)
    planned = []
    previous = trace.at(frame_edge - 1e-15, "code")
    for when, value in [(frame_edge, 4)] + [(float(times[k, 4]), int(codes[k + 1]))
                                            for k in range(windows)]:
        if value != previous:
            planned.append((when, value))
            previous = value
    got = trace.changes("code", frame_edge - 1e-15, last_b4 + 1e-15)
    ok = len(got) == len(planned) and all(
        close(a[0], b[0]) and a[1] == b[1] for a, b in zip(got, planned))
    report.check(ok, f"{name}.codes",
                 f"{len(got)} code changes, {len(planned)} from the model, "
                 f"last code {int(codes[-1])}")

    done_at = done_rise(trace, frame_edge, last_b4 + 160 * T_REF)
    early = done_rise(trace, frame_edge + 1.5 * T_REF, last_b4)
    low = trace.at(frame_edge + 1.5 * T_REF, "done") == 0
    ok = done_at is not None and done_at > last_b4 and early is None and low
    latency = (done_at - last_b4) / T_REF if done_at else float("nan")
    report.check(ok, f"{name}.done", f"done {latency:.1f} ticks after the last boundary")
    if done_at is None:
        return None, result

    word = trace.at(done_at, "phase")
    fnom = trace.at(done_at, "fnom")
    over = trace.at(done_at, "overrange")
    miss = trace.at(done_at, "miscount")
    report.check(word == int(result.phase_word), f"{name}.phase_word",
                 f"RTL {word} ({word * 360 / 131072:.4f} deg), "
                 f"model {int(result.phase_word)} ({float(result.phase_deg):.4f} deg)")
    report.check(fnom == int(result.fnom), f"{name}.fnom",
                 f"RTL {fnom}, model {int(result.fnom)} ({fnom * F_IN / 1e6:.1f} MHz)")
    report.check(over == int(result.overrange), f"{name}.overrange",
                 f"RTL {over}, model {int(result.overrange)}")
    report.check(miss == 0 and trace.at(frame_edge + 1.5 * T_REF, "overrange") == 0,
                 f"{name}.flags", f"miscount {miss}, overrange cleared at the start")

    busy_from = ref_edge(request + 3)
    dropped = [t for t, v in trace.changes("busy", busy_from, done_at - 1e-15) if v == 0]
    ok = (trace.at(busy_from, "busy") == 1 and not dropped
          and trace.at(done_at, "busy") == int(held_after))
    report.check(ok, f"{name}.busy",
                 f"high from the request to done, {int(held_after)} after done")
    return done_at, result


def check_lost_conversion(report, name, trace, stimulus, frame, request):
    """A conversion that lost samples: it must still end, and say so."""
    frame_edge = ref_edge(frame)
    windows = stimulus.windows
    done_at = done_rise(trace, frame_edge, frame_edge + conversion_time(windows))
    ok = done_at is not None and done_at > frame_edge + 32 * windows * T_REF
    text = f"done at {(done_at - frame_edge) / T_REF:.1f} ticks" if done_at else "no done"
    report.check(ok, f"{name}.done", text + " after the frame edge")
    if done_at is None:
        return None
    report.check(trace.at(done_at, "miscount") == 1, f"{name}.miscount",
                 f"miscount {trace.at(done_at, 'miscount')}")
    busy_from = ref_edge(request + 3)
    ok = trace.at(busy_from, "busy") == 1 and trace.at(done_at, "busy") == 0
    report.check(ok, f"{name}.busy", "high from the request, low when done rises")
    return done_at


def accuracy(report, name, result, phase_deg, limit):
    error = wrap_degrees(float(result.phase_deg) - phase_deg)
    report.check(abs(error) <= limit, f"{name}.accuracy",
                 f"decoded {float(result.phase_deg):.4f} deg at {phase_deg} deg, "
                 f"error {error:+.4f} (limit {limit})")


# ===========================================================================
# Whole-count stimulus
# ===========================================================================

def whole_counts(frames, windows, frequency, cycles):
    """Piecewise phase with whole cycles in every quarter, a quarter cycle
    away from every boundary, and the decoded phase that it must give.

    Each stretched window rounds its weighted Q by up to half a count and
    its weight by half an LSB, which sets the limit given with the phase.
    """
    times, phases, expected = [], [], []
    phase = 1e5 + 0.25
    for frame_edge in frames:
        half = 8
        start = frame_edge + half * T_REF / 2
        if times:
            phase += round(frequency * (start - times[-1]))
        times.append(start)
        phases.append(phase)
        x0, code = 512, 4
        sum_i = sum_q = sum_c = rounding = 0.0
        overrange = False
        for k in range(windows):
            following = x0 >> 7
            delta = following - code
            quarters = cycles(k)
            bounds = (half + 16, half + 32 + delta, half + 48 + delta, half + 64 + 2 * delta)
            for j in range(4):
                phase += quarters[j]
                times.append(frame_edge + bounds[j] * T_REF / 2)
                phases.append(phase)
            c0, c1, c2, c3 = (2 * q for q in quarters)
            in_phase = c0 + c1 - c2 - c3
            quadrature = c0 - c1 - c2 + c3
            weight = float(model.stretch_weight(delta))
            sum_i += in_phase
            sum_q += quadrature + weight * (in_phase - quadrature)
            if delta:
                rounding += 0.5 + 0.5 * abs(in_phase - quadrature) / 1024
            sum_c += code + following
            overrange |= not 0 <= x0 + in_phase < 1024
            x0 = (x0 + in_phase) % 1024
            code = following
            half = bounds[3]
        degrees = (model.TICK_DEG * sum_c / (2 * windows)
                   + math.degrees(math.atan2(sum_i, sum_q)) - DELAY_DEG) % 360.0
        slope = abs(sum_i) / (sum_i ** 2 + sum_q ** 2)
        limit = 0.05 + math.degrees(slope * rounding)
        expected.append((degrees, overrange, limit))
    return Piecewise(times, phases, frequency), expected


def falling_counts(k):
    return (100 + k % 3, 66 + k % 2, 94, 85 + (1 if k % 4 == 1 else 0))


def rising_counts(k):
    return (100, 84 + k % 2, 85, 86 - (1 if k % 3 == 0 else 0))


# x0 climbs by 2 and 6 counts in turn and stays in code bin 4, so no window
# is stretched and nothing rounds.
def steady_counts(k):
    return (100 + k % 2, 90, 95, 94 - k % 2)


# x0 walks through these code bins, so that the windows see every code
# step from -7 to +7, the largest ones across the counter wrap.
JUMP_BINS = (7, 0, 7, 2, 6, 2, 7, 1, 7, 5, 7, 6, 5, 2, 4, 4)


def jumping_counts(k):
    source = 512 if k == 0 else JUMP_BINS[k - 1] * 128 + 64 + 2 * (k - 1)
    target = JUMP_BINS[k] * 128 + 64 + 2 * k
    count = (target - source + 512) % 1024 - 512
    cycles = count // 2
    quarter = int(math.trunc(cycles / 4))
    spare, extra = cycles - 4 * quarter, 20 + k
    return (120 + quarter + spare + extra, 120 + quarter, 120 - quarter, 120 - quarter + extra)


# ===========================================================================
# Cases
# ===========================================================================

def single(report, name, windows, phase_deg, limit, tick=9, **tone_args):
    first = ref_edge(RELEASE_EDGE + 1)
    stimulus = Stimulus(windows, tone(phase_deg, first, **tone_args))
    request = stimulus.start(start_edge(1, tick))
    frame = stimulus.frame_after(request + 3)
    trace = replay(name, stimulus, ref_edge(frame) + conversion_time(windows))
    report.check(True, f"{name}.run", f"frame edge {frame}, {windows} windows")
    _, result = check_model_conversion(report, name, trace, stimulus, frame, request)
    if limit is not None:
        accuracy(report, name, result, phase_deg, limit)
    return result


def case_tones(report):
    for phase_deg in (28.125, 50.625, 73.125):
        single(report, f"tone_{phase_deg}", 16, phase_deg, 1.0)


def case_range_ends(report):
    for phase_deg in (0.75, 78.0):
        single(report, f"long_{phase_deg}", 1024, phase_deg, 0.1)


def case_beyond_range(report):
    result = single(report, "long_beyond_100", 1024, 100.0, None)
    report.check(bool(result.overrange), "long_beyond_100.model_overrange",
                 f"model overrange {int(result.overrange)}")


def case_corners(report):
    for fnom, kvco, phase_deg in ((250e6, 20e9, 28.125), (590e6, 40e9, 73.125),
                                  (150e6, 10e9, 50.625)):
        single(report, f"corner_{fnom / 1e6:.0f}MHz_{kvco / 1e9:.0f}", 16, phase_deg, 1.5,
               fnom=fnom, kvco=kvco)


def case_fnom(report):
    result = single(report, "fnom_750MHz", 16, 50.625, None, fnom=750e6, kvco=10e9)
    nominal = 750e6 / F_IN
    report.check(abs(int(result.fnom) - nominal) <= 1, "fnom_750MHz.readout",
                 f"word {int(result.fnom)} against {nominal:.1f}")


def case_whole_counts(report):
    for label, cycles in (("steady", steady_counts), ("falling", falling_counts),
                          ("rising", rising_counts), ("steps", jumping_counts)):
        name = f"whole_{label}"
        request = start_edge(1, 9)
        frame = Stimulus(16, None).frame_after(request + 3)
        phase, expected = whole_counts([ref_edge(frame)], 16, 400e6, cycles)
        stimulus = Stimulus(16, phase)
        stimulus.start(request)
        trace = replay(name, stimulus, ref_edge(frame) + conversion_time(16))
        done_at, result = check_model_conversion(report, name, trace, stimulus, frame, request)
        degrees, overrange, limit = expected[0]
        if done_at is None:
            continue
        word = trace.at(done_at, "phase") * 360.0 / 131072
        error = wrap_degrees(word - degrees)
        report.check(abs(error) <= limit and bool(result.overrange) == overrange,
                     f"{name}.formula",
                     f"decoded {word:.4f} deg, formula {degrees:.4f} deg, error {error:+.4f} "
                     f"(limit {limit:.3f}), overrange {int(result.overrange)}")


def check_same_phase(report, name, words):
    ok = len(words) == 2 and abs(wrap_degrees(words[1] - words[0])) <= 0.05
    report.check(ok, f"{name}.difference",
                 "decoded " + ", ".join(f"{w:.4f}" for w in words) + " deg")


def case_two_starts(report):
    name = "two_starts"
    first_request, second_request = start_edge(1, 9), start_edge(24, 29)
    probe = Stimulus(16, None)
    frames = [probe.frame_after(first_request + 3), probe.frame_after(second_request + 3)]
    phase, expected = whole_counts([ref_edge(f) for f in frames], 16, 400e6, falling_counts)
    stimulus = Stimulus(16, phase)
    stimulus.start(first_request)
    stimulus.start(second_request)
    trace = replay(name, stimulus, ref_edge(frames[1]) + conversion_time(16))
    words = []
    for index, (frame, request) in enumerate(zip(frames, (first_request, second_request))):
        done_at, _ = check_model_conversion(report, f"{name}.{index}", trace, stimulus,
                                            frame, request)
        if done_at is not None:
            words.append(trace.at(done_at, "phase") * 360.0 / 131072)
    check_same_phase(report, name, words)


def case_long_restart(report):
    name = "long_two_starts"
    first = ref_edge(RELEASE_EDGE + 1)
    stimulus = Stimulus(1024, tone(50.625, first))
    requests = (stimulus.start(start_edge(1, 9)), stimulus.start(start_edge(1060, 22)))
    frames = [stimulus.frame_after(r + 3) for r in requests]
    trace = replay(name, stimulus, ref_edge(frames[1]) + conversion_time(1024))
    words = []
    for index, (frame, request) in enumerate(zip(frames, requests)):
        done_at, result = check_model_conversion(report, f"{name}.{index}", trace, stimulus,
                                                 frame, request)
        if done_at is not None:
            words.append(float(result.phase_deg))
    check_same_phase(report, name, words)


def case_reset(report):
    name = "reset_mid"
    first = ref_edge(RELEASE_EDGE + 1)
    stimulus = Stimulus(16, tone(50.625, first))
    request = stimulus.start(start_edge(1, 9))
    frame = stimulus.frame_after(request + 3)
    low = ref_edge(frame + 4 + 7 * 32 + 11) + 0.55 * T_REF
    release = frame + 4 + 7 * 32 + 11 + 40
    stimulus.reset(low, release)
    second = stimulus.start(release + 50)
    second_frame = stimulus.frame_after(second + 3)
    trace = replay(name, stimulus, ref_edge(second_frame) + conversion_time(16))

    values = {key: trace.at(low, key) for key in FIELDS}
    report.check(values == RESET_VALUES, f"{name}.outputs_reset",
                 ", ".join(f"{k} {v}" for k, v in values.items()))
    report.check(done_rise(trace, ref_edge(frame), ref_edge(second_frame)) is None,
                 f"{name}.no_done", "no done from the interrupted conversion")
    check_model_conversion(report, f"{name}.after", trace, stimulus, second_frame, second)


def case_held_start(report):
    name = "held_start"
    first = ref_edge(RELEASE_EDGE + 1)
    stimulus = Stimulus(16, tone(28.125, first))
    request = stimulus.start(start_edge(1, 9))
    frame = stimulus.frame_after(request + 3)
    held = stimulus.start(frame + 4 + 5 * 32 + 3)
    trace = replay(name, stimulus, ref_edge(frame) + 2 * conversion_time(16) + 64 * T_REF)
    done_at, _ = check_model_conversion(report, f"{name}.first", trace, stimulus, frame,
                                        request, held_after=True)
    if done_at is None:
        return
    done_edge = int(round((done_at - REF_ORIGIN) / T_REF))
    second_frame = stimulus.frame_after(done_edge + 2)
    arming = [t for t, v in trace.changes("quarter", done_at) if v == 1]
    report.check(bool(arming) and close(arming[0], ref_edge(second_frame)),
                 f"{name}.second_frame",
                 f"held conversion armed at edge {second_frame}, the first frame edge "
                 f"after idle")
    check_model_conversion(report, f"{name}.second", trace, stimulus, second_frame, held)


def stalled_case(report, name, stall_from, stall_to, recover=True):
    """A tone whose CCO stands still over part of a conversion, given in
    boundaries of the model's loop, and a clean conversion after it."""
    first = ref_edge(RELEASE_EDGE + 1)
    base = tone(73.125, first)
    probe = Stimulus(16, base)
    request = probe.start(start_edge(1, 9))
    frame = probe.frame_after(request + 3)
    plan = model.convert(base.phase_at, ref_edge(frame), windows=16)
    start, stop = stall_from(np.asarray(plan.times)), stall_to(np.asarray(plan.times))
    phase = Stalled(base, start, stop)
    stimulus = Stimulus(16, phase)
    stimulus.start(request)
    later = None
    if recover:
        later = stimulus.start(frame + 4 + 16 * 32 + 200)
    late_frame = stimulus.frame_after(later + 3) if later else frame
    trace = replay(name, stimulus, ref_edge(late_frame) + conversion_time(16))
    check_lost_conversion(report, name, trace, stimulus, frame, request)
    if recover:
        check_model_conversion(report, f"{name}.after", trace, stimulus, late_frame, later)


def case_lost_boundary(report):
    # The CCO stands still from a tick before B1 of window 5 to a tick after
    # B2, so the index moves twice while the synchronizer is frozen.
    stalled_case(report, "lost_boundary",
                 lambda b: b[5, 1] - T_REF, lambda b: b[5, 2] + T_REF)


def case_lost_toggle(report):
    # The CCO restarts 1.5 cycles before B2 of window 5. Both ready toggles
    # then fall inside one reference period and cancel in the synchronizer.
    stalled_case(report, "lost_toggle",
                 lambda b: b[5, 1] - T_REF, lambda b: b[5, 2] - 1.5 / TONE_FNOM)


def case_stalled(report):
    # The CCO stops in window 6 and restarts long after the conversion.
    stalled_case(report, "stalled_cco",
                 lambda b: b[6, 2] + 3 * T_REF, lambda b: b[-1, 4] + 120 * T_REF)


def case_overrange_clear(report):
    name = "overrange_clear"
    first = ref_edge(RELEASE_EDGE + 1)
    probe = Stimulus(16, None)
    requests = (start_edge(1, 9), start_edge(40, 9))
    frames = [probe.frame_after(r + 3) for r in requests]
    switch = ref_edge(frames[1]) - 16 * T_REF
    phase = Switched(tone(168.75, first), tone(50.625, first), switch)
    stimulus = Stimulus(16, phase)
    for request in requests:
        stimulus.start(request)
    trace = replay(name, stimulus, ref_edge(frames[1]) + conversion_time(16))
    results = []
    for index, (frame, request) in enumerate(zip(frames, requests)):
        done_at, result = check_model_conversion(report, f"{name}.{index}", trace, stimulus,
                                                 frame, request)
        results.append((done_at, result))
    first_done, first_result = results[0]
    over = trace.changes("overrange", ref_edge(frames[1]), ref_edge(frames[1]) + 2 * T_REF)
    ok = (first_done is not None and bool(first_result.overrange)
          and trace.at(first_done, "overrange") == 1
          and over == [(ref_edge(frames[1] + 1), 0)])
    report.check(ok, f"{name}.cleared",
                 "flag set by the first conversion, cleared one tick after the next frame "
                 "edge")


def case_units(report):
    for mode in ("counter", "skew"):
        result = subprocess.run([str(DRIVER), mode], capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
        lines = [line for line in result.stdout.splitlines()
                 if line.startswith(("PASS ", "FAIL "))]
        if not lines or result.returncode not in (0, 1):
            raise BenchError(f"driver mode {mode} failed: {result.stderr.strip()}")
        for line in lines:
            status, name, text = (line.split(" ", 2) + [""])[:3]
            report.check(status == "PASS", f"unit.{name}", text)


CASES = {
    "tones":           case_tones,
    "whole_counts":    case_whole_counts,
    "corners":         case_corners,
    "fnom":            case_fnom,
    "two_starts":      case_two_starts,
    "reset":           case_reset,
    "held_start":      case_held_start,
    "lost_boundary":   case_lost_boundary,
    "lost_toggle":     case_lost_toggle,
    "stalled":         case_stalled,
    "overrange_clear": case_overrange_clear,
    "units":           case_units,
    "range_ends":      case_range_ends,
    "beyond_range":    case_beyond_range,
    "long_restart":    case_long_restart,
}

QUICK = ("tones", "whole_counts", "fnom", "held_start", "lost_boundary", "units")


# ===========================================================================
# Main
# ===========================================================================

def coverage(report):
    """The full set must reach every code step, the half-turn branch of the
    CORDIC and the overrange flag in conversions that the model checks."""
    missing = sorted(set(range(-7, 8)) - report.steps)
    report.check(not missing, "coverage.code_steps",
                 "every step from -7 to +7" if not missing else f"missing steps {missing}")
    report.check(report.negative > 0, "coverage.negative_q",
                 f"{report.negative} conversions with a negative sum of Q")
    report.check(report.overrange > 0, "coverage.overrange",
                 f"{report.overrange} conversions with the overrange flag")


def build():
    result = subprocess.run(["make", "-s", "build/logic/kimpad_logic_tb"], cwd=ROOT,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise BenchError("build failed:\n" + result.stdout[-2000:] + result.stderr[-2000:])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Logic testbench around the model")
    parser.add_argument("cases", nargs="*", help="case names (default: all)")
    parser.add_argument("--quick", action="store_true", help="the short cases only")
    parser.add_argument("--no-build", action="store_true")
    args = parser.parse_args(argv)
    names = list(args.cases) or list(QUICK if args.quick else CASES)
    unknown = [n for n in names if n not in CASES]
    if unknown:
        print(f"unknown case {', '.join(unknown)}", file=sys.stderr)
        return 2
    report = Report()
    try:
        if not args.no_build:
            build()
        for name in names:
            CASES[name](report)
        if set(names) == set(CASES):
            coverage(report)
    except (BenchError, OSError, ValueError) as error:
        print(f"logic bench cannot run: {error}", file=sys.stderr)
        return 2
    print(f"checks = {report.checks}")
    print(f"failures = {report.failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
