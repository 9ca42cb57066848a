# shimmer-tank: self-calibrating 4.9 GHz class-C LC VCO on IHP SG13G2

## 1. Description

shimmer-tank is a 4.9 GHz LC voltage-controlled oscillator for the 2.4 GHz radio of a wireless
microcontroller. Divided by two outside the IP, it is the synthesizer's local oscillator. The
core is a cross-coupled sg13_lv NMOS pair in class C, with AC-coupled gates biased from an rppd
ladder, a centre-tapped coil (lumped model, Q of 12) and a tail capacitor. Its current comes from
a self-adjusting replica bias: a replica pair of one tenth the size sits on the pair's own
AC-coupled gates, and the replica tail's gate is the replica drain, where the 300 uA reference
enters. The mirrored core tail then holds 3.0 mA even when a low gate bias pushes it toward
triode, so the swing and the frequency hold while the CPU shares the 1.2 V rail.

A 4-bit binary-weighted MIM bank on sg13_lv switches steps the band by about 50 MHz, and an
AC-coupled MOS varactor tunes it with about 150 to 200 MHz/V (section 4.3). After enable, a SystemVerilog state
machine counts the LO divided by 16 against a 50 MHz reference and sets the band by binary search,
so that the LO lies within 100 MHz of 4.90 GHz at 0.6 V of tuning at every corner, then raises
DONE. A CML buffer drives the LO output.

Main figures (typical corner, extracted core, the sign-off run of section 14):

| figure | value |
|---|---|
| calibrated LO frequency, VTUNE 0.6 V | 4.927 GHz (code 0110) |
| core current | 3.00 mA, within 0.4 % over the four gate-bias settings |
| tuning gain at the calibrated code | 180 MHz/V |
| power from VDD, whole IP | 9.47 mW |
| phase noise at 1 MHz (Leeson estimate) | -119 dBc/Hz |
| supply | 1.14 to 1.26 V, -40 to 85 C |

## 2. Block diagram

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

The core (`vco_core`) is drawn from the kit's PCells, with the pair and the replica in common
centroid, the tails in one row with dummies and the bank's arrays in common centroid by bit.

![layout of vco_core](vco_core_layout.png)

## 3. Pins

The IP's pins are listed below. Every CMOS input is a static level or a clock from the same
1.14 to 1.26 V supply.

| pin | dir | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.14-1.26 V | shared with the CPU's logic |
| EN | in | CMOS | high runs: the IP starts, searches its band and raises DONE. Low turns every bias off and resets the logic. **EN must be low while VDD rises**, because the logic has no power-on reset of its own |
| VB1, VB0 | in | CMOS, static | class-C gate bias lowered by 50 mV x code (00 = nominal) |
| OVR, BIN3:0 | in | CMOS, static | OVR high: the band code is BIN and only the final count runs. Both are registered once, at the first REFCLK edge after EN's reset is released |
| REFCLK | in | CMOS 50 MHz | counting time base |
| IREF | in | 300 uA | sunk by the user out of this pin; a PMOS diode inside sits one V_GS below VDD |
| VTUNE | in | 0.2-1.0 V | varactor control, frequency rising with VTUNE. **Hold VTUNE at 0.6 V, with the synthesizer's loop open, from EN rising until DONE**, because the search centres the band at the VTUNE it sees |
| LOP, LON | out | CML | buffered LO, for a CML divide-by-two input |
| BAND3:0 | out | CMOS | band code (1 = more capacitance, lower frequency) |
| DONE | out | CMOS | high only after a final counting window that was acknowledged on time and read 196 +- 3 (with or without OVR). With no oscillation, or a window that stays invalid after two repeats, DONE stays low |
| CNT7:0 | out | CMOS | the last count (f_LO x 40 ns, 196 at 4.90 GHz), a test port |

## 4. Operation

### 4.1 Start-up

When EN rises, the reference mirror, the ladder and the replica loop come up together and the
1 mV of imbalance that stands for noise grows into oscillation. At the slow corner and -40 C the
amplitude is within 10 % of its final value 32 ns after EN, and so is the core current averaged
over 1 ns, and the current overshoots to 4.38 mA while the amplitude builds (`startup` in the
sign-off run). The plot below is from the start-up record (`make startup-record`,
runs/startup_ss_1p14V_m40C.txt).

