# Design notes

What each block is, what was run on it while it was designed, and every design failure met, with
its cause and fix. Figures name the command that made them and say whether the core was the
schematic or its extraction; the sign-off figures of record are in the datasheet
(`doc/datasheet.md`) and the README's results table.

The block sections were written while each block was designed alone, before integration. Two
integration changes came after them and move some of their figures slightly (see "Integration"
below): every bench now integrates with the trapezoidal method at a fixed 0.7 ps step (the blocks
were designed with gear at 0.4 ps), and the pair and the core tail are each one device of ten
units' width (they were ten separate unit instances). Figures measured before those changes say so.

## Integration

1. **The whole IP took two hours of CPU per corner.** A 20 ns profile of the `top` deck (gear,
   fixed 0.4 ps, 236 PSP transistors) took 137 s: about 4 us per transistor and Newton
   iteration, 2.8 iterations a step, so the 1 us run needs ~1.9 h. Cause: PSP devices are costly,
   and the step is fixed by the frequency accuracy that the model's budget needs (DR-8). Fixes:
   (a) the trapezoidal method at a fixed 0.7 ps: on a 4.99 GHz test LC oscillator (a scratch deck
   with two kit NMOS and ideal tank elements, not kept in the project), 390 cycles after settling,
   trapezoidal at 0.8 ps and 0.4 ps differed by 64 ppm (gear at 0.4 ps and 0.2 ps by 44 ppm), so
   trapezoidal meets the 100 ppm budget at twice gear's step; the project's own check of this is
   the half-step run of the `core` bench (design review table, DR-8); (b) the pair and the
   core tail as one device each of ten units' width and fingers: the kit's mismatch model scales
   sigma(V_T) with 1/sqrt(W L m), so the replica-to-core ratio draws the same mismatch, with 27
   fewer transistors to simulate (the combined device also shares its inner diffusions, which lowered the
   tank capacitance: 4.898 -> 4.923 GHz at tt, code 1000); (c) the logic's output cells are
   inverters (the bridge inverts) instead of buffers. The same 20 ns now take 62 s; a whole `top`
   run at tt took 57 CPU-minutes (with seven other runs on the machine), nearly four times the
   15 min budget (DR-10, open).
2. **`<` and `>` in the `top` deck's control section were output redirections** (both block
   designers found the same in their decks). Fix: `lt` and `gt`.
3. **A full search does not fit in one working session.** It is ~4.9 us of simulated time: at
   ~3 s of CPU a simulated ns, about four hours on one core. `make search` logs each counting
   window as it completes (the simulation wrapper prints it), so a run stopped early still
   records how far it went; see runs/.
4. **The whole IP's operating point failed at ss_1p14V_m40C** ("Transient op failed": gmin and
   source stepping both failed), as the prescaler's own bench had found: with the clock static,
   the TSPC stages' dynamic nodes leave the operating point ill-defined. Fix: the whole-IP decks
   (`top`, `search`, `top_iref_open`) start their transient from zero node voltages (uic), with
   EN low, so every bias and the tank start from rest.
5. **The pushing bench's null pair read -11.8 MHz/V**, above the 5 MHz/V that DR-7 asks. Cause:
   the frequency was still settling in the first window (from 35 ns): a 300 ns run at code 0000
   (tt) read 5312.3 MHz over 20-58 ns and 5306.7 MHz (within 0.02 MHz) in each of the six
   200-cycle windows after it. Fix: every window starts 60 ns or later (40 ns after the supply
   step): null pair -0.61 MHz/V, pushing -10.8 MHz/V (tt). The same settling means the `core`
   bench's f_ghz (25-48 ns) reads about 0.1% high against the settled frequency; the model's
   block runs (third part) must measure later.
6. **Whole-IP runs at three corners were stopped at 30 minutes** by the bench's own time-out
   (`minutes = 30`), with nothing measured. Fix: 150 minutes for `top`.
7. **Core-current rows judged only at the highest gate bias** (second review of the plan, case 2).
   `core` ran VB 00 alone, so a corner or mismatch sample low at VB 11 would have passed. Fix: the
   `core` bench steps VB to 11 after its VB 00 window and prints, as icore_ma, the one of the two
   averages that is farther from 3.0 mA, in its mismatch samples too.


## VCO core, bias, varactor, coil and vco_tank (first cut)

Blocks: `spice/vco_core.spice`, `spice/vco_bias.spice`, `spice/varactor.spice`, `spice/coil.spice`,
`spice/vco_tank.spice`; benches `benches/core.sp`, `vbias.sp`, `startup.sp`, `iref_step.sp`.
All figures below are from the schematic (no layout yet), with `lo_buffer` inside `vco_tank` and
LOP/LON loaded by two `cml_div2` (the bench's divider and the prescaler's first stage), fed NB from
`vco_tank`.

### Design in one page

- Tank: coil 2.0 nH differential (two 0.667 nH halves, k = 0.5), Q = 12 at 4.9 GHz from 2.566 ohm
  a half with TC1 = 3800 ppm/K (TopMetal2), 10 fF inter-winding. Fixed MIM 294 fF across TP-TN
  centres code 1000 at 4.90 GHz.
