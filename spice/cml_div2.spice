*******************************************************************************
* cml_div2.spice  CML master-slave divide-by-two, symmetric
*******************************************************************************

*==== CML latch ==============================================================
* Transparent (tracks D) while CK is high, holds on the cross-coupled pair while CKB is high.
* Junction areas are left to the kit's sg13_lv_nmos subcircuit, which computes them from w and ng.
.subckt cml_div2_latch VDD VSS D DB CK CKB Q QB NB

* loads: rppd 1u x 6u, ~1.6 kOhm typ and ~1.45 kOhm at res bcs; 500 uA gives ~0.7 V of swing
XRL1  VDD  QB   VSS  rppd          w=1u   l=6u
XRL2  VDD  Q    VSS  rppd          w=1u   l=6u

* sense pair, small: its gates load the other latch
XM1   QB   D    SA   VSS  sg13_lv_nmos  w=4u   l=0.13u  ng=2
XM2   Q    DB   SA   VSS  sg13_lv_nmos  w=4u   l=0.13u  ng=2

* cross-coupled pair twice the sense pair: with 6u the second divider's hold loop was too weak
* at ss 1.14 V 85 C with res bcs and it free-ran (RV-4)
XM3   QB   Q    SB   VSS  sg13_lv_nmos  w=8u   l=0.13u  ng=2
XM4   Q    QB   SB   VSS  sg13_lv_nmos  w=8u   l=0.13u  ng=2

* clock pair: low overdrive, so a 0.1 V a side clock still steers the tail
XM5   SA   CK   T    VSS  sg13_lv_nmos  w=8u   l=0.13u  ng=2
XM6   SB   CKB  T    VSS  sg13_lv_nmos  w=8u   l=0.13u  ng=2

* tail: 5 NB units (five 2u x 0.5u fingers) = 500 uA. With 4 units the tail sat in triode at
* ss 1.14 V and the second divider's swing was too small to clock the next (RV-4).
XMT   T    NB   VSS  VSS  sg13_lv_nmos  w=10u  l=0.5u   ng=5

* estimated wire loads, about 0.2 fF/um: Q/QB ~10 um over the load, both pairs and on to the
* other latch's gates; SA, SB and T ~5 um
XCWQ   Q    VSS  cparasitic  c=2f
XCWQB  QB   VSS  cparasitic  c=2f
XCWSA  SA   VSS  cparasitic  c=1f
XCWSB  SB   VSS  cparasitic  c=1f
XCWT   T    VSS  cparasitic  c=1f
.ends cml_div2_latch

*==== divider ================================================================
* Both latches are identical, so the balanced state is an equilibrium that a simulator may never
* leave: every bench breaks the symmetry itself with a short kick into the master (MP/MN).
.subckt cml_div2 VDD VSS INP INN OUTP OUTN NB

* master tracks while INP is high; its data is the slave's output inverted
XMA   VDD  VSS  OUTN  OUTP  INP  INN  MP    MN    NB  cml_div2_latch

* slave tracks while INN is high
XSL   VDD  VSS  MP    MN    INN  INP  OUTP  OUTN  NB  cml_div2_latch
.ends cml_div2
