# Notes: calibration logic (`rtl/vco_cal.sv`)

## What it does

Two clock domains. REFCLK (50 MHz) runs the state machine; DIV16 runs only a gate
synchroniser and the 8-bit saturating counter.

- EN low clears both domains asynchronously; each domain releases through its own two-flop
  synchroniser. The DIV16 domain stays in reset until DIV16 toggles.
- `S_INIT` samples OVR and BIN (once, when the REFCLK reset releases, two cycles after EN rises).
  With OVR: band = BIN, phase FINAL. Without it: band = 1000, phase SAR.
- `S_SETTLE` waits START_CYC = 6 cycles before the first window (bias and core start-up), and
  SETTLE_CYC = 4 cycles (80 ns) after each band change.
- `S_WIN` holds `gate_ref` high for exactly WIN_CYC = 32 cycles. In the DIV16 domain, `gate_s1`/`gate_s2`
  synchronise it. Every DIV16 edge that sees `gate_s2` high is counted, and the first one restarts
  the count at 1. Both gate edges pass through the same two flops, so the count is within one of
  f_LO x 40 ns. `gate_s3` (one DIV16 cycle behind) returns to REFCLK through `ack_s1`/`ack_s2`.
- `S_ACK`: once the ack has been high during this window and has fallen, the counter has been
  frozen for at least one DIV16 cycle. `count` then takes the counter. If the ack does not come
  within ACK_CYC = 16 cycles of the gate falling (no DIV16 edges), the run ends in `S_END` with
  DONE low (DR-6).
- `S_DECIDE`/`S_PICK`: a SAR step keeps the bit if count > 196. After bit 0, c is the last code
  above target. The logic needs the counts at c and c+1. A count already taken is reused: c is the
  last kept trial, and c+1 was the last trial if bit 0 was cleared. A count not yet taken is
  counted now: c+1 after bit 0 was kept, or c = 0000, which is never a trial. The code whose count
  is nearer 196 is kept; **a tie keeps c** (DR-3). Then the final count runs at that code.
- DONE = final window acknowledged AND (OVR or |count − 196| ≤ 4). `count` shows the last
  completed window's count, and at the end the final count.

Window timing in simulation: 4.93 µs from EN to DONE for a full search with 6 windows (5 with some
codes), 0.89 µs with OVR, and 1.14 µs to the end of the first window on a timeout.

## Limit of the DR-3 decision (analysis, not a failure)

A window reads floor(x) or floor(x)+1 of x = f × 40 ns. The counts at c and c+1 can each be off
by almost one, so the nearer code is certain only when the two distances differ by more than about
two counts, which never happens with 2-count (50 MHz) steps. The result stays within the
budget: half a step + one count. Which code wins a tie changes which side can pick wrong:
- "tie keeps c": wrong only with f(c+1) just below target and both counts rounded down;
- "tie keeps c+1": wrong in the mirrored case, which includes DR-3's own failing case at
  4.92 GHz.

I chose "tie keeps c". The bench's DR-3 cases sit 3 MHz from a code and run at three DIV16
phases, and all of them pick the nearer code.

## Design failures met

1. **`dist` is a SystemVerilog keyword** (constraint distribution). Icarus rejected the helper
   function named `dist` with a syntax error. Fix: renamed it `dist_tgt`.
2. **Icarus rejected an enum ternary** (`phase <= ovr ? P_FINAL : P_SAR`, "requires an explicit
   cast", even with casts). Fix: if/else.
3. **Smoke deck: `>` in a `.control` `let` is output redirection.** `let dn = vdone > h` wrote
   files named `h` and `h)` in the project root and printed nonsense. Fix: compare with `gt`.
   The stray files were deleted.
4. **Smoke deck: `.param` values are not visible to `.control` `let`.** The run 4 expected count
   printed a stale value. Fix: the three model figures are typed into the control section too,
   with a comment.

## What was run (all at one setting, single thread)

- `yosys -p "read_slang rtl/vco_cal.sv; synth -top vco_cal"`: passes, no latch (71 flops, all
  with asynchronous reset: 66 to 0, 5 to 1).
- Build: `iverilog -g2012 -Wall -s vco_cal_cosim -o build/vco_cal.vvp rtl/vco_cal.sv
  sim/vco_cal_cosim.sv`. No warnings.
- `ngspice -b tests/cosim/cosim_smoke.sp` from the project root (ngspice-45, 7 s CPU). It has four
  runs in one transient:
  - run 1: fixed 306.25 MHz DIV16, full search. done = 1, band = 0, count = 196, expected 196.0.
  - run 2: OVR with BIN 1010. done = 1, band = 10, count = 196.
  - run 3: DIV16 stopped. done = 0, band = 8, count = 0, the run ended by timeout.
  - run 4: a behavioural DIV16 that follows the band. done = 1, band = 8, count = 196, expected
    195.4.
  This proves both vector orders (MSB first in the instance lists), the bridges and the timing.
- `make -C tests/logic` (cocotb 2.1.0, Icarus 13, Python 3.11.7): **19 passed, 0 failed**.
  - Cases: normal search near codes 8, 3 and 13; the edges at code 0 and code 15.
  - DR-3: target just above code 8 and just below it, each at 3 DIV16 phases, and DR-3's own
    4.92 GHz case.
  - DR-6: no DIV16 at all, and DIV16 lost after two windows.
  - EN dropped inside a window and in a settle wait, then a restart, then EN dropped after DONE.
  - OVR with BIN 0000 and 1111: BIN and OVR change after EN rises and are correctly ignored.
  - Saturation at 255, with and without OVR.
  - Every case checks that outputs are known at reset, and replays the windows against a
    reference of the algorithm.
- The bench was checked against four planted slips in copies of the RTL. Each was caught:
  - `>=` instead of `>`: 3 cases failed;
  - DONE without the count check: 1 failed;
  - the neighbour comparison removed: 4 failed;
  - the counter restarting at 0: 12 failed.
- Pre-layout timing estimate only, not the stock flow: Yosys + abc on
  `sg13g2_stdcell_slow_1p08V_125C`, then OpenSTA with DIV16 at 2.85 ns, REFCLK at 20 ns,
  asynchronous clock groups and ±5% derate.
  - Worst setup slack: +1.02 ns in the DIV16 domain, +16.6 ns in REFCLK.
  - Size: 368 cells, about 6240 µm².

## Not run

- The kit's stock OpenROAD flow: place, route, and slack at the slow and fast corners.
- Verilator and vlnggen.
- The logic inside the transistor-level top deck.
- Temperature coverage with the fitted model.

The flow's SDC needs three things:
- DIV16 and REFCLK as asynchronous clock groups;
- `cnt_div` → `count` as a false path: a quasi-static bus, read only after the handshake;
- `en_async`, `ovr` and `band_in` as asynchronous or static inputs.
