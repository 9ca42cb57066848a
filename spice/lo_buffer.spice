*******************************************************************************
* lo_buffer.spice  CML LO buffer from the tank to LOP/LON
*******************************************************************************
* Junction areas are left unset on purpose: the kit's sg13_lv_nmos subcircuit computes them
* from w and ng.
.subckt lo_buffer VDD VSS INP INN OUTP OUTN NB

*==== input coupling ==========================================================
* cap_cmim 5.2u x 5.2u = 40 fF. With the ~30 fF gate of the pair they pass ~0.55 of the tank's
* swing a side to the gate (0.3-0.55 V peak settled, more in start-up): enough to switch the
* tail fully, and the tank's load stays small (series ~17 fF, about 15-20 fF per side).
XCCP  INP  GP   cap_cmim  w=5.2u  l=5.2u
XCCN  INN  GN   cap_cmim  w=5.2u  l=5.2u

*==== gate bias ===============================================================
* The gates sit at VG (0.83-0.87 V over the corners), not at VDD: at VDD their peaks reached
* 1.77-1.91 V against the bulk at ff_1p26V_m40C, over the kit's 1.6 V rating (RV-16).
* VG = V_GS + 0.27 (VDD - V_GS) from rppd (~8.4 kohm) - diode - rppd (~3.2 kohm) across the
* supply. The diode is a 1 um pair unit near the pair's current density at the crossing, with
* its source lifted like the pair's, so VG follows the pair's threshold. VG is set by start-up
* at ff_1p26V_m40C, where the gate's peak still reaches ~1.5 V; at ss_1p14V_m40C the tail then
* keeps ~0.12 V at the crossing and the LO stays at 0.25 V a side at 5.6 GHz. ~40 uA.
XRB1  VDD  VG   VSS  rppd  w=0.5u  l=16u
XMB   VG   VG   VR   VSS  sg13_lv_nmos  w=1u  l=0.13u
XRB2  VR   VSS  VSS  rppd  w=0.5u  l=6u
* to the gates through rppd w=0.5u l=20u (~10.5 kohm): RC corner with the gate cap far below
* the band (~0.3 GHz); the two gates' currents cancel at VG
XRBP  VG   GP   VSS  rppd  w=0.5u  l=20u
XRBN  VG   GN   VSS  rppd  w=0.5u  l=20u

*==== differential pair =======================================================
* 20u (10 fingers of 2u), 100 uA/um when switched: steers the whole 2 mA with the ~0.66 V peak
* differential gate drive at every corner (2.4 mA: 120 uA/um)
XM1   OUTN  GP  S    VSS  sg13_lv_nmos  w=20u  l=0.13u  ng=10
XM2   OUTP  GN  S    VSS  sg13_lv_nmos  w=20u  l=0.13u  ng=10

*==== tail ====================================================================
* one device of 24 NB units (twenty-four 2u x 0.5u fingers) = 2.4 mA, budget 2.5 mA. At 2.0 mA
* the LO was 0.23-0.27 V a side against the divider's 0.15 V need at ss/ff 5.8 GHz; 2.4 mA
* gives ~20% more (RV-4).
XMT   S    NB   VSS  VSS  sg13_lv_nmos  w=48u  l=0.5u   ng=24

*==== loads ===================================================================
* rppd w=4u l=4.8u, ~327 ohm typ (260 x 1.2 sq + contacts). 2.4 mA x 327 = 0.78 V full swing,
* common mode about VDD-0.33 V; with ~60 fF of load (the external divider's and the
* prescaler's clock gates and wire) the corner is ~8 GHz, so the LO stays ~0.5 V peak
* differential at 5.8 GHz.
XRLP  VDD  OUTP  VSS  rppd  w=4u  l=4.8u
XRLN  VDD  OUTN  VSS  rppd  w=4u  l=4.8u

*==== estimated wire loads ====================================================
* about 0.2 fF/um; GP/GN ~15 um from the coupling cap to the gate fingers, S ~20 um from the
* pair to the tail, OUTP/OUTN ~20 um from the loads over the drains, VG ~10 um
XCWGP  GP    VSS  cparasitic  c=3f
XCWGN  GN    VSS  cparasitic  c=3f
XCWS   S     VSS  cparasitic  c=4f
XCWOP  OUTP  VSS  cparasitic  c=4f
XCWON  OUTN  VSS  cparasitic  c=4f
XCWVG  VG    VSS  cparasitic  c=2f
.ends lo_buffer
