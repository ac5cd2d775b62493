#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# power.py  --  power bench on transistors, analog and logic
# ------------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

# ==============================================================================
# Settings
# ==============================================================================

ANALOG_DECK = ROOT / "benches" / "power_analog.sp"
ROUTED      = ROOT / "build" / "flow" / "kimpad_logic.routed.v"
PARASITICS  = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "kimpad_logic" / "base" / "6_final.spef"
TOP_RTL     = ROOT / "logic" / "kimpad_logic.sv"

STDCELL     = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell"
CELL_SPICE  = STDCELL / "spice" / "sg13g2_stdcell.spice"
CELL_LIB    = STDCELL / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = (STDCELL / "verilog" / "sg13g2_stdcell.v", STDCELL / "verilog" / "sg13g2_udp.v")

F_IF         = 1.17e6
T_REF        = 1 / (32 * F_IF)
T_EDGE       = 100e-12
T_CCO_EDGE   = 60e-12
CCO_DOMAIN   = "cco"
REF_DOMAIN   = "ref"
CLOCK_ROOTS  = {"pins_in[3]": CCO_DOMAIN, "pins_in[2]": REF_DOMAIN}
RESET_INPUT  = "pins_in[1]"

# The logic run in Icarus keeps its CCO at a fixed frequency. The transistor
# deck clocks the same cycles at the analog run's mean frequency, which
# changes nothing per cycle, since the counter counts edges.
ICARUS_CCO_HZ   = 400e6
ICARUS_STOP     = 30e-6
RESET_TICKS     = 6
START_TICK      = 40
SAMPLE_LEAD     = 200e-12

CCO_SETTLE      = 2
CCO_MEASURED    = 64
CCO_BEFORE_LOAD = 24

# Cycle types of the reference domain, in the order that decides a cycle that
# fits more than one. A decode cycle pair is one ROTATE step.
CYCLE_TYPES = (
    # name          settle  measured
    ("decode",      1,      2),
    ("window_end",  1,      1),
    ("quarter",     1,      1),
    ("multiply",    1,      1),
    ("sample",      1,      1),
    ("plain",       1,      1),
)

LOGIC_OPTIONS = "klu"

# With a quarter clk_ref period (6.7 ns) as the step limit, the window-end and
# sample decks stopped at their second clock edge with "Timestep too small".
# 1 ns runs every deck and moves a cycle's energy by less than 0.1%.
MAX_STEP = 1e-9

STORAGE = {"net5": True, "net2": False, "net1": False}
MASTER  = {"net4": True, "net6": False}
FLOPS   = ("sg13g2_dfrbpq_1", "sg13g2_dfrbpq_2")
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "L_HI", "L_LO", "GCLK"}

# Flop outputs that name the conversion's cycles, by their routed net names
NAMED = {
    "begin":        "\\u_converter.begin_conversion ",
    "complete":     "\\u_converter.complete ",
    "finished":     "\\u_converter.finished ",
    "window_end":   "\\u_converter.u_decimator.window_end ",
    "multiplying":  "\\u_converter.u_decimator.multiplying ",
    "sample_valid": "\\u_converter.u_decimator.sample_valid ",
    "load":         "\\u_converter.u_capture_rise.load ",
}
# The last flop of the rising path's counter release chain, whose index
# follows the synchroniser depth, is found in the netlist.
RELEASE_CHAIN = re.compile(r"^\\u_converter\.u_capture_rise\.release_n\[(\d+)\] $")
QUARTER_NETS = ("pins_status[4]", "pins_status[3]")

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


# ==============================================================================
# Netlist reading
# ==============================================================================

@dataclass
class Instance:
    cell: str
    name: str
    pins: dict


@dataclass
class Netlist:
    inputs: list
    outputs: list
    instances: list
    drivers: dict = field(default_factory=dict)
    loads: dict = field(default_factory=dict)


IDENTIFIER = r"(?:\\\S+\s|[A-Za-z_][\w$]*(?:\[\d+\])?)"
PORT_LINE  = re.compile(r"^\s*(input|output)\s+(?:\[(\d+):(\d+)\]\s+)?(\w+)\s*;", re.MULTILINE)
INSTANCE   = re.compile(r"^\s*(sg13g2_\w+)\s+(" + IDENTIFIER + r")\s*\((.*?)\)\s*;",
                        re.MULTILINE | re.DOTALL)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*(" + IDENTIFIER + r")?\s*\)")


def net_key(text):
    """An escaped name keeps its one closing space, as Verilog needs."""
    return text.rstrip() + " " if text.startswith("\\") else text.strip()


