"""Self-checking cocotb bench of rtl/vco_cal.sv around a simple band model.

The model: f_LO(code) falls monotonically with the band code, STEP_HZ a step, and DIV16 runs at
f_LO(band) / 16 with its period re-read from the band output at every half-cycle, so a band
change retunes it at once. count = f_LO x 40 ns (196 at 4.90 GHz, 1 count = 25 MHz).

Every case checks outputs only (band, done, count), except that the bench reads the state
register to log each window's (band, count) as the logic decides on it and to know when the
run has ended. Each logged window is checked to be within one count of f_LO(band) x 40 ns, and
the window sequence and the final choice are replayed against a reference of the documented
algorithm: SAR MSB first from 1000, keep a bit when count > 196; then c against c+1, the
nearer count to 196 wins, a tie keeps c; a count already taken at c or c+1 (the last cleared
trial) is reused, and the chosen code's count is the final count (no window runs again there);
DONE = final count acknowledged and (OVR or |count - 196| <= 4).

Count quantisation: a window reads floor(x) or floor(x) + 1 of x = f x 40 ns, so which of two
codes is nearer can only be told within one count (25 MHz). The DR-3 cases place 4.90 GHz 3 MHz
from a code, where a wrong pick would need both counts to round the unlikely way, and run at
three DIV16 start phases.
"""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer
from cocotb.utils import get_sim_time

TARGET_HZ = 4.90e9
STEP_HZ = 50e6
TGT = 196  # round(4.90 GHz x 40 ns)
TOL = 4
T_REF_NS = 20
S_DECIDE = 4  # state encoding in rtl/vco_cal.sv (state_t)
S_END = 6
RUN_BOUND_CYC = 800  # a full search takes ~250 REFCLK cycles; the bound is a count, not seconds

RESULTS = {}  # case name -> list of failure messages


def band_table(code0=8, f_code0=4.91e9, step=STEP_HZ):
    """f_LO for codes 0..15: f_code0 at code0, falling by step a code."""
    return [f_code0 + (code0 - c) * step for c in range(16)]


def expected_count(f_lo):
    return min(255.0, f_lo * 40e-9)


def known(sig):
    return all(ch in "01" for ch in str(sig.value))


