# shimmer-tank

A self-calibrating 4.9 GHz class-C LC VCO on IHP SG13G2: the LO source, after a divide-by-two
outside this IP, of the 2.4 GHz radio of a wireless microcontroller. Its core current is held by a
self-adjusting replica bias: a replica pair, one tenth of the core pair, sits on the core's
AC-coupled gates, and the replica tail's gate is the replica drain where the 300 uA reference
enters, so the mirrored core tail keeps 3.0 mA even when a low class-C gate bias pushes it toward
triode. A 4-bit MIM bank and a SystemVerilog binary search, counting the LO divided by 16 against a
50 MHz reference, put it within 100 MHz of 4.90 GHz.

Status: the whole circuit on transistors, corners and crossings closed on the drawn core
(`vco_core` laid out from the kit's PCells, DRC and LVS clean, every core bench simulated on its
extraction), with its calibration logic in the loop. The behavioural model, the logic's repairs
and flow, and the datasheet are the next part. What is met and what is open is in the results
table and in `signoff/pending`.

## Block diagram

```
 IREF (300 uA out) ─┐
 EN, VB1:0 ────────►│ vco_bias ├─ REP (replica drain = tail gates) ─┐
                    │ PMOS mirror, rppd ladder on an lv NMOS diode  │
                    │ VBIAS (4 taps, 50 mV) · VVAR · NB (CML tails) │
                    └─────┬──────────────┬──────────────────────────┤
                          │VBIAS         │VVAR                      │
        VDD ─ coil (2 nH, Q 12, centre tap) ─ TP/TN                 │
                          ▼              ▼                          ▼
   B3:0 ──────────► vco_core: class-C pair M1/M2 (AC-coupled gates), tail MT + CT,
                    replica MR1/MR2 on the same gates, on MTR + CT/10; 4-bit MIM bank
   VTUNE ─────────► varactor (AC-coupled lv NMOS, biased VVAR - VTUNE)
                    TP/TN ─► lo_buffer (CML) ─► LOP/LON ─► external CML ÷2 (the radio's)
                                                   └─► prescaler ÷16: cml_div2 → cml_div2 →
                                                       cml2cmos → tspc_div2 → tspc_div2 ─► DIV16
   REFCLK 50 MHz, OVR, BIN3:0 ─► vco_cal (SystemVerilog, binary search, 8-bit count)
                                  └─► BAND3:0 (through kit inverters to the bank), DONE, CNT7:0
```

Files: one block a file under `spice/` (`vco_core`, `vco_bias`, `varactor`, `lo_buffer`,
`cml_div2`, `cml2cmos`, `tspc_div2`; the coil model `coil`; the parents `vco_tank`, `prescaler`,
`vco_analog`, `vco_ip`), the logic in `rtl/vco_cal.sv` with its d_cosim wrapper
`sim/vco_cal_cosim.sv`, the benches in `benches/`, the logic's cocotb bench in `tests/logic/`.

## Pins (`vco_ip`)

| pin | dir | level | meaning |
|---|---|---|---|
| VDD, VSS | supply | 1.14-1.26 V | shared with the CPU's logic |
| EN | in | CMOS | high runs: the IP starts, searches its band and raises DONE; low turns every bias off and resets the logic |
| VB1, VB0 | in | CMOS, static | class-C gate bias lowered by 50 mV x code (00 = nominal) |
| OVR, BIN3:0 | in | CMOS, static | OVR high: band code = BIN, only the final count runs; sampled when EN rises |
| REFCLK | in | CMOS 50 MHz | the counting time base |
| IREF | in | 300 uA | sunk by the user out of this pin; a PMOS diode inside sits one V_GS below VDD |
| VTUNE | in | 0.2-1.0 V | varactor control (K_VCO ~150 MHz/V, frequency rises with VTUNE). **Hold VTUNE at 0.6 V, with the synthesizer's loop open, from EN rising until DONE:** the search centres the band at the VTUNE it sees, and the calibrated frequency is specified at 0.6 V |
| LOP, LON | out | CML | buffered LO, for a CML divide-by-two input |
| BAND3:0 | out | CMOS | band code (1 = more capacitance, lower frequency) |
| DONE | out | CMOS | a valid final count: high only after the final counting window saw prescaler edges and, without OVR, counted 196 +- 4; with no oscillation a time-out ends the run with DONE low |
| CNT7:0 | out | CMOS | the last count (f_LO x 40 ns; 196 at 4.90 GHz), a test port |

