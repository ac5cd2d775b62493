# ------------------------------------------------------------------------------
# bench.py  --  model bench: block runs and resolution
# ------------------------------------------------------------------------------
"""python3 -m model.bench is the command of the model bench in signoff/kimpad.toml."""

import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

from model import cco, logic
from model.params import ParameterError, from_values, write_figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import tuning_post  # noqa: E402

# ==============================================================================
# Settings
# ==============================================================================

# The same seeds as the first samples of a signoff mismatch run
MISMATCH_SEEDS = (1, 2, 3, 4)

RESOLUTION_WINDOWS = 1024
RESOLUTION_PHASES  = (28.125, 50.625, 73.125)
RESOLUTION_SEEDS   = 32          # per phase: 96 conversions know the rms to 7%
NOISE_STEP         = 1e-9
EDGES              = 2

# The counter counts the buffered clock, which lags the ring's tap by about
# 0.22 ns at tt, so the model's delay is measured on clk.
CLOCK_WAVE = (("save v(cco_out) v(srcp)", "save v(cco_out) v(clk) v(srcp)"),
              ("wrdata tuning_wave.txt v(cco_out)", "wrdata tuning_wave.txt v(clk)"))

# Mismatch samples run one IF period of settling, which moves F_NOM and
# K_VCO by less than 0.01% against the deck's two.
SHORT_TUNING = (("tran 20p 2.565u 0 40p", "tran 20p 1.71u 0 40p"),
                ("from=1.71u to=2.565u", "from=0.855u to=1.71u"))