def parse_netlist(text):
    text = re.sub(r"//[^\n]*", "", text)
    if not re.search(r"^\s*module\s", text, re.MULTILINE):
        raise BenchError("the netlist holds no module")
    inputs, outputs = [], []
    for direction, high, low, name in PORT_LINE.findall(text):
        bits = [name] if not high else [f"{name}[{i}]" for i in range(int(low), int(high) + 1)]
        (inputs if direction == "input" else outputs).extend(bits)
    instances = []
    for cell, name, body in INSTANCE.findall(text):
        pins = {}
        for pin, net in CONNECTION.findall(body):
            if net:
                pins[pin] = net_key(net)
        instances.append(Instance(cell, net_key(name), pins))
    if not instances:
        raise BenchError("the netlist holds no cell instance")
    netlist = Netlist(inputs, outputs, instances)
    for instance in instances:
        for pin, net in instance.pins.items():
            if pin in OUTPUT_PINS:
                if net in netlist.drivers:
                    raise BenchError(f"net {net} has two drivers")
                netlist.drivers[net] = instance
            else:
                netlist.loads.setdefault(net, []).append((instance, pin))
    return netlist


def subckt_pins(text):
    """Pin order of each cell from the kit's .subckt lines."""
    pins = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    if not pins:
        raise BenchError("the cell netlist holds no .subckt line")
    return pins


def subckt_nodes(text, cell):
    body, inside = [], False
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
        elif fields and fields[0].lower() == ".ends":
            inside = False
        elif inside and fields and fields[0][0] in "Xx":
            body.extend(fields[1:5])
    return set(body)


def pin_capacitances(text):
    """Input pin capacitance of each cell in farads, from the Liberty."""
    capacitance, cell, pin, scale = {}, None, None, 1e-12
    unit = re.search(r"capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*(\w+)\s*\)", text)
    if unit:
        scale = float(unit.group(1)) * {"pf": 1e-12, "ff": 1e-15}[unit.group(2).lower()]
    for line in text.splitlines():
        if match := re.match(r"\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", line):
            cell, pin = match.group(1), None
            capacitance[cell] = {}
        elif match := re.match(r"\s*pin\s*\(\s*\"?(\w+)\"?\s*\)", line):
            pin = match.group(1)
        elif cell and pin and (match := re.match(r"\s*capacitance\s*:\s*([\d.eE+-]+)", line)):
            capacitance[cell].setdefault(pin, float(match.group(1)) * scale)
    if not capacitance:
        raise BenchError("the Liberty holds no cell")
    return capacitance


def cell_leakages(text):
    """Mean leakage power of each cell in watts, from the Liberty."""
    leakage, scale = {}, 1e-12
    unit = re.search(r"leakage_power_unit\s*:\s*\"?([\d.]+)\s*(\w+)\"?", text)
    if unit:
        scale = float(unit.group(1)) * {"pw": 1e-12, "nw": 1e-9, "uw": 1e-6}[unit.group(2).lower()]
    for match in re.finditer(r"cell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{[^{}]*?cell_leakage_power\s*:\s*([\d.eE+-]+)",
                             text):
        leakage[match.group(1)] = float(match.group(2)) * scale
    if not leakage:
        raise BenchError("the Liberty holds no cell leakage")
    return leakage


def wire_capacitances(text):
    """Total capacitance of each routed net in farads, from the SPEF."""
    names, caps, scale = {}, {}, 1e-12
    unit = re.search(r"^\*C_UNIT\s+([\d.]+)\s+(\w+)", text, re.MULTILINE)
    if unit:
        scale = float(unit.group(1)) * {"PF": 1e-12, "FF": 1e-15}[unit.group(2).upper()]
    for match in re.finditer(r"^\*(\d+)\s+(\S+)\s*$", text, re.MULTILINE):
        names["*" + match.group(1)] = match.group(2)
    for match in re.finditer(r"^\*D_NET\s+(\S+)\s+([\d.eE+-]+)", text, re.MULTILINE):
        name = names.get(match.group(1), match.group(1)).replace("\\", "")
        caps[name] = float(match.group(2)) * scale
    if not caps:
        raise BenchError("the SPEF holds no *D_NET")
    return caps


def spef_name(net):
    return net.strip().lstrip("\\")


# ==============================================================================
# Clock domains
# ==============================================================================

def is_flop(instance):
    return "CLK" in instance.pins


