#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet_plots.py  --  small PNG plots of the datasheet
# ------------------------------------------------------------------------------
"""python3 tools/datasheet_plots.py VALUES_CSV [--run NAME] [--out doc]

VALUES_CSV is the spec/values.csv of a signoff run. The run folders beside it
give the conversions' decoded words, the model's tt block figures and the
corner netlists for the static tuning sweep."""

import argparse
import csv
import math
import os
import re
import sys
import textwrap

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

# ==============================================================================
# Settings
# ==============================================================================

CORNERS          = ("tt", "ss_cold", "ff_hot")
CONVERSION_ROWS  = ("phase16_typical", "phase16_corners")
PHASE_NOISE_ROW  = "cco_phase_noise"
PHASE_NOISE_MAX  = -65.0          # dBc/Hz at 1.17 MHz
RANGE_DEG        = 78.75
TRANSFER_STEP    = 0.375          # deg
TRANSFER_SEEDS   = 128
OSR_VALUES       = (64, 128, 256, 512, 1024)
RESOLUTION_LIMIT = 100.0          # mdeg
RESOLUTION_GOAL  = 50.0           # mdeg
FNOM_LOW         = 100.0          # MHz
FNOM_HIGH        = 800.0          # MHz
ERROR_MATCH      = 1e-3           # deg, row against the decoded word in its log

FIGURE_SIZE = (6.4, 4.0)
DPI         = 100

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SWEEP  = re.compile(r"^\s*sweep_point\s*=\s*(\S+)\s+(\S+)\s*$")


class DataError(Exception):
    pass


# ==============================================================================
# Readers
# ==============================================================================

def number(text, source):
    try:
        value = float(text)
    except ValueError:
        raise DataError(f"{source}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DataError(f"{source}: '{text}' is not finite")
    return value


def read_values(path):
    """Rows of a signoff values.csv as (row, where, value, unit)."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise DataError(f"cannot read {path}: {error}") from error
    if not lines or [cell.strip() for cell in lines[0][:4]] != ["row", "where", "value", "unit"]:
        raise DataError(f"{path} does not start with the row,where,value,unit header")
    rows = []
    for index, cells in enumerate(lines[1:], 2):
        if len(cells) < 4:
            raise DataError(f"{path}:{index}: {len(cells)} fields, four or more expected")
        rows.append((cells[0], cells[1], number(cells[2], f"{path}:{index}"), cells[3]))
    return rows


def row_values(rows, name):
    """where -> value of one row; a row that is absent is an error."""
    found = {where: value for row, where, value, _ in rows if row == name}
    if not found:
        raise DataError(f"values.csv has no row {name}")
    return found


def split_where(where):
    """'tt phase_deg=28.125' -> ('tt', {'phase_deg': 28.125})."""
    parts = where.split()
    if not parts or parts[0] not in CORNERS:
        raise DataError(f"'{where}' does not name a corner")
    settings = {}
    for part in parts[1:]:
        key, _, text = part.partition("=")
        if not key or not text:
            raise DataError(f"'{where}' holds '{part}', not a key=value pair")
        settings[key] = number(text, where)
    return parts[0], settings


def read_printed(path, names):
    """The last 'name = value' of each name in a log; every name must be there."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error}") from error
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            values[match.group(1)] = number(match.group(2), f"{path}: {match.group(1)}")
    missing = [name for name in names if name not in values]
    if missing:
        raise DataError(f"{path} prints no {', '.join(missing)}")
    return values


def wrapped(angle):
    return (angle + 180.0) % 360.0 - 180.0


def conversion_points(values_path):
    """Transistor conversions as (corner, input, decoded, signed error) in degrees.

    values.csv holds the error's magnitude only, so the sign comes from the
    decoded word in each run's log, which must agree with the row.
    """
    rows = read_values(values_path)
    spec = os.path.dirname(os.path.abspath(values_path))
    points = {}
    for name in CONVERSION_ROWS:
        for where, magnitude in row_values(rows, name).items():
            corner, settings = split_where(where)
            if "phase_deg" not in settings:
                raise DataError(f"{name} at '{where}' has no phase_deg")
            phase = settings["phase_deg"]
            log = os.path.join(spec, "conversion", f"{corner}_phase_deg_{phase:g}", "run.log")
            decoded = read_printed(log, ["decoded_deg"])["decoded_deg"]
            error = wrapped(decoded - phase)
            if abs(abs(error) - magnitude) > ERROR_MATCH:
                raise DataError(f"{log}: decoded {decoded} deg differs from {name} "
                                f"({magnitude} deg) at '{where}'")
            points[(corner, phase)] = (corner, phase, decoded, error)
    return sorted(points.values(), key=lambda point: (CORNERS.index(point[0]), point[1]))