![start-up](startup.png)

### 4.2 Calibration

The logic waits 100 to 120 ns after EN, then counts DIV16 edges over 32 REFCLK cycles (640 ns):
count = f_LO x 40 ns, one count for 25 MHz. A binary search from code 1000 keeps each bit whose
count is above 196. It then compares the last code above target, c, with c + 1, and keeps the one
whose count is nearer 196. When the two are equally near, both are counted once more. Counts
already taken in the search are reused, so the chosen code's count is the final one and no
further window runs. The search takes four to six windows, about 3.3 us.

A window counts only if its acknowledgement came back from the DIV16 domain within three REFCLK
cycles of each edge of the counting gate, DIV16 showed no gap of more than about 75 ns, and
REFCLK no pause of more than about 35 ns. An invalid window is repeated up to two times; after
that the run ends with DONE low.

With OVR high at enable, the band is BIN and only the final window runs. DONE then means the same
as after a search: the final count lies within 196 +- 3.

### 4.3 Tuning after calibration

Once DONE is high, the synthesizer closes its loop on VTUNE. The table below gives, for each
corner, the code that the search chooses, the LO frequency at VTUNE 0.6 V, the tuning range of
that code over 0.2 to 1.0 V and the VTUNE at which the LO sits at 4.90 GHz, from the behavioural
model fitted at each corner (model/fit_record.json, `make fit-record`).

| corner | code | f at 0.6 V (GHz) | range over 0.2-1.0 V (GHz) | VTUNE at 4.90 GHz (V) | K_VCO at 0.6 V (MHz/V) |
|---|---|---|---|---|---|
| tt_1p20V_27C | 0110 | 4.930 | 4.852-4.995 | 0.44 | 180 |
| ss_1p14V_85C | 0011 | 4.923 | 4.832-4.990 | 0.49 | 200 |
| ss_1p14V_m40C | 0100 | 4.874 | 4.785-4.938 | 0.74 | 192 |
| ff_1p26V_m40C | 1011 | 4.903 | 4.841-4.959 | 0.58 | 149 |
| tt_1p20V_m40C | 0111 | 4.890 | 4.819-4.957 | 0.66 | 174 |
| tt_1p20V_85C | 0110 | 4.925 | 4.844-4.986 | 0.47 | 179 |
| ss_1p14V_m40C, res wcs | 0011 | 4.936 | 4.850-5.012 | 0.43 | 204 |
| ff_1p26V_85C | 1011 | 4.898 | 4.828-4.946 | 0.61 | 149 |

The pull-in range left for drift after calibration is the rest of the 0.2 to 1.0 V range: at
least 0.23 V on either side of the 4.90 GHz point at every corner listed, and at least 38 MHz
(upward at ss_1p14V_m40C, where the calibrated code sits 26 MHz low).

![frequency against VTUNE](freq_vs_vtune.png)

## 5. Results against the specification

The table below holds every row of the specification at the four locked corners, with the
netlist source of each figure. "Extracted" means that `vco_core` was simulated from its drawn
layout (Magic's capacitance extraction, each device's fingers merged) with every other block as
its schematic; "model" means the behavioural model of section 8. Corners: tt = tt_1p20V_27C, ss85 = ss_1p14V_85C, ss-40 = ss_1p14V_m40C,
ff = ff_1p26V_m40C.