## Results

The figures below come from `signoff sim signoff/vco.toml BENCH --corner ...` design runs, one
bench at the four locked corners, on the commit that carries this table's circuit (f8b7b9b and
after). "Extracted" means `vco_core` simulated from its drawn layout (Magic's capacitance
extraction, parallel fingers merged; `make layout`) with every other block as its schematic;
"schematic" means every block from its SPICE subcircuit. Corners: tt = tt_1p20V_27C,
ss85 = ss_1p14V_85C, ss-40 = ss_1p14V_m40C, ff = ff_1p26V_m40C. The sign-off run of record is
`.ci/run` on a clean clone of commit 6dda584 with an empty HOME and the shared folder beside it
(8 cores, 32 min wall, 187 CPU-min): `signoff/crossings.toml` SIGNOFF PASS, `signoff/vco_core.toml`
SIGNOFF PASS (DRC 0, LVS match, the core-alone row, the layout fault caught), `signoff/vco.toml`
SIGNOFF OPEN (every failing row is in `signoff/pending`; the circuit fault caught). The rows of
`top`, the mismatch samples, and every figure below that this run also printed (the band ends
from its `pushing`) come from it, and equal the design runs' to the printed digit;
signoff's own tables label these runs "schematic" because every block but `vco_core` is one.

| row (limit) | tt | ss85 | ss-40 | ff | netlist | status |
|---|---|---|---|---|---|---|
| core current, VB 00 and 11, the one farther from 3.0 mA (2.55-3.45 mA) | 2.997 | 2.939 | 2.852 | 2.976 | extracted | met |
| core current change across VB 00-11 (at most 8 %) | 0.40 | 0.52 | 0.24 | 1.24 | extracted | met |
| differential swing, peak (at least 0.8 V at ss85) | 1.415 | 1.006 | 1.580 | 1.851 | extracted | met |
| amplitude settled after EN (at most 100 ns at ss-40) | 28.5 | 40.5 | 32 | 19 | extracted | met |
| bias settled after EN (at most 100 ns) | 28 | 40.5 | 32 | 19.25 | extracted | met |
| replica-loop overshoot, +10 % IREF step (at most 20 %) | 0.23 | 0.06 | 0.27 | 6.30 | extracted | met |
| supply pushing, worst of codes 0000 and 1111 (within +-60 MHz/V) | -25.2 | -46.2 | -46.1 | -36.7 | extracted | met |
| phase noise at 1 MHz, Leeson estimate from tank loss and .noise (stretch -108 dBc/Hz) | -119.0 | -116.3 | -122.6 | -121.4 | extracted | estimate |
| device voltage, largest terminal pair, `core` (project row, at most 1.6 V) | 1.70 | 1.45 | 1.77 | 2.05 | extracted | pending: regulated centre tap |
| device voltage, largest terminal pair, `startup` (project row, at most 1.6 V) | 2.00 | 1.57 | 2.04 | 2.42 | extracted | pending: regulated centre tap |
| replica-loop ringing, 1.5 % IREF step, period averages (project row, at most 20 %) | 1.25 | 0.26 | 1.05 | 3.60 | extracted | met |
| replica-loop phase margin before oscillation (project row, at least 45 deg) | 74.7 | 80.7 | 71.6 | 69.4 | extracted | met |
| prescaler divides by 16 at 4.4 and 5.6 GHz (project row) | 1 | 1 | 1 | 1 | schematic | met |
| band: code 0000 / 1111 at 0.6 V (GHz) | 5.288 / 4.546 | 5.108 / 4.365 | 5.132 / 4.382 | 5.495 / 4.753 | extracted | 4.90 GHz at least 2.97 steps inside both ends |
| whole IP: DONE (`top`, preset 0111) | 1 | 1 | 1 | 1 | extracted | met (function_tt, function) |
| LO frequency at 0.6 V, preset 0111 (4.80-5.00 GHz) | 4.887 | 4.706 | 4.726 | 5.095 | extracted | met at tt; per-corner code from the model (pending) |
| count against f_LO x 40 ns (`top` count_vs_lo) | 0.51 (196) | 0.23 (188) | 0.04 (189) | 0.79 (203) | extracted | within one count |
| power (at most 18 mW, tt) | 9.47 | 8.33 | 8.48 | 10.49 | extracted | met |
| core current, 20 fixed-seed mismatch samples at tt (2.55-3.45 mA) | 2.920-3.067 | | | | extracted | met |
| calibrated frequency from the model's search; model agreement; logic bench, reset, flow | - | - | - | - | - | pending: next part |