- Pair: 10 + 10 units of sg13_lv_nmos 6u/0.13u ng=2; gates AC-coupled by 100 fF MIM, biased to
  VBIAS through ~10 kohm rppd. Tail MT: 10 units 8u/0.35u ng=4, CT = 4 pF.
- Replica (paper's Fig. 4, DR-1): MR1/MR2 = one pair unit each with their gates on the pair's
  AC-coupled gates, drains on REP, sources on CSR; MTR = one tail unit (gate REP), CTR = 0.4 pF;
  REP decoupled by 0.3 pF. vco_bias sources 300 uA into REP (1:1 PMOS mirror of IREF).
- Ladder (DR-5, DR-9): P2 (1:3, 100 uA) through a 5 kohm / 0.1 pF gate filter into
  VSS - MD (pair unit, diode) - 3R - T3 - R - T2 - R - T1 - R - T0 = VVAR, R = 500 ohm rppd:
  at tt T0 = 0.87 V, T3 = 0.72 V, 50 mV steps. Two-level lv transmission-gate tree picks VBIAS.
- Bank: bit k = 2^k unit branches (22 fF MIM - lv switch - 22 fF MIM), switches 10 um a unit with
  w and ng scaled, 20 kohm rppd pulls from both switch nodes to the bit's inverted control.
- Varactor: NMOS inversion-mode, w=56u l=0.5u ng=28 a side, gate coupled by 150 fF MIM and biased
  to VVAR by ~10 kohm; source/drain on VTUNE.
- Core current read in the benches as the coil's current (sum of the half-coil branch currents):
  the pair's drains are the only DC path through TP/TN, so no sense element is added.

### Figures (schematic)

| bench | corner | figures | CPU (s) |
|---|---|---|---|
| core | tt_1p20V_27C | icore 3.004 mA, swing 1.398 V, f 4.8975 GHz, gap +3.7 mV | 165 |
| core | ss_1p14V_85C | icore 3.029 mA, swing 0.892 V, f 4.731 GHz, gap +16.8 mV | 162 |
| core | ss_1p14V_m40C | icore 2.865 mA, swing 1.618 V, f 4.719 GHz, gap -30.7 mV | ~160 |
| vbias | tt_1p20V_27C | 3.011 / 3.015 / 3.012 / 3.006 mA at VB 00/01/10/11; change 0.30 % | 61 |
| startup | tt_1p20V_27C | settle 25.5 ns, bias 26.75 ns (worst of VB 00, 11) | 81 |
| startup | ss_1p14V_m40C | settle 27.5 ns, bias 29 ns | - |
| iref_step | tt_1p20V_27C | overshoot 0 % (VB 00), 0.07 % (VB 11); 0.25 % with the earlier 110 ns deck | 89 |
| (K_VCO, core deck with VTUNE changed) | tt_1p20V_27C | 4.828 / 4.8975 / 4.950 GHz at 0.2 / 0.6 / 1.0 V: 174 and 132 MHz/V, 153 average | - |

The ss_1p14V_85C and ss_1p14V_m40C core rows, and ss_1p14V_m40C startup, ran with the fixed tank
cap at 290 fF (the last 4 fF, +0.1% frequency, came after). The band step (46 MHz, 5.445 GHz at
0000 to 4.751 GHz at 1111) was measured early with ideal bias sources and 15 fF stand-in loads, not
on the final vco_tank.

Command: `signoff sim signoff/vco.toml BENCH --corner CORNER --samples 0 -j 1 --out build/dev/...`
(always `--samples 0` while designing: without it the core bench also runs its 20 mismatch
samples on every free core).

### Design failures met, cause and fix

1. **Duplicate instance name.** `XRB1` named both a gate-bias resistor and a bank pull resistor;
   ngspice stopped with "device already exists". Fix: bank pulls renamed `XRPA*`/`XRPB*`.
2. **Tank at 7.09 GHz, then K_VCO 311 MHz/V.** The pair, bank and varactor came to only half the
   0.53 pF needed with 2 nH. Fix: fixed MIM across TP-TN (now 294 fF); varactor cut from 80 um to
   56 um of width and its coupling from 300 to 150 fF (K_VCO 153 MHz/V average).
3. **No oscillation in 60 ns; the ladder took ~50 ns to rise.** Causes: 1 pF / 0.5 pF decaps on
   VBIAS/VVAR, a 5 ns gate filter on the ladder leg (P2 only turned on ~5 ns after EN), and the
   varactor gates (52 kohm) drawing their charge from the ladder as a slow tail that held VBIAS
   ~30 mV low for tens of ns; the 1 mV kick came while the core had no gain and decayed. Fixes:
   decaps 0.1 pF / 50 fF, filter 5 kohm / 0.1 pF (tau ~1.4 ns), varactor and pair bias resistors
   ~10 kohm (their charge is taken early, during the ramp), transmission gates 4u/8u, REP decap
   1 pF -> 0.3 pF, kick at 10 ns. Start-up went from > 60 ns to 23 ns (VB 00) at tt.
4. **VB 11 settled 9 ns later than VB 00 (32 ns).** The lowest tap sat only ~0.1 V above the
   pair's V_GS, so the replica could not carry 300 uA until the ladder was ~95% up. Fix: one more
   500 ohm unit under T3 (every tap +50 mV) and VVAR = T0 (the ladder top), so P2's headroom is
   unchanged; bias_ns 31.5 -> 26.75 ns at tt.
5. **iref_step read 24% overshoot that was not there.** The 1 ns average holds ~4.9 cycles, so
   even the settled core current's 1 ns average ripples by +-65 uA (+-2%, +-20% of the 10% step);
   the "peak" was that ripple. Fix in the bench: the peak after the step is judged against the
   highest 1 ns average of the settled window (same sampling), not its mean: 0.25% at tt.
6. **Gate coupling 60 fF did not start** (tt, ss 85 C; ss -40 C grew to only 0.09 V in 48 ns): the
   gate node carries ~60-80 fF (C_GS, Miller C_GD, replica, resistor), more than estimated, and the
   loop gain fell below what start-up needs. Tried to raise the swing at ss_1p14V_85C; reverted to
   100 fF.
7. **A 100 nA kick gave microvolts.** A current step into TP/TN through a bench resistor is
   shorted by the coil at DC; only its edge rings the tank, with amplitude I*sqrt(L/C). Fix:
   50 uA in 10 ps (sqrt(L/C) ~ 60 ohm, less the tank's loading: ~1 mV).
8. **`<` and `>` in ngspice .control expressions are shell-like redirections** ("vector bad is not
   available", a file named 0). Fix: `lt`, `gt` in every bench. (benches/top.sp, not in this
   group, uses `<` in its checks too.)

### Open, not met, not run

(Written before integration. Every item not run below has since been run at all four corners;
the current figures are in the design review table and the README's results table.)

- Swing at ss_1p14V_85C is 0.892 V: above the 0.8 V limit, 8 mV under the 0.9 V budget. The pair
  is headroom-limited (drain 0.33-0.5 V at the peak while its gate is high); a smaller gate
  coupling ratio did not start (failure 6). Next: lower VB 00 by ~25 mV or lengthen the coil to
  2.2 nH.
- vtail_gap is -31 mV at ss_1p14V_m40C (Q 15.6 there, swing 1.62 V, the pair deeper in triode than
  the replica, whose drains sit at REP): core current 2.865 mA, -4.5%. Within the limit; mismatch
  will eat into it.
- K_VCO 0.6-1.0 V is 132 MHz/V (average 153): the upper half is under the 150 MHz/V budget.
  Next: varactor w ~70u ng=35 (about +25%) and re-centre the fixed cap.
- CPU at tt: the core bench (165 s) is over the 1.5 CPU-minute budget (iref_step 89 s, vbias
  61 s, startup 81 s). The core bench is 48 ns at the fixed 0.4 ps step: ~20 ns of bias start-up after
  EN plus 100 cycles; vco_tank with the two dividers holds ~106 PSP instances at ~3.9 us each per
  Newton iteration.  iref_step was shortened from 110 to 95 ns (98 -> 89 s); its 95 ns deck ran once, with plain
  ngspice on the header signoff writes.
- Not run: vbias and iref_step away from tt; startup and iref_step at ss_1p14V_85C and
  ff_1p26V_m40C; the core at ff_1p26V_m40C; mismatch (icore_mismatch, 20 samples); DR-4's
  +-5 ns kick shift; DR-8's half-TMAX run; band step, monotonicity and span on the final netlist;
  pushing (not in this group).

## LO buffer and prescaler (lo_buffer, cml_div2, cml2cmos, tspc_div2, prescaler)

Schematic-level notes. All figures are from ngspice on schematics with the kit's models. Runs used
one thread and fixed seeds. Nothing here is extracted.

### Blocks and sizes

| block | tail (NB units, 100 uA each) | main devices | load |
|---|---|---|---|
| lo_buffer | 20 (one device: w=40u ng=20 l=0.5u) | pair 20u/0.13u; 40 fF cap_cmim input coupling; gate bias to VDD through 10.5 kOhm rppd | rppd 4u x 4.8u, ~327 ohm |
| cml_div2 (per latch, x2) | 4 (w=8u ng=4 l=0.5u) | sense 4u, cross-coupled 6u, clock 8u (l=0.13u) | rppd 1u x 6u, ~1.6 kOhm |
| cml2cmos | 3 (w=6u ng=3 l=0.5u) | pair 6u, PMOS mirror 4u, two inverters 1u/2u | — |
| tspc_div2 | — | 9-transistor TSPC flip-flop, D = Q, output inverter 0.5u/1u | — |

Every tail is one device whose w and ng are the NB unit's (2u x 0.5u) times N, so that each finger
is the unit. Junction areas are left to the kit (as/ad/ps/pd unset). The prescaler parent adds
`cparasitic` wire loads: 5 fF on each CML net (INP/INN, D2P/D2N, D4P/D4N), 3 fF on each CMOS net.

### Design failures met (cause and fix)

1. **A perfectly symmetric divider never started.** At ss_1p14V_m40C and ss_1p14V_85C a
   cml_div2 driven at 5.8 GHz sat with OUTP = OUTN for the whole run. Cause: the divider's
   balanced state is an equilibrium, and with identical halves nothing in the simulator breaks
   the symmetry (at tt round-off happened to). Fix: one load of the master latch is 1% longer
   (6.06u against 6u, ~16 ohm, ~6 mV of offset against a ~0.6 V swing). This stands for the
   mismatch that starts a real divider and is inside rppd matching. Without it, the measured
   ratio at tt and ss was 2.012-2.017 (late, random start). With it, the ratio is 2.000 at all
   four corners.
2. **The second stage stayed balanced at ss 85 C, 4.3 GHz.** With a 4u cross-coupled pair, the
   second divider (clocked by the first's ~0.35 V peak differential output) had an output of
   5 mV. Cause: the clock only partly steers the tail, so the hold phase's regeneration
   (cross-coupled gm x R) was weaker than the loss in the track phase, and the balanced state was
   stable even with a kick. Fix: a cross-coupled pair of 6u, wider than the 4u sense pair. The
   second stage's output then went from 0.005 to 0.49 V peak differential at ss 85 C.
3. **Tails in triode, devices too small at ss -40 C.** The first cut (4u sense, 4u cross, 8u clock,
   1.1 kOhm) gave only 0.15-0.23 V of output at ss 5.8 GHz. Each latch drew ~320 uA against
   400 uA. Cause: at ss -40 C a 4u device needs ~0.85 V of V_GS for the full tail current, which
   leaves the tail ~0.12-0.16 V of drain voltage at 1.14 V. Fix: a higher load (1.6 kOhm), so that
   the swing, not the current, carries the signal, and a wider clock pair (8u, which lifts the
   tail node). The tails still run near triode (0.6-0.75 mA per divider against 0.8 mA nominal),
   but the divider switches fully at every corner.
4. **cml2cmos duty cycle at ss.** With a 2u PMOS mirror the duty cycle was 41% at ss -40 C and
   40% at ss 85 C, because the mirror diode used most of the headroom. Fix: a 4u mirror, which
   gave 49% (ss -40 C), 49% (ss 85 C) and 52% (ff).
5. **DC operating point of the TSPC pair does not converge.** At ss_1p14V_m40C, with the clock
   static, gmin and source stepping both failed on the two cascaded TSPC stages ("Transient op
   failed"), even with `.nodeset` on their nodes. One TSPC stage alone converges, through source
   stepping. Fix in the bench: `.tran ... uic`, a start from zero node voltages. `.ic` on NB is
   not held under uic with the kit's OSDI devices (NB read 8 mV at 0.4 ps from an .ic of 0.7 V),
   so the bench instead gives each copy its own NB diode (39 tail units, as in the IP). NB
   settles in ~3 ns and the measurement starts at 5 ns. **For integrators:** a deck that holds
   the prescaler may need `uic` at ss -40 C too.
6. **Bench: `<` and `>` in a control `let`.** ngspice takes them as output redirection (the log
   showed "0): No such file or directory" and empty vectors). Fix: `lt` and `gt`.

### What was run

Block-alone runs were plain ngspice in a private folder, with the corner libraries as the
sign-off corners name them (MOS, res, cap), fixed TMAX 0.4 ps and gear.

LO buffer driving two cml_div2 clock inputs, with a third divider on the first one's output. The
drive was a tank stand-in of 0.6 V peak a side around VDD through 50 ohm:

| corner | f_in GHz | ratio | I_buf mA | LO peak diff V | div out peak diff V | 2nd div out V |
|---|---|---|---|---|---|---|
| tt_1p20V_27C | 4.3 / 5.8 | 2.000 / 2.000 | 1.91 / 1.92 | 0.59 / 0.55 | 0.43 / 0.32 | 0.54 / 0.52 |
| ss_1p14V_85C | 4.3 / 5.8 | 2.000 / 2.000 | 1.82 / 1.83 | 0.61 / 0.57 | 0.36 / 0.24 | 0.49 / 0.43 |
| ss_1p14V_m40C | 4.3 / 5.8 | 2.000 / 2.000 | 1.86 / 1.86 | 0.54 / 0.52 | 0.38 / 0.28 | 0.45 / 0.43 |
| ff_1p26V_m40C | 4.3 / 5.8 | 2.000 / 2.000 | 1.98 / 1.98 | 0.56 / 0.53 | 0.44 / 0.34 | 0.54 / 0.51 |

At a tank drive of 0.4 V a side (0.8 V peak differential, the specification's least swing) at
ss 85 C, 5.8 GHz, the LO was 0.49 V peak differential and the divider divided.

Input capacitance of lo_buffer seen by the tank, from a small-signal AC run at the operating
point: 10 fF differential (about 20 fF a side to ground) at 4.3-5.8 GHz, every corner.

cml_div2 alone at 5.8 GHz with a 0.15 V peak a side clock (half the nominal drive) still divided at
ss 85 C, ss -40 C and ff.

Chain cml_div2 -> cml_div2 -> cml2cmos -> tspc -> tspc -> sg13g2_buf_1, sine drive, 5.8 GHz: the
ratio is 16 at every corner. CML + cml2cmos drew 1.33-1.78 mA and TSPC 33-45 uA.

### Free-running divider (DR-12)

cml_div2 with no clock (INP = INN = VDD - 0.3 V through 50 ohm), loaded by a second cml_div2, 6 ns
run: it oscillates by itself with an output of 6.8 GHz (tt_1p20V_27C, 0.22 V peak differential)
and 6.3 GHz (ss_1p14V_85C, 0.15 V). Referred to the input, that is 12.6-13.7 GHz, more than twice
the band's top. The divider is static (it divides down to the lowest frequency run, since its
hold loop regenerates), so its sensitivity notch lies far above the band. A divider that lost its
clock would give a DIV16 of ~0.8 GHz, 2.2-2.9 times the band's 270-360 MHz. That count would be far
from plausible, not near it. Only tt and ss 85 C were run.

### Prescaler bench (benches/prescaler.sp)

`signoff sim signoff/vco.toml prescaler --corner tt_1p20V_27C`. The other corners
ran through a private copy of the configuration (build/dev/presc*.toml) with the same deck and
the corners copied from the lock.

Two copies run in one transient, at 4.4 and 5.6 GHz. Each copy has a tank stand-in of 0.45 V
peak a side (0.9 V peak differential) through 50 ohm into lo_buffer. LOP/LON are loaded by an
external cml_div2 and the prescaler, and DIV16 by an sg13g2_buf_1. The run is 24 ns, uic, and
measures 4 DIV16 periods after 5 ns, each against 16 input periods.

| corner | divides_ok | err_pct_4g4 | err_pct_5g6 | i_presc_ma (5.6 / 4.4 GHz) | i_buf_ma | CPU |
|---|---|---|---|---|---|---|
| tt_1p20V_27C | 1 | 0.0057 | 0.0045 | 1.658 / 1.646 | 1.904 | 2.07 min |
| ss_1p14V_85C | 1 | 0.0093 | 0.0151 | 1.383 / 1.376 | 1.812 | 2.08 min |
| ss_1p14V_m40C | 1 | 0.0039 | 0.0079 | 1.515 / 1.505 | 1.836 | 2.09 min |
| ff_1p26V_m40C | 1 | 0.0020 | 0.0037 | 1.825 / 1.809 | 1.972 | 2.19 min |

i_presc_ma is the whole prescaler: two CML dividers, cml2cmos and both TSPC stages. The budget is
2.5 + 0.3 mA. Typical power: prescaler 2.0 mW, LO buffer 2.3 mW.

### Not done

- DR-12's other half: `top`'s count_vs_lo is another worker's bench.
- No mismatch runs, and no extraction (the blocks are schematics).
- Input sensitivity against frequency was not swept: two amplitudes at one frequency only.

## Calibration logic (`rtl/vco_cal.sv`)

### What it does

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

### Limit of the DR-3 decision (analysis, not a failure)

A window reads floor(x) or floor(x)+1 of x = f × 40 ns. The counts at c and c+1 can each be off
by almost one, so the nearer code is certain only when the two distances differ by more than about
two counts, which never happens with 2-count (50 MHz) steps. The result stays within the
budget: half a step + one count. Which code wins a tie changes which side can pick wrong:
- "tie keeps c": wrong only with f(c+1) just below target and both counts rounded down;
- "tie keeps c+1": wrong in the mirrored case, which includes DR-3's own failing case at
  4.92 GHz.

I chose "tie keeps c". The bench's DR-3 cases sit 3 MHz from a code and run at three DIV16
phases, and all of them pick the nearer code.

### Design failures met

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

### What was run (all at one setting, single thread)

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

### Not run

- The kit's stock OpenROAD flow: place, route, and slack at the slow and fast corners.
- Verilator and vlnggen.
- The logic inside the transistor-level top deck.
- Temperature coverage with the fitted model.

The flow's SDC needs three things:
- DIV16 and REFCLK as asynchronous clock groups;
- `cnt_div` → `count` as a false path: a quasi-static bus, read only after the handshake;
- `en_async`, `ovr` and `band_in` as asynchronous or static inputs.

## Corners, device voltages and the drawn core

Figures here are from `signoff sim` design runs; "extracted" means the drawn `vco_core`.

### Design failures met, cause and fix

1. **The band had too little room for the bank's new off-state bias.** Returning the off
   switches' pulls from VDD to VBIAS (RV-2) adds junction capacitance, and with 3.83 um units the
   band left ~177 MHz between ss_1p14V_85C's code 0000 and ff_1p26V_m40C's code 1111 (an AC
   band map from a scratch deck, not kept).
   Fix: units 4.3 um and switches 1.25 times wider, fixed cap re-centred.
2. **The drawn core ran 2.9 % slow.** The extraction adds ~33 fF across TP/TN (f at code 1000,
   tt: 4.821 GHz schematic, 4.682 GHz extracted; `signoff sim ... core --corner tt_1p20V_27C`
   on the schematic and on a scratch configuration with the layout key). Fix: the fixed cap from 284 to 251 fF
   (12.93 um), so the band is centred on the drawn core: 4.90 GHz lies at least 2.97 steps inside
   both ends at every locked corner and crossing (extracted `pushing`).
3. **The extracted core cost 4.2 CPU-min a `core` run.** Magic writes one device a finger (about
   170 PSP devices against the schematic's 20). Fix: `layout/merge_extracted.py` merges
   parallel fingers with their junction areas summed, as the schematic draws them, and keeps every
   extracted capacitor: 94 s a run.
4. **Layout script, first DRC.** Via stacks left intermediate pads under the minimum metal area,
   fractional slot positions fell off the 5 nm grid, the two gate-bias resistors' implants sat
   0.28 um apart (0.31 needed), and a dummy's Metal1 stopped 0.08 um short of its tie. Fixes:
   intermediate pads widened, coordinates snapped, resistors 4 um apart, dummy plates overlap
   the tie. First LVS: the inverters' VBIAS bar touched their output strips, the well tie was
   not joined to VBIAS, and the tail row was drawn with a wider unit gap than the floorplan
   assumed, so the CSR riser missed its track. Each mended in the script.
5. **A start-up from EN low was not settled when `iref_step` and `ring` stepped IREF** at
   ss_1p14V_85C, VB 11 (the off bits' A/BN nodes charge from VBIAS at enable, so the bias settles
   in ~45 ns there). Fix: both benches start from an operating point with EN high and kick the
   tank at 0.5 ns; start-up stays the `startup` bench's.
6. **The prescaler's second divider free-ran at ss, res bcs, 1.14 V, 85 C** (RV-4): its tail was
   in triode (245 uA of 400) and its hold loop too weak with low load resistance. Fix: tails
   500 uA and cross pair 8 um; LO buffer 2.4 mA for a swing of 0.24-0.30 V a side against the
   divider's measured 0.15 V need at 5.8 GHz.
7. **The whole IP at 0.7 ps cost 3.3 CPU-s a simulated ns.** A fixed 2.8 ps step moved f_LO by
   0.041 % against 1.4 ps (`top` at tt: 4.8215 against 4.8235 GHz), inside the 0.05 % allowed;
   the logic reuses the counts it already has, so the search needs no final window. `top` still
   takes 16.4 CPU-min at tt (budget 15); 27 % of it is the d_cosim interface, whose rejected time
   points were not explained.
8. **A supply step inside one `pushing` run left a ~1 MHz frequency tail for 10 ns** (VTUNE's
   1 kohm and 10 pF taking the varactor's charge). Fix: one operating-point run a supply and code.

### Device voltages: three attempts on the pair

The pair's V_DS stays above 1.6 V at tt, ss_1p14V_m40C and ff_1p26V_m40C (extracted `core`:
1.70, 1.77, 2.05 V; `startup` 2.00 to 2.42 V, where the current's peak after EN overshoots the
amplitude). At TP's peak V_DS(M1) equals the differential swing plus M2's trough voltage, so it
cannot fall below the swing, and with a fixed 3 mA the swing follows the coil's Q by 1.84 from
ss_1p14V_85C to ff_1p26V_m40C. Attempts: (1) gate coupling 150 fF: V_DS -24 mV, V_GD over 1.6 V,
not kept; (2) bank bias from VBIAS: fixed the switches (1.50 V worst), not the pair; (3) shunt
tank loss, by analysis: ff under 1.6 V would leave ~0.72 V at ss_1p14V_85C, below the swing row.
The rows stay pending until the regulated centre tap (RV-11) is built.

## Behavioural model, the calibrated whole IP and the logic's closure

The model (`model/vco_model.py`) is the coil's series L-R against the capacitance across TP-TN,
with the bank's bits, the varactor and a compression term, fitted at each corner from block runs
of `vco_tank` on the extracted core (`model/fit.py`, `benches/model.py`). `top` fits the bank at
its corner, runs the model's search and presets the whole IP to that code (`benches/top.py`).

### Design failures met, cause and fix

1. **Stepping the band code inside one run left a drift of several MHz.** A run through codes
   0000, 1111, 0111 (40 ns each, tt, 2.8 ps) read 0111 at 4.8888 GHz after 40 ns and still
   falling, against 4.88494 GHz from its own operating point (scratch runs, not kept). Cause: a
   bit turning off charges its A/BN nodes from VBIAS through the 20 kohm pulls, and the ladder's
   filtered leg takes tens of ns to recover. A bit turning on discharges them to ground instead
   and settled within ~0.005 % in 18 ns (chain 0000 -> 0001 -> 0011 -> 0111 -> 1111). Fix:
   every block run is a chain in which bits only turn on, each chain from its own operating
   point; six chains cover the 16 codes (the width of the 4-bit lattice).
2. **A tuning step inside a run settled for tens of ns.** 0.2 -> 0.4 V at code 0111 moved f by
   17 MHz with a slow tail still 1.2 MHz per 2 ns after 12 ns (varactor gate bias through
   10 kohm, the VVAR tap). Fix: each tuning voltage and the supply step are their own runs from
   their own operating points.
3. **A linear bank model missed by 0.8 %.** Bits fitted from 0000 -> 1000 -> 1100 -> 1110 ->
   1111 predicted code 0101 0.80 % high at tt (`signoff sim` of the model bench, first cut): each
   bank unit adds less capacitance the lower the band, 10.5 fF for bit 0 at code 0000 against
   8.0 fF at 1110. Cause: the swing falls with the frequency (R_p of a series-R coil goes as
   f^2), and with it the large-signal capacitance of the pair, the varactor and the off
   junctions. Fix: a compression term G S^2 in the switched capacitance S and a second fit chain
   from the LSB (0001 -> 0011 -> 0111), fitted by least squares over eight codes; worst error
   0.19 % at every locked corner.
4. **`wrdata startup_vb$sel.dat` failed.** ngspice reads `$sel.dat` as one variable name. Fix:
   one `wrdata` line for each value of `sel`.
5. **The logic's first window was rejected when DIV16 started late.** The heartbeat's quiet
   counter ran from reset release, so any start more than ~50 ns after EN failed the first
   window (logic bench, first cut). Fix: the counter clears when the gate opens; the 3-cycle
   rise check bounds a late start.
6. **The flow's REFCLK tree had a root fanout of 16** at CTS_BUF_DISTANCE 100 um, over the
   library's limit of 8 (ORFS's fanout metric; routing was clean). Fix: CTS_BUF_DISTANCE 50.

### Limits of the repaired window checks (by analysis, not swept)

The window checks of `rtl/vco_cal.sv` catch a DIV16 gap inside a window from about 75 ns
(shorter gaps can lose up to ~23 counts), a REFCLK pause from about 35 ns at count 196, and
reject windows below ~150 MHz (count ~100) or above ~550 MHz of DIV16. DIV16 starting up to
~13 ns after the gate opens is still accepted, at a cost of up to 4 counts. These thresholds
were worked out from the parameters and are covered by the logic's cocotb cases at their
named values only.

## The tank on its own regulated rail

With the coil's centre tap on VDD the pair's drain swung around VDD to 1.9-2.3 V against its
bulk, past the kit's 1.6 V rating of every lv terminal pair. The tap now sits on VCT, the output
of `tank_reg` (a follower regulator from VDD), which follows `vct_ref` (a bandgap-family reference
with a positive temperature coefficient). Figures here are `signoff sim` design runs of one bench
at one corner (`--samples 0 -j 1`) on the extracted core unless marked schematic; the sign-off
figures of record are in the datasheet.

### The map and the control law

`make vct-map` (study/vct_map.sp, recorded in runs/vct_map.txt) puts the tap on a bench source and
moves the gate bias, the gate coupling and the coil at the four locked corners and the four
crossings. The tank is voltage-limited at every point: at its gate's peak the pair is in triode
(V_DS 0.02-0.26 V against V_DSAT ~0.3 V), the drain's trough follows the common source, and the
drain's peak rises about 1.9 V per volt of VCT. It is highest at -40 C, where the coil's Q is 15.6.
At VCT 0.85 V the drain reaches 1.54 V at ff_1p26V_m40C, while the swing at ss_1p14V_85C is only
0.86 V; a 0.92 V swing there needs VCT 0.95 V, which gives 1.72 V at ff_1p26V_m40C. No fixed VCT
serves both ends, so VCT follows temperature: 0.80 V at -40 C, 0.88 V at 27 C and 0.95 V at 85 C.
Lowering the gate bias by 0.1 V raised the swing and the drain's peak by 0.04-0.05 V and cost 2-5 %
of the core current through the core-replica gap; lowering the coupling (60 fF to VSS on each gate)
stopped the oscillation at 85 C; a 1.6 nH coil moved the drain's peak by less than 0.01 V. The gate
bias was therefore not lowered. A saturated pair at its gate's peak, which the plan asks for at
typical and at 85 C, is out of reach with 3.0 mA on this coil: at typical the current-limited swing
is at least 1.4 V, so the drain's trough would sit near 0.2 V with its peak above 1.6 V. The pair
is voltage-limited at every corner and `core` prints its margin (pair_vds_margin_mv).

### Design failures met, cause and fix

1. **The core current fell 8.9 % across the gate-bias codes at ff_1p26V_m40C** (2.875 / 2.641 mA at
   VB 00 / 11, `core` on the first integrated tank). Cause: the lower tap lowers the drain's trough
   and with it the common source CS, so at VB 11 the tail ran in triode with a core-replica gap of
   -59 mV. Fix: the tail and the replica tail twice as wide (V_DSAT ~0.1 V) and the gate-bias ladder
   one 50 mV step higher at every code, with VVAR left on its own tap at its old voltage. Schematic
   runs at ff_1p26V_m40C / ss_1p14V_m40C: 2.951 / 2.751 and 2.791 / 2.657 mA with the ladder alone,
   2.997 / 2.859 and 2.840 / 2.755 mA with both (scratch configurations, not kept).
2. **REP was driven to VDD while the ladder rose** (RV-17: 4.9 mA peak at ff_1p26V_m40C). With REP
   released 16 ns after EN and VCT still on VDD the peak was still 4.06 / 4.75 mA (1.36 / 1.60 of
   settled, VB 00 / 11, `startup` at ff_1p26V_m40C): the tail cap CT discharges into the pair
   while the amplitude grows. On the regulated tap, whose swing is smaller, the peak is 1.06-1.20
   of settled (`startup` at ss_1p14V_m40C, ff_1p26V_m40C, ss_1p14V_85C). The release is a timer,
   ~30 ns after EN, so that VREF and VCT are up first.
3. **The first regulator settled slowly and overshot** (VCT 23-58 mV over its final value, drained
   only by the 100 uA bleeder; the tail's turn-on drooped VCT 3.2-4.4 %). Cause: the lag network's
   capacitor wound up while VCT slewed into 300 pF, and the loop's gain near crossover is only ~5.
   Fix: a start-up load on VCT (2-3 mA, fading with ~60 ns) that keeps the loop at its loaded
   bandwidth and drains an overshoot, and a wider gate driver. Overshoot 4-22 mV; the droop stays
   1.2-4.4 % (`reg_loop`), over the 2 % budget: ~0.6-1 nF or a faster pass gate would be needed.
4. **The reference overshot by up to 46 % and settled in 25-31 ns.** The buffer rang with the noise
   filter's capacitor on its output during the bypass. Fixes: the start-up pull-down released one
   inverter delay before the replica diode, the replica diode switched at its drain, a 0.1 pF kick
   that pre-charges the HBT junctions, the bypass closed only after the core has started, and a
   start-up boost that ends after the bypass. No overshoot; settled in 13.5-24.4 ns (`vct_ref`).
5. **A MOS filter capacitor leaked 42 mV across the 6 Mohm filter at 85 C**; MIM instead. The
   filter resistor's uncharged capacitance to the substrate pulled VREF 4 % low for microseconds;
   taps along it are charged during the bypass. Bypass switches driven straight from the delay node
   opened at ss -40 C with VREF 25 % short; ending the start-up current with the bypass pushed VREF
   7 % high. Each was mended in `vct_ref` as above.
6. **VDD reached VREF through the bypass switches** (in the tank VREF followed VDD at -33.4 dB at
   1 MHz, VCT at -29.7 dB, `tank_psr` at tt). Cause: the PMOS switches' wells and their gate drive
   sat on VDD and coupled into the 6 Mohm node. Fix: wells on VREF and the gate drive's pull-ups on
   VBUF: VREF -36.6 dB, VCT 31.2 dB at tt; 29.3 dB at ss_1p14V_85C (at 1.20 V), where the
   regulator's own loop gain is least. The row stays pending there.
7. **The LO buffer's gates sat at VDD** and reached 1.77-1.91 V against the bulk (RV-16). They are
   biased at ~0.85 V from an rppd / diode / rppd stack inside the block.
8. **Supply pushing stayed at -27.5 MHz/V at tt** with the regulated tap (`pushing`). Cause: VVAR,
   the varactor's reference, moves 0.13 V per volt of VDD (AC at the operating point) because the
   ladder's PMOS source P2 has only ~57 mV of V_SD above its V_DSAT at 1.20 V; at ~180 MHz/V of
   tuning that is ~24 MHz/V, against ~0.3 MHz/V through the regulated tap (VCT follows VDD at
   -33 dB, K_CT ~ -15 MHz/V). Attempt: every PMOS mirror device at L = 2 um (a scratch
   configuration, not kept): -20.3 MHz/V at tt, -7.0 at ff_1p26V_m40C, VVAR 0.091 V/V; not kept, because
   P0 and P1 would carry ~16 times the gate area on IREF. The 10 MHz/V budget needs a ladder
   current source with more headroom; the locked 60 MHz/V row holds.
9. **The start-up bench read the tank's charging current as the tail's start.** While VCT rises
   the coil carries the common-mode charge of the tank; `startup` now takes the tail's start as
   the point after which its 1 ns average stays above 10 % of its settled value.
10. **A sourced control file was read as a new circuit.** ngspice loads a file called with
    `source` as a deck unless its first line is `*ng_script`; benches/stress.inc starts with it.
11. **Pushing reached -70.8 MHz/V at ss_1p14V_85C** (run A of the review record), against the
    locked 60 MHz/V. Cause: with the ladder one step higher its PMOS source P2 had ~60 mV of V_SD
    above V_DSAT at 1.14 V, 85 C, and VVAR moved 0.30 V per volt of VDD (operating points at 1.14
    and 1.20 V). Fix: every unit of the reference mirror four times wider at the same L (V_DSAT
    ~0.12 V): -46.7 MHz/V at ss_1p14V_85C and -22.2 at tt (`pushing`, design runs); the
    current's change across the codes stayed at 2.7 % at ss_1p14V_m40C.
12. **`vbias` read the start-up as the VB 00 current** (11.9 % change at ss_1p14V_m40C, 22.7 % at
    the ff crossing with res and cap wcs, run A): its first window, 35-50 ns after EN low, now
    overlaps the tails' release at ~30 ns. Fix: the bench starts from its operating point with EN
    high, like `core` (3.1-3.2 % at the two cold crossings).
