# =============================================================================================
# cal_bench.py  band model, clocks and reference search for vco_cal
# =============================================================================================
"""DIV16 runs at f_LO(band) / 16 with its period re-read from the band output at every
half-cycle, so a band change retunes it at once; count = f_LO x 40 ns. The bench reads the state
register only to log each accepted window and to know when a run has ended, and gate_ref only to
place a DIV16 gap or a REFCLK pause against a window's edges."""

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

TARGET_HZ = 4.90e9
STEP_HZ = 50e6
TGT = 196
TOL = 3
T_REF_NS = 20
S_DECIDE = 4
S_END = 7
RUN_BOUND_CYC = 1200  # a search with a tie recount and every retry stays under ~700 cycles
HOLD_BOUND_NS = 2000


def band_table(code0=8, f_code0=4.91e9, step=STEP_HZ):
    """f_LO for codes 0..15: f_code0 at code0, falling by step a code."""
    return [f_code0 + (code0 - c) * step for c in range(16)]


def expected_count(f_lo):
    return min(255.0, f_lo * 40e-9)


def in_window(n):
    return abs(n - TGT) <= TOL


def known(sig):
    return all(ch in "01" for ch in str(sig.value))


class ReplayError(Exception):
    pass


def reference(windows, ovr, band_in):
    """The documented algorithm fed with the counts the logic read.
    Returns (band, done, final count); raises ReplayError if the window sequence differs."""
    w = list(windows)
    pos = [0]

    def take(code, what):
        i = pos[0]
        if i >= len(w) or w[i][0] != code:
            raise ReplayError(f"{what}: expected a window at {code:04b}, windows {w}")
        pos[0] += 1
        return w[i][1]

    def finish(band, n):
        if pos[0] != len(w):
            raise ReplayError(f"windows after the choice of {band:04b}: {w}")
        return band, int(in_window(n)), n

    if ovr:
        return finish(band_in, take(band_in, "OVR"))
    code, nc, nc1 = 0, None, None
    for b in (3, 2, 1, 0):
        trial = code | (1 << b)
        n = take(trial, f"SAR bit {b}")
        if n > TGT:
            code, nc = trial, n
        else:
            nc1 = n
    c = code
    if nc is None:
        nc = take(c, "c = 0000")
    if c == 15:
        return finish(c, nc)
    if abs(nc1 - TGT) == abs(nc - TGT):
        rc = take(c, "recount at c")
        rc1 = take(c + 1, "recount at c+1")
        pick_c1 = abs(nc1 + rc1 - 2 * TGT) < abs(nc + rc - 2 * TGT)
        return finish(c + 1, rc1) if pick_c1 else finish(c, rc)
    if abs(nc1 - TGT) < abs(nc - TGT):
        return finish(c + 1, nc1)
    return finish(c, nc)


def possible_counts(x):
    """Counts a window can read of x = f x 40 ns."""
    lo = int(x)
    return sorted({min(255, v) for v in (lo, lo + 1) if abs(v - x) <= 1.0})


def possible_choices(ftab):
    """Every code the algorithm can choose when each window reads any of its possible counts."""
    xs = [expected_count(f) for f in ftab]
    out = set()

    def pick(c, nc, nc1):
        if c == 15:
            out.add(c)
            return
        if abs(nc1 - TGT) != abs(nc - TGT):
            out.add(c + 1 if abs(nc1 - TGT) < abs(nc - TGT) else c)
            return
        for rc in possible_counts(xs[c]):
            for rc1 in possible_counts(xs[c + 1]):
                out.add(c + 1 if abs(nc1 + rc1 - 2 * TGT) < abs(nc + rc - 2 * TGT) else c)

    def sar(b, code, nc, nc1):
        if b < 0:
            for n0 in ([nc] if nc is not None else possible_counts(xs[code])):
                pick(code, n0, nc1)
            return
        trial = code | (1 << b)
        for n in possible_counts(xs[trial]):
            if n > TGT:
                sar(b - 1, trial, n, nc1)
            else:
                sar(b - 1, code, nc, n)

    sar(3, 0, None, None)
    return out


