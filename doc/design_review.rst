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

2.4 Third review: the drawn core read as a designer would
---------------------------------------------------------

The third review read the drawn core's waveforms, ran its short benches at corners the lock does
not name and ran the logic against cases of its own. Rows marked *later* belong to later work of
the plan (the regulator drawn, the logic against corrupted windows, CI inside its budget, the
channel mode and the datasheet for the radio) and are not built here.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 24 18 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
     - Latest result
   * - RV-16
     - ``stress_v`` left out the bulk: the pair's drain 1.65 V above VSS at ss85, 2.50 V in
       start-up at ff; LO-buffer gates 1.77-1.91 V
     - Reliability
     - benches/stress.inc: all six terminal pairs of every listed device, one include for every
       deck; the LO buffer's gates biased at ~0.85 V; the tap regulated (Revision 3)
     - rows device_voltage_* in vco.toml and crossings.toml
     - Met: largest terminal pair 1.44-1.51 V (``core``), 1.43-1.51 V (``vbias``), 1.43-1.51 V (``startup``), 1.48-1.53 V (``pushing``) at the four corners; 1.46-1.49 V at the crossings; worst M1 V_DB (run A, section 4)
   * - RV-17
     - Start-up drove REP to VDD: 4.9 mA (+63 %) and a bank node at -0.44 V at ff
     - Reliability
     - REP held at VSS until a timer releases it ~30 ns after EN, once VBIAS, VREF and VCT are up
     - ``startup`` icore_peak_ratio, bank_min_v, tail_after_vct_ns (rows startup_current_peak,
       tail_after_vct)
     - Met: current peak 1.08-1.18 of settled, bank nodes >= -0.047 V, the tail 6.7-13.6 ns after VCT is in its band (run A); crossings 3.5-18.6 ns (run A)
   * - RV-18
     - Pair deep in triode at ff (V_DS 0.07 V at the gate's peak)
     - Weak figure
     - Regulated tap bounds the swing; the regime printed
     - ``core`` pair_vds_margin_mv; runs/vct_map.txt
     - Voltage-limited at every corner (design notes, the map); not met as a class-C figure
   * - RV-19
     - TP and TN routed unequally (58.7 against 52.3 fF)
     - Weak figure
     - *later* (the tank routed symmetrically)
     - -
     - Unchanged: the wider tail left every TP/TN capacitor as it was
   * - RV-20
     - Loads thinner than the plan's
     - Weak figure
     - cparasitic loads in varactor, lo_buffer, the dividers, vco_bias; the stimulus's LOP/LON
       and NB wires
     - every bench at vco_tank level
     - Prescaler divides at every corner and crossing (``prescaler``, crossings)
   * - RV-21
     - VB 11 window of ``core`` not settled
     - Weak figure
     - 44 ns run, VB 11 window 37-44 ns with a 2 % settled check on the amplitude and the pair's
       V_DS
     - ``core``
     - Settled within 0.3-1.0 % (tt, ss85, ff, design runs)
   * - RV-22
     - Tuning table from the model, slope 7-14 % off
     - Weak figure
     - *later*
     - -
     - Open
   * - RV-23
     - Held-out model error not reported apart
     - Weak figure
     - *later*
     - -
     - Open
   * - RV-24
     - A newcomer's first hour
     - Misuse
     - *later* in part: every configuration's sign-off figures recorded in runs/, the README's
       needs
     - runs/signoff_figures*.txt
     - Records of the three configurations written (section 4)
   * - RV-25
     - IREF and REFCLK carry no accuracy
     - Misuse
     - *later*
     - -
     - Open; VREF no longer depends on IREF (``vct_ref`` is self-biased)
   * - RV-26
     - One corrupted window decides DONE
     - DONE lies
     - *later*
     - -
     - Open
   * - RV-27
     - Crossings of the logic carry no delay bound
     - Weak figure
     - *later*
     - -
     - Open
   * - RV-28
     - The measurement code trusts its input's density
     - Weak figure
     - *later*
     - -
     - Open
   * - RV-29
     - The band cannot reach every channel
     - Mode
     - *later*
     - -
     - Open
   * - RV-30
     - CI past its budget
     - Budget
     - *later*; this work records its own cost (section 3)
     - CPU ledger
     - Not met: 84 min wall and 504 CPU-min in the run of record, 109 min and 647 CPU-min in the run of 23f0a54, 127 min and 800 CPU-min in the run of 83edea0 (section 4)

2.5 Review of Revision 3 (one reader, by reading)
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 24 18 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
     - Latest result
   * - RV-31
     - No fixed VCT serves both ends
     - Breaks a row
     - The map first; VCT follows temperature: 0.80 / 0.88 / 0.95 V at -40 / 27 / 85 C
       (``vct_ref``)
     - ``make vct-map`` (runs/vct_map.txt); ``core`` swing at ss85; device_voltage rows
     - Met: swing 0.932 V at ss85 (>= 0.92); drain inside 1.6 V everywhere (run A)
   * - RV-32
     - Moving the ladder moves VVAR, the bank and the tail
     - Breaks a row
     - The gate bias was raised one step, not lowered; VVAR on its own tap at its old voltage;
       the tail twice as wide. The bank stays on VBIAS (a new core port would move the drawn
       core's pins)
     - ``vbias``, ``core`` tail_vds_margin_mv
     - Met after the mirror was widened: change across the codes 2.7 % at ss-40 (design run), 3.1-3.2 % at the cold crossings; tail V_DS 10-38 mV under V_DSAT at VB 00/11 (run A)
   * - RV-33
     - Dropout removes the shield
     - Weak figure
     - Pass device 800u/0.13u, saturated at 1.14 V with VCT 0.95 V and 4 mA; rejection rows at
       1.20 and 1.26 V
     - ``reg_psr`` dropout_mv; ``tank_psr``
     - Dropout +24 / +25 mV at ss85 and ff 1.14 V 85 C (saturated, design runs of ``reg_psr``)
   * - RV-34
     - Spur budgets did not add up; VVAR's mirror leg bypasses the regulator
     - Budget
     - VDD's path to the frequency split into the regulated path and the bypass (``pnoise``);
       spur benches *later*
     - ``pnoise`` vdd_fm_*; ``pushing``
     - Not met: pushing -22 MHz/V at tt, -47 at ss85 (design runs after the mirror change; run A had -70.8 at ss85 with the narrow mirror); the regulated path ~0.3 MHz/V, the rest through VVAR
   * - RV-35
     - The tap's transients and noise
     - Weak figure
     - Tail released after VCT; start-up load on VCT; VREF filtered (6 Mohm, 0.5 pF) and
       bypassed while EN rises; the noise term in the estimate
     - ``startup`` vct_overshoot_mv; ``reg_step``; ``pnoise`` l1m_vct_dbc_hz
     - VCT overshoot 12.5-19.4 mV, ring 1.9-8.8 % (run A); VCT noise ~32 nV/rtHz at 1 MHz (``pnoise`` design run at tt)
   * - RV-36
     - The landed pair is in triode at every corner
     - Weak figure
     - Gate bias not lowered: the map shows that it raises the drain's peak and costs current
       while the pair stays in triode; regime printed and stated
     - ``core`` pair_vds_margin_mv; runs/vct_map.txt
     - Voltage-limited at every corner; not met as a class-C figure (design notes)

2.6 Review of the chosen design (one fresh reader, the specification and the plan only)
---------------------------------------------------------------------------------------

One reader who had no part in the design was given the specification, the plan and a short
account of the chosen design (the map's figures, the blocks, the start-up order) and worked cases
through it, by reading and with small device calculations on the kit.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 24 18 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
     - Latest result
   * - RV-37
     - Start-up order has no margin: release at 25-38 ns against VCT settled by <= 25 ns; 300 pF
       needs ~10 mA of charge current, outside the 0-4 mA loop rows
     - Budget
     - Kept the timer; the order is measured instead (the tail's start after VCT as a row);
       the start-up load and the pass device's slew charge VCT
     - ``startup`` tail_after_vct_ns at every corner and crossing
     - Met: 6.7-13.6 ns at the four corners (run A), 3.5-18.6 ns at the crossings (run A)
   * - RV-38
     - VCT dip at the tail's release estimated at 11-17 %
     - Budget
     - Start-up load keeps the loop loaded while the tail arrives
     - ``reg_loop`` vct_droop_pct
     - Measured 1.2-4.4 % (``reg_loop``, design runs): the 2 % budget missed at the ss
       corners; feed-forward of the tail current into the pass gate not built
   * - RV-39
     - Drain peak through start-up at ff estimated at 1.62-1.66 V
     - Breaks a project row
     - Measured rather than lowered
     - ``startup`` stress_v at ff and the crossings
     - Not reached: 1.51 V at ff, 1.46-1.49 V at the crossings through start-up (run A)
   * - RV-40
     - ss85: the 0.92 V swing and a saturated pass device cannot both hold within VREF's 2 %
     - Budget
     - Stated: the swing budget at the spread, the dropout at 1.14 V
     - ``core`` swing at ss85; ``reg_psr`` dropout_mv
     - Swing 0.932 V at ss85; dropout +24 mV at 1.14 V, VCT 0.95 V, 4 mA (design run); VREF's spread over mismatch not run
   * - RV-41
     - Class-C figure not met; the ladder moves the wrong way
     - Weak figure
     - The map extended to the VB 11 tap and a gate bias 0.2 V lower; the figure amended by
       analysis (design notes)
     - runs/vct_map.txt
     - Voltage-limited at every point of the map
   * - RV-42
     - Current change across the codes 4.8 % (schematic) against the 4 % budget
     - Budget
     - Shown on the extracted core at every corner and crossing
     - ``vbias``
     - Met on the extracted core: 2.8 % at tt (run A), 2.7 % at ss-40 and 3.1-3.2 % at the cold crossings after the bench's fix (design runs); the 4 % budget holds where run
   * - RV-43
     - Quiescent current 0.44-0.48 mA and power 11.3-11.4 mW against 0.3 mA and 11 mW
     - Budget
     - Not changed; measured
     - ``reg_loop`` iq_ua; ``top`` power_mw
     - Regulator 0.26-0.30 mA without load, vct_ref 65-92 uA: over the 0.3 mA budget (signoff/pending); power 9.66 mW at tt (run A), inside 11 mW
   * - RV-44
     - ``vct_ref`` has no start-up or stability rows
     - Misuse
     - A bench with the law's accuracy as a row; its start-up shown through ``startup``; loop
       phase-margin benches of its two amplifiers not built (signoff/pending)
     - ``vct_ref``; ``startup``
     - VREF within -0.68..+0.99 % of its law (run A); the loops' phase margins not built (signoff/pending)
   * - RV-45
     - Noise-filter pole is 53 kHz, not 43 kHz
     - Weak figure
     - Corrected
     - -
     - 1/(2 pi x 6 Mohm x 0.5 pF) = 53 kHz
   * - RV-46
     - Map incomplete; no ledger lines
     - Misuse
     - The map tabulates trough, gate peak, the tail's V_DS against V_DSAT, the gap, current and
       frequency, with the VB 11 tap; ledger lines for the new benches (section 3)
     - runs/vct_map.txt; section 3
     - Done


3. CPU ledger
=============

The regulated tank adds ``vct_ref`` (five HBTs, a 6 Mohm filter) and ``tank_reg`` to every bench at
``vco_tank`` level, and each such run costs about twice what it did; the new benches themselves
are short (AC where it serves). CI's cost is recorded in section 4; bringing it back inside the
ledger is later work.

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
   * - reg_loop (new)
     - 15 s (design run, tt)
     - 90 s
     - 4
   * - reg_psr (new)
     - 2.4 s (design run, tt)
     - 90 s
     - 4
   * - tank_psr (new)
     - 6.6 s (design run, tt, with the clean-clone CI on the machine)
     - 90 s
     - 4
   * - reg_step (new)
     - about 45 s (design run, tt)
     - 90 s
     - 4
   * - vct_ref (new)
     - 29-34 s (design runs)
     - 90 s
     - 4
   * - core, vbias, startup, pushing, pnoise, model, top with the regulated tank
     - about twice the figures above: ``core`` 180-186 s, ``model`` 1083-1124 s, ``top``
       1860 s at tt, each measured with every core busy (design runs and run A, section 4)
     - as above
     - as above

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

Runs of the regulated tank. Run A: ``signoff run`` of ``signoff/vco.toml``, ``signoff/crossings.toml``
and ``signoff/vco_core.toml`` side by side on commit 10eb191 (the working tree, with design runs on
the machine). ``vco_core``: SIGNOFF PASS (DRC 0, LVS match with the wider tail, the layout fault
caught). ``crossings`` (834 s wall): every row met but the current's change across the codes,
22.7 % at ff with res and cap wcs, because the ``vbias`` bench's first window (35-50 ns after a
start from EN low) fell inside the start-up now that the tails are released ~30 ns after EN; the
bench starts from its operating point since (commit 8a3de9c; re-run 3.1-3.2 % at the two
cold crossings). ``vco`` spec rows: 32 of 39 items passed; failed the same ``vbias`` window
(11.9 % at ss-40; 2.7 % after the fix), pushing -70.8 MHz/V at ss85 (the ladder's PMOS source had
left saturation at 1.14 V, 85 C; -46.7 MHz/V with the mirror units four times wider, commit
f63e1fe), the 1 MHz rejection in the tank at ss85 (29.3 dB, pending), and the four device-voltage
pending rows, which were met and so had to leave signoff/pending. Its fault runs were stopped
before they ended.

``.ci/run`` on a clean clone of commit f63e1fe (8 cores, empty HOME, the shared folder beside it),
the sign-off run of record: exit 0, 84 min wall (5048 s), 504 CPU-min. ``signoff/crossings.toml``
SIGNOFF PASS (10 of 10 rows), ``signoff/vco_core.toml`` SIGNOFF PASS (DRC 0, LVS match, the layout
fault caught), ``signoff/vco.toml`` SIGNOFF OPEN with 34 of 35 items, the one failure
``reg_psr_1m`` (29.4 dB at ss85, in signoff/pending), and its three faults caught. Every figure it
printed is in runs/signoff_figures*.txt.

The same on a clean clone of commit 23f0a54, whose changes since f63e1fe are documents, records,
one comment in ``spice/vct_ref.spice``, one ``about`` text in ``signoff/crossings.toml`` and the
map's record script and study configuration: exit 0, 109 min wall, 647 CPU-min (user and system
time), the same three verdicts and the three faults caught. Every figure that the three
configurations printed equals the run of record's to the printed digit, except CPU and wall
times. That wall time holds on 8 cores only. On a machine with 2 cores the 647 CPU-min need over
five hours, and CI stops at 120 min, so CI fails there. The budget is 200 CPU-min with no run over
45 CPU-min. ``top`` took 2567-3089 CPU-s a corner and ``model`` 1172-1219 (this run's figures).

The same on a clean clone of commit 83edea0, whose changes since 23f0a54 are documents and pending
text: exit 0, 127 min wall, 800 CPU-min, the same three verdicts and the three faults caught, and
every printed figure the same as the run of record's except CPU and wall times. ``top`` took
3159-3964 CPU-s a corner and ``model`` 1448-1528. The run was not stopped, but at 127 min it is
past the 120 min at which CI stops, on 8 cores.

Recorded runs outside CI: the full search on the repaired logic (``make search``,
runs/search_tt_1p20V_27C.txt: code 0111, count 196, DONE 3.26 us after EN, 83 CPU-min on a
loaded machine, inside 2 CPU-h); the model's fit record at eight corners (``make fit-record``,
model/fit_record.json, commit bc98ab0, worst model error 0.185-0.192 %); the start-up record at
ss-40 (``make startup-record``, runs/startup_ss_1p14V_m40C.txt). Not re-run on the repaired
logic: ``make iref-open`` (DR-6); the DR-8 half-TMAX check of the frequency benches.