def model_figures(values_path, corner="tt"):
    """The block figures that the model bench printed at a corner."""
    spec = os.path.dirname(os.path.abspath(values_path))
    log = os.path.join(spec, "model", corner, "command.log")
    names = ["fnom_mhz", "kvco_mhz_per_mv", "delay_ns", "hd3_db", "vn_nv_rthz"]
    return read_printed(log, names)


def phase_noise(values_paths):
    """corner -> (.noise estimate, ring term) in dBc/Hz, from one or more runs.

    The estimate is the row's value. The ring term is printed by the bench
    only, so it is read from each corner's run log beside its values.csv.
    """
    result = {}
    for values_path in values_paths:
        estimates = row_values(read_values(values_path), PHASE_NOISE_ROW)
        spec = os.path.dirname(os.path.abspath(values_path))
        for where, estimate in estimates.items():
            corner, settings = split_where(where)
            if settings:
                raise DataError(f"{PHASE_NOISE_ROW} at '{where}' is not a plain corner")
            log = os.path.join(spec, "phase_noise", corner, "run.log")
            ring = read_printed(log, ["pn_ring_dbc_hz"])["pn_ring_dbc_hz"]
            result[corner] = (estimate, ring)
    return result


def core_netlist(cells_path):
    """'extracted core' or 'schematic core', from the head of a run's cells.spice."""
    try:
        with open(cells_path) as handle:
            head = [handle.readline() for _ in range(10)]
    except OSError as error:
        raise DataError(f"cannot read {cells_path}: {error}") from error
    if any(line.startswith("* kimpad_core, extracted by") for line in head):
        return "extracted core"
    if any(line.lower().startswith(".subckt kimpad_core ") for line in head):
        return "schematic core"
    raise DataError(f"{cells_path} does not begin with kimpad_core")


