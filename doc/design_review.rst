=============================================
shimmer-tank design review record
=============================================

1. Scope
========

This record holds every fault found by the design reviews of the plan and of the first whole
circuit: the failing case, its severity, the fix or the reason for none, the test or run that
covers it, and its latest result. Figures marked *schematic* come from the SPICE subcircuits with
the kit's models; *extracted* means that ``vco_core`` was simulated from its drawn layout
(Magic's capacitance extraction with parallel fingers merged, ``make layout``). Design runs are
``signoff sim`` of one bench at the named corners while designing; the sign-off run of record is
``signoff run`` on every configuration through ``.ci/run`` on a clean clone (section 4).

Corners: tt = tt_1p20V_27C, ss85 = ss_1p14V_85C, ss-40 = ss_1p14V_m40C, ff = ff_1p26V_m40C.
Crossings: ff 1.14 V 85 C; ss 1.26 V -40 C; ss with res bcs at 1.14 V 85 C; ff with res and cap
wcs at 1.26 V -40 C.

2. Findings
===========

2.1 Review of the plan
----------------------

The first review read the specification and the plan before any circuit was drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 24 18 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
     - Latest result
   * - DR-1
     - Replica on the DC gate bias copies only the DC state; at VB 11, ss-40 the tail sinks
       several times 3 mA
     - Breaks a row
     - Replica gates on the pair's AC-coupled gates, CT/10 replica tail cap, REP decoupled
     - ``core`` vtail_gap_mv; ``vbias`` at every corner
     - Gap -2.1 / +7.2 / -47.8 / -40.3 mV at tt / ss85 / ss-40 / ff (extracted); core current
       2.85-3.00 mA
   * - DR-2
     - ``top`` cannot know the model's code
     - Blocks a row
     - ``top`` is a command bench: it fits the model's bank at its corner, runs the model's
       search and presets the whole IP to that code
     - ``top`` at every corner (cal_freq_transistors, cal_count)
     - Model codes 0110 / 0011 / 0100 / 1011; on transistors DONE 1, f_LO 4.927 / 4.925 /
       4.868 / 4.900 GHz, count_err 0 at every corner (extracted)
   * - DR-3
     - SAR error one-sided (up to 85 MHz)
     - Breaks a row
     - Count c+1 and keep the nearer code
     - cocotb bench, cases above and below a code; ``fsm_bench`` around the model's bands
     - ``make logic-test``: 15 cocotb tests, 58 checks, 0 failed; ``fsm_bench`` 45 band tables
       (tt, ss, ff; -40 to 85 C; 1.14 to 1.26 V), 0 failures
   * - DR-4
     - The 1 mV seed decays before the core has gain
     - Weak figure
     - Differential PWL kick after EN rises
     - ``startup`` with the kick moved by +-5 ns
     - Settle 25 / 22.5 / 21 ns (first cut, schematic); the kick is unchanged since
   * - DR-5
     - The IREF step also steps the gate bias
     - Weak figure
     - 1 ns-averaged core current; ladder on its own filtered leg; VB 00 and 11
     - ``iref_step`` overshoot_pct
     - 0.23 / 0.06 / 0.27 / 6.30 % (extracted, operating-point start)
   * - DR-6
     - No oscillation still raises DONE
     - DONE lies
     - DONE only after the final window's edges are acknowledged; bounded time-out
     - cocotb case with no DIV16; ``make iref-open``
     - cocotb case passes (repaired logic); IREF-open run of the first cut kept DONE low, not
       repeated on the repaired logic
   * - DR-7
     - Pushing below the simulator's own error
     - Weak figure
     - Two in-range supplies, one fixed TMAX, a null pair
     - ``pushing`` null_mhz_per_v
     - Null pair 1.17 / 0.00 / 0.00 / 1.05 MHz/V (extracted). At ss85 and ss-40 the two null
       runs gave the same frequency to the printed digit, so there the null pair shows no
       spread rather than a small one
   * - DR-8
     - Integration error as large as the model budget
     - Weak figure
     - Trapezoidal, fixed 0.7 ps in every block frequency bench; the model's block runs at
       the whole-IP deck's 2.8 ps, so that model and ``top`` share one integration error
     - ``core`` at half TMAX; ``top`` at half step
     - 40 ppm (first cut, development copy of the deck), not repeated; 2.8 ps against 1.4 ps
       in ``top`` at tt: 0.041 %
   * - DR-9
     - Swing blocked by current and headroom at ss85
     - Breaks a row
     - L = 2.0 nH; ladder on a diode-connected lv NMOS
     - ``core`` swing_vpk
     - 1.006 V at ss85 (extracted), 0.926 V (schematic)
   * - DR-10
     - CI time does not add up
     - Budget
     - Short benches at vco_tank level, faults on short benches
     - CPU ledger, section 3
     - See RV-15
   * - DR-11
     - The worst gate-bias headroom was never run
     - Breaks a row
     - ss-40 takes res bcs (locked corner)
     - ``vbias``, ``startup`` at ss-40
     - Change 0.24 %, settle 32 ns (extracted)
   * - DR-12
     - Prescaler exercised only at the final code
     - DONE lies
     - ``top`` prints count_vs_lo; ``prescaler`` at the band's ends
     - ``prescaler`` divides_ok at every corner and crossing
     - 1 at the four corners and the four crossings (schematic prescaler; runs/crossings.txt)

2.2 Second review of the plan
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Latest result
   * - R2-1
     - The search is valid only with VTUNE at 0.6 V, and nothing said so
     - Misuse
     - Pin table: VTUNE held at 0.6 V from EN rising until DONE
     - README pin table; the datasheet is pending
   * - R2-2
     - Core-current rows judged only at VB 00
     - Breaks a row
     - ``core`` also runs VB 11 and prints the average farther from 3.0 mA
     - Met at every corner; 20 mismatch samples 2.921-3.089 mA (schematic)

2.3 Review of the first whole circuit
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 24 18 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
     - Latest result
   * - RV-1
     - Pair V_DS 2.09 V at ff (1.6 V rating)
     - Reliability, blocks release
     - Three attempts recorded (design notes, section on corners); a regulated centre tap is
       needed (RV-11) and comes after the specification stands
     - ``stress_v`` in ``core``, ``vbias``, ``startup``, ``pushing``; rows device_voltage_*
     - Not met: ``core`` 1.70 V at tt and 2.05 V at ff, ``startup`` 2.42 V at ff (extracted).
       Pending with this figure
   * - RV-2
     - Bank off switches V_DG 1.77 V at tt
     - Reliability
     - Off-state pulls from inverters on VBIAS
     - ``stress_v`` per device group
     - Worst bank terminal pair 1.50 V at ss-40 (extracted ``core``), inside 1.6 V
   * - RV-3
     - 4.90 GHz less than one code from code 1111 at ff
     - Breaks a row
     - Larger bank units and switches, fixed cap re-centred for the extracted core
     - ``pushing`` f0000_ghz, f1111_ghz at every corner and crossing
     - Extracted: at least 2.97 steps to spare (ff, code 1111: 4.753 GHz) and 4.2 steps
       (ss85, code 0000: 5.108 GHz)
   * - RV-4
     - Prescaler stops dividing at ss, res bcs, 1.14 V, 85 C; LO drive marginal
     - Breaks the main function
     - Cross pair 8 um, tails 500 uA; LO buffer 2.4 mA; the crossing kept as rows in
       signoff/crossings.toml
     - ``prescaler`` at the crossings; ``make crossings``
     - Divides at every corner and crossing; LO 0.24-0.30 V a side against a measured need of
       0.15 V; every crossing row met (runs/crossings.txt; crossings.toml SIGNOFF PASS in the
       sign-off run)
   * - RV-5
     - The 1 ns-averaged step hardly sees the loop
     - Weak figure
     - New figure ring_pct on period averages; startup prints the current peak
     - ``ring``; ``startup`` icore_peak_ma
     - ring_pct 1.25 / 0.26 / 1.05 / 3.60 % (extracted); peak 4.52 / 3.56 / 4.38 / 4.87 mA
       (extracted)
   * - RV-6
     - A cut or stretched window is taken as valid
     - DONE lies
     - Acknowledgement within 3 REFCLK cycles of each gate edge, DIV16 heartbeat and REFCLK
       tick watched during the window, two repeats of an invalid window, then DONE low
     - cocotb cases: DIV16 late, a gap in DIV16, a REFCLK pause inside a window
     - Passed (``make logic-test``). Limits by analysis: gaps from ~75 ns, pauses from ~35 ns,
       a start up to ~13 ns late accepted at up to 4 counts (design notes)
   * - RV-7
     - DONE's 196 +- 4 window allows 125 MHz
     - DONE lies
     - 196 +- 3; a tie between c and c+1 counted once more, c kept on a second tie
     - cocotb cases: 199/200 and 192/193 at the final code; a tie 197/195
     - Passed
   * - RV-8
     - No power-up state; OVR into several flops
     - DONE lies
     - EN low while VDD rises (pin table); OVR and BIN registered once
     - ``fsm_reset`` (Icarus, powers up with EN low); cocotb case with OVR changing at EN's rise
     - unknown_outputs 0; passed
   * - RV-9
     - ``top`` 57 CPU-min a corner; full search ~4.5 CPU-h
     - Budget
     - Fixed 2.8 ps step (half-step run moved f_LO by 0.041 %), shorter wait before the first
       window, counts reused
     - Half-step pair; ``top`` CPU; ``make search``
     - Whole-IP run 16.4 CPU-min at tt alone (budget 15 with the fit, missed after two recorded
       attempts); with the model's fit 20.8-27.1 CPU-min in the sign-off run. The full search
       on the repaired logic is in runs/
   * - RV-10
     - Inner nets without wire loads; mismatch stand-in in a product netlist
     - Weak figure
     - Estimated loads until drawn, now the extraction; the divider kick moved to the benches
     - ``core`` gate_ratio; benches' kick blocks
     - Gate ratio 0.43 (tt, schematic) and 0.48 (tt, extracted); cml_div2 is symmetric
   * - RV-11
     - A passive centre-tap feed cannot hold both 1.6 V and the swing row
     - Reliability
     - Regulated centre tap, after the whole specification stands
     - -
     - Not built; device_voltage rows pending
   * - RV-12
     - An AC run at the DC point is not the oscillating loop
     - Weak figure
     - Both: ``ring`` while oscillating, ``loopgain`` before it
     - ``ring``; ``loopgain``
     - See RV-5; phase margin 74.7 / 80.7 / 71.6 / 69.4 deg, worst of VB 00 and 11
       (extracted)
   * - RV-13
     - ``stress_v`` missed its worst cases
     - Reliability
     - Printed in ``vbias``, ``startup`` and ``pushing`` over every device on TP/TN
     - Four device_voltage rows
     - See RV-1
   * - RV-14
     - With OVR, DONE skips its window
     - DONE lies
     - 196 +- 3 with OVR too
     - cocotb cases: OVR with BIN 0000 counting 222, OVR at both band ends
     - Passed
   * - RV-15
     - CI ~290-320 CPU-min against 260
     - Budget
     - Short benches within 1.5 CPU-min, ``pushing`` 3, faults on short rows
     - CPU ledger, section 3
     - 285 CPU-min and 48 min wall in the sign-off run of record: missed (section 4)

3. CPU ledger
=============

Each bench's CPU time for one run at tt on one core follows, measured while designing on the
shared machine (``/usr/bin/time`` around ``signoff sim``). Runs per configuration are the
corners times the benches, plus the 20 mismatch samples of ``core`` and each fault's reruns.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU a run
     - Budget
     - Runs in CI
   * - core
     - 94 s (extracted)
     - 90 s
     - 4 + 20 samples + 4 for the circuit fault + 4 crossings
   * - vbias
     - 49 s (schematic)
     - 90 s
     - 4 + 4 crossings
   * - startup
     - 68 s (schematic)
     - 90 s
     - 4 + 4 crossings
   * - iref_step
     - 74 s (schematic)
     - 90 s
     - 4
   * - pushing
     - 170 s (extracted, average of eight corners)
     - 180 s
     - 4
   * - ring
     - 84 s (schematic)
     - 90 s
     - 4
   * - loopgain
     - 3 s
     - 90 s
     - 4
   * - prescaler
     - 74 s
     - 120 s
     - 4 + 4 crossings
   * - pnoise
     - 80 s (first cut)
     - 90 s
     - 4
   * - core_alone
     - about 15 s
     - 90 s
     - 4
   * - top (fit and whole IP)
     - 1237-1607 s (117-148 s of it the fit), measured with seven other runs on the machine;
       986 s for the whole-IP run alone before the fit, on a quieter machine
     - 900 s
     - 4
   * - model
     - 445-468 s (extracted; 483-508 s in the sign-off run)
     - 480 s
     - 4 + 4 for the circuit fault that moves it
   * - fsm_flow
     - 301 s (271 s in the sign-off run)
     - -
     - 1
   * - fsm_bench, fsm_reset
     - under 30 s each
     - -
     - 1 each + 1 fsm_bench for the logic fault

The sign-off run of record used 285 CPU-min for every configuration, against the ledger's 260
(section 4). ``top`` misses its 15 min budget: the whole-IP run alone took 16.4 CPU-min
after two recorded attempts (the fixed step, and the shorter wait and run), and the model's fit
adds about 2 min; the profile found 27 % of its time in the d_cosim interface, whose rejected
time points were not explained. The circuit fault that moves the model reruns ``model`` at
every corner (about 31 CPU-min), far above the 2 min aimed at for faults: no shorter bench
prints a figure of the model. The full search and the fit record are outside CI (section 4).

4. Runs of record
=================

``.ci/run`` on a clean clone of commit a372235 (8 cores, empty HOME, the shared folder beside
it) took 48 min wall and 285 CPU-min (user and system time), against 45 min and 260 CPU-min,
with the three configurations run side by side: ``signoff/crossings.toml`` SIGNOFF PASS,
``signoff/vco_core.toml`` SIGNOFF PASS (DRC 0, LVS match, the layout fault caught),
``signoff/vco.toml`` SIGNOFF OPEN with only the four device-voltage rows failing, all in
signoff/pending, and its three planted faults caught. Its spec rows took 1912 s of wall time
and its faults 929 s after them. Every figure it printed is in runs/signoff_figures.txt. In that
run ``top`` took 1249-1623 CPU-s a corner (budget 900) and ``model`` 483-508 CPU-s (budget 480),
both measured with every core busy. Later commits change documents, records, the Makefile's
search path for the project's Python packages, and the shared figure reader and start-up file
of ``benches/pnoise.py``, ``benches/top.py`` and ``model/blockrun.py`` (``pnoise`` re-run at tt
afterwards: -119.02 dBc/Hz, as in the run of record; ``top`` re-run at tt by ``make demo``
from a shell without the project's Python packages on its path: the same figures, 1304 CPU-s;
``model``, whose own code did not change, was not re-run).

``.ci/run`` was run once more on a clean clone of the final code commit 2cf2d22: exit 0,
48 min wall (2864 s), 281 CPU-min, the same three verdicts, the three faults caught, and the
same figures for every row of the model, ``top`` and the logic to the printed digit.

The two budget misses stand: the whole-IP run costs 16.4 CPU-min alone at tt, and the circuit
fault that moves a figure of the model reruns ``model`` at four corners (about 33 CPU-min);
no shorter bench prints a figure of the model.

Recorded runs outside CI: the full search on the repaired logic (``make search``,
runs/search_tt_1p20V_27C.txt: code 0111, count 196, DONE 3.26 us after EN, 83 CPU-min on a
loaded machine, inside 2 CPU-h); the model's fit record at eight corners (``make fit-record``,
model/fit_record.json, commit bc98ab0, worst model error 0.185-0.192 %); the start-up record at
ss-40 (``make startup-record``, runs/startup_ss_1p14V_m40C.txt). Not re-run on the repaired
logic: ``make iref-open`` (DR-6); the DR-8 half-TMAX check of the frequency benches.
