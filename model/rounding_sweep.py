# ------------------------------------------------------------------------------
# rounding_sweep.py  --  model sweep of counter rounding over F_NOM
# ------------------------------------------------------------------------------
"""python3 -m model.rounding_sweep > doc/rounding_sweep.rst (make rounding-sweep)."""

import sys
import textwrap
from dataclasses import dataclass

import numpy as np

from model import cco, logic

WINDOWS      = 16
PHASES       = (28.125, 50.625, 73.125)
FNOM_STEP    = 0.1e6
SEEDS        = 2          # per F_NOM value and phase
BATCH        = 1024
NOISE_STEP   = 1e-9
FRAME        = 0.2e-6
PERCENTILE   = 99


@dataclass
class Corner:
    name:    str
    fnom:    float      # MHz
    sigma:   float      # MHz, mismatch spread of F_NOM
    kvco:    float      # MHz/mV
    delay:   float      # ns
    hd3_db:  float
    density: float      # nV/rtHz
    line:    float      # deg, budget of the rounding


# Extracted core, CI corners: tuning and gm_noise benches. sigma is a third of
# the spread of fmax over 20 mismatch samples (make mismatch).
CORNERS = (
    Corner("tt",      404.9, 63.0, 23.2, 0.65, -52.3, 18.9, 0.35),
    Corner("ss_cold", 271.0, 45.0, 17.1, 0.73, -53.6, 16.8, 0.55),
    Corner("ff_hot",  554.6, 86.0, 30.1, 0.58, -52.5, 20.9, 0.55),
)


def wrap(degrees):
    return (np.asarray(degrees) + 180.0) % 360.0 - 180.0


def noise_duration(windows):
    return FRAME + (logic.FIRST_TICK + (windows + 1) * (logic.TICKS + 7)) * logic.T_REF


def batch_oscillator(fnom, kvco, delay, hd3_db, density, phase, seeds):
    """Cco over a batch, each conversion with its own noise record and start phase."""
    noise = cco.NoiseRecord.white(density, NOISE_STEP, noise_duration(WINDOWS), seeds)
    start = np.array([np.random.default_rng((seed, 1)).random() for seed in seeds])
    return cco.Cco(fnom, kvco, phase, FRAME, delay=delay, hd3_db=hd3_db, noise=noise,
                   start_phase=start)


# ==============================================================================
# F_NOM sweep
# ==============================================================================

def sweep_corner(corner, seed_base):
    """Rounding (word against unrounded) and total error for edges 1 and 2."""
    fnom = np.arange(corner.fnom - 3 * corner.sigma, corner.fnom + 3 * corner.sigma, FNOM_STEP / 1e6)
    grid_f, grid_phase, _ = np.meshgrid(fnom, PHASES, np.arange(SEEDS), indexing="ij")
    grid_f, grid_phase = grid_f.ravel(), grid_phase.ravel()
    errors = {edges: {"rounding": [], "total": []} for edges in (1, 2)}
    for first in range(0, len(grid_f), BATCH):
        chosen = slice(first, min(first + BATCH, len(grid_f)))
        seeds = seed_base + np.arange(chosen.start, chosen.stop)
        oscillator = batch_oscillator(grid_f[chosen] * 1e6, corner.kvco * 1e9, corner.delay * 1e-9,
                                      corner.hd3_db, corner.density * 1e-9, grid_phase[chosen], seeds)
        frames = np.full(chosen.stop - chosen.start, FRAME)
        for edges in (1, 2):
            result = logic.convert(oscillator.phase_at, frames, windows=WINDOWS, edges=edges)
            errors[edges]["rounding"].append(wrap(result.phase_deg - result.unrounded_deg))
            errors[edges]["total"].append(wrap(result.phase_deg - grid_phase[chosen]))
    summary = {}
    for edges, kinds in errors.items():
        row = {}
        for kind, parts in kinds.items():
            magnitude = np.abs(np.concatenate(parts))
            row[kind] = (magnitude.max(), np.percentile(magnitude, PERCENTILE), np.sqrt(np.mean(magnitude**2)))
        summary[edges] = row
    return fnom, len(grid_f), summary


# ==============================================================================
# Count ranges and loop settling at the highest CCO frequency
# ==============================================================================

RANGE_FNOM   = 600.0      # MHz, with 40 MHz/mV at 5 mV the CCO reaches 800 MHz
RANGE_KVCO   = 40.0
RANGE_PHASES = (0.75, 28.125, 50.625, 73.125, 78.0)
RANGE_SEEDS  = 8
LONG_WINDOWS = 1024