def clock_domains(netlist):
    """Domain of every cell, and the inversions from its root to each clock net.

    A flop takes the domain of the root that reaches its CLK pin through
    buffers and inverters, which are that domain's clock tree. A gate is in
    the CCO domain when every signal that reaches it starts at a CCO flop or
    at rst_n and tie cells. The gates that join the two domains change on
    clk_ref, so they stay in the reference domain, and so do the gates that
    only see rst_n.
    """
    domain, parity = {}, {}
    for root, root_domain in CLOCK_ROOTS.items():
        parity[root] = (root_domain, 0)
        pending = [root]
        while pending:
            net = pending.pop()
            net_domain, inversions = parity[net]
            for instance, pin in netlist.loads.get(net, []):
                if is_flop(instance):
                    if pin != "CLK":
                        raise BenchError(f"clock net {net} reaches pin {pin} of {instance.name}")
                    domain[instance.name] = net_domain
                elif re.match(r"sg13g2_(buf|inv)_\d+$", instance.cell):
                    domain[instance.name] = net_domain
                    output = instance.pins.get("X", instance.pins.get("Y"))
                    flip = 1 if instance.cell.startswith("sg13g2_inv") else 0
                    if output and output not in parity:
                        parity[output] = (net_domain, inversions ^ flip)
                        pending.append(output)
                else:
                    raise BenchError(f"clock net {net} reaches gate {instance.name}")

    unclocked = [i.name for i in netlist.instances if is_flop(i) and i.name not in domain]
    if unclocked:
        raise BenchError(f"no clock root reaches {', '.join(unclocked[:5])}")

    launches = {}

    def launch(net):
        if net in launches:
            return launches[net]
        if net in parity:
            found = {parity[net][0]}
        elif net in netlist.drivers:
            driver = netlist.drivers[net]
            if is_flop(driver):
                found = {domain[driver.name]}
            else:
                launches[net] = set()
                found = set()
                for pin, source in driver.pins.items():
                    if pin not in OUTPUT_PINS:
                        found |= launch(source)
        elif net == RESET_INPUT:
            found = set()
        elif net in netlist.inputs:
            found = {REF_DOMAIN}
        else:
            raise BenchError(f"net {net} has no driver")
        launches[net] = found
        return found

    sys.setrecursionlimit(max(sys.getrecursionlimit(), 20000))
    for instance in netlist.instances:
        if instance.name in domain:
            continue
        found = set()
        for pin, net in instance.pins.items():
            if pin not in OUTPUT_PINS:
                found |= launch(net)
        domain[instance.name] = CCO_DOMAIN if found == {CCO_DOMAIN} else REF_DOMAIN
    return domain, {net: inversions for net, (_, inversions) in parity.items()}


# ==============================================================================
# Transistor decks of the logic
# ==============================================================================

@dataclass
class Part:
    name: str
    cells: list
    inputs: list
    nodes: dict
    lines: list


def node_names(nets):
    names = {}
    for net in sorted(nets):
        names[net] = "n" + str(len(names) + 1)
    return names


def build_part(name, netlist, domain, wanted, pins, capacitance, wires, root, quiet=()):
    """Cells of one domain as kit subcircuits, with the loads they drive.

    Nets that the part reads but does not drive become ideal sources. A net
    that the part drives into cells outside it also carries their pin
    capacitance, and every driven net its routed wire capacitance. Quiet
    gates are left out in the same way.
    """
    cells = [i for i in netlist.instances if domain[i.name] == wanted and i.name not in quiet]
    members = {i.name for i in cells}
    nets = set()
    for instance in cells:
        nets.update(instance.pins.values())
    nodes = node_names(nets)
    lines = []

    for number, instance in enumerate(cells, 1):
        if instance.cell not in pins:
            raise BenchError(f"the kit has no subcircuit {instance.cell} ({instance.name})")
        connected = []
        for pin in pins[instance.cell]:
            if pin == "VDD":
                connected.append("vdd_logic")
            elif pin == "VSS":
                connected.append("0")
            elif pin in instance.pins:
                connected.append(nodes[instance.pins[pin]])
            elif pin in OUTPUT_PINS:
                connected.append(f"open{number}")
            else:
                raise BenchError(f"pin {pin} of {instance.name} is not connected")
        instance.spice = f"x{number}"
        lines.append(f"x{number} {' '.join(connected)} {instance.cell}")

    inputs = sorted(net for net in nets
                    if netlist.drivers.get(net) is None or netlist.drivers[net].name not in members)
    for net in sorted(nets):
        if net in inputs:
            continue
        load = wires.get(spef_name(net), 0.0)
        for instance, pin in netlist.loads.get(net, []):
            if instance.name not in members:
                load += capacitance.get(instance.cell, {}).get(pin, 0.0)
        if load > 0:
            lines.append(f"c{nodes[net]} {nodes[net]} 0 {load:.4e}")
    if root not in inputs:
        raise BenchError(f"the {name} part does not hold its clock root {root}")
    return Part(name, cells, inputs, nodes, lines)


