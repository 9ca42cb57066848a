# shimmer-tank

A self-calibrating 4.9 GHz class-C LC VCO on IHP SG13G2: the LO source, after a divide-by-two
outside this IP, of the 2.4 GHz radio of a wireless microcontroller. Its core current is held by a
self-adjusting replica bias: a replica pair, one tenth of the core pair, sits on the core's
AC-coupled gates, and the replica tail's gate is the replica drain where the 300 uA reference
enters, so the mirrored core tail keeps 3.0 mA even when a low class-C gate bias pushes it toward
triode. A 4-bit MIM bank and a SystemVerilog binary search, counting the LO divided by 16 against a
50 MHz reference, put it within 100 MHz of 4.90 GHz.

Status: first cut of the whole circuit, on transistors (schematics, no layout yet), with its
calibration logic in the loop. What is met and what is open is in the results table and in
`signoff/pending`.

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

Every figure below is from the schematic (SPICE subcircuits with the kit's models; no layout is
drawn yet), simulated in ngspice with `signoff sim signoff/vco.toml BENCH --corner CORNER`, one
bench at a time, while designing (the runs are listed in `docs/review.md`). The sign-off run of
record is `signoff run signoff/vco.toml` through `.ci/run` on a clean clone of commit cff8618:
**SIGNOFF OPEN** (every failing row is in `signoff/pending`); each of its row figures equals the
figure below from the design runs, to the printed digit. Corners: tt = tt_1p20V_27C,
ss85 = ss_1p14V_85C, ss-40 = ss_1p14V_m40C, ff = ff_1p26V_m40C.

| row (limit) | tt | ss85 | ss-40 | ff | status |
|---|---|---|---|---|---|
| whole IP on transistors with its logic: DONE (`top`, preset 1000) | 1 | 1 | 1 | 1 | met (function_tt, function) |
| LO frequency at 0.6 V, preset 1000 (4.80-5.00 GHz) | 4.920 | 4.723 | 4.742 | 5.147 | met at tt only: the preset is the typical code; the per-corner code comes with the model (pending) |
| count against f_LO x 40 ns (`top` count_vs_lo) | 0.19 (count 197) | 0.07 (189) | 0.31 (190) | 0.13 (206) | within one count |
| power (at most 18 mW, tt) | 8.82 | 7.84 | 7.93 | 9.68 | met |
| core current, VB 00 and 11, the one farther from 3.0 (2.55-3.45 mA) | 2.984 | 2.931 | 2.842 | 2.960 | met |
| core current, 20 fixed-seed mismatch samples at tt (2.55-3.45 mA) | 2.915-3.077 | | | | met |
| core current change across VB 00-11 (at most 8 %) | 0.46 | 0.57 | 0.83 | 1.39 | met |
| differential swing, peak (at least 0.8 V at ss85) | 1.47 | 1.03 | 1.64 | 1.90 | met |
| amplitude settled after EN (at most 100 ns at ss-40) | 22.5 | 35.5 | 24.5 | 17.0 | met |
| bias settled after EN (at most 100 ns) | 22.75 | 37.25 | 26.0 | 17.25 | met |
| replica-loop overshoot after a +10 % IREF step (at most 20 %) | 0 | 0.50 | 0.44 | 1.21 | met |
| supply pushing, worst of codes 0000 and 1111 (within +-60 MHz/V) | -10.8 | -45.1 | -19.6 | -7.9 | met |
| phase noise at 1 MHz, Leeson estimate from tank loss and .noise (stretch: -108 dBc/Hz) | -118.3 | -115.0 | -121.1 | -120.9 | estimate, met |
| prescaler divides by 16 at 4.4 and 5.6 GHz (project's own row) | 1 | 1 | 1 | 1 | met |
| calibrated frequency from the model's search; the model's count | - | - | - | - | pending: the model is the third part |
| model agreement; logic bench around the model, reset test, flow slack and routing | - | - | - | - | pending |

Also measured (tt unless named): LO amplitude 0.53 V peak differential at the external divider
(0.49-0.54 V over the corners); band 5.307 GHz at code 0000 to 4.649 GHz at 1111 (tt), 5.105 to
4.455 (ss85), 5.128 to 4.472 (ss-40), 5.539 to 4.870 GHz (ff) at 0.6 V (`pushing`, at its lower
supply: 1.17, 1.14, 1.14 and 1.20 V); the whole IP with IREF
open keeps DONE low (`make iref-open`). Open against the plan's budgets, inside the limits: `top`
takes ~57 CPU-minutes a corner (budget 15), pushing reaches -45 MHz/V at ss85 (budget 30), and at
ff 4.90 GHz lies less than one band step from the lowest code (budget: two to spare).

## Setting up and running

The project needs this machine's EDA image: ngspice 45 with XSPICE and d_cosim, Icarus Verilog,
the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`. **`signoff` is the
project's sign-off: only its last line `SIGNOFF PASS` is signed off** (`SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`). On a fresh machine of that image:

```
bash .ci/run      # installs what the tests use (Python packages into build/venv), builds, runs make test
make demo         # the whole IP with its logic at typical (about an hour of CPU): prints done, f_lo_ghz, count, power_mw
```

`make test` is the test command (what `.ci/run` calls): it builds the logic's Icarus image, runs the
cocotb bench of the logic and the short tests of the project's own measurement code
(`tests/test_scripts.py`: the Leeson estimate and the search record), then `signoff run signoff/vco.toml` over every corner and the mismatch
samples (65 minutes on 8 cores: the whole-IP bench alone takes about an hour of CPU a corner).
Other targets: `make bench B=core CORNER=ss_1p14V_85C` (one bench at one corner while designing),
`make logic-test`, `make search` (one full search on transistors at typical, recorded in `runs/`;
hours of CPU), `make iref-open` (the whole IP with IREF open: DONE must stay low).

## Documents

- `docs/review.md`: the review table (each fault found in the plan, the test that shows its fix,
  and the latest result) and each bench's CPU time.
- `docs/design-notes.md`: each block's design, what was run on it, and every design failure met,
  with cause and fix.
- `runs/`: recorded longer runs.
- `signoff/pending`: every row not met yet and every part not built yet, with its reason.