def read_list_table(path):
    """An rst list-table as a header and rows of cell text."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error}") from error
    rows = []
    for line in lines:
        stripped = line.strip()
        if stripped.startswith("* - "):
            rows.append([stripped[4:].strip()])
        elif stripped.startswith("- ") and rows:
            rows[-1].append(stripped[2:].strip())
    if len(rows) < 2:
        raise DataError(f"{path} holds no list-table")
    width = len(rows[0])
    for row in rows:
        if len(row) != width:
            raise DataError(f"{path}: row '{row[0]}' has {len(row)} cells, {width} expected")
    return rows[0], rows[1:]


def frequency_spread(path):
    """corner -> nominal fmin, fmax and their mean -/+ 3 sigma over mismatch (MHz)."""
    header, rows = read_list_table(path)
    wanted = {"cco_fmin": "fmin",
              "cco_fmax": "fmax",
              "cco_fmin_mismatch (mean - 3 sigma)": "fmin_low",
              "cco_fmax_mismatch (mean + 3 sigma)": "fmax_high"}
    columns = {corner: header.index(corner) for corner in CORNERS if corner in header}
    if len(columns) != len(CORNERS):
        raise DataError(f"{path} lacks a column of {', '.join(CORNERS)}")
    found = {}
    for row in rows:
        label = re.sub(r" of \d+\)$", ")", row[0])
        if label in wanted:
            found[wanted[label]] = {corner: number(row[column], f"{path}: {row[0]}")
                                    for corner, column in columns.items()}
    missing = [label for label, key in wanted.items() if key not in found]
    if missing:
        raise DataError(f"{path} has no row {', '.join(missing)}")
    return {corner: {key: found[key][corner] for key in found} for corner in CORNERS}


def read_sweep(text, source="sweep"):
    """sweep_point lines as (input in mV, frequency in MHz), rising in input."""
    points = []
    for line in text.splitlines():
        match = SWEEP.match(line)
        if match:
            points.append((number(match.group(1), source), number(match.group(2), source)))
    if len(points) < 2:
        raise DataError(f"{source} holds {len(points)} sweep points")
    points.sort()
    inputs = [point[0] for point in points]
    if len(set(inputs)) != len(inputs):
        raise DataError(f"{source} repeats an input")
    return points


# ==============================================================================
# Model and transistor runs
# ==============================================================================

def model_parameters(figures):
    from model.params import ParameterError, from_values
    try:
        return from_values(figures, "the model bench's tt figures")
    except ParameterError as error:
        raise DataError(str(error)) from error


def model_transfer(parameters, phases, seeds=TRANSFER_SEEDS):
    """Mean decoded phase of seeded 16-window conversions at each input phase."""
    from model import bench, logic
    frame = 0.2e-6
    phases = np.asarray(phases, dtype=float)
    batch_phase = np.repeat(phases, seeds)
    batch_seed = 5000 + np.arange(len(batch_phase))
    noise = bench.frame_noise(parameters.vn_nv_rthz * 1e-9, bench.GAP_WINDOWS, batch_seed, frame)
    start = np.array([np.random.default_rng((seed, 1)).random() for seed in batch_seed])
    oscillator = parameters.cco(batch_phase, frame, noise=noise, start_phase=start)
    result = logic.convert(oscillator.phase_at, np.full(len(batch_phase), frame),
                           windows=bench.GAP_WINDOWS, edges=bench.EDGES)
    error = wrapped(result.phase_deg - batch_phase).reshape(len(phases), seeds)
    return phases + error.mean(axis=1)


def model_resolution(parameters, windows_list=OSR_VALUES):
    """The model bench's resolution figure at each number of windows (mdeg)."""
    from model import bench, logic
    frame = 0.2e-6
    result = []
    for windows in windows_list:
        errors = []
        for index, phase in enumerate(bench.RESOLUTION_PHASES):
            seeds = 1000 + 100 * index + np.arange(bench.RESOLUTION_SEEDS)
            noise = bench.frame_noise(parameters.vn_nv_rthz * 1e-9, windows, seeds, frame)
            start = np.array([np.random.default_rng((seed, 1)).random() for seed in seeds])
            oscillator = parameters.cco(phase, frame, noise=noise, start_phase=start)
            conversion = logic.convert(oscillator.phase_at, np.full(len(seeds), frame),
                                       windows=windows, edges=bench.EDGES)
            errors.append(wrapped(conversion.phase_deg - phase))
        result.append(1e3 * bench.pooled_rms(errors))
    return result


def header_of(run_deck):
    """The corner's model, option and temperature lines of a deck that signoff wrote."""
    try:
        with open(run_deck) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DataError(f"cannot read {run_deck}: {error}") from error
    header = []
    for line in lines[1:]:
        if line.lower().startswith(".include cells.spice"):
            return "\n".join(header) + "\n"
        header.append(line)
    raise DataError(f"{run_deck} does not include cells.spice")


def tuning_sweep(values_path, corner, work):
    """Static sweep of benches/cco_sweep.sp on the netlist of the run's tuning deck."""
    from model import bench
    run = os.path.join(os.path.dirname(os.path.abspath(values_path)), "tuning", corner)
    folder = os.path.join(work, f"cco_sweep_{corner}")
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write(header_of(os.path.join(run, "run.sp")))
    netlist = os.path.join(run, "cells.spice")
    if not os.path.isfile(netlist):
        raise DataError(f"no {netlist}")
    try:
        text = bench.run_ngspice(bench.deck_text("benches/cco_sweep.sp", header, netlist), folder)
    except bench.BenchError as error:
        raise DataError(str(error)) from error
    return read_sweep(text, os.path.join(folder, "ngspice.log"))


# ==============================================================================
# Plots
# ==============================================================================

def new_figure(note):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.style.use("default")
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    figure.text(0.01, 0.01, "\n".join(textwrap.wrap(note, 150)), fontsize=6, color="0.35")
    axes.grid(True, color="0.85", linewidth=0.5)
    return figure, axes


