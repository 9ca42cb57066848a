# Review table

The design review of the plan found twelve faults (DR-1 ... DR-12); a second review of the plan
found two more cases (R2-1, R2-2). Each row names the test or run that shows its fix and that run's
latest result. "Schematic" means simulated from the SPICE subcircuits with the kit's models, no
layout (none is drawn yet). Runs named `signoff sim ...` were made while designing, one bench at
one corner; the sign-off run of record is `signoff run signoff/vco.toml` through `.ci/run` on a
clean clone of commit cff8618 (SIGNOFF OPEN), whose row figures equal the design runs' figures.

## Design review of the plan

| # | finding (short) | fix in the design | shown by | latest result |
|---|---|---|---|---|
| DR-1 | a replica on the DC gate bias copies only the DC state | MR1/MR2 gates on the pair's AC-coupled gates, CT/10 replica tail cap, REP decoupled (`spice/vco_core.spice`) | `core` vtail_gap_mv (core minus replica common source) at every corner; `vbias` at every corner | gap -2.1 mV (tt), +9.1 (ss_1p14V_85C), -44 (ss_1p14V_m40C), -35 (ff_1p26V_m40C), at VB 00; the core current stays 2.84-3.00 mA (`signoff sim signoff/vco.toml core --corner ...`, schematic). `vbias` at every corner: CI's sign-off run |
| DR-2 | `top` cannot know the model's code | until the model exists, `top` presets the band code with OVR, and cal_count and cal_freq_model stay pending | `top` at every corner | preset 1000: the `core` bench reads 4.923 GHz there at tt; the full search on transistors (`make search`) counted 197 at 1000 in its first window, and had not finished when this table was written (runs/search_tt_1p20V_27C.txt). `top` at tt, preset 1000: done 1, f_LO 4.9204 GHz, count 197. The model-fed `top` is the third part |
| DR-3 | the SAR error is one-sided (up to 85 MHz) | count c+1 too and keep the nearer code; the final count at that code (`rtl/vco_cal.sv`) | cocotb bench `tests/logic`: 4.90 GHz 3 MHz above and below a code, three DIV16 phases each, and the 4.92 GHz case | 19 passed, 0 failed (`make logic-test`); the residual (a wrong code by one count near the midpoint) is analysed in docs/design-notes.md |
| DR-4 | the 1 mV seed dies before the core has gain | a 1 mV differential kick (50 uA in 10 ps) after EN rises, never an initial condition or trnoise | `startup` with the kick moved by +-5 ns | settle_ns 25 / 22.5 / 21 ns for a kick at 5 / 10 / 15 ns (tt, VB 00 and 11, schematic; development copies of `benches/startup.sp` with tk changed): it moves by 2.5 ns, not nothing, because a kick before the bias is up decays first; start-up grows from the kick, and every case is far inside 60 ns |
| DR-5 | the IREF step also steps the gate bias | judge the 1 ns-averaged core current against its settled change; the ladder on its own filtered mirror leg; VB 00 and 11 | `iref_step` overshoot_pct | 0 % (tt), 0.50 % (ss_1p14V_85C), 0.44 % (ss_1p14V_m40C), 1.21 % (ff_1p26V_m40C) (`signoff sim signoff/vco.toml iref_step --corner ...`, schematic) |
| DR-6 | no oscillation still raises DONE | DONE only after the final window's edges are acknowledged and, without OVR, a count within 196 +- 4; a bounded time-out | cocotb cases with no DIV16 edges and with DIV16 lost mid-search; `top` with IREF open (`make iref-open`) | cocotb: passed (`make logic-test`, 19 passed, 0 failed); IREF open at tt (`make iref-open`, schematic, 1.6 us): done 0, LOP 1.8 mV peak-to-peak (no oscillation), 59 uA from VDD |
| DR-7 | pushing below the simulator's own error | two in-range supplies 60 mV apart, one fixed TMAX, 200 cycles a window, a null pair | `pushing` mhz_per_v and null_mhz_per_v | tt: -10.8 MHz/V (code 1111), +7.0 (0000); null pair -0.61 MHz/V (`signoff sim signoff/vco.toml pushing --corner tt_1p20V_27C`, schematic). Other corners: -45.1 (ss_1p14V_85C, over the 30 MHz/V budget, inside the 60 MHz/V limit), -19.6 (ss_1p14V_m40C), -7.9 MHz/V (ff_1p26V_m40C); null pairs -0.87, -0.42, -0.20 MHz/V. A first version, measuring from 35 ns while the frequency still settled, read a null pair of -11.8 MHz/V (docs/design-notes.md, Integration 5) |
| DR-8 | integration error as large as the model's budget | one method (trapezoidal) and one fixed TMAX (0.7 ps, T/290 at 4.9 GHz) in every frequency bench | `core` at half TMAX (0.35 ps) | 4.9227 vs 4.9229 GHz at tt: about 40 ppm, at the 5-digit resolution of the printed crossing times (a development copy of `benches/core.sp` with TMAX 0.35 ps) |
| DR-9 | swing blocked by current and headroom at ss_1p14V_85C | L = 2.0 nH; ladder stacked on a diode-connected lv NMOS so VBIAS tracks V_th | `core` swing_vpk at every corner | 1.028 V at ss_1p14V_85C (budget 0.9, limit 0.8); 1.47 (tt), 1.64 (ss_1p14V_m40C), 1.90 (ff_1p26V_m40C) |
| DR-10 | CI time does not add up | short benches at `vco_tank` level, faults on short benches | CPU time of each bench (below) and CI's wall time | `.ci/run` on a clean clone of commit cff8618 (8 cores, one more long simulation beside it): 65 min wall, 404 CPU-min, against an aim of 30 min and a budget of 260 CPU-min: open. `top` (about an hour a corner, budget 15 min) sets the wall time; pushing (14.5 CPU-min a corner) and the 20 mismatch samples of `core` most of the rest |
| DR-11 | the worst gate-bias headroom was never run | ss_1p14V_m40C takes res bcs (locked corner) | `vbias` and `startup` at ss_1p14V_m40C | at ss_1p14V_m40C: startup settle 24.5 ns, bias 26 ns; vbias change 0.83 % (2.838-2.862 mA) (`signoff sim signoff/vco.toml vbias startup --corner ss_1p14V_m40C`, schematic) |
| DR-12 | the prescaler is exercised only at the final code | `top` prints count_vs_lo; a `prescaler` bench at 4.4 and 5.6 GHz at every corner, as the project's own row prescaler_divides | `prescaler` divides_ok; `top` count_vs_lo | divides_ok = 1 at all four corners (`signoff sim signoff/vco.toml prescaler --corner ...`, schematic); a divider with no clock free-runs at 12.6-13.7 GHz input-referred, far from a plausible count; `top` at tt: count 197 against f_LO x 40 ns = 196.8, count_vs_lo 0.19 |

