* vco_core: class-C cross-coupled NMOS pair with a self-adjusting replica tail bias, and the
* 4-bit binary-weighted MIM band bank. Ports: VDD VSS TP TN VBIAS REP B0 B1 B2 B3
*
* Topology (after Siriburanon et al., Fig. 4, with the replica gates on the pair's AC-coupled
* gates, design review DR-1):
*   M1 (drain TP, gate GP) and M2 (drain TN, gate GN), 10 units each; GP is AC-coupled
*   from TN and GN from TP by cap_cmim, and both are biased to VBIAS through rppd.
*   MT: 10 units, drain CS (pair common source), gate REP; tail cap CT on CS.
*   MR1/MR2: one pair unit each, gates on GP/GN, drains on REP, sources on CSR.
*   MTR: one tail unit, drain CSR, gate REP; replica tail cap CTR = CT/10 on CSR.
*   vco_bias sources 300 uA into REP; the loop MTR-MR settles REP so the replica carries it, and
*   MT (10x MTR, same V_GS, V_DS tracking because CSR tracks CS) carries 10 x 300 uA = 3.0 mA.
* Ratios are unit-exact: M1, M2 and MT are each one device of ten units' width and fingers, never
* m= copies. The kit's mismatch model scales sigma(V_T) and sigma(beta) with 1/sqrt(W*L*m), so one
* device of ten units draws the same replica-to-core ratio mismatch as ten separate units (which
* m= copies, sharing one draw at one unit's sigma, would not), at a tenth of the simulation cost.
* as/ad/ps/pd are left unset on purpose: the kit's model computes junction areas and perimeters
* from w and ng.
.subckt vco_core VDD VSS TP TN VBIAS REP B0 B1 B2 B3

* --- Cross-coupled pair: unit sg13_lv_nmos w=6u l=0.13u ng=2 (3 um fingers), ten units a side.
* Minimum L for the least tank capacitance and highest fT; 60 um a side gives gm ~ 25 mS at
* the 1.5 mA a side of start-up: small-signal loop gain gm*Rp*k/2 ~ 5 (Rp ~ 740 ohm, gate
* coupling k ~ 0.6). L = 0.13 um has V_th ~ 0.45-0.5 V here (reverse short-channel effect), so
* the gate bias sits at ~0.72-0.87 V (vco_bias).
XM1 TP GP CS VSS sg13_lv_nmos w=60u l=0.13u ng=20
XM2 TN GN CS VSS sg13_lv_nmos w=60u l=0.13u ng=20
* --- Gate coupling and bias: Cc 100 fF (8.2 x 8.2 um) against ~60-80 fF on the gate node (pair
* C_GS, Miller C_GD, replica gate, resistor): gate swing ~ 0.6 x the drain swing. 60 fF did not
* start at tt or ss 85 C (notes, failure 6). rppd 0.5 x 19 um (~10 kohm) to VBIAS: the gates
* follow VBIAS with tau ~ 1.5 ns at enable; corner 1/(2 pi R Cc) ~ 160 MHz; ~2% of tank loss.
XCC1 TN GP cap_cmim w=8.2u l=8.2u
XCC2 TP GN cap_cmim w=8.2u l=8.2u
XRB1 VBIAS GP VSS rppd w=0.5u l=19u
XRB2 VBIAS GN VSS rppd w=0.5u l=19u
* --- Core tail: unit sg13_lv_nmos w=8u l=0.35u ng=4, 300 uA a unit, ten units; L 0.35 um for matching to
* MTR and output resistance, W for V_DSAT ~ 0.15 V at the pair's low common source.
XMT CS REP VSS VSS sg13_lv_nmos w=80u l=0.35u ng=40
* Tail cap CT 4 pF (51.6 x 51.6 um): holds CS over a cycle so the pair conducts in class-C
* pulses (|Z| = 4 ohm at 2 f0).
XCT CS VSS cap_cmim w=51.6u l=51.6u
* --- Replica: one pair unit a side on the pair's AC-coupled gates, one tail unit, CT/10.
XMR1 REP GP CSR VSS sg13_lv_nmos w=6u l=0.13u ng=2
XMR2 REP GN CSR VSS sg13_lv_nmos w=6u l=0.13u ng=2
XMTR CSR REP VSS VSS sg13_lv_nmos w=8u l=0.35u ng=4
XCTR CSR VSS cap_cmim w=16.3u l=16.3u
* REP decoupling 0.3 pF (14.1 x 14.1 um): with the 11 tail gates (~0.3 pF) it sets the replica
* loop's dominant pole (gm_TR / C_REP ~ 0.8 GHz); the CSR pole (gm_R / CTR ~ 2.4 GHz) sits ~3x
* above it. Small, so REP comes down quickly from VDD when VBIAS rises at enable.
XCREP REP VSS cap_cmim w=14.1u l=14.1u
* --- Fixed tank capacitance: 294 fF differential (14.0 x 14.0 um) brings the tank to 4.9 GHz at
* code 1000 with 2.0 nH; MIM is the least lossy capacitance on the tank.
XCF TP TN cap_cmim w=14.0u l=14.0u
* --- Band bank: bit k = 2^k unit branches a side, each TP - Cu - A, switch A-B, B - Cu - TN.
* Cu = 22 fF (3.83 x 3.83 um), ~10 fF differential on, ~50 MHz a step at 4.9 GHz.
* Switch: sg13_lv_nmos l=0.13u, 10 um a unit (Ron ~ 70 ohm, Q_sw ~ 40 at 4.9 GHz), w and ng
* scaled with the weight. Off-state pulls: rppd 0.5 x 40 um (~20 kohm) from A and B to the bit's
* inverted control, so an off switch sits with V_GS = -VDD and reverse-biased junctions, and an
* on switch has A = B = 0 V and V_GS = VDD. Inverter: lv CMOS, minimum-ish.
* bit 0: weight 1
XIP0 BB0 B0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XIN0 BB0 B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XSW0 A0 B0 BN0 VSS sg13_lv_nmos w=10u l=0.13u ng=4
XRPA0 A0 BB0 VSS rppd w=0.5u l=40u
XRPB0 BN0 BB0 VSS rppd w=0.5u l=40u
XCA0_0 TP A0 cap_cmim w=3.83u l=3.83u
XCB0_0 TN BN0 cap_cmim w=3.83u l=3.83u
* bit 1: weight 2
XIP1 BB1 B1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XIN1 BB1 B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XSW1 A1 B1 BN1 VSS sg13_lv_nmos w=20u l=0.13u ng=8
XRPA1 A1 BB1 VSS rppd w=0.5u l=40u
XRPB1 BN1 BB1 VSS rppd w=0.5u l=40u
XCA1_0 TP A1 cap_cmim w=3.83u l=3.83u
XCB1_0 TN BN1 cap_cmim w=3.83u l=3.83u
XCA1_1 TP A1 cap_cmim w=3.83u l=3.83u
XCB1_1 TN BN1 cap_cmim w=3.83u l=3.83u
* bit 2: weight 4
XIP2 BB2 B2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XIN2 BB2 B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XSW2 A2 B2 BN2 VSS sg13_lv_nmos w=40u l=0.13u ng=16
XRPA2 A2 BB2 VSS rppd w=0.5u l=40u
XRPB2 BN2 BB2 VSS rppd w=0.5u l=40u
XCA2_0 TP A2 cap_cmim w=3.83u l=3.83u
XCB2_0 TN BN2 cap_cmim w=3.83u l=3.83u
XCA2_1 TP A2 cap_cmim w=3.83u l=3.83u
XCB2_1 TN BN2 cap_cmim w=3.83u l=3.83u
XCA2_2 TP A2 cap_cmim w=3.83u l=3.83u
XCB2_2 TN BN2 cap_cmim w=3.83u l=3.83u
XCA2_3 TP A2 cap_cmim w=3.83u l=3.83u
XCB2_3 TN BN2 cap_cmim w=3.83u l=3.83u
* bit 3: weight 8
XIP3 BB3 B3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XIN3 BB3 B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XSW3 A3 B3 BN3 VSS sg13_lv_nmos w=80u l=0.13u ng=32
XRPA3 A3 BB3 VSS rppd w=0.5u l=40u
XRPB3 BN3 BB3 VSS rppd w=0.5u l=40u
XCA3_0 TP A3 cap_cmim w=3.83u l=3.83u
XCB3_0 TN BN3 cap_cmim w=3.83u l=3.83u
XCA3_1 TP A3 cap_cmim w=3.83u l=3.83u
XCB3_1 TN BN3 cap_cmim w=3.83u l=3.83u
XCA3_2 TP A3 cap_cmim w=3.83u l=3.83u
XCB3_2 TN BN3 cap_cmim w=3.83u l=3.83u
XCA3_3 TP A3 cap_cmim w=3.83u l=3.83u
XCB3_3 TN BN3 cap_cmim w=3.83u l=3.83u
XCA3_4 TP A3 cap_cmim w=3.83u l=3.83u
XCB3_4 TN BN3 cap_cmim w=3.83u l=3.83u
XCA3_5 TP A3 cap_cmim w=3.83u l=3.83u
XCB3_5 TN BN3 cap_cmim w=3.83u l=3.83u
XCA3_6 TP A3 cap_cmim w=3.83u l=3.83u
XCB3_6 TN BN3 cap_cmim w=3.83u l=3.83u
XCA3_7 TP A3 cap_cmim w=3.83u l=3.83u
XCB3_7 TN BN3 cap_cmim w=3.83u l=3.83u
.ends vco_core
