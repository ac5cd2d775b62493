#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet_table.py  --  results table of the datasheet
# ------------------------------------------------------------------------------
"""Every specification row of a signoff configuration, with its figures from
spec/values.csv at each corner, the netlist they come from and the run.

A row takes its values from the last run that holds it, so a later run of a
few benches stands in front of an earlier whole run. Files given under the
same run name, one corner each, add up.

usage: datasheet_table.py CONFIG VALUES_CSV RUN [VALUES_CSV RUN ...]
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

# What each bench simulates. The converter's analog benches run the merged
# extraction of the drawn core beside the bias and buffer schematics.
SOURCE = {
    "conversion":      "extracted",
    "tuning":          "extracted",
    "gm_noise":        "extracted",
    "startup":         "extracted",
    "bias_loop":       "extracted",
    "phase_noise":     "extracted",
    "power":           "extracted and routed cells",
    "buffer":          "schematic",
    "model":           "model",
    "model_reference": "model",
    "logic":           "RTL",
    "logic_reset":     "RTL and routed netlist",
    "flow":            "routed netlist",
}

SAMPLE = re.compile(r"sample \d+")
SPREAD = re.compile(r"(?P<corner>[^,\s]+), 3sigma of (?P<count>\d+) samples")


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def load_config(path, root="."):
    """Spec rows and corner names of a configuration and the files it includes."""
    specs, corners, seen = [], [], set()

    # rows of an included file are the specification's, the others the project's
    def read(name, owner="project"):
        if name in seen:
            return
        seen.add(name)
        with open(Path(root) / name, "rb") as handle:
            data = tomllib.load(handle)
        includes = data.get("include", [])
        for included in [includes] if isinstance(includes, str) else includes:
            read(included, "specification")
        specs.extend(dict(spec, owner=owner) for spec in data.get("spec", []))
        corners.extend(corner["name"] for corner in data.get("corner", []))

    read(path)
    if not corners:
        raise ValueError(f"{path} names no corner")
    for spec in specs:
        if "min" not in spec and "max" not in spec:
            raise ValueError(f"row {spec.get('name')} has no limit")
        bench = spec["figure"].split(".")[0]
        if bench not in SOURCE:
            raise ValueError(f"row {spec['name']} reads bench {bench!r}, whose netlist is not known")
    return specs, corners


# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

def read_values(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"row", "where", "value", "unit"} <= set(rows[0]):
        raise ValueError(f"{path} holds no signoff values")
    values = {}
    for row in rows:
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise ValueError(f"{row['row']} at {row['where']} has no number: {row['value']!r}") from None
        values.setdefault(row["row"], []).append((row["where"], value))
    return values


def by_corner(entries, corners):
    """{corner: {"cases": [...], "samples": [...], "spread": [...]}} of one row."""
    table = {}
    for where, value in entries:
        spread = SPREAD.fullmatch(where)
        corner, _, case = (spread["corner"], "", "") if spread else where.partition(" ")
        if corner not in corners:
            raise ValueError(f"corner {corner!r} of {where!r} is not one of {', '.join(corners)}")
        cell = table.setdefault(corner, {"cases": [], "samples": [], "spread": []})
        if spread:
            cell["spread"].append(value)
        elif SAMPLE.fullmatch(case):
            cell["samples"].append(value)
        else:
            cell["cases"].append(value)
    return table


def holds(spec, value):
    return spec.get("min", -float("inf")) <= value <= spec.get("max", float("inf"))


def judged(spec, cell):
    """The values the row's limit is applied to at one corner."""
    if spec.get("statistic") == "3sigma":
        if len(cell["spread"]) != 2:
            raise ValueError(f"{spec['name']} has {len(cell['spread'])} three-sigma values, two expected")
        return cell["spread"]
    return cell["cases"] + cell["samples"]


def cell_text(spec, cell):
    if spec.get("statistic") == "3sigma":
        low, high = sorted(cell["spread"])
        return f"{low:.4g} to {high:.4g} (mean ± 3 sigma, {spec['samples']} samples)"
    values = cell["cases"] + cell["samples"]
    text = f"{min(values):.4g}" if min(values) == max(values) else f"{min(values):.4g} to {max(values):.4g}"
    if cell["samples"]:
        text += f" ({len(cell['samples'])} samples)"
    elif len(values) > 1:
        text += f" ({len(values)} cases)"
    return text


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "min" in spec:
        return f"at least {spec['min']:g}{unit}"
    return f"at most {spec['max']:g}{unit}"


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def merge(runs):
    """Values by row from (values, run) pairs, each row from the last run holding it."""
    merged, sources = {}, {}
    for values, run in runs:
        for name, entries in values.items():
            if sources.get(name) == run:
                merged[name] = merged[name] + entries
            else:
                merged[name], sources[name] = entries, run
    return merged, sources


def rows(specs, corners, values, sources=None):
    """One list of cells a specification row."""
    unknown = set(values) - {spec["name"] for spec in specs}
    if unknown:
        raise ValueError(f"values of rows the configuration does not hold: {', '.join(sorted(unknown))}")
    table = []
    for spec in specs:
        entries = by_corner(values.get(spec["name"], []), corners)
        # signoff runs mismatch samples at the typical corner, the first listed
        wanted = spec.get("corners", corners[:1] if "samples" in spec else corners)
        cells, verdicts = [], []
        for corner in corners:
            if corner not in wanted:
                cells.append("")
            elif corner not in entries:
                cells.append("not measured")
                verdicts.append(None)
            else:
                cells.append(cell_text(spec, entries[corner]))
                verdicts += [holds(spec, value) for value in judged(spec, entries[corner])]
        if None in verdicts or not verdicts:
            status = "not measured"
        else:
            status = "met" if all(verdicts) else "not met"
        if spec.get("stretch"):
            status += ", goal"
        table.append([spec["about"], spec["owner"], limit_text(spec), *cells,
                      SOURCE[spec["figure"].split(".")[0]], (sources or {}).get(spec["name"], ""), status])
    return table


def render(table, corners):
    lines = [".. Generated by tools/datasheet_table.py from spec/values.csv of signoff",
             "   runs; not edited by hand.", "",
             ".. list-table:: Results", "   :header-rows: 1", "",
             "   * - Row", "     - Limit of", "     - Limit"]
    lines += [f"     - {corner}" for corner in corners]
    lines += ["     - Netlist", "     - Run", "     - Status"]
    for row in table:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 4 or len(argv) % 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    config, pairs = argv[1], argv[2:]
    try:
        specs, corners = load_config(config)
        values, sources = merge((read_values(pairs[k]), pairs[k + 1]) for k in range(0, len(pairs), 2))
        table = rows(specs, corners, values, sources)
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(render(table, corners))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
