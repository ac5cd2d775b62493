#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic_reset.py   Icarus reset test of the RTL and routed netlist
# ---------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

TESTBENCH   = ROOT / "tests" / "logic_reset" / "kimpad_reset_tb.sv"
RTL         = sorted((ROOT / "logic").glob("*.sv"))
ROUTED      = ROOT / "build" / "flow" / "kimpad_logic.routed.v"
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")
CASES       = ("cco_silent", "cco_late", "reset_mid")

# A conversion of 16 windows takes about 600 clk_ref periods from the
# request, which every case must see.
MIN_SAMPLES = 600

UNKNOWN       = re.compile(r"^unknown (\S+) ([xz]) at (\S+) ns$")
FIGURE        = re.compile(r"^(\w+) = (-?\d+)$")
FINAL         = re.compile(r"^final outputs ([01xz]{37})$")


class BenchError(Exception):
    pass


@dataclass
class CaseResult:
    name: str
    samples: int
    done_edge: int
    final: str
    unknown: dict = field(default_factory=dict)

    @property
    def count(self):
        return len(self.unknown)


# ===========================================================================
# Sources
# ===========================================================================

def cell_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    folder = Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    paths = [folder / name for name in CELL_MODELS]
    missing = [str(p) for p in paths if not p.is_file()]
    if missing:
        raise BenchError(f"cell models missing: {', '.join(missing)}")
    return paths


def check_sources(label, sources):
    if not sources:
        raise BenchError(f"{label}: no sources")
    missing = [str(s) for s in sources if not Path(s).is_file()]
    if missing:
        raise BenchError(f"{label}: source missing: {', '.join(missing)}")


# ===========================================================================
# Simulation
# ===========================================================================

def compile_design(label, sources, work, gate_level):
    work.mkdir(parents=True, exist_ok=True)
    image = work / "kimpad_reset_tb.vvp"
    image.unlink(missing_ok=True)
    files = [TESTBENCH] + [Path(s) for s in sources] + (cell_models() if gate_level else [])
    command = ["iverilog", "-g2012", "-s", "kimpad_reset_tb", "-o", str(image)] + \
        [str(f) for f in files]
    result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (work / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"{label}: compile failed:\n{result.stderr[-2000:]}")
    return image


def parse_case(label, name, text):
    figures, unknown, ended, final = {}, {}, False, None
    for line in text.splitlines():
        if line == f"end of case {name}":
            ended = True
        elif match := FINAL.match(line):
            final = match.group(1)
        elif match := UNKNOWN.match(line):
            unknown[match.group(1)] = float(match.group(3))
        elif match := FIGURE.match(line):
            figures[match.group(1)] = int(match.group(2))
    where = f"{label} {name}"
    if not ended:
        raise BenchError(f"{where}: the case never reached its end")
    for key in ("samples", "done_edge", "unknown_outputs"):
        if key not in figures:
            raise BenchError(f"{where}: no {key} in the simulation output")
    if final is None:
        raise BenchError(f"{where}: no final outputs in the simulation output")
    if figures["unknown_outputs"] != len(unknown):
        raise BenchError(f"{where}: {figures['unknown_outputs']} unknown outputs counted, "
                         f"{len(unknown)} named")
    if figures["samples"] < MIN_SAMPLES:
        raise BenchError(f"{where}: {figures['samples']} samples, fewer than {MIN_SAMPLES}")

    # An unknown done can hide the end of the conversion and is counted. A
    # known done that never rises means the case did not finish.
    if figures["done_edge"] < 0 and "done" not in unknown:
        raise BenchError(f"{where}: no conversion finished")
    return CaseResult(name, figures["samples"], figures["done_edge"], final, unknown)


def run_case(label, image, name, work):
    result = subprocess.run(["vvp", "-n", str(image), f"+case={name}"],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{label} {name}: vvp failed:\n{result.stderr[-2000:]}")
    return parse_case(label, name, result.stdout)


def run_design(label, sources, work, cases=CASES, gate_level=False):
    check_sources(label, sources)
    image = compile_design(label, sources, work, gate_level)
    return [run_case(label, image, name, work) for name in cases]


# ===========================================================================
# Main
# ===========================================================================

def report(label, results, reference=None):
    for case in results:
        names = ", ".join(f"{k} from {t:.1f} ns" for k, t in case.unknown.items()) or "none"
        print(f"{label} {case.name}: {case.samples} samples, done at edge {case.done_edge}, "
              f"final outputs {case.final}, unknown {names}")
    for case in results:
        print(f"unknown_outputs_{label}_{case.name} = {case.count}")
    total = sum(case.count for case in results)
    print(f"unknown_outputs_{label} = {total}")

    # Printed only, because a zero-delay netlist can shift a synchroniser by
    # one edge.
    if reference is not None:
        differ = sum(a.final != b.final or a.done_edge != b.done_edge
                     for a, b in zip(results, reference))
        print(f"final_words_differ_{label} = {differ}")
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description="Icarus reset test of the logic")
    parser.add_argument("--rtl", nargs="+", default=[str(p) for p in RTL],
                        help="RTL sources (default: logic/*.sv)")
    parser.add_argument("--netlist", nargs="+", default=[str(ROUTED)],
                        help="gate-level netlist (default: the routed netlist of the flow)")
    parser.add_argument("--netlist-name", default="routed",
                        help="name of the netlist in the figures")
    parser.add_argument("--work", help="folder for builds and logs "
                        "(default: $SIGNOFF_DIR, else build/logic_reset)")
    parser.add_argument("--cases", nargs="+", default=list(CASES), choices=CASES)
    args = parser.parse_args(argv)

    work = Path(args.work or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_reset")
    if not re.fullmatch(r"[a-z][a-z0-9_]*", args.netlist_name) or args.netlist_name == "rtl":
        print(f"logic_reset: bad netlist name {args.netlist_name}", file=sys.stderr)
        return 2

    try:
        check_sources("rtl", args.rtl)
        check_sources(args.netlist_name, args.netlist)
        rtl = run_design("rtl", args.rtl, work / "rtl", args.cases)
        netlist = run_design(args.netlist_name, args.netlist, work / args.netlist_name,
                             args.cases, gate_level=True)
    except (BenchError, OSError) as error:
        print(f"logic_reset cannot run: {error}", file=sys.stderr)
        return 2
    total = report("rtl", rtl) + report(args.netlist_name, netlist, rtl)
    print(f"unknown_outputs = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
