# ------------------------------------------------------------------------------
# test_power.py  --  netlist conversion, domains and energies of the power bench
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import power  # noqa: E402

CASES = ROOT / "tests" / "cases" / "power"


def two_clocks():
    return power.parse_netlist((CASES / "two_clocks.v").read_text())


def cell_pins():
    return power.subckt_pins((CASES / "cells.spice").read_text())


# ==============================================================================
# Verilog to SPICE
# ==============================================================================

def test_instances_and_escaped_names():
    netlist = two_clocks()
    names = {i.name: i for i in netlist.instances}
    assert len(netlist.instances) == 9
    assert "\\fast.q$flop " in names
    assert names["\\fast.q$flop "].pins == {"RESET_B": "pins_in[1]", "D": "fast_d",
                                            "Q": "fast_q", "CLK": "fast_clock"}
    assert netlist.inputs == ["pins_in[0]", "pins_in[1]", "pins_in[2]", "pins_in[3]"]
    assert netlist.drivers["joined"].name == "join_gate"


def test_pin_order_follows_subckt_line():
    netlist = two_clocks()
    domain, _ = power.clock_domains(netlist)
    part = power.build_part("ref", netlist, domain, "ref", cell_pins(), {}, {}, "pins_in[2]")
    nodes = part.nodes
    nand = next(line for line in part.lines if line.endswith("sg13g2_nand2_1"))
    assert nand.split()[1:] == [nodes["joined"], nodes["fast_q"], nodes["slow_q"],
                                "vdd_logic", "0", "sg13g2_nand2_1"]
    flop = next(line for line in part.lines if line.endswith("sg13g2_dfrbpq_1"))
    assert flop.split()[1:5] == [nodes["slow_q"], nodes["slow_clock"], nodes["joined"], nodes["tie"]]


def test_missing_cell_type_fails():
    netlist = power.parse_netlist((CASES / "unknown_cell.v").read_text())
    domain = {i.name: "cco" for i in netlist.instances}
    with pytest.raises(power.BenchError, match="sg13g2_nokit_1"):
        power.build_part("cco", netlist, domain, "cco", cell_pins(), {}, {}, "pins_in[3]")


def test_garbled_netlist_fails():
    with pytest.raises(power.BenchError):
        power.parse_netlist("this is not verilog")


# ==============================================================================
# Clock domains
# ==============================================================================

def test_domains_of_two_clocks():
    domain, inversions = power.clock_domains(two_clocks())
    assert domain["fast_root"] == "cco"
    assert domain["\\fast.q$flop "] == "cco"
    assert domain["fast_gate"] == "cco"
    assert domain["out_fast"] == "cco"
    assert domain["slow_root"] == "ref"
    assert domain["slow_flop"] == "ref"
    assert domain["out_slow"] == "ref"
    # a gate that joins both domains changes on the reference clock
    assert domain["join_gate"] == "ref"
    assert inversions["fast_clock"] == 0
    assert inversions["slow_clock"] == 1


def test_crossing_net_is_an_input_and_carries_its_load():
    netlist = two_clocks()
    domain, _ = power.clock_domains(netlist)
    pins = cell_pins()
    capacitance = {"sg13g2_nand2_1": {"A": 3e-15, "B": 4e-15}}
    wires = {"fast_q": 2e-15}
    cco = power.build_part("cco", netlist, domain, "cco", pins, capacitance, wires, "pins_in[3]")
    ref = power.build_part("ref", netlist, domain, "ref", pins, capacitance, wires, "pins_in[2]")
    assert "fast_q" in ref.inputs and "fast_q" not in cco.inputs
    load = next(line for line in cco.lines if line.startswith(f"c{cco.nodes['fast_q']} "))
    assert float(load.split()[-1]) == pytest.approx(5e-15)


# ==============================================================================
# Energies
# ==============================================================================

def test_known_current_gives_known_energy():
    time_axis = np.array([0.0, 1e-9, 2e-9, 4e-9])
    current = np.array([-1e-3, -1e-3, -3e-3, -3e-3])
    # 1 mA for 1 ns, a ramp to 3 mA over 1 ns, then 3 mA for 2 ns, at 1.2 V
    assert power.supply_energy(time_axis, current, 1.2, 0, 4e-9) == pytest.approx(1.2 * 9e-12)
    assert power.supply_energy(time_axis, current, 1.2, 2e-9, 4e-9) == pytest.approx(1.2 * 6e-12)
    assert power.supply_energy(time_axis, current, 1.2, 0.5e-9, 1e-9) == pytest.approx(1.2 * 0.5e-12)


def test_interval_outside_run_fails():
    time_axis = np.array([0.0, 1e-9])
    with pytest.raises(power.BenchError):
        power.supply_energy(time_axis, np.array([-1.0, -1.0]), 1.2, 0, 2e-9)


