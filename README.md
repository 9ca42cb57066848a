# shimmer-tank

A self-calibrating 4.9 GHz class-C LC VCO on IHP SG13G2: the LO source, after a divide-by-two
outside this IP, of the 2.4 GHz radio of a wireless microcontroller. Its core current is held by a
self-adjusting replica bias: a replica pair, one tenth of the core pair, sits on the core's
AC-coupled gates, and the replica tail's gate is the replica drain where the 300 uA reference
enters, so the mirrored core tail keeps 3.0 mA even when a low class-C gate bias pushes it toward
triode. A 4-bit MIM bank and a SystemVerilog binary search, counting the LO divided by 16 against a
50 MHz reference, put it within 100 MHz of 4.90 GHz.

Every row of the specification is built and met at the four locked corners. The coil's centre
tap sits on its own regulated rail, VCT, which follows temperature (0.80 V at -40 C, 0.88 V at
27 C, 0.95 V at 85 C): a follower regulator (`tank_reg`) from VDD, on a bandgap-family reference
(`vct_ref`), chosen from a map of the tank at every corner and crossing (`make vct-map`,
runs/vct_map.txt). Every terminal pair of every listed lv device, bulk included, now stays inside
the kit's 1.6 V rating, through start-up too, and the tails start only once VCT has settled. The
project rows and plan budgets still missed are listed in signoff/pending and in section 13 of
the datasheet, `doc/datasheet.md`.

## Block diagram