# Ranges of the decoder's registers: signed 10-bit quarter differences,
# 13-bit window counts, sums of 13 + log2(N) bits, the 11-bit F_NOM word.
LIMITS = {
    "quarter count":  511,
    "window count":   4095,
    "sum of I":       (1 << 22) - 1,
    "sum of Qw":      (1 << 22) - 1,
    "F_NOM sum":      (1 << 22) - 1,
    "F_NOM word":     (1 << logic.FNOM_BITS) - 1,
}


def long_conversions(fnom, kvco, phase, seed_base, density=20.9):
    seeds = seed_base + np.arange(RANGE_SEEDS)
    noise = cco.NoiseRecord.white(density * 1e-9, NOISE_STEP, noise_duration(LONG_WINDOWS), seeds)
    start = np.array([np.random.default_rng((seed, 1)).random() for seed in seeds])
    oscillator = cco.Cco(fnom * 1e6, kvco * 1e9, phase, FRAME, delay=0.58e-9, hd3_db=-52.5,
                         noise=noise, start_phase=start)
    return logic.convert(oscillator.phase_at, np.full(RANGE_SEEDS, FRAME), windows=LONG_WINDOWS)


def window_counts(result):
    x = result.x
    quarters = np.stack([x[..., 1] - x[..., 0], x[..., 2] - x[..., 1],
                         x[..., 2] - x[..., 3], x[..., 3] - x[..., 4]], axis=-1)
    quarters = logic.wrap_signed(quarters, 10)
    in_phase = quarters[..., 0] + quarters[..., 1] - quarters[..., 2] - quarters[..., 3]
    quadrature = quarters[..., 0] - quarters[..., 1] - quarters[..., 2] + quarters[..., 3]
    return quarters, in_phase, quadrature


def count_ranges():
    largest = {name: 0 for name in LIMITS}
    for index, phase in enumerate(RANGE_PHASES):
        result = long_conversions(RANGE_FNOM, RANGE_KVCO, phase, 7000 + 100 * index)
        quarters, in_phase, quadrature = window_counts(result)
        found = {
            "quarter count": np.abs(quarters).max(),
            "window count":  max(np.abs(in_phase).max(), np.abs(quadrature).max()),
            "sum of I":      np.abs(result.sum_i).max(),
            "sum of Qw":     np.abs(result.sum_q).max(),
            "F_NOM sum":     np.abs(result.sum_f).max(),
            "F_NOM word":    result.fnom.max(),
        }
        for name, value in found.items():
            largest[name] = max(largest[name], int(value))

    # A +7 step stretches quarters 1 and 2 to 11.5 ticks, the longest the
    # sequencer makes; a CCO held at 800 MHz then gives the largest count.
    start = np.random.default_rng(5).random(4096)
    stretched = start + 800e6 * 11.5 * logic.T_REF
    stretched_count = int(np.max(logic.edge_count(stretched, 2) - logic.edge_count(start, 2)))
    return largest, stretched_count


def loop_settling():
    rows = []
    for fnom in (404.9, RANGE_FNOM):
        for index, phase in enumerate((0.75, 78.0)):
            result = long_conversions(fnom, RANGE_KVCO, phase, 9000 + 100 * index)
            codes = result.codes[:, 64:]
            starts = result.x[..., 0]
            excursion = np.abs(starts - 512).max()
            error = np.abs(wrap(result.phase_deg - phase)).max()
            rows.append((fnom, phase, sorted(set(codes.ravel().tolist())), int(excursion),
                         f"{starts.min()} to {starts.max()}", int(result.overrange.sum()), error))
    return rows


# ==============================================================================
# Document
# ==============================================================================

def heading(text):
    return f"{text}\n{'=' * len(text)}\n\n"


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), 90) + "\n\n"


