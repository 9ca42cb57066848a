# =============================================================================================
# test_vco_cal.py  self-checking cases of the calibration state machine
# =============================================================================================
"""Each case checks the outputs (band, done, count), every accepted window's count against
f_LO x 40 ns, and the window sequence against the reference search in cal_bench.

Count quantisation: a window reads floor(x) or floor(x) + 1 of x = f x 40 ns, so the cases that
need one exact count place x a few hundredths above an integer and check that count was read."""

import cocotb
from cocotb.triggers import RisingEdge, Timer

from cal_bench import STEP_HZ, T_REF_NS, TARGET_HZ, TGT, Bench, band_table, known

RESULTS = {}


def nearest_code(ftab):
    return min(range(16), key=lambda c: abs(ftab[c] - TARGET_HZ))


def f_of_count(x):
    return x / 40e-9


def table_with(c, x_c, x_c1):
    """Monotonic table: code c reads x_c, c+1 reads x_c1, two counts a code elsewhere."""
    xs = [0.0] * 16
    xs[c] = x_c
    if c + 1 < 16:
        xs[c + 1] = x_c1
    for k in range(c - 1, -1, -1):
        xs[k] = xs[k + 1] + 2.0
    for k in range(c + 2, 16):
        xs[k] = xs[k - 1] - 2.0
    return [f_of_count(x) for x in xs]


async def finish(tb):
    await tb.stop()
    RESULTS[tb.name] = tb.fails
    tb.dut._log.info("%s: %d checks, %d failed", tb.name, tb.checks, len(tb.fails))


def conclude(names):
    bad = [n for n in names if RESULTS.get(n)]
    assert not bad, f"failed: {bad}"


async def search_case(dut, name, ftab, phase_ps=0.0, expect=None, expect_done=1,
                      disturb=(), div_start_ns=None, need_retry=False, want_count=None,
                      near_check=True):
    tb = Bench(dut, name)
    tb.ftab = ftab
    tb.phase_ps = phase_ps
    if div_start_ns is not None:
        tb.div_start_ps = div_start_ns * 1e3
    await tb.start()
    for spec in disturb:
        cocotb.start_soon(tb.disturb(*spec))
    await tb.run()
    exp = nearest_code(ftab) if expect is None else expect
    band, done, count = tb.check_search(expect_band=exp)
    if band is not None:
        tb.check(done == expect_done, f"done {done}, expected {expect_done}")
        if expect_done and near_check:
            tb.check(abs(ftab[band] - TARGET_HZ) <= STEP_HZ / 2 + 25e6,
                     f"final f {ftab[band] / 1e9:.4f} GHz beyond half a step + one count")
    if want_count is not None and count is not None:
        tb.check(count == want_count, f"final count {count}, the case needs {want_count}")
    if need_retry:
        tb.check(tb.opened > len(tb.windows),
                 f"no window was rejected ({tb.opened} opened, {len(tb.windows)} accepted)")
    await finish(tb)
    return tb


async def ovr_case(dut, name, band_in, ftab, expect_done, expect_count=None):
    tb = Bench(dut, name)
    tb.ftab = ftab
    await tb.start()

    async def change_pins():
        await RisingEdge(dut.en_async)
        for _ in range(10):
            await RisingEdge(dut.clk_ref)
        dut.ovr.value = 0
        dut.band_in.value = (~band_in) & 0xF

    cocotb.start_soon(change_pins())
    await tb.run(ovr=1, band_in=band_in)
    band, done, count = tb.check_search(expect_band=band_in, ovr=1, band_in=band_in)
    if band is not None:
        tb.check(done == expect_done, f"OVR: done {done}, expected {expect_done}")
        if expect_count is not None:
            tb.check(count == expect_count, f"OVR: count {count}, the case needs {expect_count}")
    await finish(tb)


#==== normal searches ========================================================================
@cocotb.test()
async def case1_normal(dut):
    """4.90 GHz near codes 8, 3 and 13, and at both band ends (codes 0 and 15)."""
    names = []
    for name, ftab in (("1a_normal_code8", band_table(8, 4.91e9)),
                       ("1b_normal_code3", band_table(3, 4.905e9)),
                       ("1c_normal_code13", band_table(13, 4.912e9)),
                       ("1d_edge_code0", band_table(0, 4.905e9)),
                       ("1e_edge_code15", band_table(15, 4.91e9))):
        await search_case(dut, name, ftab)
        names.append(name)
    conclude(names)