def quiet_gates(netlist, domain, wanted, samples):
    """Gates of a domain that cannot switch over the recorded samples.

    A gate is quiet when no net of its fan-in cone back to the flops and
    inputs changes level between samples. Flops and clock-tree cells are
    never quiet. Leaving the quiet gates out makes the decks several times
    faster, and their leakage is added from the Liberty.
    """
    changed = set()
    first = samples[0]
    for sample in samples:
        changed.update(net for net in first.column if sample[net] != first[net])
    moving = {}

    def moves(net):
        if net in moving:
            return moving[net]
        driver = netlist.drivers.get(net)
        if net in CLOCK_ROOTS or net in changed:
            found = True
        elif driver is None or is_flop(driver):
            found = False
        else:
            moving[net] = False
            found = any(moves(source) for pin, source in driver.pins.items() if pin not in OUTPUT_PINS)
        moving[net] = found
        return found

    quiet = set()
    for instance in netlist.instances:
        if domain[instance.name] != wanted or is_flop(instance):
            continue
        if not any(moves(net) for pin, net in instance.pins.items() if pin not in OUTPUT_PINS):
            quiet.add(instance.name)
    return quiet


def flop_conditions(part, states, inversions, vdd):
    """.ic lines for every net of the part and the storage nodes of its flops.

    The slave nodes are always set. A flop whose CLK is high at the start has
    a transparent slave and holds its state in the master, which is set too.
    """
    lines = []
    for instance in part.cells:
        if not is_flop(instance):
            continue
        if instance.cell not in FLOPS:
            raise BenchError(f"no storage nodes are known for {instance.cell}")
        q_net = instance.pins["Q"]
        if q_net not in states:
            raise BenchError(f"no recorded state of {instance.name}")
        state = states[q_net]
        if state not in "01":
            raise BenchError(f"{instance.name} is {state} at the start of the {part.name} run")
        nodes = dict(STORAGE)
        if inversions.get(instance.pins["CLK"], 0) == 1:
            nodes.update(MASTER)
        for node, same in nodes.items():
            level = vdd if (state == "1") == same else 0.0
            lines.append(f".ic v({instance.spice}.{node})={level:g}")
    for net, node in sorted(part.nodes.items(), key=lambda item: item[1]):
        if net in part.inputs:
            continue
        if net not in states or states[net] not in "01":
            raise BenchError(f"net {net.strip()} is not 0 or 1 at the start of the {part.name} run")
        lines.append(f".ic v({node})={vdd if states[net] == '1' else 0:g}")
    return lines


def source_lines(part, samples, period, vdd, root, clock_hz, rise):
    """Ideal sources: the clock root, and every other input as recorded.

    A recorded level changes a quarter period ahead of the sample that first
    shows it, clear of both clock edges.
    """
    lines = []
    edge = SAMPLE_LEAD - rise / 2
    cycle = 1 / clock_hz
    lines.append(f"vclock {part.nodes[root]} 0 pulse(0 {vdd:g} {edge:.5e} {rise:.3e} {rise:.3e} "
                 f"{cycle / 2 - rise:.5e} {cycle:.5e})")
    for index, net in enumerate(part.inputs, 1):
        if net == root:
            continue
        levels = [sample[net] for sample in samples]
        if any(level not in "01" for level in levels):
            raise BenchError(f"input {net.strip()} of the {part.name} part is not 0 or 1")
        points = [f"0 {vdd if levels[0] == '1' else 0:g}"]
        for step in range(1, len(levels)):
            if levels[step] != levels[step - 1]:
                at = step * period - period / 4
                old, new = (vdd if level == "1" else 0 for level in levels[step - 1:step + 1])
                points.append(f"{at:.5e} {old:g} {at + rise:.5e} {new:g}")
        lines.append(f"vin{index} {part.nodes[net]} 0 pwl({' '.join(points)})")
    return lines


def logic_deck(title, header, part, conditions, sources, stop, vdd, max_step):
    return "\n".join([
        title,
        f".include {header}",
        f".include {os.path.join(os.environ['PDK_ROOT'], CELL_SPICE)}",
        f".option {LOGIC_OPTIONS}",
        f"vlogic vdd_logic 0 {vdd:g}",
        *part.lines,
        *sources,
        *conditions,
        ".control",
        "set num_threads = 1",
        "save time i(vlogic)",
        "* The run starts from the recorded levels with uic. An operating point",
        "* of these decks takes minutes of gmin stepping, even with KLU.",
        f"tran 5p {stop:.9e} 0 {max_step:.3e} uic",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata supply.txt i(vlogic)",
        "rusage time tranpoints",
        ".endc",
        ".end",
        "",
    ])


