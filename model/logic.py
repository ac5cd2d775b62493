# ------------------------------------------------------------------------------
# logic.py  --  bit-true model of the kimpad counter logic
# ------------------------------------------------------------------------------
"""convert(phase_at, frame_edge, windows=16, edges=2, ...) runs a conversion on a CCO phase
phase_at(times) in cycles and returns a Conversion. frame_edge (s) is the clk_ref rising edge of
tick 0; as a 1-D array it runs a batch, and phase_at then gets one time per conversion."""

import math
from dataclasses import dataclass

import numpy as np

# ==============================================================================
# Constants of the logic
# ==============================================================================

F_REF        = 37.44e6
T_REF        = 1 / F_REF
TICKS        = 32                   # reference ticks per window
F_IN         = F_REF / TICKS
TICK_DEG     = 360 / TICKS          # one DAC step, s
FIRST_TICK   = 4                    # window 0 starts at the tick of the reset code
ANGLE_BITS   = 21                   # decoder angles in 2^-21 turn
PHASE_BITS   = 17
FNOM_BITS    = 11
CORDIC_WIDTH = 26
MAX_WINDOWS  = 1024

# Mean control-path delay of the three corners, in 2^-21 turn (0.655 ns).
DELAY = 1608

# atan(2^-i) in 2^-21 turn
ARCTAN = (262144, 154753, 81767, 41506, 20834, 10427, 5215, 2608, 1304, 652,
          326, 163, 81, 41, 20, 10, 5, 3, 1, 1)

# B[d] for code steps d = -7 .. 7, in 2^-10
STRETCH_WEIGHT = np.array([-571, -446, -342, -254, -178, -112, -53, 0,
                           48, 92, 132, 170, 205, 238, 270], dtype=np.int64)
STRETCH_SHIFT = 10

# Quarter boundaries of a window in half ticks: base and multiple of the step d
BOUNDARY_BASE = np.array([0, 16, 32, 48, 64], dtype=np.int64)
BOUNDARY_STEP = np.array([0, 0, 1, 1, 2], dtype=np.int64)


def stretch_weight(step):
    """Exact weight sin(e) / (1 + sin(e) + cos(e)) of a window stretched by step codes."""
    angle = np.asarray(step) * math.pi / TICKS
    return np.sin(angle) / (1 + np.sin(angle) + np.cos(angle))


def word_to_deg(word):
    return np.asarray(word) * 360.0 / (1 << PHASE_BITS)


# ==============================================================================
# Result
# ==============================================================================

@dataclass
class Conversion:
    """One conversion, or a batch with the conversion as the leading axis.

    codes holds c_0 .. c_N, x the samples x0 .. x4 of every window, times and
    phi the boundary times (s) and the CCO phase (cycles) there.
    """
    phase_word:    object
    phase_deg:     object
    unrounded_deg: object
    codes:         np.ndarray
    x:             np.ndarray
    times:         np.ndarray
    phi:           np.ndarray
    sum_i:         object
    sum_q:         object
    sum_f:         object
    sum_c:         object
    fnom:          object
    overrange:     object


# ==============================================================================
# Counter
# ==============================================================================

def edge_count(phi, edges):
    """CCO edges counted up to phase phi: rising at whole cycles, falling half way."""
    rising = np.floor(phi).astype(np.int64)
    if edges == 1:
        return rising
    return rising + np.floor(phi - 0.5).astype(np.int64)


def wrap_signed(value, bits):
    """Two's complement value of the low bits, as a register of that width holds it."""
    half = 1 << (bits - 1)
    return ((value + half) & ((1 << bits) - 1)) - half


# ==============================================================================
# Decoder
# ==============================================================================

def cordic(sum_q, sum_i):
    """Angle of (sum_q, sum_i) in 2^-21 turn, the decoder's vectoring CORDIC."""
    width = CORDIC_WIDTH
    x = wrap_signed(np.asarray(sum_q, dtype=np.int64), width)
    y = wrap_signed(np.asarray(sum_i, dtype=np.int64), width)

    # half turn for a negative x
    negative = x < 0
    x = np.where(negative, wrap_signed(-x, width), x)
    y = np.where(negative, wrap_signed(-y, width), y)
    z = np.where(negative, 1 << (ANGLE_BITS - 1), 0).astype(np.int64)

    # Both operands are shifted up until one of them leaves the range that
    # the sixth bit from the top bounds.
    limit = 1 << (width - 6)
    for _ in range(width):
        fits = (x >= -limit) & (x < limit) & (y >= -limit) & (y < limit)
        grow = fits & ~((x == 0) & (y == 0))
        if not grow.any():
            break
        x = np.where(grow, wrap_signed(x << 1, width), x)
        y = np.where(grow, wrap_signed(y << 1, width), y)

    # rotations
    for index, arctan in enumerate(ARCTAN):
        shifted_x = x >> index
        shifted_y = y >> index
        down = y < 0
        x, y = (wrap_signed(np.where(down, x - shifted_y, x + shifted_y), width),
                wrap_signed(np.where(down, y + shifted_x, y - shifted_x), width))
        z = np.where(down, z - arctan, z + arctan) & ((1 << ANGLE_BITS) - 1)
    return z


def phase_word(sum_c, angle, windows, delay=DELAY):
    log_windows = int(windows).bit_length() - 1
    total = (np.asarray(sum_c, dtype=np.int64) << (15 - log_windows)) + angle - delay + 8
    return (total >> 4) & ((1 << PHASE_BITS) - 1)