| row (limit) | source | tt | ss85 | ss-40 | ff | status |
|---|---|---|---|---|---|---|
| calibrated frequency, the model's search (4.80-5.00 GHz) | model | 4.930 | 4.923 | 4.874 | 4.903 | met |
| LO frequency, whole IP preset to the model's code (4.80-5.00 GHz) | extracted | 4.927 | 4.925 | 4.868 | 4.900 | met |
| final count against the model's count (at most 1) | extracted | 0 | 0 | 0 | 0 | met |
| whole IP starts, counts and raises DONE | extracted | 1 | 1 | 1 | 1 | met |
| core current (2.55-3.45 mA) | extracted | 2.997 | 2.939 | 2.852 | 2.976 | met |
| core current, 20 mismatch samples at tt (2.55-3.45 mA) | extracted | 2.920-3.067 | | | | met |
| core current change over VB 00-11 (at most 8 %) | extracted | 0.40 | 0.52 | 0.24 | 1.24 | met |
| differential swing (at least 0.8 V peak at ss85) | extracted | 1.415 | 1.006 | 1.580 | 1.851 | met |
| amplitude settled after EN (at most 100 ns at ss-40) | extracted | 28.5 | 40.5 | 32 | 19 | met |
| bias settled after EN (at most 100 ns) | extracted | 28 | 40.5 | 32 | 19.25 | met |
| replica-loop overshoot, +10 % IREF step (at most 20 %) | extracted | 0.23 | 0.06 | 0.27 | 6.30 | met |
| supply pushing (within +-60 MHz/V) | extracted | -25.2 | -46.2 | -46.1 | -36.7 | met |
| power (at most 18 mW at tt) | extracted | 9.47 | 8.33 | 8.47 | 10.51 | met (row at tt) |
| model against transistors, worst of 16 codes (at most 0.5 %) | model | 0.187 | 0.185 | 0.187 | 0.192 | met |
| phase noise at 1 MHz (stretch, -108 dBc/Hz) | estimate | -119.0 | -116.3 | -122.6 | -121.4 | estimate |
| logic bench failures (0) | model | 0 | | | | met |
| logic outputs unknown after reset (0) | logic | 0 | | | | met |
| logic setup / hold slack, 5 % derate (at least 0 ns) | layout | 0.574 / 0.062 | | | | met |
| logic routing violations (0) | layout | 0 | | | | met |

The project's own rows are listed next: the device voltages of section 7, the replica loop's
ringing and phase margin, and the prescaler.

| project row (limit) | tt | ss85 | ss-40 | ff | status |
|---|---|---|---|---|---|
| largest terminal-pair voltage, `core` (1.6 V) | 1.70 | 1.45 | 1.77 | 2.05 | not met |
| largest terminal-pair voltage, `startup` (1.6 V) | 2.00 | 1.57 | 2.04 | 2.42 | not met |
| replica-loop ringing, 1.5 % IREF step (at most 20 %) | 1.25 | 0.26 | 1.05 | 3.60 | met |
| replica-loop phase margin before oscillation (at least 45 deg) | 74.7 | 80.7 | 71.6 | 69.4 | met |
| prescaler divides by 16 at 4.4 and 5.6 GHz | 1 | 1 | 1 | 1 | met |

### 5.1 Schematic against extracted

