#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# values_table.py  --  signoff values.csv as a reStructuredText table
# ------------------------------------------------------------------------------
"""Pivots the row values of a signoff run into one table, a column per corner.

usage: values_table.py VALUES_CSV TITLE CORNER [CORNER ...]
"""

import csv
import re
import statistics
import sys

SAMPLE = re.compile(r"sample \d+")


def split_where(where, corners):
    """'ss_hot_low ramp_us=0.1' -> ('ss_hot_low', 'ramp_us=0.1')."""
    name, _, rest = where.partition(" ")
    if name not in corners:
        raise ValueError(f"corner {name!r} of {where!r} is not one of {', '.join(corners)}")
    return name, rest


def pivot(rows, corners):
    """Values by (row, case, unit) and corner; mismatch samples become statistics."""
    table, samples = {}, {}
    for row in rows:
        corner, case = split_where(row["where"], corners)
        value = float(row["value"])
        if SAMPLE.fullmatch(case):
            samples.setdefault((row["row"], row["unit"]), {}).setdefault(corner, []).append(value)
        else:
            table.setdefault((row["row"], case, row["unit"]), {})[corner] = value
    for (name, unit), by_corner in samples.items():
        for corner, values in by_corner.items():
            if len(values) < 2:
                raise ValueError(f"{name} has {len(values)} sample at {corner}, two or more needed")
            mean, sigma = statistics.fmean(values), statistics.stdev(values)
            for case, value in (("samples", len(values)), ("least", min(values)),
                                ("greatest", max(values)), ("mean", mean), ("sigma", sigma),
                                ("mean - 3 sigma", mean - 3 * sigma), ("mean + 3 sigma", mean + 3 * sigma)):
                table.setdefault((name, case, unit), {})[corner] = value
    return table


def render(table, title, corners):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", "", "   * - Row", "     - Unit"]
    lines += [f"     - {corner}" for corner in corners]
    for (name, case, unit), values in sorted(table.items()):
        label = f"{name} ({case})" if case else name
        lines += [f"   * - {label}", f"     - {unit}"]
        lines += [f"     - {values[corner]:.4g}" if corner in values else "     - not run" for corner in corners]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 4:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    path, title, corners = argv[1], argv[2], argv[3:]
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
        if not rows or set(rows[0]) < {"row", "where", "value", "unit"}:
            raise ValueError(f"{path} holds no signoff values")
        table = pivot(rows, corners)
    except (OSError, ValueError, KeyError) as error:
        print(f"values_table: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(render(table, title, corners))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