# ==============================================================================
# Icarus run of the routed netlist
# ==============================================================================

def verilog_reference(net):
    return "dut." + net


def testbench(watched, cco_hz):
    """A conversion on the routed netlist, every watched net read before each edge."""
    ref_half = T_REF / 2 * 1e12
    cco_half = 0.5 / cco_hz * 1e12
    lead = SAMPLE_LEAD * 1e12
    bits = ", ".join(verilog_reference(net) for net in watched)
    return f"""`timescale 1ps/1fs
module power_tb;
  reg clk_cco = 1'b0;
  reg clk_ref = 1'b0;
  reg rst_n   = 1'b0;
  reg start   = 1'b0;
  wire [31:0] pins_out;
  wire [4:0]  pins_status;
  integer     log;
  integer     tick = 0;
  integer     cycle = 0;
  integer     finished = -1;

  kimpad_logic dut (.pins_in({{clk_cco, clk_ref, rst_n, start}}),
                    .pins_out(pins_out), .pins_status(pins_status));

  initial forever begin #({ref_half:.3f}) clk_ref = 1'b1; #({ref_half:.3f}) clk_ref = 1'b0; end
  initial forever begin #({cco_half:.3f}) clk_cco = 1'b1; #({cco_half:.3f}) clk_cco = 1'b0; end

  initial begin
    log = $fopen("states.txt", "w");
    #({ref_half:.3f});
    forever begin
      #({2 * ref_half - lead:.3f});
      $fwrite(log, "R %0d %b\\n", tick, {{{bits}}});
      tick = tick + 1;
      #({lead:.3f});
      if (tick == {RESET_TICKS}) rst_n = 1'b1;
      if (tick == {START_TICK}) start = 1'b1;
      if (tick == {START_TICK + 3}) start = 1'b0;
    end
  end

  initial begin
    #({cco_half:.3f});
    forever begin
      #({2 * cco_half - lead:.3f});
      if (rst_n) $fwrite(log, "C %0d %b\\n", cycle, {{{bits}}});
      cycle = cycle + 1;
      #({lead:.3f});
    end
  end

  always @(posedge dut.\\u_converter.finished ) finished = tick;

  initial begin
    #({ICARUS_STOP * 1e12:.0f});
    if (finished < 0) $display("error: the conversion never finished");
    else $display("finished at tick %0d", finished);
    $fclose(log);
    $finish;
  end
endmodule
"""


