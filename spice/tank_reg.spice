*******************************************************************************
* tank_reg.spice  follower regulator from VDD to the coil's centre tap
*******************************************************************************
* VCT = VREF. The loop is VCT -> folded-cascode amplifier -> X -> M3 -> G -> pass device MP,
* with the unity gain set by the output node's decoupling (dominant pole). A lag network from X
* to the replica node Q gives the amplifier's full gain at DC and R_L's gain near the unity gain.
.subckt tank_reg VDD VSS EN VREF NB VCT

*==== enable inverter =========================================================
XIEP  ENB  EN   VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u
XIEN  ENB  EN   VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u

*==== bias legs ===============================================================
* 20 uA (a fifth of the NB unit) into DP: P1/P2 40 uA each, PQ 20 uA
XNBP  BPS  NB   VSS  VSS  sg13_lv_nmos  w=0.4u  l=0.5u
XNBPE BP   EN   BPS  VSS  sg13_lv_nmos  w=1u    l=0.13u
XDP   BP   BP   VDD  VDD  sg13_lv_pmos  w=2u    l=0.5u
* 10 uA into a long diode puts BC ~0.75 V below VDD, so the cascodes hold N1/N2 ~0.25 V below VDD
* and the input pair keeps ~0.25 V of V_DS at VREF 1.00 V and VDD 1.14 V
XNBC  BCS  NB   VSS  VSS  sg13_lv_nmos  w=0.2u  l=0.5u
XNBCE BC   EN   BCS  VSS  sg13_lv_nmos  w=1u    l=0.13u
XDC   BC   BC   VDD  VDD  sg13_lv_pmos  w=1u    l=1u

*==== error amplifier =========================================================
* Folded: VREF and VCT sit 0.1-0.4 V below VDD, too close for a PMOS-loaded pair. VCT drives
* the output side (X falls as VCT rises; M3 and the PMOS mirror invert once more).
* pair 16u/0.5u: weak inversion at 20 uA each (gm ~0.37 mS), V_GS ~0.45 V
XMA   N1   VREF T    VSS  sg13_lv_nmos  w=16u   l=0.5u  ng=2
XMB   N2   VCT  T    VSS  sg13_lv_nmos  w=16u   l=0.5u  ng=2
* tail 40 uA (0.4 NB unit); the enable device is wide so that it eats no headroom
XMT   TS   NB   VSS  VSS  sg13_lv_nmos  w=0.8u  l=0.5u
XMTE  T    EN   TS   VSS  sg13_lv_nmos  w=4u    l=0.13u
XP1   N1   BP   VDD  VDD  sg13_lv_pmos  w=4u    l=0.5u
XP2   N2   BP   VDD  VDD  sg13_lv_pmos  w=4u    l=0.5u
XC1   F    BC   N1   VDD  sg13_lv_pmos  w=4u    l=0.25u
XC2   X    BC   N2   VDD  sg13_lv_pmos  w=4u    l=0.25u
* L 1 um for the output resistance: 55-75 dB of loop gain at DC
XNF   F    F    VSS  VSS  sg13_lv_nmos  w=2u    l=1u
XNX   X    F    VSS  VSS  sg13_lv_nmos  w=2u    l=1u

*==== replica of the driver at no load ========================================
* MQ at M3's current density at no load (~80 uA in M3), so that with the lag capacitor
* discharged (EN low) X starts where M3 holds the no-load point
XPQ   Q    BP   VDD  VDD  sg13_lv_pmos  w=2u    l=0.5u
XMQ   Q    Q    VSS  VSS  sg13_lv_nmos  w=3u    l=0.13u

*==== lag network =============================================================
* rppd 0.5 x 9 um (~4.7 kohm) with Q's ~2.5 kohm sets the gain near the unity gain: 60-95 MHz
* at 3 mA, margin >= 52 deg over the corners and crossings
* MIM 63 x 63 um (5.9 pF; it sits at ~0 V, where a MOS capacitor is depleted): zero ~3.5 MHz,
* below the no-load unity gain of 6-20 MHz
XRL   X    Z    VSS  rppd      w=0.5u  l=9u
XCZ   Z    Q    cap_cmim  w=63u  l=63u

*==== gate driver =============================================================
* M3 sinks 70-300 uA: R_G's share plus MD's (up to 100 uA at 4 mA). 12 um for the start-up
* slew: with X at its high (~0.75 V at ss -40 C) MP charges VCT at ~45 mV/ns (8 um: ~35).
XM3   G    X    VSS  VSS  sg13_lv_nmos  w=12u  l=0.13u  ng=2
* MD 1/40 of MP
XMD   G    G    VDD  VDD  sg13_lv_pmos  w=20u  l=0.13u  ng=4
* rppd 1 x 18 um (~4.7 kohm) holds M3 at >= 70 uA with no load, so that X moves ~0.1 V from 0 to
* 3 mA, and keeps G's pole above the no-load unity gain
XRG   VDD  G    VSS  rppd      w=1u    l=18u

*==== pass device =============================================================
* V_ov 0.11-0.13 V at 4 mA: saturated (V_SD >= V_ov + 50 mV) up to VCT ~0.96 V at VDD 1.14 V
XMP   VCT  G    VDD  VDD  sg13_lv_pmos  w=800u  l=0.13u  ng=160

*==== bleeder =================================================================
* 100 uA (one NB unit) keeps the pass device's gm, and the loop's unity gain, up with no load
XMBL  BS   NB   VSS  VSS  sg13_lv_nmos  w=2u   l=0.5u
XMBE  VCT  EN   BS   VSS  sg13_lv_nmos  w=4u   l=0.13u

*==== start-up load ===========================================================
* SUL sinks 2-3 mA from VCT after EN and fades over ~100 ns (D, precharged to VDD while EN is
* low, decays through RD and CDD, tau ~60 ns), so that the loop runs at its loaded bandwidth
* while VCT settles and while the tail's current arrives, and an overshoot drains in a few ns
* rather than through the bleeder. It is off in every operating point.
XPD   D    EN   VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u
XRD   D    DR   VSS  rhigh     w=0.5u  l=92u
XRDE  DR   EN   VSS  VSS  sg13_lv_nmos  w=1u    l=0.13u
XCDD  D    VSS  cap_cmim  w=12.1u  l=12.1u
XSUL  VCT  D    VSS  VSS  sg13_lv_nmos  w=8u    l=0.13u  ng=2

*==== decoupling ==============================================================
* ~300 pF of NMOS gate (11.9 fF/um2 at 0.8-1.0 V, 25,200 um2) for the tail's 3 mA turn-on and
* the 2f0 pulses; L 2 um keeps its channel resistance small at 9.8 GHz. It is depleted below
* ~0.45 V, which speeds the first part of the start-up.
XCD   VSS  VCT  VSS  VSS  sg13_lv_nmos  w=12600u  l=2u  ng=630

*==== enable switches =========================================================
* EN low: G, BP and BC at VDD, X and Q at VSS (the lag capacitor discharged), VCT at VSS
XSG   G    EN   VDD  VDD  sg13_lv_pmos  w=4u   l=0.13u
XSP   BP   EN   VDD  VDD  sg13_lv_pmos  w=1u   l=0.13u
XSC   BC   EN   VDD  VDD  sg13_lv_pmos  w=1u   l=0.13u
XSX   X    ENB  VSS  VSS  sg13_lv_nmos  w=1u   l=0.13u
XSQ   Q    ENB  VSS  VSS  sg13_lv_nmos  w=1u   l=0.13u
XSV   VCT  ENB  VSS  VSS  sg13_lv_nmos  w=10u  l=0.13u
.ends tank_reg