```
 IREF (300 uA out) ─┐
 EN, VB1:0 ────────►│ vco_bias ├─ REP (replica drain = tail gates) ─┐
                    │ PMOS mirror, rppd ladder on an lv NMOS diode  │
                    │ VBIAS (4 taps ~50 mV) · VVAR · NB (CML tails) │
                    └─────┬──────────────┬──────────────────────────┤
                          │VBIAS         │VVAR                      │
  vct_ref ─ VREF ─► tank_reg (VDD → VCT) ─ coil (2 nH, Q 12, centre tap) ─ TP/TN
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

Files: one block a file under `spice/` (`vco_core`, `vco_bias`, `vct_ref`, `tank_reg`, `varactor`,
`lo_buffer`, `cml_div2`, `cml2cmos`, `tspc_div2`; the coil model `coil`; the parents `vco_tank`, `prescaler`,
`vco_analog`, `vco_ip`), the logic in `rtl/vco_cal.sv` with its d_cosim wrapper
`sim/vco_cal_cosim.sv`, the benches in `benches/`, the logic's cocotb bench in `tests/logic/`.

## Results

The figures below come from the sign-off run of record (see "Runs of record" in the review
record, `doc/design_review.rst`). "Extracted" means `vco_core` simulated from its drawn layout
(Magic's capacitance extraction, parallel fingers merged) with every other block as its
schematic; signoff's own tables label these runs "schematic" because every block but `vco_core`
is one. Corners: tt = tt_1p20V_27C, ss85 = ss_1p14V_85C, ss-40 = ss_1p14V_m40C,
ff = ff_1p26V_m40C.

| row (limit) | source | tt | ss85 | ss-40 | ff | status |
|---|---|---|---|---|---|---|
| calibrated frequency, the model's search (4.80-5.00 GHz) | model | 4.889 | 4.921 | 4.887 | 4.914 | met |
| LO frequency, whole IP preset to the model's code (4.80-5.00 GHz) | extracted | 4.890 | 4.923 | 4.880 | 4.909 | met |
| final count against the model's count (at most 1) | extracted | 1 | 0 | 0 | 1 | met |
| whole IP starts, counts and raises DONE | extracted | 1 | 1 | 1 | 1 | met |
| core current (2.55-3.45 mA) | extracted | 3.048 | 3.045 | 2.815 | 2.930 | met |
| core current, 20 mismatch samples at tt (2.55-3.45 mA) | extracted | 2.906-3.146 | | | | met |
| core current change over VB 00-11 (at most 8 %) | extracted | 1.82 | 0.42 | 2.68 | 5.14 | met |
| differential swing (at least 0.8 V peak at ss85) | extracted | 1.090 | 0.930 | 1.155 | 1.151 | met |
| amplitude settled after EN (at most 100 ns at ss-40) | extracted | 43.5 | 53.5 | 42 | 38 | met |
| bias settled after EN (at most 100 ns) | extracted | 43.25 | 38 | 42.75 | 38.5 | met |
| replica-loop overshoot, +10 % IREF step (at most 20 %) | extracted | 0 | 0 | 0.19 | 0 | met |
| supply pushing, two supplies 60 mV apart (within +-60 MHz/V) | extracted | -22.3 | -46.7 | -17.9 | -15.4 | met |
| power (at most 18 mW at tt) | extracted | 9.79 | 8.53 | 8.78 | 11.02 | met (row at tt) |
| model against transistors, worst of 16 codes (at most 0.5 %) | model | 0.192 | 0.185 | 0.190 | 0.195 | met |
| phase noise at 1 MHz (stretch, -108 dBc/Hz) | estimate | -115.7 | -114.5 | -116.8 | -117.0 | estimate |
| logic bench failures (0) | model | 0 | | | | met |
| logic outputs unknown after reset (0) | logic | 0 | | | | met |
| logic setup / hold slack, 5 % derate (at least 0 ns) | layout | 0.574 / 0.062 | | | | met |
| logic routing violations (0) | layout | 0 | | | | met |

The pushing row is the slope between two supplies 60 mV apart: 1.17 and 1.23 V at tt, 1.14 and
1.20 V at the two 1.14 V corners, and 1.20 and 1.26 V at ff. At ss85 the slope steepens toward
1.14 V.

The project's own rows:

| project row (limit) | tt | ss85 | ss-40 | ff | status |
|---|---|---|---|---|---|
| largest terminal-pair voltage, bulk included, `core` (1.6 V) | 1.52 | 1.45 | 1.49 | 1.52 | met |
| the same, `vbias` (1.6 V) | 1.52 | 1.45 | 1.49 | 1.52 | met |
| the same, `startup` from EN low (1.6 V) | 1.51 | 1.43 | 1.47 | 1.51 | met |
| the same, `pushing` (1.6 V) | 1.52 | 1.53 | 1.49 | 1.48 | met |
| the tail starts after VCT settles (at least 0 ns) | 14.1 | 9.2 | 10.8 | 16.9 | met |
| start-up current peak over settled (at most 1.3) | 1.14 | 1.08 | 1.20 | 1.19 | met |
| VCT overshoot through start-up (at most 40 mV) | 15.9 | 18.0 | 21.0 | 14.0 | met |
| VREF against its law (+-2 %) | 0.03 | -0.68 | 0.99 | 0.21 | met |
| regulator phase margin, 0-4 mA (at least 45 deg) | 59.4 | 61.9 | 55.7 | 55.8 | met |
| VCT ringing after a +0.3 mA step while oscillating (at most 20 %) | 1.6 | 0 | 14.2 | 18.3 | met |
| rejection VDD -> VCT in the tank, 1 MHz (at least 30 dB) | 31.3 | 29.4 | 32.3 | 32.5 | not met at ss85 (pending) |
| rejection VDD -> VCT in the tank, 20 MHz (at least 15 dB) | 21.9 | 20.4 | 23.8 | 24.1 | met |
| replica-loop ringing, 1.5 % IREF step (at most 20 %) | 1.55 | 0.88 | 2.22 | 4.51 | met |
| replica-loop phase margin before oscillation (at least 45 deg) | 72.0 | 74.0 | 67.5 | 69.1 | met |
| prescaler divides by 16 at 4.4 and 5.6 GHz | 1 | 1 | 1 | 1 | met |

At the four crossings (`signoff/crossings.toml`) every row is met: largest terminal-pair voltage
1.47-1.50 V, core current 2.849-3.164 mA, its change over the codes 0.53-3.51 %, swing
0.987-1.121 V, and the tail 6.0-22.3 ns after VCT (runs/signoff_figures_crossings.txt).

The sign-off run of record is `.ci/run` on a clean clone of commit f63e1fe (empty HOME, 8 cores):
exit 0, 84 min wall and 504 CPU-min. `signoff/crossings.toml` and `signoff/vco_core.toml` ended
SIGNOFF PASS, `signoff/vco.toml` SIGNOFF OPEN with only the 1 MHz rejection row failing (in
signoff/pending), all three planted faults caught. Every figure it printed is in
runs/signoff_figures*.txt. Later clean-clone runs printed the same figures and verdicts: commit
23f0a54 in 109 min wall and 647 CPU-min, and commit 83edea0 in 127 min wall and 800 CPU-min, both
on 8 cores. The CPU time of the same figures grew from run to run on this machine, for a cause
not measured.

CI does not fit its budget. CI stops at 120 min and may get only two cores, so the whole of
`.ci/run` must stay at or under 200 CPU-min, with no single run over 45 CPU-min. At 504-800
CPU-min a two-core machine needs over four hours, so there CI stops before the sign-off ends and
fails. Even on 8 cores the run of 83edea0 took 127 min, past the stop. The cost is mostly `top`
(3159-3964 CPU-s a corner in the run of 83edea0, so each corner's run alone is over 45 CPU-min)
and `model` (1448-1528 CPU-s a corner), which the planted fault on the fixed capacitor runs again
at every corner. Every bench at `vco_tank` level costs about twice as much since the reference
and the regulator were added (the review record's CPU ledger). The item stays open in signoff/pending (`budget_ci_time`).

The full search on transistors at typical (`make search`, runs/search_tt_1p20V_27C.txt) was
recorded on the circuit before the regulated tap: it raised DONE 3.26 us after EN on code 0111
(4.887 GHz).

## Setting up and running

The project needs this machine's EDA image: ngspice 45 with XSPICE and d_cosim, Icarus Verilog,
the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`. **`signoff` is the
project's sign-off: only its last line `SIGNOFF PASS` is signed off** (`SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`). On a fresh machine of that image:

