*******************************************************************************
* vco_core.spice  class-C pair, replica tail and band bank
*******************************************************************************
* After Siriburanon et al., Fig. 4, with the replica's gates on the pair's AC-coupled gates
* (DR-1). vco_bias sources 300 uA into REP; the loop MTR-MR settles REP so that the replica
* carries it, and MT (10x MTR, same V_GS, V_DS tracking because CSR follows CS) carries 3.0 mA.
* M1, M2 and MT are each one device of ten units' width and fingers, never m= copies: the kit's
* mismatch scales with 1/sqrt(W*L*m), so one device of ten units draws the same replica-to-core
* ratio mismatch as ten separate units, at a tenth of the simulation cost.
* as/ad/ps/pd are left unset: the kit's model computes junction areas from w and ng.
.subckt vco_core VDD VSS TP TN VBIAS REP B0 B1 B2 B3

*==== cross-coupled pair =====================================================
* Unit w=6u l=0.13u ng=2, ten units a side. Minimum L for the least tank capacitance; 60 um a
* side gives gm ~ 25 mS at 1.5 mA a side, a start-up loop gain gm*Rp*k/2 ~ 4 with the measured
* k ~ 0.43. V_th ~ 0.45-0.5 V at this L, so the gate bias sits at ~0.7-0.9 V (vco_bias).
XM1 TP GP CS VSS sg13_lv_nmos w=60u l=0.13u ng=20
XM2 TN GN CS VSS sg13_lv_nmos w=60u l=0.13u ng=20

*==== gate coupling and bias =================================================
* Cc 100 fF (8.2 x 8.2 um) against the gate node's pair C_GS, Miller C_GD, replica gate and wire:
* the gate swings 0.43 x the drain swing at tt and 0.39 at ff_1p26V_m40C (core bench,
* gate_ratio, schematic with estimated wire loads). 60 fF did not start at tt or ss 85 C (notes, failure
* 6); 150 fF (k 0.56) lowered the pair's V_DS by only 24 mV and put V_GD over 1.6 V.
* rppd 0.5 x 19 um (~10 kohm) to VBIAS: tau ~ 1.5 ns at enable, corner ~160 MHz, ~2% of tank loss.
XCC1 TN GP cap_cmim w=8.2u l=8.2u
XCC2 TP GN cap_cmim w=8.2u l=8.2u
XRB1 VBIAS GP VSS rppd w=0.5u l=19u
XRB2 VBIAS GN VSS rppd w=0.5u l=19u

*==== core tail ===============================================================
* Unit w=16u l=0.35u ng=4, 300 uA a unit, ten units; L for matching to MTR and output resistance.
* W sets V_DSAT ~ 0.1 V to keep the tail out of triode with CS near 0.15 V on the regulated
* centre tap at VB 11.
XMT CS REP VSS VSS sg13_lv_nmos w=160u l=0.35u ng=40
* CT 4 pF (51.6 x 51.6 um) holds CS over a cycle, so the pair conducts in class-C pulses.
XCT CS VSS cap_cmim w=51.6u l=51.6u

*==== replica =================================================================
* One pair unit a side on the pair's AC-coupled gates, one tail unit, CT/10.
XMR1 REP GP CSR VSS sg13_lv_nmos w=6u l=0.13u ng=2
XMR2 REP GN CSR VSS sg13_lv_nmos w=6u l=0.13u ng=2
XMTR CSR REP VSS VSS sg13_lv_nmos w=16u l=0.35u ng=4
XCTR CSR VSS cap_cmim w=16.3u l=16.3u
* REP decoupling 0.3 pF (14.1 x 14.1 um): with the 11 tail gates (~0.6 pF since the tail was
* widened) it sets the replica loop's dominant pole; the CSR pole (gm_R / CTR ~ 2.4 GHz) sits
* well above it. Small, so REP rises quickly to its operating value at the tail's release.
XCREP REP VSS cap_cmim w=14.1u l=14.1u

*==== fixed tank capacitance ==================================================
* 251 fF (12.93 x 12.93 um) centres the band of the drawn core (RV-3): the extracted wiring adds
* ~33 fF across TP/TN against the schematic, so the schematic alone runs ~3% high.
XCF TP TN cap_cmim w=12.93u l=12.93u