MISMATCH_SECTIONS = re.compile(r"^(\.lib\s+\S+\s+(?:mos|res|cap|hbt)_[a-z]+)\s*$", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


# ==============================================================================
# Decks
# ==============================================================================

def deck_text(source, header, netlist, changes=()):
    """A bench deck with the corner's header and cells in place of its own core."""
    with open(os.path.join(ROOT, source)) as handle:
        lines = handle.read().splitlines()
    title, body = lines[0], [line for line in lines[1:] if not line.startswith(".include analog/")]
    text = "\n".join([title, f".include {header}", f".include {netlist}"] + body) + "\n"
    for old, new in changes:
        if old not in text:
            raise BenchError(f"{source} has no '{old.strip()}' to replace")
        text = text.replace(old, new)
    return text


def mismatch_header(header, seed):
    """The corner's header with the mismatch model sections and a fixed seed."""
    lines = []
    with open(header) as handle:
        for line in handle.read().splitlines():
            match = MISMATCH_SECTIONS.match(line)
            if match:
                line = match.group(1) + "_mismatch"
            elif line.lower().startswith(".option"):
                line = " ".join(re.sub(r"\bseed=\S+", "", line).split() + [f"seed={seed}"])
            lines.append(line)
    if not any(line.endswith("_mismatch") for line in lines):
        raise BenchError(f"{header} names no model section that has a mismatch variant")
    return "\n".join(lines) + "\n"


def run_ngspice(text, folder):
    """Runs a deck in its own folder and returns what ngspice printed."""
    os.makedirs(folder, exist_ok=True)
    init = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech",
                        "ngspice", ".spiceinit")
    if not os.path.isfile(init):
        raise BenchError(f"no .spiceinit at {init}")
    shutil.copy(init, os.path.join(folder, ".spiceinit"))
    with open(os.path.join(folder, ".spiceinit"), "a") as handle:
        handle.write("set num_threads=1\nset norefvalue\n")
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(text)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    with open(os.path.join(folder, "ngspice.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                stdout=subprocess.PIPE, stderr=log, text=True)
        log.write(status.stdout)
    if status.returncode != 0:
        raise BenchError(f"ngspice failed in {folder} (exit {status.returncode})")
    return status.stdout


def printed(text, names):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{match.group(1)} is not a number: {match.group(2)}") from None
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise BenchError(f"no finite {', '.join(missing)} was printed")
    return values


# ==============================================================================
# Block runs
# ==============================================================================

def third_harmonic_deg(time, out, settle_periods):
    """Phase of the frequency's third harmonic against the cube of its fundamental."""
    start = time[0] + settle_periods / tuning_post.IF_HZ
    kept = time >= start
    threshold = 0.5 * (out[kept].max() + out[kept].min())
    edges = tuning_post.rising_edges(time, out, threshold)
    edges = edges[edges >= start]
    centres = 0.5 * (edges[1:] + edges[:-1])
    _, phasors = tuning_post.fit_harmonics(centres, 1 / np.diff(edges), tuning_post.IF_HZ, 3)
    return math.degrees(np.angle(phasors[2] / phasors[0] ** 3))


def tuning(folder, header, netlist, short=False):
    """Tuning figures on clk, from the deck or a run with one IF period of settling."""
    changes = CLOCK_WAVE + (SHORT_TUNING if short else ())
    settle_periods = 1 if short else tuning_post.SETTLE_PERIODS
    run_ngspice(deck_text("benches/tuning.sp", header, netlist, changes), folder)
    try:
        time, out, source = tuning_post.load(os.path.join(folder, "tuning_wave.txt"))
        figures = tuning_post.measure(time, out, source, settle_periods=settle_periods)
    except tuning_post.MeasurementError as error:
        raise BenchError(f"tuning in {folder}: {error}") from error
    figures["hd3_deg"] = third_harmonic_deg(time, out, settle_periods)
    return figures


def gm_noise(folder, header, netlist):
    text = run_ngspice(deck_text("benches/gm_noise.sp", header, netlist), folder)
    return printed(text, ["vn_nv_rthz"])["vn_nv_rthz"]


def parameters_of(figures, density):
    values = {name: figures[name] for name in ("fnom_mhz", "kvco_mhz_per_mv", "delay_ns",
                                               "hd3_db", "hd3_deg")}
    values["vn_nv_rthz"] = density
    try:
        return from_values(values, "tuning and gm_noise")
    except ParameterError as error:
        raise BenchError(str(error)) from error


# ==============================================================================
# Model runs
# ==============================================================================

def frame_noise(density, windows, seeds, frame):
    duration = (logic.FIRST_TICK + (windows + 1) * (logic.TICKS + 7)) * logic.T_REF
    return cco.NoiseRecord.white(density, NOISE_STEP, duration, seeds, start=frame)


def resolution_mdeg(parameters, seed_base=1000):
    """rms of the decoded phase about its mean at each phase, over seeded conversions."""
    frame = 0.2e-6
    errors = []
    for index, phase in enumerate(RESOLUTION_PHASES):
        seeds = seed_base + 100 * index + np.arange(RESOLUTION_SEEDS)
        noise = frame_noise(parameters.vn_nv_rthz * 1e-9, RESOLUTION_WINDOWS, seeds, frame)
        start = np.array([np.random.default_rng((seed, 1)).random() for seed in seeds])
        oscillator = parameters.cco(phase, frame, noise=noise, start_phase=start)
        result = logic.convert(oscillator.phase_at, np.full(len(seeds), frame),
                               windows=RESOLUTION_WINDOWS, edges=EDGES)
        if result.overrange.any():
            raise BenchError(f"a resolution conversion at {phase} deg overranged")
        errors.append((result.phase_deg - phase + 180) % 360 - 180)
    return 1e3 * pooled_rms(errors)


def pooled_rms(groups):
    """rms about each group's own mean, one degree of freedom taken per group."""
    squares = sum(np.sum((np.asarray(group) - np.mean(group)) ** 2) for group in groups)
    return math.sqrt(squares / (sum(len(group) for group in groups) - len(groups)))


# ==============================================================================
# Bench
# ==============================================================================

def worst(values):
    """The largest value and its index, whatever the order."""
    index = int(np.argmax(values))
    return values[index], index


def run(folder, header, netlist):
    nominal = tuning(os.path.join(folder, "tuning"), header, netlist)
    density = gm_noise(os.path.join(folder, "gm_noise"), header, netlist)
    parameters = parameters_of(nominal, density)

    sets = [parameters]
    for seed in MISMATCH_SEEDS:
        sample = os.path.join(folder, f"tuning_sample_{seed}")
        os.makedirs(sample, exist_ok=True)
        sample_header = os.path.join(sample, "header.spice")
        with open(sample_header, "w") as handle:
            handle.write(mismatch_header(header, seed))
        figures = tuning(sample, sample_header, netlist, short=True)
        sets.append(parameters_of(figures, density))

    resolutions = [resolution_mdeg(each) for each in sets]
    largest, index = worst(resolutions)
    figures = {
        "fnom_mhz": parameters.fnom_mhz,
        "kvco_mhz_per_mv": parameters.kvco_mhz_per_mv,
        "delay_ns": parameters.delay_ns,
        "hd3_db": parameters.hd3_db,
        "vn_nv_rthz": parameters.vn_nv_rthz,
        "resolution_mdeg": largest,
        "resolution_nominal_mdeg": resolutions[0],
        "resolution_worst_fnom_mhz": sets[index].fnom_mhz,
        "resolution_worst_kvco_mhz_per_mv": sets[index].kvco_mhz_per_mv,
        "mismatch_fnom_min_mhz": min(each.fnom_mhz for each in sets[1:]),
        "mismatch_fnom_max_mhz": max(each.fnom_mhz for each in sets[1:]),
        "mismatch_samples": len(sets) - 1,
    }
    return figures


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            print(f"model.bench: {name} is not set", file=sys.stderr)
            return 2
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        figures = run(folder, header, netlist)
    except BenchError as error:
        print(f"model.bench: {error}", file=sys.stderr)
        return 1
    write_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