@cocotb.test()
async def case2_neighbour(dut):
    """DR-3: 4.90 GHz 3 MHz above and below code 8, at three DIV16 phases, and DR-3's own case
    (code 8 at 4.92 GHz reads 196 or 197, code 7 would be 70 MHz off)."""
    names = []
    for k, ph in enumerate((0.0, 1100.0, 2200.0)):
        for tag, f8 in (("above", 4.897e9), ("below", 4.903e9)):
            name = f"2_{tag}_code8_ph{k}"
            await search_case(dut, name, band_table(8, f8), ph, expect=8)
            names.append(name)
    await search_case(dut, "2c_dr3_code_at_4p92", band_table(8, 4.92e9), expect=8)
    conclude(names + ["2c_dr3_code_at_4p92"])


#==== no edges ===============================================================================
@cocotb.test()
async def case3a_no_div16_edges(dut):
    """DR-6: no DIV16 edges: every retry fails, DONE low, outputs known and held."""
    tb = Bench(dut, "3a_no_div16_edges")
    await tb.start()
    n = await tb.run(bound=400)
    band, done, count = tb.outputs()
    tb.check(n < 400, "no end by the bounded time-out")
    tb.check(done == 0, f"done {done} with no DIV16 edges")
    tb.check(count == 0 and band == 8, f"band {band} count {count}, expected 8 and 0")
    tb.check(tb.windows == [], f"a window was accepted with no DIV16 edges: {tb.windows}")
    tb.check(tb.opened == 3, f"{tb.opened} windows opened, expected 1 + 2 retries")
    for _ in range(100):
        await RisingEdge(dut.clk_ref)
    tb.check(known(dut.done) and int(dut.done.value) == 0, "done rose after the time-out")
    dut._log.info("3a: ended after %d REFCLK cycles", n)
    await finish(tb)
    conclude([tb.name])


@cocotb.test()
async def case3b_div16_stops_mid_search(dut):
    """DR-6: DIV16 stops after two windows: the retries fail, DONE low."""
    tb = Bench(dut, "3b_div16_stops")
    ftab = band_table(8, 4.91e9)
    tb.ftab = ftab
    await tb.start()

    async def stop_after_two():
        while len(tb.windows) < 2:
            await RisingEdge(dut.clk_ref)
        tb.ftab = None

    cocotb.start_soon(stop_after_two())
    await tb.run()
    band, done, count = tb.outputs()
    tb.check(done == 0, f"done {done} after DIV16 stopped")
    tb.check(len(tb.windows) == 2, f"windows after the stop: {tb.windows}")
    tb.ftab = ftab
    tb.check_windows_counts()
    await finish(tb)
    conclude([tb.name])


#==== EN ====================================================================================
@cocotb.test()
async def case4_en_drop_and_restart(dut):
    """EN dropped inside a window and in a settle wait, then raised: outputs reset at once, the
    restarted search is clean."""
    tb = Bench(dut, "4_en_drop_restart")
    tb.ftab = band_table(8, 4.91e9)
    await tb.start()
    for k, drop_cyc in enumerate((37, 96)):
        dut.ovr.value = 0
        await Timer(7, "ns")
        dut.en_async.value = 1
        for _ in range(drop_cyc):
            await RisingEdge(dut.clk_ref)
        await Timer(11, "ns")
        dut.en_async.value = 0
        await Timer(1, "ns")
        tb.check_reset_outputs(f"1 ns after EN fell (drop {k})")
        for _ in range(3):
            await RisingEdge(dut.clk_ref)
        tb.check_reset_outputs(f"3 cycles into EN low (drop {k})")
    await tb.run()
    tb.check_search(expect_band=nearest_code(tb.ftab))
    tb.check(int(dut.done.value) == 1, "done low after the restart")
    dut.en_async.value = 0
    await Timer(1, "ns")
    tb.check_reset_outputs("1 ns after EN fell after DONE")
    await finish(tb)
    conclude([tb.name])


