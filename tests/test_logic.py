# ---------------------------------------------------------------------------
# test_logic.py   Logic testbench and d_cosim smoke deck
# ---------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "build" / "logic" / "kimpad_logic_tb"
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
    result = run(["make", "build/logic/kimpad_logic_tb",
                  "build/logic/kimpad_logic.so"], 900)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]


def test_testbench(built):
    result = run([str(TESTBENCH)], 600)
    print(result.stdout)
    summary = re.search(r"^(\d+) passed, (\d+) failed$", result.stdout, re.M)
    assert summary, "no summary line:\n" + result.stdout[-3000:] + result.stderr
    assert int(summary.group(2)) == 0, result.stdout
    assert int(summary.group(1)) >= 20
    assert result.returncode == 0


def test_cosim_deck(built):
    result = run(["ngspice", "-b", str(DECK)], 600)
    print(result.stdout[-2000:])
    values = deck_values(result.stdout)
    for name in ("done_at", "final_done", "final_over", "code", "fnom", "moved"):
        assert name in values, f"{name} missing from the deck output"

    # 16 windows of 32 ticks plus arming and decoding, start at 310 ns
    assert 14.5e-6 < values["done_at"] < 16.5e-6
    assert values["final_done"] == 1
    assert values["final_over"] == 0
    assert values["moved"] == 0

    # 400 MHz counts 2 x 341.9 per window; the code stays near 4
    assert abs(values["fnom"] - 684) <= 1
    assert values["code"] in (3, 4)


def test_deck_values_garbled():
    assert deck_values("fnom = 6.84e+02\ndone_at = 1.6e-05\n") == {
        "fnom": 684.0, "done_at": 1.6e-05}
    assert deck_values("Error: no such vector\n") == {}
