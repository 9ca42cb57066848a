* cml_div2: CML master-slave divide-by-two (two CML latches, rppd loads), IHP SG13G2.
* Ports: VDD VSS INP INN OUTP OUTN NB
*   INP/INN  differential clock in (CML, common mode about VDD-0.3 V, >= 0.3 V peak per side)
*   OUTP/OUTN differential output at f_in/2 (CML, about 0.25-0.45 V peak differential)
*   NB       gate of the NMOS mirror reference for CML tails (vco_bias: diode-connected
*            sg13_lv_nmos w=2u l=0.5u carrying 100 uA)
* Range: divides 4.3-5.8 GHz at tt_1p20V_27C, ss_1p14V_85C, ss_1p14V_m40C, ff_1p26V_m40C
* (docs/notes-prescaler.md). Current: 2 x 400 uA nominal (0.6-0.8 mA drawn: the tails
* sit near triode at 1.14 V, see the notes).
* Junction areas: as/ad/ps/pd are left unset on purpose, so that the kit's sg13_lv_nmos
* subcircuit computes them from w and ng.
* Tails: each latch tail is ONE device with w and ng scaled by 4 from the NB unit
* (w=8u ng=4 l=0.5u: four 2u x 0.5u fingers, each the unit) = 4 x 100 uA.

* One CML latch: transparent (tracks D) while CK is high, holds (cross-coupled pair) while
* CKB is high.
.subckt cml_div2_latch VDD VSS D DB CK CKB Q QB NB
* Loads: rppd w=1u l=6u, about 1.6 kOhm typ (260 ohm/sq x 6 sq + contacts): 400 uA x 1.6k
* gives about 0.6 V full swing, which fully steers the next latch's clock pair at 2.9 GHz
* with the 1.6k x ~45 fF node time constant (~70 ps) still below half a 5.8 GHz period x 2.
XRL1 VDD QB VSS rppd w=1u l=6u
XRL2 VDD Q  VSS rppd w=1u l=6u
* Sense pair: 4u (2 fingers); small, since its gate is the previous latch's load (speed).
XM1 QB D  SA VSS sg13_lv_nmos w=4u l=0.13u ng=2
XM2 Q  DB SA VSS sg13_lv_nmos w=4u l=0.13u ng=2
* Cross-coupled pair: 6u, wider than the sense pair, so the hold loop gain (gm R ~ 2.5) makes
* the balanced state unstable at ss 85 C; with 4u the slave of a second stage stayed balanced
* and did not divide (notes, failure 2).
XM3 QB Q  SB VSS sg13_lv_nmos w=6u l=0.13u ng=2
XM4 Q  QB SB VSS sg13_lv_nmos w=6u l=0.13u ng=2
* Clock pair: 8u, low overdrive, so a 0.3 V peak differential clock steers the whole tail;
* wider also lifts the tail node (headroom at 1.14 V, -40 C).
XM5 SA CK  T VSS sg13_lv_nmos w=8u l=0.13u ng=2
XM6 SB CKB T VSS sg13_lv_nmos w=8u l=0.13u ng=2
* Tail: 4 x the NB unit (one device, w and ng scaled by 4) = 400 uA.
XMT T NB VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4
.ends cml_div2_latch

.subckt cml_div2 VDD VSS INP INN OUTP OUTN NB
* Master: tracks while INP is high; its data input is the slave's output inverted.
XMA VDD VSS OUTN OUTP INP INN MP MN NB cml_div2_latch_m
* Slave: tracks while INN is high.
XSL VDD VSS MP MN INN INP OUTP OUTN NB cml_div2_latch
.ends cml_div2

* Master latch: identical to cml_div2_latch but for one load 1% longer (6.06u, ~16 ohm).
* A perfectly symmetric divider has a balanced state that a simulator never leaves (nothing
* breaks the symmetry, notes failure 1); real dividers leave it through mismatch. The 1%
* skew, well inside rppd matching, stands for that mismatch: an offset of ~6 mV against a
* 0.6 V swing, which changes nothing else.
.subckt cml_div2_latch_m VDD VSS D DB CK CKB Q QB NB
XRL1 VDD QB VSS rppd w=1u l=6.06u
XRL2 VDD Q  VSS rppd w=1u l=6u
XM1 QB D  SA VSS sg13_lv_nmos w=4u l=0.13u ng=2
XM2 Q  DB SA VSS sg13_lv_nmos w=4u l=0.13u ng=2
XM3 QB Q  SB VSS sg13_lv_nmos w=6u l=0.13u ng=2
XM4 Q  QB SB VSS sg13_lv_nmos w=6u l=0.13u ng=2
XM5 SA CK  T VSS sg13_lv_nmos w=8u l=0.13u ng=2
XM6 SB CKB T VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMT T NB VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4
.ends cml_div2_latch_m