def save(figure, path):
    import matplotlib.pyplot as plt
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_transfer(path, phases, model_decoded, points, note):
    figure, axes = new_figure(note)
    axes.plot(phases, model_decoded, color="C0", linewidth=1,
              label="model, tt, mean of seeded 16-window conversions")
    for corner, marker in zip(CORNERS, "osd"):
        chosen = [point for point in points if point[0] == corner]
        if chosen:
            axes.plot([point[1] for point in chosen], [point[2] for point in chosen], marker,
                      color="C3", linestyle="none", label=f"transistors, {corner}")
    axes.set_xlim(0, RANGE_DEG)
    axes.set_ylim(0, RANGE_DEG)
    axes.set_xlabel("input phase (deg)")
    axes.set_ylabel("decoded phase (deg)")
    axes.legend(fontsize=8)
    save(figure, path)


def plot_error(path, phases, model_decoded, points, note):
    figure, axes = new_figure(note)
    axes.plot(phases, np.asarray(model_decoded) - np.asarray(phases), color="C0", linewidth=1,
              label="model, tt, mean of seeded 16-window conversions")
    for corner, marker in zip(CORNERS, "osd"):
        chosen = [point for point in points if point[0] == corner]
        if chosen:
            axes.plot([point[1] for point in chosen], [point[3] for point in chosen], marker,
                      color="C3", linestyle="none", label=f"transistors, {corner}")
    axes.axhline(0, color="0.5", linewidth=0.5)
    axes.set_xlim(0, RANGE_DEG)
    axes.set_xlabel("input phase (deg)")
    axes.set_ylabel("decoded phase error (deg)")
    axes.legend(fontsize=8)
    save(figure, path)


def plot_tuning(path, sweeps, note):
    figure, axes = new_figure(note)
    for index, (corner, points) in enumerate(sweeps.items()):
        axes.plot([point[0] for point in points], [point[1] for point in points], "o-",
                  color=f"C{index}", markersize=3, linewidth=1, label=corner)
    axes.set_xlabel("static differential input (mV)")
    axes.set_ylabel("CCO frequency (MHz)")
    axes.legend(fontsize=8)
    save(figure, path)


def plot_resolution(path, osr_values, resolution, note):
    figure, axes = new_figure(note)
    axes.plot(osr_values, resolution, "o-", color="C0", markersize=3, linewidth=1,
              label="model, tt")
    axes.axhline(RESOLUTION_LIMIT, color="C3", linewidth=1, label="limit, 100 mdeg")
    axes.axhline(RESOLUTION_GOAL, color="C3", linestyle="--", linewidth=1, label="goal, 50 mdeg")
    axes.set_xscale("log", base=2)
    axes.set_xticks(osr_values)
    axes.set_xticklabels([str(value) for value in osr_values])
    axes.set_ylim(0, 1.1 * max(RESOLUTION_LIMIT, max(resolution)))
    axes.set_xlabel("OSR (windows per word)")
    axes.set_ylabel("resolution, rms (mdeg)")
    axes.legend(fontsize=8)
    save(figure, path)


def plot_fnom(path, spread, note):
    figure, axes = new_figure(note)
    for index, corner in enumerate(CORNERS):
        values = spread[corner]
        axes.plot([index, index], [values["fmin_low"], values["fmax_high"]], color="C0",
                  linewidth=1, label="mean -/+ 3 sigma over mismatch" if index == 0 else None)
        axes.plot([index, index], [values["fmin"], values["fmax"]], color="C0", linewidth=6,
                  solid_capstyle="butt", label="nominal" if index == 0 else None)
        axes.plot(index, 0.5 * (values["fmin"] + values["fmax"]), "o", color="w",
                  markeredgecolor="C0", markersize=5, label="F_NOM, nominal" if index == 0 else None)
    for level in (FNOM_LOW, FNOM_HIGH):
        axes.axhline(level, color="C3", linewidth=1,
                     label="100 and 800 MHz" if level == FNOM_LOW else None)
    axes.set_xticks(range(len(CORNERS)))
    axes.set_xticklabels(CORNERS)
    axes.set_xlim(-0.6, len(CORNERS) - 0.4)
    axes.set_ylim(0, 1000)
    axes.set_ylabel("CCO frequency at -/+5 mV (MHz)")
    axes.legend(fontsize=8, loc="upper left")
    save(figure, path)