def run_icarus(folder, watched, cco_hz):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    models = [Path(pdk) / model for model in CELL_MODELS]
    for path in models + [ROUTED]:
        if not path.is_file():
            raise BenchError(f"missing {path}")
    bench = folder / "power_tb.v"
    bench.write_text(testbench(watched, cco_hz))
    image = folder / "power_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "power_tb", "-o", str(image), str(bench),
                               str(ROUTED)] + [str(m) for m in models],
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stderr[-2000:]}")
    ran = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    (folder / "vvp.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "finished at tick" not in ran.stdout:
        raise BenchError(f"the Icarus conversion failed: {(ran.stdout + ran.stderr)[-500:]}")
    return read_states(folder / "states.txt", watched)


class States:
    """Recorded levels, one line a sample, one character a net."""

    def __init__(self, column, lines):
        self.column = column
        self.lines = lines

    def __len__(self):
        return len(self.lines)

    def __iter__(self):
        return (Row(self.column, line) for line in self.lines)

    def __getitem__(self, index):
        if isinstance(index, slice):
            return States(self.column, self.lines[index])
        return Row(self.column, self.lines[index])


class Row:
    def __init__(self, column, line):
        self.column = column
        self.line = line

    def __contains__(self, net):
        return net in self.column

    def __getitem__(self, net):
        return self.line[self.column[net]]


def read_states(path, watched):
    column = {net: index for index, net in enumerate(watched)}
    lines = {"R": [], "C": []}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if len(fields) != 3 or fields[0] not in lines or len(fields[2]) != len(watched):
                raise BenchError(f"{path}:{number} is not a state line")
            lines[fields[0]].append(fields[2])
    if not lines["R"] or not lines["C"]:
        raise BenchError(f"{path} holds no state of one clock")
    return States(column, lines["R"]), States(column, lines["C"])


# ==============================================================================
# Cycle types
# ==============================================================================

def classify(samples):
    """Type of each clk_ref cycle of the conversion, cycle k from edge k to k + 1."""
    def level(k, name):
        return samples[k][NAMED[name]] == "1"

    first = next((k for k in range(len(samples) - 1) if level(k + 1, "begin")), None)
    last = next((k for k in range(len(samples) - 1) if level(k + 1, "finished")), None)
    if first is None or last is None or last <= first:
        raise BenchError("the recorded run holds no whole conversion")
    types, decoding = {}, False
    for k in range(first, last + 1):
        if level(k, "complete"):
            decoding = True
        quarter = [samples[k][n] for n in QUARTER_NETS] != [samples[k + 1][n] for n in QUARTER_NETS]
        if decoding:
            types[k] = "decode"
        elif level(k + 1, "window_end"):
            types[k] = "window_end"
        elif quarter:
            types[k] = "quarter"
        elif level(k, "multiplying"):
            types[k] = "multiply"
        elif level(k, "sample_valid") or level(k + 1, "sample_valid"):
            types[k] = "sample"
        else:
            types[k] = "plain"
    return types


def windows_in_rtl(path=TOP_RTL):
    match = re.search(r"parameter\s+int\s+WINDOWS\s*=\s*(\d+)", Path(path).read_text())
    if not match:
        raise BenchError(f"no WINDOWS parameter in {path}")
    return int(match.group(1))


def check_counts(counts, windows):
    """The recorded conversion against the sequencer's and decoder's RTL."""
    if counts.get("window_end", 0) != windows:
        raise BenchError(f"{counts.get('window_end', 0)} window ends, the RTL makes {windows}")
    if counts.get("quarter", 0) < 3 * windows:
        raise BenchError(f"{counts.get('quarter', 0)} quarter boundaries, fewer than {3 * windows}")
    if not 40 <= counts.get("decode", 0) <= 80:
        raise BenchError(f"{counts.get('decode', 0)} decode cycles, outside 40 to 80")
    ticks = sum(counts.values())
    if not 32 * windows <= ticks <= 32 * windows + 200:
        raise BenchError(f"a conversion of {ticks} cycles")


def representative(types, name, measured):
    """The middle occurrence of a type, with enough of the same type after it."""
    starts = [k for k in sorted(types) if all(types.get(k + j) == name for j in range(measured))]
    if name == "decode":
        starts = starts[1:-2]
    if not starts:
        raise BenchError(f"no {name} cycle in the recorded conversion")
    return starts[len(starts) // 2]


# ==============================================================================
# Energy arithmetic
# ==============================================================================

def read_waves(path, names):
    """Columns of a wrdata file with its vector names, time first."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BenchError(f"{path} holds no data")
    header = lines[0].split()
    missing = [name for name in ["time"] + list(names) if name not in header]
    if missing:
        raise BenchError(f"{path} has no column {', '.join(missing)}")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError:
        raise BenchError(f"{path} holds a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} is garbled")
    return {name: data[:, header.index(name)] for name in ["time"] + list(names)}


def supply_energy(time_axis, current, vdd, start, stop):
    """Energy drawn from an ideal supply between two times; ngspice's branch
    current flows into the source's positive terminal, so it is negated."""
    if start < time_axis[0] or stop > time_axis[-1] * (1 + 1e-6) or stop <= start:
        raise BenchError(f"the interval {start:.4e} to {stop:.4e} s is outside the run")
    grid = np.concatenate([[start], time_axis[(time_axis > start) & (time_axis < stop)], [stop]])
    drawn = -np.interp(grid, time_axis, current)
    return vdd * float(np.sum(0.5 * (drawn[1:] + drawn[:-1]) * np.diff(grid)))


def mean_frequency(time_axis, wave, threshold, start, stop):
    kept = (time_axis >= start) & (time_axis <= stop)
    level = wave[kept] > threshold
    crossings = time_axis[kept][1:][level[1:] & ~level[:-1]]
    if len(crossings) < 2:
        raise BenchError("the clock does not toggle in the window")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def weighted_power(energies, counts, period):
    """Mean power of a conversion from each cycle type's energy and count."""
    missing = [name for name in counts if name not in energies]
    if missing:
        raise BenchError(f"no energy of {', '.join(missing)}")
    cycles = sum(counts.values())
    if cycles == 0:
        raise BenchError("a conversion of no cycles")
    return sum(energies[name] * counts[name] for name in counts) / (cycles * period)


# ==============================================================================
# Runs
# ==============================================================================

def run_ngspice(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise BenchError(f"missing {init}")
    shutil.copy(init, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("set num_threads=1\nset norefvalue\n")
    (folder / "deck.sp").write_text(text)
    with open(folder / "ngspice.out", "w") as output, open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=output,
                                   stderr=log, env=dict(os.environ, PDK="ihp-sg13g2"))
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    printed_text = (folder / "ngspice.out").read_text()
    if process.returncode != 0:
        raise BenchError(f"ngspice failed in {folder} (exit {process.returncode})")
    return printed_text, seconds


def printed(text, names):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{match.group(1)} is not a number: {match.group(2)}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    return values


def analog_part(folder, header, netlist, vdd):
    lines = ANALOG_DECK.read_text().splitlines()
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"
    output, seconds = run_ngspice(folder, text)
    window = printed(output, ["window_start", "window_stop"])
    start, stop = window["window_start"], window["window_stop"]
    waves = read_waves(folder / "power_analog.txt",
                       ["i(vbias)", "i(vcore)", "i(vbuffer)", "v(clk_cco)"])
    figures = {}
    for block in ("bias", "core", "buffer"):
        energy = supply_energy(waves["time"], waves[f"i(v{block})"], vdd, start, stop)
        figures[f"{block}_mw"] = 1e3 * energy / (stop - start)
    figures["analog_mw"] = figures["bias_mw"] + figures["core_mw"] + figures["buffer_mw"]
    figures["fcco_mhz"] = 1e-6 * mean_frequency(waves["time"], waves["v(clk_cco)"], vdd / 2, start, stop)
    return figures, seconds


@dataclass
class Design:
    netlist: Netlist
    domain: dict
    inversions: dict
    pins: dict
    capacitance: dict
    wires: dict
    leakage: dict
    watched: list


def logic_run(folder, header, design, wanted, window, period, title, vdd):
    """Supply current of one recorded window of a domain, the leakage of its
    quiet gates, the number of cells run and the CPU seconds."""
    quiet = quiet_gates(design.netlist, design.domain, wanted, window)
    part = build_part(wanted, design.netlist, design.domain, wanted, design.pins,
                      design.capacitance, design.wires, CLOCK_ROOTS_BY[wanted], quiet)
    rise = T_CCO_EDGE if wanted == CCO_DOMAIN else T_EDGE
    sources = source_lines(part, window, period, vdd, CLOCK_ROOTS_BY[wanted], 1 / period, rise)
    conditions = flop_conditions(part, window[0], design.inversions, vdd)
    stop = (len(window) - 1) * period
    _, seconds = run_ngspice(folder, logic_deck(title, header, part, conditions,
                                                sources, stop, vdd, min(period / 4, MAX_STEP)))
    waves = read_waves(folder / "supply.txt", ["i(vlogic)"])
    leakage = sum(design.leakage.get(i.cell, 0.0) for i in design.netlist.instances
                  if i.name in quiet)
    return waves, leakage, len(part.cells), seconds


def cco_part(folder, header, design, samples, vdd, fcco_hz):
    """64 CCO cycles around the first quarter boundary that reaches a released counter."""
    load = next((k for k, s in enumerate(samples)
                 if k >= CCO_SETTLE + CCO_BEFORE_LOAD and s[NAMED["load"]] == "1"
                 and samples[k - CCO_BEFORE_LOAD][NAMED["released"]] == "1"), None)
    if load is None:
        raise BenchError("no quarter boundary reaches a counting counter in the recorded run")
    first = load - CCO_BEFORE_LOAD - CCO_SETTLE
    cycles = CCO_SETTLE + CCO_MEASURED
    if first + cycles + 1 > len(samples):
        raise BenchError("the recorded run ends inside the CCO interval")
    period = 1 / fcco_hz
    waves, leakage, cells, seconds = logic_run(
        folder, header, design, CCO_DOMAIN, samples[first:first + cycles + 1], period,
        f"kimpad power, CCO-domain cells from CCO cycle {first}", vdd)
    energy = supply_energy(waves["time"], waves["i(vlogic)"], vdd, CCO_SETTLE * period, cycles * period)
    energy += leakage * CCO_MEASURED * period
    return {"cco_logic_mw": 1e3 * energy / (CCO_MEASURED * period),
            "cco_logic_fj_per_cycle": 1e15 * energy / CCO_MEASURED,
            "cco_logic_cells_run": cells}, seconds


def ref_cycle(folder, header, design, samples, vdd, start, settle, measured):
    waves, leakage, cells, seconds = logic_run(
        folder, header, design, REF_DOMAIN, samples[start - settle:start + measured + 1], T_REF,
        f"kimpad power, reference-domain cells from clk_ref cycle {start}", vdd)
    energy = supply_energy(waves["time"], waves["i(vlogic)"], vdd, settle * T_REF,
                           (settle + measured) * T_REF)
    return (energy + leakage * measured * T_REF) / measured, cells, seconds


def start_ref_part(folder, header, design, samples, vdd, pool):
    types = classify(samples)
    counts = {name: sum(1 for t in types.values() if t == name) for name, _, _ in CYCLE_TYPES}
    check_counts(counts, windows_in_rtl())
    runs = {}
    for name, settle, measured in CYCLE_TYPES:
        start = representative(types, name, measured)
        runs[name] = pool.submit(ref_cycle, folder / f"ref_{name}", header, design, samples,
                                 vdd, start, settle, measured)
    return counts, runs


def finish_ref_part(counts, runs):
    energies, figures, seconds = {}, {}, 0.0
    for name, run in runs.items():
        energies[name], cells, used = run.result()
        figures[f"ref_{name}_cells_run"] = cells
        seconds += used
    figures["ref_logic_mw"] = 1e3 * weighted_power(energies, counts, T_REF)
    for name in counts:
        figures[f"ref_{name}_pj"] = 1e12 * energies[name]
        figures[f"ref_{name}_count"] = counts[name]
    return figures, seconds


CLOCK_ROOTS_BY = {domain: root for root, domain in CLOCK_ROOTS.items()}


def netlist_nets(netlist):
    return set(netlist.drivers) | set(netlist.loads)


def read_design():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    for path in (ROUTED, PARASITICS, Path(pdk) / CELL_SPICE, Path(pdk) / CELL_LIB):
        if not path.is_file():
            raise BenchError(f"missing {path} (the routed netlist and its SPEF come from make all)")
    cell_text = (Path(pdk) / CELL_SPICE).read_text()
    for flop in FLOPS:
        absent = (set(STORAGE) | set(MASTER)) - subckt_nodes(cell_text, flop)
        if absent:
            raise BenchError(f"{flop} has no node {', '.join(sorted(absent))}")
    netlist = parse_netlist(ROUTED.read_text())
    chain = [int(m[1]) for m in map(RELEASE_CHAIN.match, netlist_nets(netlist)) if m]
    if not chain:
        raise BenchError("the routed netlist has no counter release chain")
    NAMED["released"] = f"\\u_converter.u_capture_rise.release_n[{max(chain)}] "
    domain, inversions = clock_domains(netlist)
    liberty = (Path(pdk) / CELL_LIB).read_text()
    design = Design(netlist, domain, inversions, subckt_pins(cell_text), pin_capacitances(liberty),
                    wire_capacitances(PARASITICS.read_text()), cell_leakages(liberty), [])
    watched = set(NAMED.values()) | set(QUARTER_NETS)
    for wanted in (CCO_DOMAIN, REF_DOMAIN):
        part = build_part(wanted, netlist, domain, wanted, design.pins, design.capacitance,
                          design.wires, CLOCK_ROOTS_BY[wanted])
        watched |= set(part.nodes)
    design.watched = sorted(net for net in watched
                            if net not in CLOCK_ROOTS and net in netlist_nets(netlist))
    return design


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            print(f"power: {name} is not set", file=sys.stderr)
            return 2
    folder = Path(os.environ["SIGNOFF_DIR"]) / "power"
    folder.mkdir(parents=True, exist_ok=True)
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    # One worker runs the analog blocks and then the CCO domain at their
    # frequency, two run the reference domain's cycle types.
    try:
        with ThreadPoolExecutor(max_workers=1) as serial, ThreadPoolExecutor(max_workers=2) as pool:
            analog = serial.submit(analog_part, folder / "analog", header, cells, vdd)
            design = read_design()
            reference, cco = run_icarus(folder, design.watched, ICARUS_CCO_HZ)
            counts, runs = start_ref_part(folder, header, design, reference, vdd, pool)
            analog_figures, analog_seconds = analog.result()
            cco_figures, cco_seconds = cco_part(folder / "cco_logic", header, design, cco, vdd,
                                                1e6 * analog_figures["fcco_mhz"])
            ref_figures, ref_seconds = finish_ref_part(counts, runs)
    except (BenchError, KeyError, OSError) as error:
        print(f"power: {error!r}" if isinstance(error, KeyError) else f"power: {error}", file=sys.stderr)
        return 1
    figures = {**analog_figures, **cco_figures, **ref_figures}
    for wanted in (CCO_DOMAIN, REF_DOMAIN):
        figures[f"{wanted}_logic_cells"] = sum(1 for d in design.domain.values() if d == wanted)
    figures["analog_cpu_s"] = analog_seconds
    figures["cco_logic_cpu_s"] = cco_seconds
    figures["ref_logic_cpu_s"] = ref_seconds
    figures["total_mw"] = figures["analog_mw"] + figures["cco_logic_mw"] + figures["ref_logic_mw"]
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"power: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
