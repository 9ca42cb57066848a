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

The coil's centre tap sits on its own regulated rail, VCT, so that the drains swing around a
voltage chosen for the tank rather than around VDD. A follower regulator (`tank_reg`) holds VCT at
a reference (`vct_ref`) that follows temperature: 0.80 V at -40 C, 0.88 V at 27 C and 0.95 V at
85 C. The tank is voltage-limited at every corner, so the drain's peak follows VCT; the law keeps
every terminal pair of every lv device inside the kit's 1.6 V rating where the coil's Q is
highest, and keeps the swing where it is shortest.

A 4-bit binary-weighted MIM bank on sg13_lv switches steps the band by about 50 MHz, and an
AC-coupled MOS varactor tunes it with an average of about 150 to 200 MHz/V over 0.2 to 1.0 V,
steeper near 0.6 V (section 4.3). After enable, a SystemVerilog state machine counts the LO
divided by 16 against a 50 MHz reference and sets the band by binary search, so that the LO lies
within 100 MHz of 4.90 GHz at 0.6 V of tuning at every corner, then raises DONE. A CML buffer
drives the LO output.

Main figures (typical corner, extracted core, the clean-clone sign-off run of section 14):

| figure | value |
|---|---|
| calibrated LO frequency, VTUNE 0.6 V | 4.890 GHz (code 0111) |
| core current | 3.05 mA, within 1.8 % over the four gate-bias settings |
| centre tap VCT | 0.88 V (0.80 V at -40 C, 0.95 V at 85 C) |
| largest terminal-pair voltage of any listed lv device | 1.52 V (rating 1.6 V) |
| average tuning gain over 0.2-1.0 V at the calibrated code | 170 MHz/V (the model's) |
| power from VDD, whole IP | 9.79 mW |
| phase noise at 1 MHz (Leeson estimate) | -115.7 dBc/Hz |
| supply | 1.14 to 1.26 V, -40 to 85 C |

## 2. Block diagram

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
| VB1, VB0 | in | CMOS, static | class-C gate bias lowered by about 50 mV x code at typical (00 = nominal); the step follows the rppd ladder over the corners |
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

When EN rises, the reference `vct_ref`, the ladder and the regulator come up first while every
tail is held off: REP, the tails' gate, stays at VSS until a timer in `vco_bias` releases it about
30 ns after EN. By then VREF is within 2 % (13.5 to 24.4 ns over the corners and crossings,
`vct_ref`) and VCT has followed it, so the replica takes REP straight to its operating value and
the core current starts on a settled tap: 6.7 to 13.6 ns after VCT entered its 2 % band at the
four corners, 3.5 to 18.6 ns at the crossings. The core current's 1 ns average peaks at 1.08 to
1.18 times its settled value, VCT overshoots by 12.5 to 19.4 mV, and the amplitude is within
10 % of its final value 40 ns after EN at the slow corner and -40 C (run A of section 14). The
1 mV of imbalance that stands for noise is applied once EN has risen. The plot below is the
start-up record of the earlier circuit, whose tap was on VDD (`make startup-record`,
runs/startup_ss_1p14V_m40C.txt); it was not re-recorded.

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
model fitted at each corner (model/fit_record.json, `make fit-record`). The record was made on the
circuit before the regulated tap and was not re-made; on the present circuit the model bench of
section 14 gives an average tuning gain over 0.2-1.0 V of 170, 195, 190 and 148 MHz/V at the four
locked corners. The gain is steepest near 0.6 V, where the varactor's capacitance changes
fastest, so the small-signal K_VCO at lock is well above this average.

| corner | code | f at 0.6 V (GHz) | range over 0.2-1.0 V (GHz) | VTUNE at 4.90 GHz (V) | average K_VCO over 0.2-1.0 V (MHz/V) |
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

The project's own rows are listed next: the device voltages of section 7, the replica loop's
ringing and phase margin, and the prescaler.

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

### 5.1 Schematic against extracted

This comparison was made on the circuit before the regulated tap and was not repeated. The core's
rows were also run with every block from its SPICE subcircuit (`signoff sim ... core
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
core current between 2.906 and 3.146 mA (limit 2.55 to 3.45 mA). Mismatch moves the replica to
core ratio, which the replica loop cannot correct.

## 7. Device voltages

Every terminal pair of every listed lv device, bulk included (V_DS, V_GS, V_GD, V_DB, V_SB, V_GB),
is measured over each bench's whole run by benches/stress.inc: the pair, the replica, both tails,
the bank's switches and their inverters, the varactor, the LO buffer, the clock pairs of the first
CML latches on LOP/LON, and the regulator's devices on VCT and its pass gate. The table below gives
the range of each bench's largest value over the corners (run A of section 14).

| bench | four corners (V) | crossings (V) | worst device and pair |
|---|---|---|---|
| `core` | 1.44-1.51 | 1.47-1.49 | M1 V_DB |
| `vbias` | 1.43-1.51 | 1.46-1.48 | M1 V_DB |
| `startup` (from EN low) | 1.43-1.51 | 1.46-1.48 | M1 V_DB |
| `pushing` | 1.48-1.53 | - | M1 V_DB |

The worst pair everywhere is the core pair's drain against its bulk (VSS) at the drain's peak,
which is VCT plus half the differential swing and a little of the third harmonic. The regulator's
devices stay at or under 1.39 V and the reference's under 1.58 V (their own benches), the LO
buffer's devices under 1.37 V (`core` at ff, design run) now that its gates are biased at ~0.85 V. The margin to 1.6 V is 0.07 V
at worst. The process specification gives BVDSS of at least 2.0 V.

### 7.1 The regulated centre tap

`tank_reg` is a PMOS pass device (800/0.13 um) from VDD to VCT, a folded-cascode error amplifier,
a driver into a 1:40 PMOS diode on the pass gate, a lag network for DC gain, a 100 uA bleeder, a
start-up load that fades ~60 ns after EN, and ~300 pF of NMOS-gate decoupling (25,200 um2) beside
the coil's tap. `vct_ref` is a current-mode bandgap (npn13G2, 1:20, rppd resistors of one width)
tuned to +1.2 mV/K, a buffer with a gain of 1.2, and a 6 Mohm / 0.5 pF filter (pole ~53 kHz)
bypassed while EN rises; it does not use IREF. Their figures follow (run A and design runs, as
named).

| figure | tt | ss85 | ss-40 | ff | budget |
|---|---|---|---|---|---|
| VREF against its law (%) | within -0.68 to +0.99 over the corners (run A) | | | | +-2 |
| regulator phase margin, 0-4 mA (deg) | 55.7-61.9 over the corners (run A) | | | | >= 45 |
| VCT ringing after a +0.3 mA step while oscillating (%) | 1.9-8.8 over the corners (run A) | | | | <= 20 |
| rejection VDD -> VCT in the tank, 1 MHz (dB, at 1.20 V or above) | 31.2 | 29.3 | 32.2 | 32.5 | >= 30 |
| rejection VDD -> VCT in the tank, 20 MHz (dB) | 21.9 | 20.4 | 23.8 | 24.1 | >= 15 |
| rejection at 1.14 V itself, 1 MHz / 20 MHz (dB) | | 27.7 / 18.8 | 31.3 / 22.9 | | printed |
| pass device at 1.14 V, VCT 0.95 V, 4 mA: V_SD - (V_ov + 50 mV) | | +24 mV (`reg_psr`, design run) | | | >= 0 |
| VCT droop at the tail's turn-on (%) | 1.62 | 2.18 | 4.37 | 1.19 | <= 2 (`reg_loop`, design runs) |
| regulator current without load (uA) | 277 | 260 | 295 | 297 | with the reference <= 300 |

The rejection rows are from `tank_psr` in run A, with the tank at its operating point as the
load and VREF from `vct_ref`, after the reference's bypass switches were moved off VDD (design
notes). At ss85 the 1 MHz figure misses by 0.7 dB and stays in signoff/pending.

The pair's regime is printed by `core` as its V_DS less V_DSAT where its gate peaks: -128 mV at
ss85, -260 mV at tt, -302 mV at ss-40 and -327 mV at ff (run A), so the pair is voltage-limited,
in triode at the drain's trough, at every corner, and the tail's V_DS sits 10 to 38 mV under its
V_DSAT at VB 00 and 11; the replica loop holds the current all the same (section 5). A pair
saturated at its gate's peak at typical and 85 C, as the plan asks, would need a swing of at
least 1.4 V at typical, whose drain peak exceeds 1.6 V; the map (`make vct-map`,
runs/vct_map.txt) shows this at every corner and crossing.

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
(runs/signoff_figures.txt) the comparison gives a worst error of 0.185 to 0.195 % over the 16
codes and 0.002 to 0.169 % at the calibrated code (budget 0.1 %, missed at ss-40 and ff).

## 9. Calibration on transistors

The whole IP with its logic in the loop (`top`) is preset to the model's code at each corner and
runs one final count. The table below compares it with the model.

| corner | model code | model f (GHz) | model count | LO f on transistors (GHz) | count | DONE |
|---|---|---|---|---|---|---|
| tt_1p20V_27C | 0111 | 4.889 | 196 | 4.890 | 195 | 1 |
| ss_1p14V_85C | 0011 | 4.921 | 197 | 4.923 | 197 | 1 |
| ss_1p14V_m40C | 0100 | 4.887 | 195 | 4.880 | 195 | 1 |
| ff_1p26V_m40C | 1011 | 4.914 | 197 | 4.909 | 196 | 1 |

The whole IP runs at the same fixed 2.8 ps step as the model's block runs; halving it moved
f_LO by 0.041 % at tt.
The full search below was recorded on the circuit before the regulated tap and was not repeated.
One full search from EN on transistors at typical (`make search`, runs/search_tt_1p20V_27C.txt)
counted 193, 201, 197 and 196 at codes 1000, 0100, 0110 and 0111, kept 0111 (count 196, f_LO
4.887 GHz) and raised DONE 3.26 us after EN. On the regulated tap the model's search at tt
chooses 0111 too.

## 10. Power

The whole IP draws 9.79 mW from VDD at tt while it counts (`top`), against 18 mW allowed, and
11.02 mW at ff_1p26V_m40C. The regulator adds 0.26-0.30 mA and the reference 65-92 uA. The
radio's external divide-by-two runs from its own supply in every bench and is not counted.

## 11. Phase noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the phase
noise is an estimate: a .noise run of the tank at its operating point, before oscillation,
gives the noise current across the tank at f0, and Leeson's formula with the coil's loss and the
transient's amplitude gives -116.1 dBc/Hz at 1 MHz at tt. The regulated tap adds the FM of VCT's
noise through the tap's pushing K_CT (measured by pushing VREF), K_CT^2 S_v / (2 df^2): VCT's
noise is 25.5 to 33.7 nV/rtHz at 1 MHz and K_CT -43 to +1 MHz/V (the values near zero, at ff and
ss85, lie within the ~1 MHz/V that `pushing`'s null pair shows between two like runs), so the
term is -122.1 dBc/Hz at
ss-40 and -127.1 at tt, under the tank's own. With it the estimate is -115.8 (tt), -114.5
(ss85), -116.9 (ss-40) and -117.1 dBc/Hz (ff), against the stretch row's -108 (run A). In class C
the pair conducts only near the swing's peaks, so the pair's share is over-counted, and flicker
up-conversion is not modelled.

The same bench splits VDD's path to the frequency at 1 MHz: the regulated path, K_CT times VDD's
share of VCT, is 0.02 to 1.2 MHz/V; the bypass, mostly VVAR's ladder leg, is -13.6 MHz/V at ff
and -23.9 at tt, and was -71 at ss85 before the mirror was widened (run A; `pushing` gives
-46.7 MHz/V there since). The 2 MHz/V budget is not met (section 13).

## 12. Logic

The logic (`rtl/vco_cal.sv`) went through the kit's stock OpenROAD flow (`flow/`,
`benches/fsm_flow.py`) with REFCLK at 20 ns and DIV16 at 2.85 ns as asynchronous clock groups
and slow and fast corners with a 5 % derate. It occupies 15758 um2 in 1059 cells, with 0.574 ns
of setup slack, 0.062 ns of hold slack and no routing violation. The flow's `make lvs` fails as
installed and was not used. Its cocotb bench around the model runs 45 band tables (three process
corners, five temperatures from -40 to 85 C, three supplies) with no failure, and its reset test
in Icarus, powering up with EN low, sees no unknown output.

## 13. Not met

Every row of the specification is met. The items below are project rows and budgets of the plan
that are not met; each is also in signoff/pending.

| item | best figure | reason |
|---|---|---|
| rejection VDD -> VCT at 1 MHz (project row, >= 30 dB) | 29.3 dB at ss85 (at 1.20 V) | the regulator's loop gain is least when hot; VREF's share was improved three times (33.4 -> 36.6 dB) |
| supply pushing budget (10 MHz/V) | -22 MHz/V at tt, -47 at ss85 (design runs) | VVAR's ladder leg moves with VDD around the regulator; the locked 60 MHz/V row holds |
| VDD -> frequency at 1 MHz (2 MHz/V) | 13.6-27.3 MHz/V, 71 at ss85 with the narrow mirror (run A) | the same VVAR path |
| VCT droop at the tail's turn-on (2 %) | 1.2-4.4 % | ~0.6-1 nF or a faster pass gate needed |
| VREF settling (20 ns) | 16.8-25.4 ns (run of record) | the tail's release follows VCT all the same (row tail_after_vct) |
| regulator and reference quiescent current (0.3 mA) | 0.33-0.39 mA | budget only; power 9.66 mW at tt against 11 mW |
| tuning gain (150 MHz/V) | 147.7 MHz/V at ff, the model's average over 0.2-1.0 V | budget only |
| class-C regime (saturated at typical and 85 C) | voltage-limited at every corner | out of reach with 3.0 mA on the 2 nH coil inside 1.6 V (section 7.1) |
| phase margins of `vct_ref`'s two amplifier loops | not built | listed in signoff/pending |
| model error at the calibrated code (budget 0.1 %) | 0.168 % at ss-40, 0.109 % at ff (run A) | the limit of 0.5 % is met; budget only |
| CPU time (200 CPU-min, no run over 45 CPU-min) | 504-800 CPU-min and 84-127 min wall on 8 cores, `top` 53-66 CPU-min a corner in the run of 83edea0 (the run of record and the runs of 23f0a54 and 83edea0, review record section 4) | every bench at `vco_tank` level costs about twice as much with the reference and the regulator; on a 2-core machine CI stops at 120 min before the sign-off ends, and one run on 8 cores took 127 min |

## 14. Runs behind these figures

The results of sections 1, 5, 6, 9 (transistor columns) and 10 come from the sign-off run of
record: `.ci/run` on a clean clone of commit f63e1fe with an empty HOME (8 cores; its time and
verdicts are in the review record, `doc/design_review.rst`, section 4). Every figure it printed is
kept in runs/signoff_figures.txt, runs/signoff_figures_crossings.txt and
runs/signoff_figures_vco_core.txt (scripts/collect_figures.py). Sections 4.1, 7, 7.1 and 11 name
run A, the `signoff run` of the three configurations on commit 10eb191 before the last two
circuit changes (the `vbias` bench's start and the wider reference mirror), or design runs of
one bench at one corner, as marked. The map of section 7.1 is runs/vct_map.txt (`make vct-map`
at commit 830afa1).

The model columns of section 4.3 and the frequency plots come from model/fit_record.json
(`make fit-record` at commit bc98ab0, the circuit before the regulated tap). The start-up plot
comes from runs/startup_ss_1p14V_m40C.txt and the recorded search from
runs/search_tt_1p20V_27C.txt, both on the earlier circuit. The schematic figures of section 5.1
come from a design run at commit 0818ce4 (runs/schematic_figures.txt). The plots are written by
scripts/plots.py.