*==== band bank ===============================================================
* Bit k = 2^k unit branches a side, each TP - Cu - A, switch A-B, BN - Cu - TN. Cu 27.7 fF
* (4.3 x 4.3 um): the average step is 48-51 MHz over the corners, since the band must span
* the MIM and temperature spread of the tank plus four steps.
* Switch: l=0.13u, 12.5 um a unit (Ron ~ 55 ohm, Q_sw ~ 40 at 4.9 GHz), scaled with the weight.
* Off-state pulls: rppd 0.5 x 40 um (~20 kohm) from A and BN to the bit's inverted control BB.
* The inverters run from VBIAS (0.6-0.9 V), not VDD (RV-2): an off switch sits with A = BN =
* VBIAS and its gate at 0 V, so the swing coupled onto A/BN (~0.8 of the tank's) stays inside
* 1.6 V to the gate and across the channel, with the junctions reverse-biased and the channel
* off at the negative peak; an on switch has A = BN = 0 V and V_GS = VDD. The lower off-state
* bias adds junction capacitance, which the larger Cu and XCF absorb. The pulls draw no DC
* current; a bit turning off charges its A/BN nodes from VBIAS through 20 kohm (tau ~ 5 ns).
* Inverter: lv CMOS, minimum-ish; its PMOS n-well sits at VBIAS.
* bit 0: weight 1
XIP0 BB0 B0 VBIAS VBIAS sg13_lv_pmos w=1u l=0.13u
XIN0 BB0 B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XSW0 A0 B0 BN0 VSS sg13_lv_nmos w=12.5u l=0.13u ng=4
XRPA0 A0 BB0 VSS rppd w=0.5u l=40u
XRPB0 BN0 BB0 VSS rppd w=0.5u l=40u
XCA0_0 TP A0 cap_cmim w=4.3u l=4.3u
XCB0_0 TN BN0 cap_cmim w=4.3u l=4.3u
* bit 1: weight 2
XIP1 BB1 B1 VBIAS VBIAS sg13_lv_pmos w=1u l=0.13u
XIN1 BB1 B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XSW1 A1 B1 BN1 VSS sg13_lv_nmos w=25u l=0.13u ng=8
XRPA1 A1 BB1 VSS rppd w=0.5u l=40u
XRPB1 BN1 BB1 VSS rppd w=0.5u l=40u
XCA1_0 TP A1 cap_cmim w=4.3u l=4.3u
XCB1_0 TN BN1 cap_cmim w=4.3u l=4.3u
XCA1_1 TP A1 cap_cmim w=4.3u l=4.3u
XCB1_1 TN BN1 cap_cmim w=4.3u l=4.3u
* bit 2: weight 4
XIP2 BB2 B2 VBIAS VBIAS sg13_lv_pmos w=1u l=0.13u
XIN2 BB2 B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XSW2 A2 B2 BN2 VSS sg13_lv_nmos w=50u l=0.13u ng=16
XRPA2 A2 BB2 VSS rppd w=0.5u l=40u
XRPB2 BN2 BB2 VSS rppd w=0.5u l=40u
XCA2_0 TP A2 cap_cmim w=4.3u l=4.3u
XCB2_0 TN BN2 cap_cmim w=4.3u l=4.3u
XCA2_1 TP A2 cap_cmim w=4.3u l=4.3u
XCB2_1 TN BN2 cap_cmim w=4.3u l=4.3u
XCA2_2 TP A2 cap_cmim w=4.3u l=4.3u
XCB2_2 TN BN2 cap_cmim w=4.3u l=4.3u
XCA2_3 TP A2 cap_cmim w=4.3u l=4.3u
XCB2_3 TN BN2 cap_cmim w=4.3u l=4.3u
* bit 3: weight 8
XIP3 BB3 B3 VBIAS VBIAS sg13_lv_pmos w=1u l=0.13u
XIN3 BB3 B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XSW3 A3 B3 BN3 VSS sg13_lv_nmos w=100u l=0.13u ng=32
XRPA3 A3 BB3 VSS rppd w=0.5u l=40u
XRPB3 BN3 BB3 VSS rppd w=0.5u l=40u
XCA3_0 TP A3 cap_cmim w=4.3u l=4.3u
XCB3_0 TN BN3 cap_cmim w=4.3u l=4.3u
XCA3_1 TP A3 cap_cmim w=4.3u l=4.3u
XCB3_1 TN BN3 cap_cmim w=4.3u l=4.3u
XCA3_2 TP A3 cap_cmim w=4.3u l=4.3u
XCB3_2 TN BN3 cap_cmim w=4.3u l=4.3u
XCA3_3 TP A3 cap_cmim w=4.3u l=4.3u
XCB3_3 TN BN3 cap_cmim w=4.3u l=4.3u
XCA3_4 TP A3 cap_cmim w=4.3u l=4.3u
XCB3_4 TN BN3 cap_cmim w=4.3u l=4.3u
XCA3_5 TP A3 cap_cmim w=4.3u l=4.3u
XCB3_5 TN BN3 cap_cmim w=4.3u l=4.3u
XCA3_6 TP A3 cap_cmim w=4.3u l=4.3u
XCB3_6 TN BN3 cap_cmim w=4.3u l=4.3u
XCA3_7 TP A3 cap_cmim w=4.3u l=4.3u
XCB3_7 TN BN3 cap_cmim w=4.3u l=4.3u

.ends vco_core