class Bench:
    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.ftab = None  # list of 16 f_LO, or None for no DIV16 edges
        self.phase_ps = 0.0
        self.windows = []  # (band, count) at each decision
        self.final_count = None  # the count the replay expects on the count output
        self.fails = []
        self.checks = 0
        self.tasks = []

    def check(self, cond, msg):
        self.checks += 1
        if not cond:
            self.fails.append(msg)
            self.dut._log.error("%s: FAIL %s", self.name, msg)

    async def start(self):
        d = self.dut
        d.en_async.value = 0
        d.ovr.value = 0
        d.band_in.value = 0
        d.clk_div.value = 0
        d.clk_ref.value = 0
        await Timer(1, "ns")
        # reset test: EN low alone (no clock edge yet) must leave every output known
        self.check_reset_outputs("at EN low before any clock")
        self.tasks = [cocotb.start_soon(Clock(d.clk_ref, T_REF_NS, "ns").start(start_high=False)),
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

    async def div_clock(self):
        """DIV16 at f_LO(band)/16; edge times accumulate in float ps, so no rounding drift."""
        d = self.dut
        level = 0
        t_next = get_sim_time("ps") + self.phase_ps
        while True:
            now = get_sim_time("ps")
            band = d.band.value.to_unsigned() if known(d.band) else None
            if self.ftab is None or band is None:
                if level:
                    level = 0
                    d.clk_div.value = 0
                await Timer(100, "ps")
                t_next = get_sim_time("ps") + self.phase_ps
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

    async def run(self, ovr=0, band_in=0, bound=RUN_BOUND_CYC):
        """Raise EN with OVR/BIN set, wait (bounded by a cycle count) for the run's end."""
        d = self.dut
        d.ovr.value = ovr
        d.band_in.value = band_in
        self.windows = []
        await Timer(7, "ns")  # EN rises off the REFCLK edge
        d.en_async.value = 1
        for n in range(bound):
            await RisingEdge(d.clk_ref)
            if known(d.state) and d.state.value.to_unsigned() == S_END:
                await Timer(1, "ns")
                return n
        self.check(False, f"run did not end within {bound} REFCLK cycles")
        return bound

    def outputs(self):
        d = self.dut
        ok = known(d.band) and known(d.done) and known(d.count)
        self.check(ok, f"outputs unknown at run end: band={d.band.value} done={d.done.value} "
                       f"count={d.count.value}")
        if not ok:
            return None, None, None
        return d.band.value.to_unsigned(), int(d.done.value), d.count.value.to_unsigned()

    def check_windows_counts(self):
        for b, n in self.windows:
            x = expected_count(self.ftab[b])
            self.check(abs(n - x) <= 1.0, f"window at band {b}: count {n}, expected {x:.2f} +- 1")

    def replay(self, ovr, band_in):
        """Reference of the documented algorithm, fed with the counts the logic read.
        Returns (final band, done) and checks the window sequence."""
        w = list(self.windows)
        self.final_count = None
        if ovr:
            self.check(len(w) == 1 and w[0][0] == band_in,
                       f"OVR: expected one window at {band_in}, got {w}")
            if not w:
                return None, None
            self.final_count = w[-1][1]
            return w[-1][0], 1
        i = 0
        code = 0
        nc = nc1 = None
        for b in (3, 2, 1, 0):
            trial = code | (1 << b)
            if i >= len(w) or w[i][0] != trial:
                self.check(False, f"SAR step bit {b}: expected trial {trial}, windows {w}")
                return None, None
            n = w[i][1]
            i += 1
            if n > TGT:
                code = trial
                nc = n
            else:  # the last cleared trial is c + 1
                nc1 = n
        c = code
        if nc is None:  # c = 0000 was never a trial
            if i >= len(w) or w[i][0] != c:
                self.check(False, f"expected a window at c={c}, windows {w}")
                return None, None
            nc = w[i][1]
            i += 1
        if c < 15 and nc1 is None:
            if i >= len(w) or w[i][0] != c + 1:
                self.check(False, f"expected a window at c+1={c + 1}, windows {w}")
                return None, None
            nc1 = w[i][1]
            i += 1
        pick = c + 1 if (c < 15 and abs(nc1 - TGT) < abs(nc - TGT)) else c
        self.check(i == len(w), f"expected no window after the pick of {pick}, got {w}")
        nf = nc1 if pick == c + 1 else nc
        self.final_count = nf
        return pick, int(abs(nf - TGT) <= TOL)

    def check_search(self, expect_band=None, ovr=0, band_in=0):
        band, done, count = self.outputs()
        if band is None:
            return
        self.check_windows_counts()
        ref_band, ref_done = self.replay(ovr, band_in)
        self.check(band == ref_band, f"band {band}, reference replay gives {ref_band}")
        self.check(done == ref_done, f"done {done}, reference replay gives {ref_done}")
        if self.final_count is not None:
            self.check(count == self.final_count,
                       f"count output {count} is not the chosen code's {self.final_count}")
        x = expected_count(self.ftab[band])
        self.check(abs(count - x) <= 1.0, f"final count {count}, expected {x:.2f} +- 1")
        if expect_band is not None:
            self.check(band == expect_band, f"band {band}, expected {expect_band}")
        self.dut._log.info("%s: band=%d done=%d count=%d windows=%s", self.name, band, done,
                           count, self.windows)
        return band, done, count

    def finish(self):
        for t in self.tasks:  # the next bench in the same test starts its own clocks
            t.cancel()
        RESULTS[self.name] = self.fails
        self.dut._log.info("%s: %d checks, %d failed", self.name, self.checks, len(self.fails))
        assert not self.fails, f"{self.name}: {len(self.fails)} failed: {self.fails}"


def nearest_code(ftab):
    return min(range(16), key=lambda c: abs(ftab[c] - TARGET_HZ))


async def search_case(dut, name, ftab, phase_ps=0.0, expect=None):
    tb = Bench(dut, name)
    tb.ftab = ftab
    tb.phase_ps = phase_ps
    await tb.start()
    await tb.run()
    exp = nearest_code(ftab) if expect is None else expect
    band, done, count = tb.check_search(expect_band=exp)
    # with 4.90 GHz inside the band, the chosen code must read within 196 +- 4
    tb.check(done == 1, f"done {done}, expected 1")
    tb.check(abs(ftab[band] - TARGET_HZ) <= STEP_HZ / 2 + 25e6,
             f"final f {ftab[band] / 1e9:.4f} GHz beyond half a step + one count of target")
    tb.finish()


# ----------------------------------------------------------------------------------- cases
@cocotb.test()
async def case1a_normal_code8(dut):
    """Normal search: 4.90 GHz near code 8 (code 8 at 4.91 GHz)."""
    await search_case(dut, "1a_normal_code8", band_table(8, 4.91e9))


@cocotb.test()
async def case1b_normal_code3(dut):
    """Normal search, target near code 3 (4.905 GHz)."""
    await search_case(dut, "1b_normal_code3", band_table(3, 4.905e9))


@cocotb.test()
async def case1c_normal_code13(dut):
    """Normal search, target near code 13 (4.912 GHz)."""
    await search_case(dut, "1c_normal_code13", band_table(13, 4.912e9))


@cocotb.test()
async def case1d_edge_code0(dut):
    """Target at code 0 (4.905 GHz): no trial bit is kept, c = 0000 is counted after the SAR."""
    await search_case(dut, "1d_edge_code0", band_table(0, 4.905e9))


@cocotb.test()
async def case1e_edge_code15(dut):
    """Target at code 15 (4.91 GHz): every bit kept, c = 1111 has no neighbour."""
    await search_case(dut, "1e_edge_code15", band_table(15, 4.91e9))


@cocotb.test()
async def case2a_target_just_above_code(dut):
    """DR-3: 4.90 GHz 3 MHz above code 8 (code 8 at 4.897 GHz); the search's last code above
    target is 7 (4.947 GHz), the neighbour 8 is nearer and must win. Three DIV16 phases."""
    for k, ph in enumerate((0.0, 1100.0, 2200.0)):
        await search_case(dut, f"2a_just_above_code_ph{k}", band_table(8, 4.897e9), ph, expect=8)


@cocotb.test()
async def case2b_target_just_below_code(dut):
    """DR-3: 4.90 GHz 3 MHz below code 8 (code 8 at 4.903 GHz): code 8 must win over 9
    (4.853 GHz) and over 7 (4.953 GHz). Three DIV16 phases."""
    for k, ph in enumerate((0.0, 1100.0, 2200.0)):
        await search_case(dut, f"2b_just_below_code_ph{k}", band_table(8, 4.903e9), ph, expect=8)


@cocotb.test()
async def case2c_dr3_failing_case(dut):
    """DR-3's own failing case: code 8 at 4.92 GHz reads 196 or 197; without the neighbour
    count the search would settle on 7 (4.97 GHz). Code 8 (20 MHz off) must win."""
    await search_case(dut, "2c_dr3_code_at_4p92", band_table(8, 4.92e9), expect=8)


@cocotb.test()
async def case3a_no_div16_edges(dut):
    """DR-6: no DIV16 edges at all: the run ends by timeout, DONE low, outputs known."""
    tb = Bench(dut, "3a_no_div16_edges")
    tb.ftab = None
    await tb.start()
    n = await tb.run(bound=200)
    band, done, count = tb.outputs()
    tb.check(n < 200, "no end by timeout")
    tb.check(done == 0, f"done {done} with no DIV16 edges")
    tb.check(count == 0 and band == 8, f"band {band} count {count}, expected 8 and 0")
    tb.check(tb.windows == [], f"a window was decided with no DIV16 edges: {tb.windows}")
    # and it stays so
    for _ in range(100):
        await RisingEdge(dut.clk_ref)
    tb.check(known(dut.done) and int(dut.done.value) == 0, "done rose after the timeout")
    dut._log.info("3a: ended after %d REFCLK cycles, done=%s", n, dut.done.value)
    tb.finish()


@cocotb.test()
async def case3b_div16_stops_mid_search(dut):
    """DR-6: DIV16 stops after two windows (oscillation lost): timeout, DONE low."""
    tb = Bench(dut, "3b_div16_stops")
    tb.ftab = band_table(8, 4.91e9)
    await tb.start()
    ftab = tb.ftab

    async def stop_after_two():
        while len(tb.windows) < 2:
            await RisingEdge(dut.clk_ref)
        tb.ftab = None

    cocotb.start_soon(stop_after_two())
    n = await tb.run()
    band, done, count = tb.outputs()
    tb.check(done == 0, f"done {done} after DIV16 stopped")
    tb.check(len(tb.windows) == 2, f"windows after the stop: {tb.windows}")
    tb.ftab = ftab
    tb.check_windows_counts()
    dut._log.info("3b: ended after %d REFCLK cycles, band=%s count=%s", n, band, count)
    tb.finish()


@cocotb.test()
async def case4_en_drop_and_restart(dut):
    """EN dropped mid-search (once inside a counting window, once in a settle wait), then
    raised again: outputs reset at once, the restarted search is clean and complete."""
    tb = Bench(dut, "4_en_drop_restart")
    tb.ftab = band_table(8, 4.91e9)
    await tb.start()
    for k, drop_cyc in enumerate((37, 96)):  # inside window 1; in window 2's settle wait
        tb.dut.ovr.value = 0
        tb.windows = []
        await Timer(7, "ns")
        dut.en_async.value = 1
        for _ in range(drop_cyc):
            await RisingEdge(dut.clk_ref)
        await Timer(11, "ns")  # off the REFCLK edge
        dut.en_async.value = 0
        await Timer(1, "ns")
        tb.check_reset_outputs(f"1 ns after EN fell (drop {k})")
        for _ in range(3):
            await RisingEdge(dut.clk_ref)
        tb.check_reset_outputs(f"3 cycles into EN low (drop {k})")
    await tb.run()
    tb.check_search(expect_band=nearest_code(tb.ftab))
    tb.check(int(dut.done.value) == 1, "done low after the restart")
    # EN low after DONE: done falls at once
    dut.en_async.value = 0
    await Timer(1, "ns")
    tb.check_reset_outputs("1 ns after EN fell after DONE")
    tb.finish()


async def ovr_case(dut, name, band_in, ftab):
    tb = Bench(dut, name)
    tb.ftab = ftab
    await tb.start()

    async def change_pins():  # OVR and BIN are sampled at EN rise only
        await RisingEdge(dut.en_async)
        for _ in range(10):
            await RisingEdge(dut.clk_ref)
        dut.ovr.value = 0
        dut.band_in.value = (~band_in) & 0xF

    cocotb.start_soon(change_pins())
    await tb.run(ovr=1, band_in=band_in)
    band, done, count = tb.check_search(expect_band=band_in, ovr=1, band_in=band_in)
    tb.check(done == 1, f"OVR: done {done}, expected 1 (no 196 +- 4 check with OVR)")
    tb.finish()


@cocotb.test()
async def case5a_ovr_0000(dut):
    """OVR with BIN 0000: band 0000 (5.31 GHz, count 212), one window only, DONE high."""
    await ovr_case(dut, "5a_ovr_0000", 0b0000, band_table(8, 4.91e9))


@cocotb.test()
async def case5b_ovr_1111(dut):
    """OVR with BIN 1111: band 1111 (4.56 GHz, count 182), one window only, DONE high."""
    await ovr_case(dut, "5b_ovr_1111", 0b1111, band_table(8, 4.91e9))


@cocotb.test()
async def case6a_saturation_search(dut):
    """Counter saturation: f_LO 9 GHz and up (x = 360..): every count 255, every bit kept,
    band 1111, count 255, DONE low (255 is not within 196 +- 4)."""
    tb = Bench(dut, "6a_saturation_search")
    tb.ftab = band_table(15, 9.0e9)
    await tb.start()
    await tb.run()
    band, done, count = tb.check_search(expect_band=15)
    tb.check(count == 255 and done == 0, f"count {count} done {done}, expected 255 and 0")
    tb.check(all(n == 255 for _, n in tb.windows), f"windows {tb.windows}")
    tb.finish()


@cocotb.test()
async def case6b_saturation_ovr(dut):
    """Counter saturation with OVR 0101: count 255, DONE high."""
    tb = Bench(dut, "6b_saturation_ovr")
    tb.ftab = band_table(15, 9.0e9)
    await tb.start()
    await tb.run(ovr=1, band_in=0b0101)
    band, done, count = tb.check_search(expect_band=0b0101, ovr=1, band_in=0b0101)
    tb.check(count == 255 and done == 1, f"count {count} done {done}, expected 255 and 1")
    tb.finish()


@cocotb.test()
async def zz_summary(dut):
    """Closing line over every case above."""
    names = sorted(RESULTS)
    npass = sum(1 for n in names if not RESULTS[n])
    nfail = len(names) - npass
    for n in names:
        print(f"case {n}: {'pass' if not RESULTS[n] else 'FAIL ' + '; '.join(RESULTS[n])}")
    print(f"failures = {nfail}")
    print(f"{npass} passed, {nfail} failed")
    assert nfail == 0