def fnom_word(sum_f, windows):
    log_windows = int(windows).bit_length() - 1
    value = (np.asarray(sum_f, dtype=np.int64) + windows // 2) >> log_windows
    return np.clip(value, 0, (1 << FNOM_BITS) - 1)


# ==============================================================================
# Conversion
# ==============================================================================

def convert(phase_at, frame_edge, windows=16, edges=2, counter_bits=10, quantizer_bits=3,
            delay=DELAY):
    if windows < 1 or windows > MAX_WINDOWS or windows & (windows - 1):
        raise ValueError(f"windows must be a power of two up to {MAX_WINDOWS}, not {windows}")
    if edges not in (1, 2):
        raise ValueError(f"edges must be 1 or 2, not {edges}")
    if not 1 <= quantizer_bits <= 3 or counter_bits <= quantizer_bits:
        raise ValueError("the quantizer takes 1 to 3 top bits of a wider counter")

    single = np.ndim(frame_edge) == 0
    frame = np.atleast_1d(np.asarray(frame_edge, dtype=float))
    count = len(frame)
    modulus = 1 << counter_bits
    code_shift = counter_bits - quantizer_bits

    codes = np.empty((count, windows + 1), dtype=np.int64)
    x = np.empty((count, windows, 5), dtype=np.int64)
    times = np.empty((count, windows, 5))
    phi = np.empty((count, windows, 5))
    sum_i = np.zeros(count, dtype=np.int64)
    sum_q = np.zeros(count, dtype=np.int64)
    sum_f = np.zeros(count, dtype=np.int64)
    sum_c = np.zeros(count, dtype=np.int64)
    overrange = np.zeros(count, dtype=bool)

    # Window 0 starts at tick 4 with the counter at mid-scale.
    start = np.full(count, 2 * FIRST_TICK, dtype=np.int64)
    sample = np.full(count, modulus // 2, dtype=np.int64)
    codes[:, 0] = 1 << (quantizer_bits - 1)
    phase_start = np.asarray(phase_at(frame + start * (T_REF / 2)), dtype=float)
    edges_start = edge_count(phase_start, edges)

    for k in range(windows):
        code = codes[:, k]
        code_next = sample >> code_shift
        step = code_next - code
        codes[:, k + 1] = code_next

        # boundaries B0 .. B4 and the edges counted up to each
        halves = start[:, None] + BOUNDARY_BASE + step[:, None] * BOUNDARY_STEP
        times[:, k] = frame[:, None] + halves * (T_REF / 2)
        phi[:, k, 0] = phase_start
        counted = [edges_start]
        for j in range(1, 5):
            phi[:, k, j] = phase_at(times[:, k, j])
            counted.append(edge_count(phi[:, k, j], edges))

        # counter samples, up in quarters 0 and 1
        x[:, k, 0] = sample
        x[:, k, 1] = (sample + counted[1] - counted[0]) % modulus
        x[:, k, 2] = (x[:, k, 1] + counted[2] - counted[1]) % modulus
        x[:, k, 3] = (x[:, k, 2] - counted[3] + counted[2]) % modulus
        x[:, k, 4] = (x[:, k, 3] - counted[4] + counted[3]) % modulus

        # decimator, differences read as signed
        q0 = wrap_signed(x[:, k, 1] - x[:, k, 0], counter_bits)
        q1 = wrap_signed(x[:, k, 2] - x[:, k, 1], counter_bits)
        q2 = wrap_signed(x[:, k, 2] - x[:, k, 3], counter_bits)
        q3 = wrap_signed(x[:, k, 3] - x[:, k, 4], counter_bits)
        in_phase = q0 + q1 - q2 - q3
        quadrature = q0 - q1 - q2 + q3
        weight = STRETCH_WEIGHT[step + 7]
        weighted = quadrature + ((weight * (in_phase - quadrature) + (1 << (STRETCH_SHIFT - 1)))
                                 >> STRETCH_SHIFT)
        landing = sample + in_phase
        overrange |= (landing < 0) | (landing >= modulus)

        sum_i += in_phase
        sum_q += weighted
        sum_f += q0 + q2
        sum_c += code + code_next

        start = halves[:, 4]
        sample = x[:, k, 4]
        phase_start = phi[:, k, 4]
        edges_start = counted[4]

    word = phase_word(sum_c, cordic(sum_q, sum_i), windows, delay)
    result = Conversion(
        phase_word=word,
        phase_deg=word_to_deg(word),
        unrounded_deg=unrounded(phi, codes, windows, edges, delay),
        codes=codes, x=x, times=times, phi=phi,
        sum_i=sum_i, sum_q=sum_q, sum_f=sum_f, sum_c=sum_c,
        fnom=fnom_word(sum_f, windows),
        overrange=overrange,
    )
    return _first(result) if single else result


def unrounded(phi, codes, windows, edges=2, delay=DELAY):
    """The same decode in real arithmetic from the CCO phase at the boundaries (degrees)."""
    span = edges * np.diff(phi, axis=-1)
    q0, q1 = span[..., 0], span[..., 1]
    q2, q3 = span[..., 2], span[..., 3]
    in_phase = q0 + q1 - q2 - q3
    quadrature = q0 - q1 - q2 + q3
    step = codes[..., 1:] - codes[..., :-1]
    weighted = quadrature + stretch_weight(step) * (in_phase - quadrature)
    sum_c = codes[..., 1:].sum(axis=-1) + codes[..., :-1].sum(axis=-1)
    angle = np.degrees(np.arctan2(in_phase.sum(axis=-1), weighted.sum(axis=-1)))
    degrees = TICK_DEG * sum_c / (2 * windows) + angle - delay * 360.0 / (1 << ANGLE_BITS)
    return np.mod(degrees, 360.0)


def _first(result):
    values = {}
    for name, value in result.__dict__.items():
        item = value[0]
        values[name] = item.item() if np.ndim(item) == 0 else item
    return Conversion(**values)
