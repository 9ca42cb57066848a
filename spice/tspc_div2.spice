*******************************************************************************
* tspc_div2.spice  true-single-phase-clock divide-by-two, rail-to-rail
*******************************************************************************
* A nine-transistor positive-edge TSPC flip-flop (three inverting stages, Q = not D) with D
* tied to Q, plus an output inverter so that no load touches the dynamic node Q. OUT changes
* on the rising edge of CLK.
* No reset: the phase of the divided clock is arbitrary, which a counter does not see.
* Dynamic storage works above ~10 MHz; the band is 270-360 MHz at DIV16.
* Junction areas are left unset on purpose: the kit's MOS subcircuits compute them from w and ng.
.subckt tspc_div2 VDD VSS CLK OUT

*==== stage 1, p-latch ========================================================
* transparent while CLK is low, X = not Q; two series PMOS, so 2u each
XP1   P1   Q    VDD  VDD  sg13_lv_pmos  w=2u    l=0.13u
XP2   X    CLK  P1   VDD  sg13_lv_pmos  w=2u    l=0.13u
XN1   X    Q    VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u

*==== stage 2, precharged =====================================================
* high while CLK is low, evaluates Y = not X when CLK rises; series NMOS 1u each
XP3   Y    CLK  VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u
XN2   Y    X    N2   VSS  sg13_lv_nmos  w=1u    l=0.13u
XN3   N2   CLK  VSS  VSS  sg13_lv_nmos  w=1u    l=0.13u

*==== stage 3, n-latch ========================================================
* Q = not Y while CLK is high, held while CLK is low
XP4   Q    Y    VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u
XN4   Q    CLK  N4   VSS  sg13_lv_nmos  w=1u    l=0.13u
XN5   N4   Y    VSS  VSS  sg13_lv_nmos  w=1u    l=0.13u

*==== output inverter =========================================================
* 0.5u/1u drives a tspc_div2 clock (~4 fF) or an sg13g2_buf_1 input (~2.5 fF) with ~30 ps
* edges. A stage draws ~20 uA at 1.4 GHz (CV^2f); the budget for both is 300 uA.
XN6   OUT  Q    VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XP6   OUT  Q    VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u

*==== estimated wire loads ====================================================
* about 0.2 fF/um; Q ~10 um back to stage 1 and on to the output inverter, the other inner
* nodes ~5 um
XCWQ   Q    VSS  cparasitic  c=2f
XCWX   X    VSS  cparasitic  c=1f
XCWY   Y    VSS  cparasitic  c=1f
XCWP1  P1   VSS  cparasitic  c=1f
XCWN2  N2   VSS  cparasitic  c=1f
XCWN4  N4   VSS  cparasitic  c=1f
.ends tspc_div2
