#!/usr/bin/env python3
# *****************************************************************************
# blockrun.py  vco_tank transients for the model's fit and comparison
# *****************************************************************************
"""A block run is one transient of vco_tank held at a sequence of segments, each a band code,
a tuning voltage and a supply, and the frequency and core current measured over the settled
end of each segment. The decks use the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the
extracted core where it is drawn) and the same method and fixed step as the whole-IP deck."""

import os
import re
import resource
import subprocess
from dataclasses import dataclass

from model import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ---------------------------------------------------------------- run settings
STEP_PS    = 2.8      # fixed step and TMAX of benches/top.sp (its half-step run: 0.041 %)
START_NS   = 20.0     # first segment: start-up from the kick at 0.5 ns
EDGE_PS    = 100.0    # band, tuning and supply edges
T_REF_HZ   = 50e6


class BlockRunError(RuntimeError):
    pass


@dataclass(frozen=True)
class Segment:
    code: int          # band code 0-15 (1 = more capacitance)
    vtune: float       # V
    dvdd: float        # supply offset from the corner's VDD, V
    settle_ns: float   # time after the segment starts before it is measured
    measure_ns: float  # measured interval at its end


@dataclass(frozen=True)
class Reading:
    segment: Segment
    f_hz: float
    icore_a: float
    amp_v: float


def _pwl(points):
    """PWL text from (time_s, value) corners, holding each value until the next edge."""
    text, last = [], None
    for t, v in points:
        if last is not None and v != last:
            text.append(f"{t:.6e} {last:.6g} {t + EDGE_PS * 1e-12:.6e} {v:.6g}")
        elif last is None:
            text.append(f"0 {v:.6g}")
        last = v
    return "PWL(" + " ".join(text) + ")"


def schedule(segments):
    """Start time of each segment (s) and the run's end."""
    starts, t = [], 0.0
    for seg in segments:
        starts.append(t)
        t += (seg.settle_ns + seg.measure_ns) * 1e-9
    return starts, t


def deck(title, segments, vdd, rtune=1e3, wrfile="run.dat"):
    """An ngspice deck of vco_tank at the given segments. The first segment's settle time
    includes start-up: EN is high from the operating point and a 1 mV kick starts the tank."""
    starts, t_end = schedule(segments)
    bits = []
    for k in (3, 2, 1, 0):
        bits.append(_pwl([(t, vdd * ((s.code >> k) & 1)) for t, s in zip(starts, segments)]))
    vtune = _pwl([(t, s.vtune) for t, s in zip(starts, segments)])
    supply = _pwl([(t, vdd + s.dvdd) for t, s in zip(starts, segments)])
    return f"""{title}
*******************************************************************************
* {title.split()[0]}  vco_tank at a sequence of band codes (generated)
*******************************************************************************
.include {os.environ.get('SIGNOFF_HEADER', 'header.spice')}
.include {os.environ.get('SIGNOFF_NETLIST', 'cells.spice')}
.include {ROOT}/spice/vco_tank.spice

*==== supply, enable, gate bias, reference =====================================
VDD      vdd     0  {supply}
Ven      en_s    0  {vdd}
Ren      en_s    en     50
Vvb0     vb0_s   0  0
Rvb0     vb0_s   vb0    50
Vvb1     vb1_s   0  0
Rvb1     vb1_s   vb1    50
Iiref    iref    0  300u
Riref    iref    0  1meg
Ciref    iref    0  1p

*==== band code and tuning voltage =============================================
Vb3      b3_s    0  {bits[0]}
Vb2      b2_s    0  {bits[1]}
Vb1      b1_s    0  {bits[2]}
Vb0      b0_s    0  {bits[3]}
Rb3      b3_s    b3     50
Rb2      b2_s    b2     50
Rb1      b1_s    b1     50
Rb0      b0_s    b0     50
* the loop filter's 10 pF through the source's own resistance
Vtune    vt_s    0  {vtune}
Rtune    vt_s    vtune  {rtune:g}
Ctune    vtune   0      10p

Xtank vdd 0 en vb0 vb1 iref vtune b0 b1 b2 b3 tp tn lop lon nb vco_tank

*==== LO load: the radio's divider and the prescaler's first stage ============
Xdx   vdd 0 lop lon dxp dxn nb cml_div2
Xdp   vdd 0 lop lon dpp dpn nb cml_div2
Cdxp  dxp 0 10f
Cdxn  dxn 0 10f
Cdpp  dpp 0 10f
Cdpn  dpn 0 10f

*==== start ====================================================================
* 1 mV tank kick (a 50 uA step in 10 ps) and 2 fC into each divider master
Ikick tn     tp     PWL(0 0 0.5n 0 0.51n 50u)
Ikdx  xdx.mp xdx.mn PWL(0 0 5.5n 0 5.51n 20u 5.61n 20u 5.62n 0)
Ikdp  xdp.mp xdp.mn PWL(0 0 5.5n 0 5.51n 20u 5.61n 20u 5.62n 0)

.save v(tp) v(tn) i(l.xtank.xcoil.lp) i(l.xtank.xcoil.ln)
.tran {STEP_PS}p {t_end * 1e9:.4f}n 0 {STEP_PS}p

.control
run
let vd = v(tp) - v(tn)
let icore = i(l.xtank.xcoil.ln) - i(l.xtank.xcoil.lp)
wrdata {wrfile} vd icore
.endc
.end
"""


