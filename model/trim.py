# Trim residual of the offset search
"""Offset left after the successive-approximation trim, over fixed-seed draws of the parts.

The search follows rtl/trim_sar.sv: it starts from code 32, sets each bit from bit 5 down
as a trial, and keeps it when at least 4 of 7 decisions read OUTP above OUTN. A higher
code lowers OUTP - OUTN. The output offset at code c is the untrimmed offset (at code 32)
plus the DAC's own transfer L(c) - L(32), taken from a transistor simulation of the DAC and
the post-amplifier. A decision reads 1 when the output offset, less the comparator's own
offset, plus the decision noise, is above zero.
"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
CODES = 64
RESET_CODE = 32
VOTES = 7
MAJORITY = VOTES // 2 + 1
LIMIT_MV = 8.0


def filter_noise_mv(capacitance, temp_c):
    """Differential kT/C noise of the two filter capacitors, in mV rms."""
    return math.sqrt(2 * BOLTZMANN * (temp_c + 273.15) / capacitance) * 1e3


def search(offset_at, comparator_offset, noise_sigma, rng):
    """Run one search and return its code.

    offset_at(code) gives the output offset in mV at a code, comparator_offset is the
    comparator's own offset in mV, and noise_sigma the rms noise of one decision in mV.
    """
    code = 0
    for bit in range(5, -1, -1):
        trial = code | (1 << bit)
        level = offset_at(trial) - comparator_offset
        ones = int(np.sum(level + rng.normal(0.0, noise_sigma, VOTES) > 0)) if noise_sigma > 0 else VOTES * (level > 0)
        if ones >= MAJORITY:
            code = trial
    return code


def draw(untrimmed_sigma, comparator_sigma, noise_sigma, dac_curves, count, seed):
    """Trim COUNT parts twice each and return their trimmed offsets and both codes.

    dac_curves holds the output (mV) of each simulated DAC at every code; part k uses
    curve k modulo their number. The offsets of each part are drawn once, so the two
    searches differ only by their decision noise.
    """
    rng = np.random.default_rng(seed)
    untrimmed = rng.normal(0.0, untrimmed_sigma, count)
    comparator = rng.normal(0.0, comparator_sigma, count)
    trimmed = np.empty(count)
    codes = np.empty((count, 2), dtype=int)
    for part in range(count):
        curve = dac_curves[part % len(dac_curves)]

        def offset_at(code, curve=curve, base=untrimmed[part]):
            return base + curve[code] - curve[RESET_CODE]

        first = search(offset_at, comparator[part], noise_sigma, rng)
        second = search(offset_at, comparator[part], noise_sigma, rng)
        codes[part] = first, second
        trimmed[part] = offset_at(first)
    return untrimmed, trimmed, codes


def summary(untrimmed, trimmed, codes):
    """Figures of a set of draws: spreads, the worst, the share over the limit, disagreement."""
    magnitude = np.abs(trimmed)
    return {
        "parts": len(trimmed),
        "untrimmed_sigma_mv": float(np.std(untrimmed)),
        "trimmed_mean_mv": float(np.mean(trimmed)),
        "trimmed_sigma_mv": float(np.std(trimmed)),
        "trimmed_p99_mv": float(np.percentile(magnitude, 99)),
        "trimmed_max_mv": float(np.max(magnitude)),
        "share_over_limit": float(np.mean(magnitude > LIMIT_MV)),
        "share_disagreeing": float(np.mean(codes[:, 0] != codes[:, 1])),
        "share_at_range_end": float(np.mean((codes[:, 0] == 0) | (codes[:, 0] == CODES - 1))),
    }
