*******************************************************************************
* lo_buffer.spice  CML LO buffer from the tank to LOP/LON
*******************************************************************************
* Junction areas are left unset on purpose: the kit's sg13_lv_nmos subcircuit computes them
* from w and ng.
.subckt lo_buffer VDD VSS INP INN OUTP OUTN NB

*==== input coupling ==========================================================
* cap_cmim 5.2u x 5.2u = 40 fF. With the ~30 fF gate of the pair they divide the tank swing
* (~1.2 V peak differential around VDD) to ~0.33 V peak per side at the gate: enough to switch
* 2 mA fully, keeps the gate below ~1.55 V, and keeps the tank's load small (series ~17 fF,
* about 15-20 fF per side).
XCCP  INP  GP   cap_cmim  w=5.2u  l=5.2u
XCCN  INN  GN   cap_cmim  w=5.2u  l=5.2u

*==== gate bias ===============================================================
* to VDD through rppd w=0.5u l=20u (~10.5 kOhm). VDD minus the pair's V_GS leaves the tail
* 0.3-0.4 V of drain voltage at 1.14 V, -40 C. RC corner with the gate cap is far below the
* band (~0.3 GHz), and the bias draws no current.
XRBP  VDD  GP   VSS  rppd  w=0.5u  l=20u
XRBN  VDD  GN   VSS  rppd  w=0.5u  l=20u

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
.ends lo_buffer