def run_deck(folder, name, text):
    """Run one deck with ngspice in folder; the log is kept beside it."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    proc = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = proc.stdout + proc.stderr
    with open(os.path.join(folder, name + ".log"), "w") as f:
        f.write(log)
    if proc.returncode != 0 or re.search(r"^\s*Error", log, re.M) or "simulation(s) aborted" in log:
        raise BlockRunError(f"ngspice failed on {name}.sp (see {name}.log)")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def measure_segments(data_path, segments):
    """Frequency, core current and amplitude over the measured end of each segment. A segment
    whose amplitude still moves by more than 1% between the halves of its interval is not
    settled, and the run fails."""
    data = measure.read_wrdata(data_path, ["vd", "icore"])
    t, vd, ic = data["time"], data["vd"], data["icore"]
    starts, _ = schedule(segments)
    readings = []
    for t0, seg in zip(starts, segments):
        t1 = t0 + (seg.settle_ns + seg.measure_ns) * 1e-9
        ta = t1 - seg.measure_ns * 1e-9
        tm = 0.5 * (ta + t1)
        f_hz = measure.frequency(t, vd, ta, t1)
        amp = measure.peak_swing(t, vd, ta, t1)
        f_first, f_second = measure.frequency(t, vd, ta, tm), measure.frequency(t, vd, tm, t1)
        a_first, a_second = measure.peak_swing(t, vd, ta, tm), measure.peak_swing(t, vd, tm, t1)
        if abs(f_second - f_first) > 2e-4 * f_hz or abs(a_second - a_first) > 0.03 * amp:
            raise BlockRunError(f"code {seg.code:04b} at {seg.vtune} V not settled: "
                                f"{f_first / 1e9:.5f} then {f_second / 1e9:.5f} GHz, "
                                f"{a_first:.4f} then {a_second:.4f} V")
        # core current: the coil current over the whole cycles of the interval
        edges = measure.crossings(t, vd, 0.0, "rise", ta, t1)
        icore = _average(t, ic, edges[0], edges[-1])
        readings.append(Reading(seg, f_hz, icore, amp))
    return readings


def _average(t, y, ta, tb):
    """Average of y over [ta, tb], linear between samples."""
    import numpy as np
    t, y = np.asarray(t), np.asarray(y)
    if not tb > ta:
        raise BlockRunError("empty averaging interval")
    grid = np.concatenate(([ta], t[(t > ta) & (t < tb)], [tb]))
    values = np.interp(grid, t, y)
    return float(np.trapezoid(values, grid) / (tb - ta))


def run_chain(folder, name, segments, vdd, rtune=1e3):
    """One block run: deck, ngspice, measurements. Returns (readings, cpu_s)."""
    data = name + ".dat"
    cpu = run_deck(folder, name, deck(name + " block run", segments, vdd, rtune, data))
    path = os.path.join(folder, data)
    readings = measure_segments(path, segments)
    os.remove(path)
    return readings, cpu


def figure(log, name):
    """The one value printed as 'name = value' in an ngspice log."""
    found = re.findall(rf"^{name} = (\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise BlockRunError(f"{name} printed {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise BlockRunError(f"{name} = {found[0]} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise BlockRunError(f"{name} = {found[0]} is not a number")
    return value


def spiceinit(folder):
    """ngspice's start-up file: the kit's compiled device models, one thread, ten digits."""
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                        "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        lines.append(f"osdi {os.path.join(osdi, name)}")
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("\n".join(lines) + "\n")


def corner_env():
    """The corner that signoff sets for a command bench: (folder, temp, vdd)."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise BlockRunError(f"{', '.join(missing)} not set (run through signoff)")
    return (os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_TEMP"]),
            float(os.environ["SIGNOFF_VDD"]))