#==== OVR ===================================================================================
@cocotb.test()
async def case5_ovr(dut):
    """OVR: one window at BIN. BIN 1000 at 4.91 GHz (count 196) raises DONE; BIN 1111 (4.56 GHz,
    182) and RV-14's BIN 0000 at count 222 keep it low."""
    names = ["5a_ovr_1000_in_window", "5b_ovr_1111", "5c_ovr_0000_count_222"]
    await ovr_case(dut, names[0], 0b1000, band_table(8, 4.91e9), 1)
    await ovr_case(dut, names[1], 0b1111, band_table(8, 4.91e9), 0)
    await ovr_case(dut, names[2], 0b0000, band_table(0, f_of_count(222.3), 40e6), 0, 222)
    conclude(names)


@cocotb.test()
async def case6_saturation(dut):
    """Counter saturation at f_LO 9 GHz and up: every count 255, band 1111, DONE low; with OVR
    0101 also DONE low."""
    tb = Bench(dut, "6a_saturation_search")
    tb.ftab = band_table(15, 9.0e9)
    await tb.start()
    await tb.run()
    band, done, count = tb.check_search(expect_band=15)
    tb.check(count == 255 and done == 0, f"count {count} done {done}, expected 255 and 0")
    tb.check(all(n == 255 for _, n in tb.windows), f"windows {tb.windows}")
    await finish(tb)
    await ovr_case(dut, "6b_saturation_ovr", 0b0101, band_table(15, 9.0e9), 0, 255)
    conclude(["6a_saturation_search", "6b_saturation_ovr"])


#==== RV-6: cut and stretched windows =======================================================
@cocotb.test()
async def case7a_div16_late(dut):
    """DIV16 starting 200, 400 and 600 ns after EN: the cut first window is repeated."""
    names = []
    for t in (200, 400, 600):
        name = f"7a_div16_late_{t}ns"
        await search_case(dut, name, band_table(8, 4.91e9), div_start_ns=t, need_retry=True)
        names.append(name)
    conclude(names)


@cocotb.test()
async def case7b_div16_gap(dut):
    """DIV16 gaps of 100-300 ns inside a window, across its fall and across the next rise."""
    names = []
    for name, spec in (("7b_gap_100ns_in_w1", ("div", "rise", 1, 200, 100)),
                       ("7b_gap_200ns_in_w3", ("div", "rise", 3, 300, 200)),
                       ("7b_gap_300ns_in_w2", ("div", "rise", 2, 100, 300)),
                       ("7b_gap_100ns_over_fall_w2", ("div", "rise", 2, 590, 100)),
                       ("7b_gap_150ns_over_rise_w3", ("div", "fall", 2, 90, 150))):
        await search_case(dut, name, band_table(8, 4.91e9), disturb=[spec], need_retry=True)
        names.append(name)
    conclude(names)


@cocotb.test()
async def case7c_refclk_pause(dut):
    """REFCLK pauses of 100-300 ns inside a window and just before its fall."""
    names = []
    for name, spec in (("7c_pause_100ns_in_w1", ("ref", "rise", 1, 205, 100)),
                       ("7c_pause_200ns_in_w2", ("ref", "rise", 2, 305, 200)),
                       ("7c_pause_300ns_in_w4", ("ref", "rise", 4, 105, 300)),
                       ("7c_pause_100ns_before_fall_w2", ("ref", "rise", 2, 615, 100))):
        await search_case(dut, name, band_table(8, 4.91e9), disturb=[spec], need_retry=True)
        names.append(name)
    conclude(names)


#==== RV-7 / RV-14: DONE window and ties ====================================================
@cocotb.test()
async def case8_done_window(dut):
    """Final counts 199 and 200 (at c), 193 and 192 (at c+1), by search and with OVR: DONE high
    at 199 and 193, low at 200 and 192."""
    names = []
    for name, c, xc, xc1, pick, want, done in (
            ("8a_search_199", 7, 199.03, 191.03, 7, 199, 1),
            ("8b_search_200", 7, 200.03, 191.03, 7, 200, 0),
            ("8c_search_193", 7, 200.03, 193.03, 8, 193, 1),
            ("8d_search_192", 7, 201.03, 192.03, 8, 192, 0)):
        await search_case(dut, name, table_with(c, xc, xc1), expect=pick, expect_done=done,
                          want_count=want, near_check=False)
        names.append(name)
    for name, x, done in (("8e_ovr_199", 199.03, 1), ("8f_ovr_200", 200.03, 0),
                          ("8g_ovr_193", 193.03, 1), ("8h_ovr_192", 192.03, 0)):
        await ovr_case(dut, name, 0b0110, table_with(6, x, x - 2), done, int(x))
        names.append(name)
    conclude(names)