def test_weighting_by_counts():
    energies = {"plain": 1e-12, "decode": 4e-12}
    assert power.weighted_power(energies, {"plain": 3, "decode": 1}, 1e-9) == \
        pytest.approx(7e-12 / 4e-9)
    assert power.weighted_power(energies, {"plain": 1, "decode": 3}, 1e-9) == \
        pytest.approx(13e-12 / 4e-9)
    with pytest.raises(power.BenchError):
        power.weighted_power(energies, {"plain": 1, "quarter": 1}, 1e-9)


def test_mean_frequency_counts_rising_edges():
    time_axis = np.linspace(0, 100e-9, 20001)
    wave = 0.6 + 0.6 * np.sin(2 * np.pi * 400e6 * time_axis)
    assert power.mean_frequency(time_axis, wave, 0.6, 0, 100e-9) == pytest.approx(400e6, rel=1e-3)


# ==============================================================================
# ngspice output
# ==============================================================================

def test_supply_file_is_read():
    waves = power.read_waves(CASES / "supply_good.txt", ["i(vlogic)"])
    assert power.supply_energy(waves["time"], waves["i(vlogic)"], 1.2, 0, 2e-9) == \
        pytest.approx(2.4e-12)


def test_garbled_supply_file_fails():
    with pytest.raises(power.BenchError):
        power.read_waves(CASES / "supply_garbled.txt", ["i(vlogic)"])


def test_missing_supply_file_and_column_fail(tmp_path):
    with pytest.raises(power.BenchError, match="missing"):
        power.read_waves(tmp_path / "supply.txt", ["i(vlogic)"])
    with pytest.raises(power.BenchError, match="no column"):
        power.read_waves(CASES / "supply_good.txt", ["i(vbias)"])


def test_missing_printed_figure_fails():
    assert power.printed("window_start = 1e-6\n", ["window_start"]) == {"window_start": 1e-6}
    with pytest.raises(power.BenchError):
        power.printed("window_start = 1e-6\n", ["window_start", "window_stop"])
    with pytest.raises(power.BenchError):
        power.printed("window_start = nan-ish\n", ["window_start"])


# ==============================================================================
# Recorded states
# ==============================================================================

def states(nets, lines):
    return power.States({net: index for index, net in enumerate(nets)}, lines)


def test_quiet_gates_follow_the_fan_in_cone():
    netlist = two_clocks()
    domain, _ = power.clock_domains(netlist)
    nets = ["fast_q", "fast_d", "slow_q", "joined", "pins_out[1]", "pins_out[0]"]
    moving_fast = states(nets, ["010100", "101010"])
    quiet = power.quiet_gates(netlist, domain, "cco", moving_fast)
    assert quiet == set()
    still = states(nets, ["010100", "010100"])
    quiet = power.quiet_gates(netlist, domain, "cco", still)
    assert quiet == {"fast_gate", "out_fast"}
    # clock-tree cells and flops are never left out
    assert "fast_root" not in quiet and "\\fast.q$flop " not in quiet
    moving_slow = states(nets, ["010100", "011101"])
    # a tie cell has no input, so it is always quiet
    assert power.quiet_gates(netlist, domain, "ref", moving_slow) == {"\\tie$cell "}
    assert power.quiet_gates(netlist, domain, "ref", still) == {"join_gate", "out_slow", "\\tie$cell "}


def test_flop_conditions_set_master_only_behind_an_inverted_clock():
    netlist = two_clocks()
    domain, inversions = power.clock_domains(netlist)
    pins = cell_pins()
    nets = ["fast_q", "slow_q", "fast_d", "joined", "tie", "fast_clock", "slow_clock",
            "pins_out[1]", "pins_out[0]"]
    row = states(nets, ["101110101"])[0]
    cco = power.build_part("cco", netlist, domain, "cco", pins, {}, {}, "pins_in[3]")
    lines = power.flop_conditions(cco, row, inversions, 1.2)
    assert ".ic v(x2.net5)=1.2" in lines and ".ic v(x2.net2)=0" in lines
    assert not any(".net4" in line for line in lines)
    ref = power.build_part("ref", netlist, domain, "ref", pins, {}, {}, "pins_in[2]")
    lines = power.flop_conditions(ref, row, inversions, 1.2)
    assert ".ic v(x3.net5)=0" in lines and ".ic v(x3.net4)=0" in lines
    assert ".ic v(x3.net6)=1.2" in lines
    unknown = states(nets, ["1x1110101"])[0]
    with pytest.raises(power.BenchError):
        power.flop_conditions(ref, unknown, inversions, 1.2)


def test_state_file_must_match_the_watched_nets(tmp_path):
    path = tmp_path / "states.txt"
    path.write_text("R 0 0101\nC 0 0110\n")
    reference, cco = power.read_states(path, ["a", "b", "c", "d"])
    assert reference[0]["b"] == "1" and cco[0]["c"] == "1"
    path.write_text("R 0 0101\nC 0 011\n")
    with pytest.raises(power.BenchError):
        power.read_states(path, ["a", "b", "c", "d"])
    path.write_text("R 0 0101\n")
    with pytest.raises(power.BenchError):
        power.read_states(path, ["a", "b", "c", "d"])