The core's rows were also run with every block from its SPICE subcircuit (`signoff sim ... core
vbias startup pushing --schematic`, runs/schematic_figures.txt), to show what the drawn core
changes. Each cell gives the schematic figure, then the extracted one of the sign-off run. The
extraction adds about 33 fF of wiring across the tank, which lowers the band by 3 to 4 %; the
fixed capacitor is sized for the extracted core, so the schematic alone runs high. The model
and `top` have no schematic column: both are run on the extracted core only.

| figure | tt | ss85 | ss-40 | ff |
|---|---|---|---|---|
| core current (mA) | 2.977 / 2.997 | 2.934 / 2.939 | 2.835 / 2.852 | 2.963 / 2.976 |
| current change over VB 00-11 (%) | 0.47 / 0.40 | 0.88 / 0.52 | 0.66 / 0.24 | 1.19 / 1.24 |
| differential swing (V peak) | 1.454 / 1.415 | 1.043 / 1.006 | 1.612 / 1.580 | 1.884 / 1.851 |
| amplitude settled after EN (ns) | 27 / 28.5 | 48 / 40.5 | 32.5 / 32 | 19 / 19 |
| supply pushing (MHz/V) | -16.7 / -25.2 | -45.3 / -46.2 | -37.7 / -46.1 | -23.4 / -36.7 |
| code 1000 at 0.6 V (GHz) | 4.992 / 4.824 | 4.796 / 4.643 | 4.815 / 4.662 | 5.217 / 5.030 |
| band, codes 0000 / 1111 (GHz), schematic | 5.518 / 4.647 | 5.321 / 4.455 | 5.344 / 4.471 | 5.747 / 4.869 |
| band, codes 0000 / 1111 (GHz), extracted | 5.288 / 4.546 | 5.108 / 4.365 | 5.132 / 4.382 | 5.495 / 4.753 |
| largest terminal-pair voltage, `core` (V) | 1.73 / 1.70 | 1.48 / 1.45 | 1.80 / 1.77 | 2.08 / 2.05 |

![frequency against code](freq_vs_code.png)

![core current against the gate-bias code](icore_vs_vb.png)

## 6. Mismatch

Twenty fixed-seed mismatch samples of the `core` bench at tt, on the extracted core, hold the
core current between 2.920 and 3.067 mA (limit 2.55 to 3.45 mA). Mismatch moves the replica to
core ratio, which the replica loop cannot correct.

## 7. Device voltages

The pair's drain-source voltage exceeds the kit's 1.6 V rating of sg13_lv devices at tt,
ss_1p14V_m40C and ff_1p26V_m40C. Every other device stays inside it: in `core` the bank switches
reach at most 1.50 V, the LO buffer's inputs 1.21 V, the replica 0.96 V, the varactor 0.73 V and
the tails 0.72 V. The pair's V_DS at the drain's peak is the differential swing plus the other
drain's trough, and with a fixed 3 mA the swing follows the coil's Q, which is 15.6 at -40 C.
A passive feed of the centre tap cannot hold both 1.6 V at ff_1p26V_m40C and the 0.8 V swing at
ss_1p14V_85C, so the fix is a regulated centre tap in dropout at the slow corner, which is not
built. The process specification gives BVDSS of at least 2.0 V, so the ff figures of 2.05 V
(`core`) and 2.42 V (`startup`, during the current's overshoot after EN) also exceed the
breakdown rating.

## 8. Behavioural model

The model (`model/vco_model.py`) computes the LO frequency from the coil's series L-R against
the capacitance across the tank:

    omega^2 = 1 / (L C) - (R / L)^2,   R = R27 (1 + 3800 ppm/K (T - 27 C))
    C = C_FIX + S + G S^2 + C_VDD (VDD - VDD0),   S = sum_k b_k DC_k + A1 x + A2 x^2,   x = VTUNE - 0.6

L and R are those of the coil model. The compression term G S^2 (G < 0) accounts for the
large-signal capacitance of the pair, the varactor and the bank's off junctions, which falls
with the swing as the band is lowered. The core current is M x 300 uA. The model's search is the
logic's algorithm applied to count = round(f x 40 ns).

At each corner the parameters are fitted from block runs of `vco_tank` (extracted core, the
whole-IP deck's fixed 2.8 ps step): two chains of codes in which bits only turn on (0000, 1000,
1100, 1110, 1111 and 0001, 0011, 0111), code 1111 at VTUNE 0.2 and 1.0 V, and at the supply plus
60 mV. The comparison runs are six other chains that cover all 16 codes at 0.6 V, through the
whole-IP deck's 1 kohm loop filter, and code 0111 at 0.4 and 0.8 V. Eight of the 16 codes are
also fit codes, measured there in other runs with another history. In the sign-off run
(runs/signoff_figures.txt) the comparison gives a worst error of 0.185 to 0.192 % over the 16
codes and 0.008 to 0.163 % at the calibrated code (budget 0.1 %, missed at ss-40 and ff), and
0.05 to 0.32 % at the two tuning voltages.

## 9. Calibration on transistors

The whole IP with its logic in the loop (`top`) is preset to the model's code at each corner and
runs one final count. The table below compares it with the model.

| corner | model code | model f (GHz) | model count | LO f on transistors (GHz) | count | DONE |
|---|---|---|---|---|---|---|
| tt_1p20V_27C | 0110 | 4.930 | 197 | 4.927 | 197 | 1 |
| ss_1p14V_85C | 0011 | 4.923 | 197 | 4.925 | 197 | 1 |
| ss_1p14V_m40C | 0100 | 4.874 | 195 | 4.868 | 195 | 1 |
| ff_1p26V_m40C | 1011 | 4.903 | 196 | 4.900 | 196 | 1 |

The whole IP runs at the same fixed 2.8 ps step as the model's block runs; halving it moved
f_LO by 0.041 % at tt.
One full search from EN on transistors at typical (`make search`, runs/search_tt_1p20V_27C.txt)
counted 193, 201, 197 and 196 at codes 1000, 0100, 0110 and 0111, kept 0111 (count 196, f_LO
4.887 GHz) and raised DONE 3.26 us after EN. The model's search at tt chooses 0110 instead: its
counts for 0110 and 0111 are 197 and 195, equally far from 196, and a tie keeps the lower code.
On transistors 0111 counts 196 (4.887 GHz x 40 ns = 195.5), so the two searches part at a
rounding boundary, half a count apart. Both codes lie within 30 MHz of 4.90 GHz.

## 10. Power

The whole IP draws 9.47 mW from VDD at tt while it counts (`top`), against 18 mW allowed. The
radio's external divide-by-two runs from its own supply in every bench and is not counted.

## 11. Phase noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the phase
noise is an estimate: a .noise run of the tank at its operating point, before oscillation,
gives the noise current across the tank at f0, and Leeson's formula with the coil's loss and the
transient's amplitude gives -119.0 dBc/Hz at 1 MHz at tt (-116.3 to -122.6 over the corners).
In class C the pair conducts only near the swing's peaks, so the pair's share is over-counted,
and flicker up-conversion is not modelled.

## 12. Logic

The logic (`rtl/vco_cal.sv`) went through the kit's stock OpenROAD flow (`flow/`,
`benches/fsm_flow.py`) with REFCLK at 20 ns and DIV16 at 2.85 ns as asynchronous clock groups
and slow and fast corners with a 5 % derate. It occupies 15758 um2 in 1059 cells, with 0.574 ns
of setup slack, 0.062 ns of hold slack and no routing violation. The flow's `make lvs` fails as
installed and was not used. Its cocotb bench around the model runs 45 band tables (three process
corners, five temperatures from -40 to 85 C, three supplies) with no failure, and its reset test
in Icarus, powering up with EN low, sees no unknown output.

## 13. Not met

| item | best figure | reason |
|---|---|---|
| device voltage of the pair (project rows) | 1.70 V at tt, 2.05 V at ff (`core`); 2.42 V at ff (`startup`) | needs the regulated centre tap (RV-11), not built |
| model error at the calibrated code (budget 0.1 %) | 0.163 % at ss-40, 0.104 % at ff | the limit of 0.5 % is met; budget only |
| `top` CPU time (budget 15 CPU-min a corner, fit included) | 20.8 to 27.1 CPU-min in the sign-off run (8 cores shared) | the whole-IP run alone takes 16.4 CPU-min; see the review record's CPU ledger |
| `model` CPU time (budget 8 CPU-min a corner) | 8.1 to 8.5 CPU-min in the sign-off run, 7.4 to 7.8 on a quieter machine | budget only |
| sign-off run (aim 30 min, at most 45 min wall and 260 CPU-min) | 48 min wall, 285 CPU-min | the whole IP's four runs and the model fault's four model runs; see the review record |

## 14. Runs behind these figures

The results of sections 1, 5, 6, 7, 9 (transistor columns), 10, 11 and 12 come from the
sign-off run of record: `.ci/run` on a clean clone of commit a372235 with an empty HOME
(8 cores, 48 min wall, 285 CPU-min). It ended SIGNOFF PASS for `signoff/crossings.toml` and
`signoff/vco_core.toml` (DRC 0, LVS match, the layout fault caught) and SIGNOFF OPEN for
`signoff/vco.toml`, where the four device-voltage rows of section 7 are the only failing items
(all in `signoff/pending`) and the three planted faults were caught. Every figure that run
printed is kept in runs/signoff_figures.txt (scripts/collect_figures.py). Later commits change
documents, records and two benches' shared helpers (`benches/pnoise.py` re-run at tt after
the change, -119.02 dBc/Hz as before).

The model columns of sections 4.3, 5 and 8 and the frequency plots come from
model/fit_record.json (`make fit-record` at commit bc98ab0, eight corners); at the four locked
corners its figures equal the sign-off run's `model` bench to the printed digit. The start-up
plot comes from runs/startup_ss_1p14V_m40C.txt (`make startup-record`), the current against
gate-bias plot from runs/signoff_figures.txt, and the recorded search from
runs/search_tt_1p20V_27C.txt (`make search` on the repaired logic, 83 CPU-min on a loaded
machine). The schematic figures of section 5.1 come from a design run at commit 0818ce4
(runs/schematic_figures.txt). The plots are written by scripts/plots.py.
