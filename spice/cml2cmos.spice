*******************************************************************************
* cml2cmos.spice  CML to rail-to-rail CMOS converter
*******************************************************************************
* Junction areas are left unset on purpose: the kit's MOS subcircuits compute them from w and ng.
.subckt cml2cmos VDD VSS INP INN OUT NB

*==== differential pair =======================================================
* 6u (2 fingers), 25 uA/um when switched: the second cml_div2's 0.45 V peak differential
* (CM ~VDD-0.3 V) steers all of the tail at every corner
XM1   A    INN  S    VSS  sg13_lv_nmos  w=6u  l=0.13u  ng=2
XM2   Y    INP  S    VSS  sg13_lv_nmos  w=6u  l=0.13u  ng=2

*==== PMOS mirror load ========================================================
* 4u: turns the pair's current difference into a single-ended swing of nearly the rails at Y
* (300 uA into ~15 fF). With 2u the mirror diode ate the headroom at ss -40 C and the duty
* cycle fell to 41% (notes, failure 4); 4u gives 49-52%.
XM3   A    A    VDD  VDD  sg13_lv_pmos  w=4u  l=0.13u  ng=2
XM4   Y    A    VDD  VDD  sg13_lv_pmos  w=4u  l=0.13u  ng=2

*==== tail ====================================================================
* one device of 3 NB units (w=2u l=0.5u at 100 uA each, in vco_bias) = 300 uA
XMT   S    NB   VSS  VSS  sg13_lv_nmos  w=6u  l=0.5u   ng=3

*==== output inverters ========================================================
* square Y up to the rails and drive the TSPC clock (~5 fF); PMOS twice NMOS, ~40 uA of
* switching at 1.4 GHz; OUT is in phase with INP
XN1   Z    Y    VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u
XP1   Z    Y    VDD  VDD  sg13_lv_pmos  w=2u  l=0.13u
XN2   OUT  Z    VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u
XP2   OUT  Z    VDD  VDD  sg13_lv_pmos  w=2u  l=0.13u

*==== estimated wire loads ====================================================
* about 0.2 fF/um; A and Y ~10 um between the pair and the mirror, S and Z ~5 um
XCWA   A    VSS  cparasitic  c=2f
XCWY   Y    VSS  cparasitic  c=2f
XCWS   S    VSS  cparasitic  c=1f
XCWZ   Z    VSS  cparasitic  c=1f
.ends cml2cmos