In every bench the pair's drain-source voltage is what exceeds 1.6 V; in `core`, over the four
corners (the deck's echo line of each device group, same sign-off run), the bank switches reach
at most 1.50 V, the LO buffer's inputs 1.21 V, the replica 0.96 V, the varactor 0.73 V and the
tails 0.72 V. `vbias` reads 1.95 / 1.52 / 1.99 / 2.39 V.
The crossings (ff 1.14 V 85 C, ss 1.26 V -40 C, ss with res bcs at 1.14 V 85 C, ff with res and
cap wcs at 1.26 V -40 C): every row of `signoff/crossings.toml` met at every crossing, extracted
(`make crossings`, runs/crossings.txt; SIGNOFF PASS in the sign-off run).

The full search on transistors at typical (`make search`, extracted, runs/search_tt_1p20V_27C.txt)
counted 193, 201, 197 and 196 at codes 1000, 0100, 0110 and 0111, reused the last count as the
final one and raised DONE at 3.26 us on code 0111: count 196, f_LO 4.887 GHz, 9.47 mW, 73 CPU-min.

## Setting up and running

The project needs this machine's EDA image: ngspice 45 with XSPICE and d_cosim, Icarus Verilog,
the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`. **`signoff` is the
project's sign-off: only its last line `SIGNOFF PASS` is signed off** (`SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`). On a fresh machine of that image:

```
bash .ci/run      # installs what the tests use (Python packages into build/venv), builds, runs make test
make demo         # the whole IP with its logic at typical (about 16 CPU-minutes): prints done, f_lo_ghz, count, power_mw
```

`make test` is the test command (what `.ci/run` calls): it builds the logic's Icarus image and
the drawn core (`make layout`: GDS from `layout/vco_core.py`, Magic's extraction, parallel fingers
merged by `layout/merge_extracted.py`), runs the cocotb bench of the logic, the short tests of
the project's own scripts (`tests/`), the project's own latch-up and wide-metal rule script on the
drawn core (`make rules`), then `signoff run` on every configuration in `signoff/`:
`vco.toml` (every locked row, the project's rows, the mismatch samples and the circuit fault),
`vco_core.toml` (the drawn core: DRC, LVS, extraction, one row on the core alone, the layout
fault) and `crossings.toml` (the short benches at the crossings).
Other targets: `make bench B=core CORNER=ss_1p14V_85C` (one bench at one corner while designing),
`make logic-test`, `make layout`, `make rules`, `make crossings` (recorded in `runs/`),
`make search` (one full search on transistors at typical, about 75 CPU-minutes, recorded in
`runs/`), `make iref-open` (the whole IP with IREF open: DONE must stay low).

## Documents

- `doc/design_review.rst`: every fault found by the reviews, its fix, the run that shows it and
  its latest result, and the CPU ledger.
- `doc/design-notes.md`: each block's design, what was run on it, and every design failure met,
  with cause and fix.
- `runs/`: recorded longer runs (the full search, the crossings).
- `signoff/pending`: every row not met yet and every part not built yet, with its reason.
- `doc/vco_core_layout.png`: the drawn core (written by `layout/plot.py` from the GDS that
  `make layout` builds).
