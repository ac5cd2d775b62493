# ---------------------------------------------------------------------------
# test_logic_reset.py   Icarus reset test and its counting
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic_reset"
sys.path.insert(0, str(ROOT / "tests" / "logic_reset"))

import logic_reset as bench  # noqa: E402

BELOW_TOP = [p for p in bench.RTL if p.name != "kimpad_logic.sv"]

# 455 MHz in LSBs of F_IN (1.17 MHz)
FNOM_455 = 389


def with_top(name, folder):
    """The RTL with a copy of the top that the case's patch has broken."""
    top = folder / name / "kimpad_logic.sv"
    top.parent.mkdir(parents=True)
    subprocess.run(["patch", "-s", "-o", str(top), str(ROOT / "logic" / "kimpad_logic.sv"),
                    str(CASES / f"{name}.patch")], check=True, stdin=subprocess.DEVNULL)
    return [str(p) for p in BELOW_TOP] + [str(top)]


def fnom(final):
    # pins_out[11:1] of {pins_out, pins_status}, MSB first
    return int(final[20:31], 2)


def synthesise(folder):
    """Yosys and abc on the typical Liberty, the stand-in for a routed netlist."""
    liberty = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
               / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")
    netlist = folder / "kimpad_logic.synth.v"
    script = "\n".join([
        "read_slang " + " ".join(str(p) for p in bench.RTL) + " --top kimpad_logic",
        "synth -top kimpad_logic -flatten",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "opt_clean -purge",
        "hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "splitnets",
        f"write_verilog -noattr {netlist}",
    ])
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=120)
    assert result.returncode == 0, result.stderr[-2000:]
    return netlist


def without_reset(netlist, output):
    """The netlist with the reset of the flop that drives `output` tied off."""
    cells = netlist.read_text().split(";\n")
    found = [i for i, c in enumerate(cells) if f".Q({output})" in c and "RESET_B" in c]
    assert len(found) == 1
    cells[found[0]] = re.sub(r"\.RESET_B\([^)]*\)", ".RESET_B(1'b1)", cells[found[0]])
    patched = netlist.with_suffix(".unreset.v")
    patched.write_text(";\n".join(cells))
    return patched


def figures(text):
    return {m.group(1): int(m.group(2)) for m in re.finditer(r"^(\w+) = (-?\d+)$", text, re.M)}


# ===========================================================================
# Designs
# ===========================================================================

def test_clean_rtl(tmp_path):
    results = bench.run_design("rtl", bench.RTL, tmp_path)
    assert [r.name for r in results] == list(bench.CASES)
    for result in results:
        assert result.count == 0, result.unknown
        assert result.done_edge > 0
        assert result.samples >= bench.MIN_SAMPLES

    # the CCO runs at 455 MHz, and the late start loses samples
    silent, late, middle = results
    assert abs(fnom(silent.final) - FNOM_455) <= 1
    assert abs(fnom(middle.final) - FNOM_455) <= 1
    assert late.final[-1] == "1"
    assert silent.final[-1] == "0"


def test_undriven_output_counted(tmp_path):
    results = bench.run_design("rtl", with_top("undriven", tmp_path), tmp_path)
    for result in results:
        assert list(result.unknown) == ["phase[0]"]


def test_unreset_register_counted_with_cell_models(tmp_path):
    results = bench.run_design("routed", with_top("unreset", tmp_path), tmp_path,
                               gate_level=True)
    for result in results:
        assert list(result.unknown) == ["miscount"]


def test_synthesised_netlist(tmp_path):
    netlist = synthesise(tmp_path)
    clean = bench.run_design("synth", [netlist], tmp_path / "clean", gate_level=True)
    reference = bench.run_design("rtl", bench.RTL, tmp_path / "rtl")
    for result, rtl in zip(clean, reference):
        assert result.count == 0, result.unknown
        assert (result.final, result.done_edge) == (rtl.final, rtl.done_edge)

    patched = without_reset(netlist, "pins_out[0]")
    result, = bench.run_design("synth", [patched], tmp_path / "patched", ["reset_mid"],
                               gate_level=True)
    assert list(result.unknown) == ["done"]


def test_counts_summed_over_netlists(tmp_path, capsys):
    status = bench.main(["--rtl", *with_top("undriven", tmp_path),
                         "--netlist", *with_top("unreset", tmp_path),
                         "--work", str(tmp_path)])
    values = figures(capsys.readouterr().out)
    assert status == 0
    assert values["unknown_outputs_rtl"] == 3
    assert values["unknown_outputs_routed"] == 3
    assert values["unknown_outputs_routed_reset_mid"] == 1
    assert values["unknown_outputs"] == 6


# ===========================================================================
# Failures
# ===========================================================================

def test_missing_netlist_fails(tmp_path, capsys):
    status = bench.main(["--netlist", str(tmp_path / "absent.v"), "--work", str(tmp_path)])
    captured = capsys.readouterr()
    assert status != 0
    assert "unknown_outputs" not in captured.out
    assert "absent.v" in captured.err


def test_compile_error_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="compile failed"):
        bench.run_design("rtl", with_top("bad_port", tmp_path), tmp_path)


def test_unfinished_conversion_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no conversion finished"):
        bench.run_design("rtl", with_top("no_done", tmp_path), tmp_path, ["cco_late"])


OUTPUT = """case cco_late
unknown busy x at 81.127 ns
samples = 690
done_edge = 660
final outputs 1110000000000011110000000000000100001
unknown_outputs = 1
end of case cco_late
"""


def test_parse_case():
    result = bench.parse_case("rtl", "cco_late", OUTPUT)
    assert result.unknown == {"busy": 81.127}
    assert (result.samples, result.done_edge) == (690, 660)


@pytest.mark.parametrize("text", [
    OUTPUT.replace("end of case cco_late\n", ""),
    OUTPUT.replace("end of case cco_late", "end of case cco_silent"),
    OUTPUT.replace("unknown_outputs = 1", "unknown_outputs = 2"),
    OUTPUT.replace("samples = 690", "samples = 12"),
    OUTPUT.replace("samples = 690\n", ""),
    OUTPUT.replace("final outputs 1110000", "final outputs 1110"),
    OUTPUT.replace("done_edge = 660", "done_edge = -1"),
])
def test_parse_case_garbled_fails(text):
    with pytest.raises(bench.BenchError):
        bench.parse_case("rtl", "cco_late", text)
