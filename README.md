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

RESULTS_PLACEHOLDER

## Setting up and running

The project needs this machine's EDA image: ngspice 45 with XSPICE and d_cosim, Icarus Verilog,
the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`. **`signoff` is the
project's sign-off: only its last line `SIGNOFF PASS` is signed off** (`SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`). On a fresh machine of that image:

```
bash .ci/run      # installs what the tests use (Python packages into build/venv), builds, runs make test
make demo         # the whole IP with its logic at typical: prints done, f_lo_ghz, count, power_mw
```

`make test` is the test command (what `.ci/run` calls): it builds the logic's Icarus image, runs the
cocotb bench of the logic, then `signoff run signoff/vco.toml` over every corner and the mismatch
samples (about an hour on 8 cores: the whole-IP bench alone takes ~45 CPU-minutes a corner).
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