def plot_phase_noise(path, figures, note):
    figure, axes = new_figure(note)
    corners = [corner for corner in CORNERS if corner in figures]
    positions = range(len(corners))
    axes.plot(positions, [figures[corner][0] for corner in corners], "o", color="C0",
              label=".noise estimate, control path")
    axes.plot(positions, [figures[corner][1] for corner in corners], "s", color="C2",
              markerfacecolor="none", label="ring term, order of magnitude")
    axes.axhline(PHASE_NOISE_MAX, color="C3", linewidth=1, label="-65 dBc/Hz")
    axes.set_xticks(list(positions))
    axes.set_xticklabels(corners)
    axes.set_xlim(-0.6, len(corners) - 0.4)
    axes.set_ylim(top=PHASE_NOISE_MAX + 5)
    axes.set_ylabel("phase noise at 1.17 MHz offset (dBc/Hz)")
    axes.legend(fontsize=8, loc="center right")
    save(figure, path)


# ==============================================================================
# Command
# ==============================================================================

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a signoff run.")
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--run", default="signoff run", help="run named in each plot's note")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "datasheet"))
    parser.add_argument("--mismatch", default=os.path.join(ROOT, "doc", "mismatch_table.rst"))
    parser.add_argument("--sweep-corners", default=",".join(CORNERS))
    parser.add_argument("--phase-noise", nargs="+", metavar="CSV",
                        help="values.csv files that hold the phase-noise row, by default VALUES")
    parser.add_argument("--noise-run", help="run named in the phase-noise note, by default --run")
    options = parser.parse_args(arguments)
    os.makedirs(options.out, exist_ok=True)
    os.makedirs(options.work, exist_ok=True)
    run = options.run

    try:
        points = conversion_points(options.values)
        parameters = model_parameters(model_figures(options.values, "tt"))
        noise = phase_noise(options.phase_noise or [options.values])
        missing = [corner for corner in CORNERS if corner not in noise]
        if missing:
            raise DataError(f"no {PHASE_NOISE_ROW} at {', '.join(missing)}")
        spread = frequency_spread(options.mismatch)
        sweep_corners = [corner for corner in options.sweep_corners.split(",") if corner]
        unknown = [corner for corner in sweep_corners if corner not in CORNERS]
        if unknown or not sweep_corners:
            raise DataError(f"--sweep-corners takes some of {', '.join(CORNERS)}")

        phases = np.arange(0.0, RANGE_DEG + 1e-9, TRANSFER_STEP)
        decoded = model_transfer(parameters, phases)
        resolution = model_resolution(parameters)
        sweeps = {corner: tuning_sweep(options.values, corner, options.work)
                  for corner in sweep_corners}
    except DataError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    spec = os.path.dirname(os.path.abspath(options.values))
    noise_spec = os.path.dirname(os.path.abspath((options.phase_noise or [options.values])[0]))
    try:
        conversion_core = core_netlist(os.path.join(
            spec, "conversion", f"{points[0][0]}_phase_deg_{points[0][1]:g}", "cells.spice"))
        tuning_core = core_netlist(os.path.join(spec, "tuning", sweep_corners[0], "cells.spice"))
        noise_core = core_netlist(os.path.join(noise_spec, "phase_noise", "tt", "cells.spice"))
    except DataError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    conversion_note = (f"Model at the tt block figures of {run}; transistor points from the "
                       f"conversion rows of {run}, {conversion_core}")
    plot_transfer(os.path.join(options.out, "plot_transfer.png"), phases, decoded, points,
                  conversion_note)
    plot_error(os.path.join(options.out, "plot_error.png"), phases, decoded, points,
               conversion_note)
    plot_tuning(os.path.join(options.out, "plot_tuning.png"), sweeps,
                f"benches/cco_sweep.sp in ngspice on the netlists of {run}, {tuning_core}")
    plot_resolution(os.path.join(options.out, "plot_resolution.png"), OSR_VALUES, resolution,
                    f"Model at the tt block figures of {run}, 96 seeded conversions a point; "
                    "the logic takes at most 1024 windows")
    plot_fnom(os.path.join(options.out, "plot_fnom.png"), spread,
              "make mismatch, 20 samples a corner, extracted core (doc/mismatch_table.rst)")
    plot_phase_noise(os.path.join(options.out, "plot_phase_noise.png"), noise,
                     f".noise estimate from benches/phase_noise.sp in {options.noise_run or run}, "
                     f"{noise_core}; ring term from the ring-oscillator formula")
    return 0


if __name__ == "__main__":
    sys.exit(main())
