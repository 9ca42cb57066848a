*******************************************************************************
* vco_tank.spice  oscillator with its bias, regulated tap, coil, varactor, LO buffer
*******************************************************************************
* Leaf cells are supplied by the sign-off tool from spice/<cell>.spice (the coil from the
* [spice] include); this file only wires them and adds estimated wire loads (kit cparasitic).
.subckt vco_tank VDD VSS EN VB0 VB1 IREF VTUNE B0 B1 B2 B3 TP TN LOP LON NB
Xcore  VDD VSS TP TN VBIAS REP B0 B1 B2 B3 vco_core
Xbias  VDD VSS EN VB0 VB1 IREF REP VBIAS VVAR NB vco_bias

*==== regulated centre tap ====================================================
* The coil's centre tap sits on VCT, which follows VREF: 0.80 V at -40 C rising to 0.95 V at
* 85 C, so the drain's peak stays inside 1.6 V where the coil's Q is highest and the swing is
* kept where it is shortest (runs/vct_map.txt). VCT is the only DC path through TP/TN into the
* pair's drains, so a bench reads the core current as the sum of the two half-coil currents.
Xref   VDD VSS EN IREF VREF vct_ref
Xreg   VDD VSS EN VREF NB VCT tank_reg
Xcoil  TP TN VCT coil
Xvar   VSS TP TN VTUNE VVAR varactor
Xbuf   VDD VSS TP TN LOP LON NB lo_buffer

*==== estimated wire loads ====================================================
* about 0.2 fF/um on the upper metals
* TP/TN ~75 um from the coil's ports over the core to the varactor and the buffer
XCWTP   TP     VSS  cparasitic  c=15f
XCWTN   TN     VSS  cparasitic  c=15f
* REP, VBIAS, VVAR ~50 um from the bias block to the core and varactor
XCWREP  REP    VSS  cparasitic  c=10f
XCWVB   VBIAS  VSS  cparasitic  c=10f
XCWVV   VVAR   VSS  cparasitic  c=10f
* NB ~75 um to the buffer's tail and the regulator; LOP/LON ~50 um to the block's edge
XCWNB   NB     VSS  cparasitic  c=15f
XCWLP   LOP    VSS  cparasitic  c=10f
XCWLN   LON    VSS  cparasitic  c=10f
* VREF ~50 um from the reference to the regulator; VCT ~50 um from the regulator's decoupling to
* the coil's centre tap
XCWVR   VREF   VSS  cparasitic  c=10f
XCWCT   VCT    VSS  cparasitic  c=10f
.ends vco_tank