## Second review of the plan

| # | case (short) | status | shown by |
|---|---|---|---|
| R2-1 | the search is valid only with VTUNE at 0.6 V, and nothing says so | fixed in the pin table: VTUNE must be held at 0.6 V (synthesizer loop open) from EN rising until DONE; the datasheet, when written, carries the same line | README, pin table; datasheet is pending |
| R2-2 | the core-current rows were judged only at VB 00, the highest gate bias | fixed in the bench: `core` now also runs VB 11 and prints as icore_ma the average farther from 3.0 mA, in the mismatch samples too; the design held | `core` icore_vb00_ma / icore_vb11_ma: 2.990 / 2.983 (tt), 2.987 / 2.931 (ss_1p14V_85C), 2.861 / 2.842 (ss_1p14V_m40C), 3.001 / 2.960 (ff_1p26V_m40C) mA |

## CPU time of each bench at typical (one core)

| bench | CPU | budget | run |
|---|---|---|---|
| core | ~2 min (20 ns profile: 30 s; 80 ns a run) | 1.5 min | `signoff sim signoff/vco.toml core --corner tt_1p20V_27C`: over budget since it runs VB 11 too (R2-2) |
| vbias | 43 s | 1.5 min | same form |
| startup | 62 s | 1.5 min | same form |
| iref_step | 59 s | 1.5 min | same form |
| pushing | 870 s | 1.5 min | same form: over budget (two codes, 235 ns each at the fixed step) |
| pnoise | 80 s | 1.5 min | same form |
| prescaler | ~2.1 min | - | block design runs |
| top | 57 min (20 ns profile: 62 s) | 15 min | `signoff sim` of `top` at tt, with seven other runs on the machine: over budget |
