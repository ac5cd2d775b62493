# ------------------------------------------------------------------------------
# reference.py  --  counter quantization noise of the reference case
# ------------------------------------------------------------------------------
"""python3 -m model.reference prints noise_mdeg for the case of Analysis and Design of
VCO-Based Phase-Domain Sigma-Delta Modulators, Section III (the model_reference bench)."""

import math
import sys

import numpy as np

from model import cco, logic
from model.params import write_figures

# ==============================================================================
# Reference case
# ==============================================================================

DEVIATION      = 70e6         # K_VCO V_A, Hz
AMPLITUDE      = 5e-3         # V_A, V peak
WINDOWS        = 1024         # OSR
COUNTER_BITS   = 8
QUANTIZER_BITS = 3
EDGES          = 1            # the paper's counter takes one edge a cycle
CONVERSIONS    = 256
SEED           = 20170501
FRAME          = 0.2e-6
NOISE_STEP     = 1e-9

# The decimator reads every quarter as a signed 8-bit difference, which holds
# 127 counts, and the paper's 600 MHz gives 128 a quarter. F_NOM is therefore
# drawn from 300 to 500 MHz, which also averages the rounding over F_NOM.
FNOM_RANGE = (300e6, 500e6)
PHASE_RANGE = (5.0, 75.0)

# Input noise dithers the rounding as the paper's thermal noise does, about
# 0.26 CCO cycles rms a half window. Its own share stays out of noise_mdeg,
# which compares the word with the unrounded phase of the same conversion.
NOISE_DENSITY = 40e-9


def formula_mdeg():
    """Equations 12 and 6: (pi F_IN / (K_VCO V_A)) / sqrt(6 OSR) rad."""
    return math.degrees(math.pi * logic.F_IN / DEVIATION / math.sqrt(6 * WINDOWS)) * 1e3


def run(conversions=CONVERSIONS, seed=SEED):
    random = np.random.default_rng(seed)
    fnom = random.uniform(*FNOM_RANGE, conversions)
    phase = random.uniform(*PHASE_RANGE, conversions)
    start = random.random(conversions)
    duration = FRAME + (logic.FIRST_TICK + (WINDOWS + 1) * (logic.TICKS + 7)) * logic.T_REF
    noise = cco.NoiseRecord.white(NOISE_DENSITY, NOISE_STEP, duration, seed + np.arange(conversions))
    oscillator = cco.Cco(fnom, DEVIATION / AMPLITUDE, phase, FRAME, amplitude=AMPLITUDE,
                         noise=noise, start_phase=start)
    result = logic.convert(oscillator.phase_at, np.full(conversions, FRAME), windows=WINDOWS,
                           edges=EDGES, counter_bits=COUNTER_BITS, quantizer_bits=QUANTIZER_BITS,
                           delay=0)
    rounding = (result.phase_deg - result.unrounded_deg + 180) % 360 - 180
    dither = (result.unrounded_deg - phase + 180) % 360 - 180
    return {
        "noise_mdeg": 1e3 * math.sqrt(np.mean(rounding**2)),
        "formula_mdeg": formula_mdeg(),
        "dither_mdeg": 1e3 * float(np.std(dither)),
        "conversions": conversions,
        "overranges": int(result.overrange.sum()),
    }


def main():
    figures = run()
    if not all(math.isfinite(value) for value in figures.values()):
        print("model_reference: a figure is not finite", file=sys.stderr)
        return 1
    if figures["overranges"]:
        print(f"model_reference: {figures['overranges']} conversions overranged", file=sys.stderr)
        return 1
    write_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