def table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + str(row[0]))
        lines += [f"     - {value}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def main():
    sweep_rows = []
    for index, corner in enumerate(CORNERS):
        fnom, conversions, summary = sweep_corner(corner, 100000 * (index + 1))
        for edges in (1, 2):
            rounding, total = summary[edges]["rounding"], summary[edges]["total"]
            verdict = "within" if rounding[1] <= corner.line else "above"
            sweep_rows.append([corner.name, f"{corner.kvco:.1f}", f"{fnom[0]:.0f} to {fnom[-1]:.0f}",
                               f"{corner.density:.1f}", conversions,
                               "both" if edges == 2 else "rising",
                               f"{rounding[2]:.3f}", f"{rounding[1]:.3f}", f"{rounding[0]:.3f}",
                               f"{total[1]:.3f}", f"{total[0]:.3f}",
                               f"{corner.line:.2f}, {verdict}"])
    largest, stretched = count_ranges()
    settling = loop_settling()

    out = sys.stdout
    out.write(".. Generated by python3 -m model.rounding_sweep (make rounding-sweep);\n"
              "   not edited by hand.\n\n")
    out.write("=================================\n"
              "kimpad counter rounding, model\n"
              "=================================\n\n")
    out.write(heading("1 Rounding over F_NOM"))
    out.write(paragraph(
        f"Every figure here comes from the Python model (model/logic.py, model/cco.py), none from\n"
        f"a circuit simulation. Each conversion runs {WINDOWS} windows with its own seeded input\n"
        f"noise at the density of the gm_noise bench, the tuning bench's K_VCO, delay and HD3 of\n"
        f"the extracted core at that corner, and a random CCO phase at the start. F_NOM is swept\n"
        f"in steps of {FNOM_STEP / 1e6:.1f} MHz over three sigma of its mismatch spread, at\n"
        f"{', '.join(str(p) for p in PHASES)} deg with {SEEDS} seeds each. The rounding is the\n"
        f"decoded word less the unrounded phase of the same conversion, so it holds no delay,\n"
        f"distortion or noise of its own. The total error is the word against the input phase.\n"
        f"Rows with rising edges count as the counter did before both edges were counted."))
    out.write("The rounding of each corner is listed against its budget line in degrees.\n\n")
    out.write(table("Rounding and total error after 16 windows (model)",
                    ["Corner", "K_VCO (MHz/mV)", "F_NOM (MHz)", "Noise (nV/rtHz)", "Conversions",
                     "Edges", "Rounding rms", f"Rounding {PERCENTILE}%", "Rounding worst",
                     f"Total {PERCENTILE}%", "Total worst", "Line"], sweep_rows))

    out.write("\n" + heading("2 Count ranges at the highest CCO frequency"))
    out.write(paragraph(
        f"Both edges are counted. The model runs {LONG_WINDOWS}-window conversions at F_NOM\n"
        f"{RANGE_FNOM:.0f} MHz and {RANGE_KVCO:.0f} MHz/mV, where the CCO reaches 800 MHz, at\n"
        f"{', '.join(str(p) for p in RANGE_PHASES)} deg with {RANGE_SEEDS} seeds each. A quarter\n"
        f"stretched by the largest step (11.5 ticks) at a steady 800 MHz counts at most\n"
        f"{stretched} edges over 4096 start phases."))
    out.write("The largest magnitude of each count is compared with the range of its register.\n\n")
    range_rows = [[name, largest[name], limit, "yes" if largest[name] <= limit else "no"]
                  for name, limit in LIMITS.items()]
    range_rows.append(["quarter count, step of 7 at 800 MHz", stretched, LIMITS["quarter count"],
                       "yes" if stretched <= LIMITS["quarter count"] else "no"])
    out.write(table("Largest counts against their ranges (model)",
                    ["Count", "Largest", "Range", "Inside"], range_rows))

    out.write("\n" + heading("3 Loop settling with both edges"))
    out.write(paragraph(
        f"Counting both edges doubles the loop gain. The model runs {LONG_WINDOWS} windows at\n"
        f"{RANGE_KVCO:.0f} MHz/mV and the ends of the input range, {RANGE_SEEDS} seeds each. The\n"
        f"codes are those of windows 64 onwards, and the excursion is the largest distance of x0\n"
        f"from 512 over the whole conversion, with the least and largest x0 beside it."))
    out.write("The table lists the settled codes, the excursion and the decoded error.\n\n")
    settle_rows = [[f"{fnom:.1f}", phase, " ".join(str(c) for c in codes), excursion, span,
                    overrange, f"{error:.3f}"]
                   for fnom, phase, codes, excursion, span, overrange, error in settling]
    out.write(table("Loop settling at 40 MHz/mV over 1024 windows (model)",
                    ["F_NOM (MHz)", "Phase (deg)", "Codes", "Excursion of x0", "x0",
                     "Overranges", "Worst error (deg)"], settle_rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
