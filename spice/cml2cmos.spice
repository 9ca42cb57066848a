* cml2cmos: CML to rail-to-rail CMOS converter, IHP SG13G2, for ~1.1-1.5 GHz.
* Ports: VDD VSS INP INN OUT NB
*   INP/INN  CML in (second cml_div2's output: ~0.45 V peak differential, CM ~VDD-0.3 V)
*   OUT      rail-to-rail CMOS, in phase with INP, drives a tspc_div2 clock input
*   NB       gate of the NMOS mirror reference for CML tails (diode-connected
*            sg13_lv_nmos w=2u l=0.5u at 100 uA, in vco_bias)
* Current: 3 x 100 uA tail + ~40 uA of inverter switching at 1.4 GHz.
* Junction areas: as/ad/ps/pd are left unset on purpose, so that the kit's MOS subcircuits
* compute them from w and ng.
* Tail: ONE device with w and ng scaled by 3 from the NB unit (w=6u ng=3 l=0.5u) = 300 uA.
.subckt cml2cmos VDD VSS INP INN OUT NB
* Differential pair, 6u (2 fingers): 25 uA/um when switched, so the 0.45 V peak input
* steers all of the tail at every corner.
XM1 A INN S VSS sg13_lv_nmos w=6u l=0.13u ng=2
XM2 Y INP S VSS sg13_lv_nmos w=6u l=0.13u ng=2
* PMOS mirror load, 4u: turns the pair's current difference into a single-ended swing of
* nearly the rails at Y (300 uA into ~15 fF). With 2u the mirror diode ate the headroom at
* ss -40 C and the duty cycle fell to 41% (notes, failure 4); 4u gives 49-52%.
XM3 A A VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XM4 Y A VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
* Tail: 3 x the NB unit.
XMT S NB VSS VSS sg13_lv_nmos w=6u l=0.5u ng=3
* Two inverters square Y up to the rails and drive the TSPC clock (~5 fF); PMOS twice NMOS.
XN1 Z Y VSS VSS sg13_lv_nmos w=1u l=0.13u
XP1 Z Y VDD VDD sg13_lv_pmos w=2u l=0.13u
XN2 OUT Z VSS VSS sg13_lv_nmos w=1u l=0.13u
XP2 OUT Z VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends cml2cmos
