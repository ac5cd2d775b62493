#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_flow.py  --  stock ORFS run of kimpad_logic
# ------------------------------------------------------------------------------

import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[1]
CONFIG   = ROOT / "flow" / "config.mk"
WORK     = ROOT / "build" / "flow"
STAGE    = Path("ihp-sg13g2") / "kimpad_logic" / "base"
RESULTS  = WORK / "results" / STAGE
REPORTS  = WORK / "reports" / STAGE
NETLIST  = WORK / "kimpad_logic.routed.v"
THREADS  = 2
CORNERS  = ("slow", "fast")


class FlowError(Exception):
    pass


def orfs(*targets, log=None):
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", f"NUM_CORES={THREADS}", *targets]
    if log is None:
        result = subprocess.run(command, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
        output = result.stdout + result.stderr
    else:
        with open(log, "w") as out:
            result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL)
        output = Path(log).read_text(errors="replace")
    if result.returncode != 0:
        tail = "\n".join(output.splitlines()[-30:])
        raise FlowError(f"ORFS {' '.join(targets) or 'flow'} failed\n{tail}")
    return output


def liberty(corner):
    text = orfs(f"print-{corner.upper()}_LIB_FILES")
    for line in text.splitlines():
        name, _, value = line.partition(":")
        if name.strip() == f"{corner.upper()}_LIB_FILES" and value.split():
            return value.split()[0]
    raise FlowError(f"no {corner} Liberty in the flow's configuration")


def corner_report(corner):
    env = dict(os.environ,
               KIMPAD_CORNER=corner,
               KIMPAD_LIB=liberty(corner),
               KIMPAD_ODB=str(RESULTS / "6_final.odb"),
               KIMPAD_SPEF=str(RESULTS / "6_final.spef"),
               KIMPAD_SDC=str(ROOT / "flow" / "kimpad_logic.sdc"),
               KIMPAD_REPORT=str(REPORTS / f"kimpad_timing_{corner}.rpt"))
    log = WORK / f"corner_{corner}.log"
    with open(log, "w") as out:
        result = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1",
                                 str(ROOT / "flow" / "corner_report.tcl")],
                                env=env, stdout=out, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise FlowError(f"corner report {corner} failed, see {log}")


def main():
    if "FLOW_HOME" not in os.environ:
        print("run_flow: FLOW_HOME is not set", file=sys.stderr)
        return 2

    # fresh run from the sources
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / folder, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)

    try:
        orfs(log=WORK / "flow.log")
        for corner in CORNERS:
            corner_report(corner)
        shutil.copyfile(RESULTS / "6_final.v", NETLIST)
    except (FlowError, OSError) as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = usage.ru_utime + usage.ru_stime
    (WORK / "cpu_seconds.txt").write_text(f"{seconds:.0f}\n")
    print(f"flow CPU time = {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