@cocotb.test()
async def case9_tie(dut):
    """RV-7 ties: c reads 197 and c+1 195. Both are counted once more; with x = 197.3 and 195.3
    c+1 is truly nearer (17 against 33 MHz), with 197.02 and 195.02 they tie again and c is
    kept."""
    names = []
    for name, xc, xc1 in (("9a_tie_c1_nearer", 197.3, 195.3),
                          ("9b_tie_again", 197.02, 195.02)):
        for k, ph in enumerate((0.0, 1500.0)):
            nm = f"{name}_ph{k}"
            tb = Bench(dut, nm)
            tb.ftab = table_with(7, xc, xc1)
            tb.phase_ps = ph
            await tb.start()
            await tb.run()
            band, done, count = tb.check_search()
            w = tb.windows
            first = {b: n for b, n in w[:4]}
            tie = first.get(7) is not None and first.get(8) is not None and \
                abs(first[7] - TGT) == abs(first[8] - TGT)
            if tie:
                tb.check(len(w) == 6 and w[4][0] == 7 and w[5][0] == 8,
                         f"tie {first[7]}/{first[8]} without a recount at 7 and 8: {w}")
            else:
                tb.check(False, f"the case gave no tie (first counts {w[:5]})")
            tb.check(done == 1, f"done {done}")
            dut._log.info("%s: windows %s -> band %s count %s", nm, w, band, count)
            await finish(tb)
            names.append(nm)
    conclude(names)


#==== RV-8: OVR registered once =============================================================
@cocotb.test()
async def case10_ovr_near_en(dut):
    """OVR and BIN changing near the edge that registers them (the third REFCLK rise after EN):
    the run is wholly OVR (one window at BIN 0101, or at 1010 once BIN has changed with OVR)
    or wholly a search from 1000."""
    names = []
    ftab = band_table(5, 4.905e9)
    for start_ovr in (1, 0):
        for off in (-6, -1, 0, 1, 6, 26):
            name = f"10_ovr_{start_ovr}to{1 - start_ovr}_at_{off:+d}ns"
            tb = Bench(dut, name)
            tb.ftab = ftab
            await tb.start()
            async def flip():
                await RisingEdge(dut.en_async)
                await Timer(3 * T_REF_NS - 7 + off, "ns")
                dut.ovr.value = 1 - start_ovr
                dut.band_in.value = 0b1010

            cocotb.start_soon(flip())
            await tb.run(ovr=start_ovr, band_in=0b0101)
            w = tb.windows
            mode = 1 if (len(w) == 1 and w[0][0] in (0b0101, 0b1010)) else 0
            tb.check(bool(w) and (mode == 1 or w[0][0] == 0b1000),
                     f"neither an OVR run nor a search: {w}")
            tb.check_search(ovr=mode, band_in=w[0][0] if w else 0)
            dut._log.info("%s: %s", name, "OVR run" if mode else "search")
            await finish(tb)
            names.append(name)
    conclude(names)


#==== out of range ==========================================================================
@cocotb.test()
async def case11_out_of_range(dut):
    """Every code above target (code 1111 at 5.05 GHz): band 1111, DONE low. Every code below
    (code 0000 at 4.75 GHz): band 0000, DONE low."""
    names = ["11a_all_above", "11b_all_below"]
    await search_case(dut, names[0], band_table(15, 5.05e9), expect=15, expect_done=0)
    await search_case(dut, names[1], band_table(0, 4.75e9), expect=0, expect_done=0)
    conclude(names)


#==== summary ===============================================================================
@cocotb.test()
async def zz_summary(dut):
    """Closing lines over every case above."""
    names = sorted(RESULTS)
    npass = sum(1 for n in names if not RESULTS[n])
    nfail = len(names) - npass
    for n in names:
        print(f"case {n}: {'pass' if not RESULTS[n] else 'FAIL ' + '; '.join(RESULTS[n])}")
    print(f"failures = {nfail}")
    print(f"{npass} passed, {nfail} failed")
    assert nfail == 0
