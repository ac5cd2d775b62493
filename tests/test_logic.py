# ---------------------------------------------------------------------------
# test_logic.py   Logic testbench, its driver and the d_cosim smoke deck
# ---------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import logic_bench as bench  # noqa: E402

DRIVER = ROOT / "build" / "logic" / "kimpad_logic_tb"
DECK = Path("tests") / "logic" / "kimpad_logic_cosim.cir"


def run(command, timeout):
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                          timeout=timeout, stdin=subprocess.DEVNULL)


def deck_values(text):
    values = {}
    for match in re.finditer(r"^(\w+) = (\S+)$", text, re.M):
        values[match.group(1)] = float(match.group(2))
    return values


@pytest.fixture(scope="module")
def built():
    result = run(["make", "build/logic/kimpad_logic_tb", "build/logic/kimpad_logic.so"], 900)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]


# ===========================================================================
# Bench and smoke deck
# ===========================================================================

def test_bench_quick(built):
    result = run([sys.executable, "tests/logic/logic_bench.py", "--quick", "--no-build"], 600)
    print(result.stdout[-3000:])
    values = deck_values(result.stdout)
    assert result.returncode == 0, result.stderr
    assert values.get("failures") == 0, result.stdout[-3000:]
    assert values.get("checks", 0) >= 100


def test_bench_unknown_case():
    assert bench.main(["nocase", "--no-build"]) == 2


def test_cosim_deck(built):
    result = run(["ngspice", "-b", str(DECK)], 600)
    print(result.stdout[-2000:])
    values = deck_values(result.stdout)
    for name in ("done_at", "final_done", "final_over", "final_busy", "final_miss",
                 "code", "fnom", "moved", "boundaries"):
        assert name in values, f"{name} missing from the deck output"

    # 16 windows of 32 ticks, arming, drain and decoding after a start at 310 ns
    assert 16.5e-6 < values["done_at"] < 17.5e-6
    assert values["final_done"] == 1
    assert values["final_over"] == 0
    assert values["final_busy"] == 0
    assert values["final_miss"] == 0
    assert values["moved"] == 0

    # 400 MHz reads 341.9 LSB of F_IN; the code stays near 4
    assert abs(values["fnom"] - 342) <= 1
    assert values["code"] in (3, 4)

    # the four boundaries of each of the 16 windows reach the quarter pins,
    # which d_cosim lists ahead of the word pins
    assert values["boundaries"] >= 64


def test_deck_values_garbled():
    assert deck_values("fnom = 3.42e+02\ndone_at = 1.7e-05\n") == {
        "fnom": 342.0, "done_at": 1.7e-05}
    assert deck_values("Error: no such vector\n") == {}


# ===========================================================================
# CCO edges
# ===========================================================================

def test_edges_of_a_steady_clock():
    # 400 MHz from a quarter cycle: high at 0, falling first at 0.625 ns
    phase = bench.Piecewise([0.0, 1e-6], [0.25, 400.25], 400e6)
    edges, level = bench.clock_edges(phase, 100e-9)
    assert level is True
    assert len(edges) == 80
    assert edges[0] == pytest.approx(0.625e-9, abs=1e-18)
    assert np.allclose(np.diff(edges), 1.25e-9, rtol=0, atol=1e-18)


def test_edges_of_a_low_start():
    phase = bench.Piecewise([0.0, 1e-6], [0.75, 100.75], 100e6)
    edges, level = bench.clock_edges(phase, 20e-9)
    assert level is False
    assert edges[0] == pytest.approx(2.5e-9, abs=1e-18)
    assert len(edges) == 4


def test_edges_stop_during_a_stall():
    base = bench.Piecewise([0.0, 1e-6], [0.25, 400.25], 400e6)
    stalled = bench.Stalled(base, 10e-9, 30e-9)
    edges, _ = bench.clock_edges(stalled, 50e-9)
    assert not np.any((edges > 10e-9) & (edges <= 30e-9))
    assert len(edges) == 8 + 16
    assert edges[edges > 30e-9][0] == pytest.approx(30.625e-9, abs=1e-18)


def test_edges_refuse_a_backward_phase():
    phase = bench.Piecewise([0.0, 1e-6], [10.0, 0.0], -1e7)
    with pytest.raises(bench.BenchError):
        bench.clock_edges(phase, 10e-9)


# ===========================================================================
# Records and case files
# ===========================================================================

def test_fields_of_the_output_word(tmp_path):
    word = ((0x1ABCD << 20) | (5 << 17) | (2 << 15) | (1 << 14) | (0 << 13)
            | (1 << 12) | (0 << 11) | 1234)
    path = tmp_path / "one.record"
    np.array([(0.0, 0), (1e-6, word)], dtype=[("time", "<f8"), ("word", "<u8")]).tofile(path)
    trace = bench.Trace(path)
    got = {name: trace.at(2e-6, name) for name in bench.FIELDS}
    assert got == {"phase": 0x1ABCD, "code": 5, "quarter": 2, "done": 1, "overrange": 0,
                   "busy": 1, "miscount": 0, "fnom": 1234}
    assert trace.at(0.5e-6, "phase") == 0
    assert trace.changes("code") == [(1e-6, 5)]


def test_empty_record_fails(tmp_path):
    path = tmp_path / "empty.record"
    path.write_bytes(b"")
    with pytest.raises(bench.BenchError):
        bench.Trace(path)
    with pytest.raises(OSError):
        bench.Trace(tmp_path / "missing.record")


def test_driver_refuses_garbled_cases(built, tmp_path):
    phase = bench.Piecewise([0.0, 1e-6], [0.25, 400.25], 400e6)
    good = tmp_path / "good.case"
    stimulus = bench.Stimulus(16, phase)
    bench.write_case(good, stimulus, 2e-6)
    result = run([str(DRIVER), "replay", str(good), str(tmp_path / "good.record")], 60)
    assert result.returncode == 0, result.stderr
    assert len(bench.Trace(tmp_path / "good.record").times) >= 1

    data = good.read_bytes()
    for name, garbled in (("magic", b"X" + data[1:]), ("short", data[:-5]),
                          ("long", data + b"\0"), ("empty", b"")):
        path = tmp_path / f"{name}.case"
        path.write_bytes(garbled)
        result = run([str(DRIVER), "replay", str(path), str(tmp_path / "x.record")], 60)
        assert result.returncode == 2, name


# ===========================================================================
# Whole-count plan
# ===========================================================================

def test_whole_counts_known_answer():
    # Steady plan: I = 2 and 6 counts in turn, Q = 18 counts, code 4 throughout
    frame = bench.ref_edge(68)
    phase, expected = bench.whole_counts([frame], 16, 400e6, bench.steady_counts)
    degrees, overrange, limit = expected[0]
    angle = np.degrees(np.arctan2(64, 16 * 18))
    assert degrees == pytest.approx(45.0 + angle - bench.DELAY_DEG, abs=1e-9)
    assert overrange is False
    assert limit == pytest.approx(0.05)

    # quarter 0 of window 0 holds 100 cycles, from tick 4 to tick 12
    start, b1 = frame + 4 * bench.T_REF, frame + 12 * bench.T_REF
    counts = phase.phase_at(np.array([b1])) - phase.phase_at(np.array([start]))
    assert counts[0] == pytest.approx(100.0)
