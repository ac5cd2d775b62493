#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow_report.py  --  figures of one ORFS run of kimpad_logic
# ------------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
STAGE   = Path("ihp-sg13g2") / "kimpad_logic" / "base"
CORNERS = ("slow", "fast")
CLOCK   = "clk_cco"

RULE    = "=" * 74
NUMBER  = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


# ==============================================================================
# Timing reports
# ==============================================================================

def sections(text, path):
    """Body of each section, by the title under its ruled line."""
    found = {}
    parts = text.split(RULE + "\n")
    if len(parts) < 2 or parts[0].strip():
        raise ReportError(f"{path}: no ruled sections")
    for part in parts[1:]:
        title, _, rest = part.partition("\n")
        rule, _, body = rest.partition("\n")
        if not title.strip() or not rule.startswith("-" * 20):
            raise ReportError(f"{path}: section without a title")
        found[title.strip()] = body
    return found


def section(found, title, path):
    if title not in found:
        raise ReportError(f"{path}: no section '{title}'")
    return found[title]


def single(pattern, body, what, path):
    matches = re.findall(pattern, body, re.MULTILINE)
    if len(matches) != 1:
        raise ReportError(f"{path}: {what} not found exactly once")
    value = float(matches[0])
    if not math.isfinite(value):
        raise ReportError(f"{path}: {what} is not a number")
    return value


def read_timing(path, corner):
    """Clock period and worst setup and hold slack (ns) of one corner's report."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    found = sections(path.read_text(errors="replace"), path)

    named = re.findall(r"^corner\s+(\S+)\s*$", section(found, "corner", path), re.MULTILINE)
    if named != [corner]:
        raise ReportError(f"{path}: not the {corner} corner")

    clocks = section(found, "report_clock_properties", path)
    period = single(rf"^{CLOCK}\s+({NUMBER})\s+{NUMBER}\s+{NUMBER}\s*$", clocks,
                    f"period of {CLOCK}", path)
    if period <= 0:
        raise ReportError(f"{path}: period of {CLOCK} is not positive")

    setup = single(rf"^worst slack max ({NUMBER})\s*$",
                   section(found, "report_worst_slack -max", path), "worst setup slack", path)
    hold = single(rf"^worst slack min ({NUMBER})\s*$",
                  section(found, "report_worst_slack -min", path), "worst hold slack", path)
    return {"period": period, "setup": setup, "hold": hold,
            "violators": read_violators(section(found, "report_check_types -violators", path), path)}


def read_violators(body, path):
    """Pins over the Liberty's slew, capacitance or fanout limits."""
    count = 0
    for line in body.splitlines():
        text = line.strip()
        if not text or set(text) == {"-"} or text in ("max slew", "max capacitance", "max fanout"):
            continue
        if text.endswith("(VIOLATED)"):
            count += 1
        elif not text.startswith("Pin "):
            raise ReportError(f"{path}: unexpected line among the violators: {text}")
    return count


# ==============================================================================
# Route DRC
# ==============================================================================

def read_drc(report, log):
    """Violations in the detailed router's DRC report, which must agree with
    the count that its log gives for the last iteration."""
    report, log = Path(report), Path(log)
    for path in (report, log):
        if not path.is_file():
            raise ReportError(f"{path}: missing")

    count = 0
    entry_open = False
    for number, line in enumerate(report.read_text(errors="replace").splitlines(), 1):
        if line.startswith("violation type:"):
            if entry_open:
                raise ReportError(f"{report}:{number}: entry without a bounding box")
            count += 1
            entry_open = True
        elif line.startswith(("\t", " ")) and count:
            if line.strip().startswith("bbox"):
                entry_open = False
        elif line.strip():
            raise ReportError(f"{report}:{number}: unexpected line")
    if entry_open:
        raise ReportError(f"{report}: last entry without a bounding box")

    logged = re.findall(r"Number of violations = (\d+)\.", log.read_text(errors="replace"))
    if not logged:
        raise ReportError(f"{log}: no count of violations")
    if int(logged[-1]) != count:
        raise ReportError(f"{report}: {count} entries, the route log ends on {logged[-1]}")
    return count


# ==============================================================================
# Run figures
# ==============================================================================

def figures(work):
    work = Path(work)
    reports = work / "reports" / STAGE
    corners = {c: read_timing(reports / f"kimpad_timing_{c}.rpt", c) for c in CORNERS}

    periods = {round(t["period"], 6) for t in corners.values()}
    if len(periods) != 1:
        raise ReportError(f"the corners were timed with different {CLOCK} periods")

    for name, timing in corners.items():
        print(f"{name}: setup {timing['setup']:+.4f} ns, hold {timing['hold']:+.4f} ns",
              file=sys.stderr)
    return {
        "clock_mhz":      1e3 / periods.pop(),
        "setup_slack_ns": min(t["setup"] for t in corners.values()),
        "hold_slack_ns":  min(t["hold"] for t in corners.values()),
        "limit_violations": sum(t["violators"] for t in corners.values()),
        "drc_violations": read_drc(reports / "5_route_drc.rpt",
                                   work / "logs" / STAGE / "5_2_route.log"),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of one ORFS run of kimpad_logic")
    parser.add_argument("work", nargs="?", default=str(ROOT / "build" / "flow"),
                        help="the run's WORK_HOME (default build/flow)")
    args = parser.parse_args(argv)
    try:
        values = figures(args.work)
    except (ReportError, OSError) as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print(f"clock_mhz = {values['clock_mhz']:.1f}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"limit_violations = {values['limit_violations']}")
    print(f"drc_violations = {values['drc_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