class Bench:
    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.ftab = None
        self.phase_ps = 0.0
        self.windows = []
        self.opened = 0
        self.fails = []
        self.checks = 0
        self.tasks = []
        self.div_hold = False
        self.ref_hold = False
        self.div_start_ps = None
        self.t_en_ps = None

    def check(self, cond, msg):
        self.checks += 1
        if not cond:
            self.fails.append(msg)
            self.dut._log.error("%s: FAIL %s", self.name, msg)
        return cond

    async def start(self):
        d = self.dut
        d.en_async.value = 0
        d.ovr.value = 0
        d.band_in.value = 0
        d.clk_div.value = 0
        d.clk_ref.value = 0
        await Timer(1, "ns")
        self.check_reset_outputs("at EN low before any clock")
        self.tasks = [cocotb.start_soon(self.ref_clock()),
                      cocotb.start_soon(self.div_clock()),
                      cocotb.start_soon(self.monitor())]
        await Timer(3 * T_REF_NS + 3, "ns")

    def check_reset_outputs(self, when):
        d = self.dut
        ok = known(d.band) and known(d.done) and known(d.count)
        self.check(ok, f"outputs unknown {when}: band={d.band.value} done={d.done.value} "
                       f"count={d.count.value}")
        if ok:
            self.check(d.band.value.to_unsigned() == 8 and int(d.done.value) == 0
                       and d.count.value.to_unsigned() == 0,
                       f"reset values {when}: band={d.band.value} done={d.done.value} "
                       f"count={d.count.value}")

    async def ref_clock(self):
        d = self.dut
        level = 0
        while True:
            await Timer(T_REF_NS // 2, "ns")
            for _ in range(HOLD_BOUND_NS):
                if not self.ref_hold:
                    break
                await Timer(1, "ns")
            level ^= 1
            d.clk_ref.value = level

    async def div_clock(self):
        """Edge times accumulate in float ps, so no rounding drift."""
        d = self.dut
        level = 0
        t_next = get_sim_time("ps") + self.phase_ps
        while True:
            now = get_sim_time("ps")
            band = d.band.value.to_unsigned() if known(d.band) else None
            late = self.div_start_ps is not None and (self.t_en_ps is None
                                                      or now < self.t_en_ps + self.div_start_ps)
            if self.ftab is None or band is None or late:
                if level:
                    level = 0
                    d.clk_div.value = 0
                await Timer(100, "ps")
                t_next = get_sim_time("ps") + self.phase_ps
                continue
            if self.div_hold:
                await Timer(100, "ps")
                t_next = get_sim_time("ps")
                continue
            t_next += 0.5e12 * 16.0 / self.ftab[band]
            wait = max(1, round(t_next - now))
            await Timer(wait, "ps")
            level ^= 1
            d.clk_div.value = level

    async def monitor(self):
        d = self.dut
        while True:
            await RisingEdge(d.clk_ref)
            if known(d.state) and d.state.value.to_unsigned() == S_DECIDE:
                self.windows.append((d.band.value.to_unsigned(), d.count.value.to_unsigned()))

    async def disturb(self, kind, edge, k, offset_ns, dur_ns):
        """Stop DIV16 ("div") or REFCLK ("ref") for dur_ns, offset_ns after the k-th (from 1)
        rise or fall of the counting gate."""
        trig = RisingEdge(self.dut.gate_ref) if edge == "rise" else FallingEdge(self.dut.gate_ref)
        for _ in range(k):
            await trig
        if offset_ns > 0:
            await Timer(offset_ns, "ns")
        setattr(self, kind + "_hold", True)
        await Timer(dur_ns, "ns")
        setattr(self, kind + "_hold", False)

    async def count_opened(self):
        while True:
            await RisingEdge(self.dut.gate_ref)
            self.opened += 1

    async def run(self, ovr=0, band_in=0, bound=RUN_BOUND_CYC):
        """Raise EN with OVR and BIN set, wait for the run's end (bounded by a cycle count)."""
        d = self.dut
        d.ovr.value = ovr
        d.band_in.value = band_in
        self.windows = []
        self.opened = 0
        opener = cocotb.start_soon(self.count_opened())
        await RisingEdge(d.clk_ref)
        await Timer(7, "ns")
        d.en_async.value = 1
        self.t_en_ps = get_sim_time("ps")
        try:
            for n in range(bound):
                await RisingEdge(d.clk_ref)
                if known(d.state) and d.state.value.to_unsigned() == S_END:
                    await Timer(1, "ns")
                    return n
            self.check(False, f"run did not end within {bound} REFCLK cycles")
            return bound
        finally:
            opener.cancel()

    def outputs(self):
        d = self.dut
        ok = known(d.band) and known(d.done) and known(d.count)
        self.check(ok, f"outputs unknown at run end: band={d.band.value} done={d.done.value} "
                       f"count={d.count.value}")
        if not ok:
            return None, None, None
        return d.band.value.to_unsigned(), int(d.done.value), d.count.value.to_unsigned()

    def check_windows_counts(self):
        """The RV-6 check: every accepted window reads within one of f_LO x 40 ns."""
        for b, n in self.windows:
            x = expected_count(self.ftab[b])
            self.check(abs(n - x) <= 1.0, f"window at band {b}: count {n}, expected {x:.2f} +- 1")

    def check_search(self, expect_band=None, ovr=0, band_in=0):
        band, done, count = self.outputs()
        if band is None:
            return None, None, None
        self.check_windows_counts()
        try:
            ref_band, ref_done, ref_count = reference(self.windows, ovr, band_in)
        except ReplayError as err:
            self.check(False, str(err))
            ref_band = ref_done = ref_count = None
        if ref_band is not None:
            self.check(band == ref_band, f"band {band}, reference gives {ref_band}")
            self.check(done == ref_done, f"done {done}, reference gives {ref_done}")
            self.check(count == ref_count, f"count {count}, reference gives {ref_count}")
        x = expected_count(self.ftab[band])
        self.check(abs(count - x) <= 1.0, f"final count {count}, expected {x:.2f} +- 1")
        self.check(done == int(in_window(count)), f"done {done} with final count {count}")
        if expect_band is not None:
            self.check(band == expect_band, f"band {band}, expected {expect_band}")
        self.dut._log.info("%s: band=%d done=%d count=%d opened=%d windows=%s", self.name, band,
                           done, count, self.opened, self.windows)
        return band, done, count

    async def stop(self):
        for t in self.tasks:
            t.cancel()
        self.dut.en_async.value = 0
        await Timer(T_REF_NS, "ns")