```
bash .ci/run      # installs what the tests use (Python packages into build/venv), builds, runs make test
make demo         # the model's fit and search, then the whole IP preset to its code at typical
                  # (about 30 CPU-minutes): prints done, f_lo_ghz, count, count_err, power_mw
```

`make test` is the test command (what `.ci/run` calls): it builds the logic's Icarus image and
the drawn core (`make layout`: GDS from `layout/vco_core.py`, Magic's extraction, parallel fingers
merged by `layout/merge_extracted.py`), runs the cocotb bench of the logic, the short tests of
the project's own scripts (`tests/`), the project's own latch-up and wide-metal rule script on the
drawn core (`make rules`), then `signoff run` on every configuration in `signoff/`:
`vco.toml` (every locked row, the project's rows, the mismatch samples, the model at each
corner, `top`, the logic's bench, reset test and OpenROAD flow, and the planted faults),
`vco_core.toml` (the drawn core: DRC, LVS, extraction, one row on the core alone, the layout
fault) and `crossings.toml` (the short benches at the crossings).
Other targets: `make bench B=core CORNER=ss_1p14V_85C` (one bench at one corner while designing),
`make logic-test`, `make layout`, `make rules`, `make crossings` (recorded in `runs/`),
`make vct-map` (the centre-tap study map at every corner and crossing, recorded in `runs/`),
`make search` (one full search on transistors at typical, about 75 CPU-minutes, recorded in
`runs/`), `make fit-record` (the model at eight corners, about an hour of CPU, written to
`model/fit_record.json`), `make startup-record`, `make logic-flow`, `make iref-open` (the whole
IP with IREF open: DONE must stay low). The configurations in `signoff/` run side by side; each
one's output is printed whole at the end.

## Documents

- `doc/datasheet.md`: the IP's datasheet (pins, operation, results at every corner, plots).
- `doc/design_review.rst`: every fault found by the reviews, its fix, the run that shows it and
  its latest result, the CPU ledger and the runs of record.
- `doc/design-notes.md`: each block's design, what was run on it, and every design failure met,
  with cause and fix.
- `runs/`: recorded longer runs (the full search, the crossings, the start-up record, the
  sign-off run's figures); `model/fit_record.json`: the model's fit at eight corners
  (`make fit-record`), read by the logic's bench.
- `signoff/pending`: every row not met yet, with its reason.
- `scripts/plots.py` writes the datasheet's plots from those records; `layout/plot.py` writes
  `doc/vco_core_layout.png` from the GDS that `make layout` builds.
