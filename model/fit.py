#!/usr/bin/env python3
# *****************************************************************************
# fit.py  model parameters from block runs, and their comparison
# *****************************************************************************
"""Block runs at vco_tank level, one corner each. A bank bit turning off charges its A/BN nodes
from VBIAS and leaves a drift of several MHz for tens of ns, while a bit turning on settles
within ~18 ns; so every run is a chain of codes in which bits only turn on, each chain starting from
the operating point with EN high and the 1 mV kick."""

from dataclasses import replace

import numpy as np

from model import measure
from model.blockrun import Segment, run_chain
from model.vco_model import (I_REF, Params, c_from_freq, compressed, freq, uncompressed)

# ---------------------------------------------------------------- segment timing (ns)
# A bit turning on discharges its A/BN nodes from VBIAS to 0 V through the 20 kohm pulls
# (tau ~5 ns), and the amplitude and frequency follow: 18 ns leave ~0.005 %.
FIRST_SETTLE  = 24.0    # start-up from the kick, and the ladder's settling
BIT_SETTLE    = 18.0    # after a bit turns on
MEASURE       = 4.0     # ~20 cycles


def chain(codes, vtune=0.6, dvdd=0.0):
    segs = [Segment(codes[0], vtune, dvdd, FIRST_SETTLE, MEASURE)]
    segs += [Segment(c, vtune, dvdd, BIT_SETTLE, MEASURE) for c in codes[1:]]
    return segs


# ---------------------------------------------------------------- fit runs
# The bank, bits added from the MSB and from the LSB in two chains (eight codes for the six
# bank parameters, least squares; no comparison chain repeats either); then code 1111
# at the tuning voltage's two ends and at the supply 60 mV up, each its own run from its own
# operating point (a tuning step inside a run settles through the varactor's gate bias for
# tens of ns). Top's fit is the two bank chains alone, the same decks, so the same bank
# parameters and the same code at 0.6 V and the corner's supply.
FIT_BANK = [chain([0b0000, 0b1000, 0b1100, 0b1110, 0b1111]),
            chain([0b0001, 0b0011, 0b0111])]
FIT_TUNE = [chain([0b1111], vtune=0.2), chain([0b1111], vtune=1.0),
            chain([0b1111], dvdd=0.06)]

# ---------------------------------------------------------------- comparison runs
# All 16 codes at 0.6 V in six chains of bits turning on (the width of the 4-bit lattice),
# and code 0111 at two tuning voltages between the fitted ones.
COMPARE = [chain([0b0000, 0b0001, 0b0011, 0b0111, 0b1111]),
           chain([0b0010, 0b0110, 0b1110]),
           chain([0b0100, 0b0101, 0b1101]),
           chain([0b1000, 0b1001, 0b1011]),
           chain([0b1010]),
           chain([0b1100]),
           chain([0b0111], vtune=0.4),
           chain([0b0111], vtune=0.8)]


class FitError(RuntimeError):
    pass


def solve(readings, temp, vdd):
    """Parameters from the fit's readings: the bank by least squares over its codes at 0.6 V
    (Gauss-Newton on C_FIX, DC_0..3 and G), then the varactor and the supply exactly."""
    first = {}
    for r in readings:
        key = (r.segment.code, round(r.segment.vtune, 3), round(r.segment.dvdd, 3))
        first.setdefault(key, c_from_freq(r.f_hz, temp))
    bank = {code: c for (code, vt, dv), c in first.items() if vt == 0.6 and dv == 0.0}
    if 0 not in bank or 15 not in bank or len(bank) < 7:
        raise FitError(f"fit covers bank codes {sorted(bank)}: 0000, 1111 and 7 codes needed")

    # C = C_FIX + S + G S^2, S = b . DC, solved in fF; starting from no compression
    codes = sorted(bank)
    bits = np.array([[(c >> k) & 1 for k in range(4)] for c in codes], dtype=float)
    target = np.array([bank[c] * 1e15 for c in codes])
    x = np.linalg.lstsq(np.column_stack([np.ones(len(codes)), bits]), target, rcond=None)[0]
    x = np.append(x, 0.0)
    for _ in range(30):
        s = bits @ x[1:5]
        residual = x[0] + s + x[5] * s * s - target
        jacobian = np.column_stack([np.ones(len(codes)), bits * (1 + 2 * x[5] * s)[:, None], s * s])
        step = np.linalg.lstsq(jacobian, -residual, rcond=None)[0]
        x = x + step
        if np.max(np.abs(step[:5])) < 1e-6:
            break
    else:
        raise FitError("the bank fit did not converge in 30 steps")
    c_fix, dc0, dc1, dc2, dc3 = (float(v) * 1e-15 for v in x[:5])
    g = float(x[5]) * 1e15

    params = Params(temp=temp, vdd0=vdd, c_fix=c_fix, g=g, dc0=dc0, dc1=dc1, dc2=dc2,
                    dc3=dc3, a1=0.0, a2=0.0, c_vdd=0.0, m_core=0.0)

    # varactor: S at code 1111 at x = -0.4 and +0.4 against the bank's own S there
    s15 = dc0 + dc1 + dc2 + dc3
    lo, hi = first.get((15, 0.2, 0.0)), first.get((15, 1.0, 0.0))
    a1 = a2 = c_vdd = 0.0
    if lo is not None and hi is not None:
        s_lo = uncompressed(params, lo - c_fix) - s15
        s_hi = uncompressed(params, hi - c_fix) - s15
        a1 = (s_hi - s_lo) / 0.8
        a2 = (s_hi + s_lo) / 0.32
    if (15, 0.6, 0.06) in first:
        c_vdd = (first[(15, 0.6, 0.06)] - (c_fix + compressed(params, s15))) / 0.06

    at_06 = [r for r in readings if abs(r.segment.vtune - 0.6) < 1e-9 and r.segment.dvdd == 0]
    m_core = sum(r.icore_a for r in at_06) / len(at_06) / I_REF
    return replace(params, a1=a1, a2=a2, c_vdd=c_vdd, m_core=m_core)


def fit(folder, temp, vdd, bank_only=False):
    """Runs the fit's block runs at the corner; returns (params, readings, cpu_s)."""
    readings, cpu = [], 0.0
    for k, segs in enumerate(FIT_BANK if bank_only else FIT_BANK + FIT_TUNE):
        got, seconds = run_chain(folder, f"fit{k}", segs, vdd, rtune=50)
        readings += got
        cpu += seconds
    return solve(readings, temp, vdd), readings, cpu


def compare(folder, params, vdd):
    """The comparison chains; returns (rows, cpu_s), one row a reading:
    (code, vtune, f_transistors, f_model, err_pct, icore_transistors)."""
    rows, cpu = [], 0.0
    for k, segs in enumerate(COMPARE):
        # through the whole-IP deck's 1 kohm loop filter (the fit's runs through 50 ohm)
        readings, seconds = run_chain(folder, f"compare{k}", segs, vdd, 1e3)
        cpu += seconds
        for r in readings:
            f_model = freq(params, r.segment.code, r.segment.vtune)
            rows.append((r.segment.code, r.segment.vtune, r.f_hz, f_model,
                         measure.pct_error(f_model, r.f_hz), r.icore_a))
    codes = {row[0] for row in rows if abs(row[1] - 0.6) < 1e-9}
    if codes != set(range(16)):
        raise FitError(f"comparison covers codes {sorted(codes)}, not all 16")
    return rows, cpu
