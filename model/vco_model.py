#!/usr/bin/env python3
# *****************************************************************************
# vco_model.py  behavioural model of the VCO and its band search
# *****************************************************************************
"""The tank is the coil's series L-R in parallel with the capacitance C seen across TP-TN:

    omega^2 = 1 / (L C) - (R / L)^2,        R = R27 (1 + TC_R (T - 27 C))

    C(code, VTUNE, VDD) = C_FIX + S + G S^2 + C_VDD (VDD - VDD0)
    S                   = sum_k b_k DC_k + A1 (VTUNE - 0.6) + A2 (VTUNE - 0.6)^2

C_FIX holds the fixed MIM, the pair, the buffer, the varactor at 0.6 V, the bank's off
branches and the wiring at code 0000; DC_k is bit k's on-minus-off capacitance there, and S is
the capacitance switched in by the bank and the varactor. G < 0: as S lowers the frequency,
the coil's parallel loss resistance and so the swing fall, and the large-signal capacitance of
the pair, the varactor and the bank's off junctions falls with them, so each added unit counts
for less (at 4.5 GHz about 12 % less than at 5.3 GHz). The core current is the replica's
300 uA times the mirror ratio that the replica loop holds: I_CORE = M I_REF.

A parameter set belongs to one corner (process, passives and temperature). Temperature enters
through the coil's copper (R, and so omega), and between fitted corners through a linear
term in each capacitance (interpolate)."""

import math
from dataclasses import asdict, dataclass, fields, replace

# ---------------------------------------------------------------- coil (spice/coil.spice)
L_HALF  = 0.6667e-9                 # each half, H
K_COIL  = 0.5                       # coupling of the halves
L_DIFF  = 2 * L_HALF * (1 + K_COIL) # 2.0 nH across TP-TN
R27     = 2 * 2.566                 # series R of both halves at 27 C, ohm
TC_R    = 3.8e-3                    # TopMetal2, 1/K

# ---------------------------------------------------------------- calibration arithmetic
T_COUNT_S = 32 * 20e-9 / 16         # 32 REFCLK cycles of f_LO / 16: count = f x 40 ns
TARGET    = 196                     # round(4.900 GHz x 40 ns)
COUNT_MAX = 255                     # 8-bit counter, saturating
I_REF     = 300e-6


@dataclass(frozen=True)
class Params:
    temp: float      # C
    vdd0: float      # V, the supply of the fit
    c_fix: float     # F
    g: float         # 1/F, compression of the switched capacitance
    dc0: float       # F, bit 0 on minus off
    dc1: float
    dc2: float
    dc3: float
    a1: float        # F/V
    a2: float        # F/V^2
    c_vdd: float     # F/V
    m_core: float    # core current / I_REF

    def as_dict(self):
        return asdict(self)

    @classmethod
    def from_dict(cls, d):
        return cls(**{f.name: float(d[f.name]) for f in fields(cls)})


def coil_r(temp):
    return R27 * (1 + TC_R * (temp - 27.0))


def capacitance(p, code, vtune=0.6, vdd=None):
    if not 0 <= code <= 15:
        raise ValueError(f"band code {code} outside 0-15")
    vdd = p.vdd0 if vdd is None else vdd
    return p.c_fix + compressed(p, switched(p, code, vtune)) + p.c_vdd * (vdd - p.vdd0)


def switched(p, code, vtune=0.6):
    """S: the bank's and the varactor's capacitance against code 0000 at 0.6 V."""
    bank = sum(dc * ((code >> k) & 1) for k, dc in enumerate((p.dc0, p.dc1, p.dc2, p.dc3)))
    x = vtune - 0.6
    return bank + p.a1 * x + p.a2 * x * x


def compressed(p, s):
    return s + p.g * s * s


def uncompressed(p, c_added):
    """S whose compressed value is c_added (the inverse of compressed)."""
    if p.g == 0:
        return c_added
    disc = 1 + 4 * p.g * c_added
    if disc < 0:
        raise ValueError("capacitance beyond the compression term's range")
    return (-1 + math.sqrt(disc)) / (2 * p.g)


def freq_from_c(c, temp):
    w2 = 1.0 / (L_DIFF * c) - (coil_r(temp) / L_DIFF) ** 2
    if w2 <= 0:
        raise ValueError("no resonance: the coil's loss exceeds its reactance")
    return math.sqrt(w2) / (2 * math.pi)


def c_from_freq(f_hz, temp):
    """The capacitance that resonates the coil at f_hz (the inverse of freq_from_c)."""
    w = 2 * math.pi * f_hz
    return 1.0 / (L_DIFF * (w * w + (coil_r(temp) / L_DIFF) ** 2))


def freq(p, code, vtune=0.6, vdd=None):
    """f_LO in Hz."""
    return freq_from_c(capacitance(p, code, vtune, vdd), p.temp)


def icore(p):
    return p.m_core * I_REF


def interpolate(pa, pb, temp):
    """Parameters at temp from two fits of one process at two temperatures, linear in T."""
    if pa.temp == pb.temp:
        raise ValueError("interpolation needs two temperatures")
    w = (temp - pa.temp) / (pb.temp - pa.temp)
    mixed = {f.name: getattr(pa, f.name) + w * (getattr(pb, f.name) - getattr(pa, f.name))
             for f in fields(Params)}
    mixed["temp"] = temp
    return Params(**mixed)


# ---------------------------------------------------------------- band search
def count(f_hz):
    """The counter's reading: round(f x 40 ns), saturating at 255."""
    return min(COUNT_MAX, int(math.floor(f_hz * T_COUNT_S + 0.5)))


def search(counts):
    """The band search of rtl/vco_cal.sv on a table of 16 counts (index = code): SAR from 1000,
    a bit kept when its count is above TARGET; then c against c+1, the nearer count wins and a
    tie keeps c. Returns (code, its count, [(code, count) of each window])."""
    code_c, windows = 0, []
    for k in (3, 2, 1, 0):
        trial = code_c | (1 << k)
        n = counts[trial]
        windows.append((trial, n))
        if n > TARGET:
            code_c = trial
    if code_c == 15:
        return code_c, counts[15], windows
    n_c, n_c1 = counts[code_c], counts[code_c + 1]
    seen = {c for c, _ in windows}
    for c in (code_c, code_c + 1):
        if c not in seen:
            windows.append((c, counts[c]))
    if abs(n_c1 - TARGET) < abs(n_c - TARGET):
        return code_c + 1, n_c1, windows
    return code_c, n_c, windows


def calibrate(p, vtune=0.6, vdd=None):
    """The model's search at its corner: (code, count, f_hz at that code)."""
    counts = [count(freq(p, c, vtune, vdd)) for c in range(16)]
    code, n, _ = search(counts)
    return code, n, freq(p, code, vtune, vdd)


def with_temp(p, temp):
    """The same capacitances at another temperature (the coil's R alone moves)."""
    return replace(p, temp=temp)
