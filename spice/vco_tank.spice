*******************************************************************************
* vco_tank.spice  oscillator with its bias, coil, varactor and LO buffer
*******************************************************************************
* Leaf cells are supplied by the sign-off tool from spice/<cell>.spice (the coil from the
* [spice] include); this file only wires them and adds estimated wire loads (kit cparasitic).
.subckt vco_tank VDD VSS EN VB0 VB1 IREF VTUNE B0 B1 B2 B3 TP TN LOP LON NB
Xcore  VDD VSS TP TN VBIAS REP B0 B1 B2 B3 vco_core
Xbias  VDD VSS EN VB0 VB1 IREF REP VBIAS VVAR NB vco_bias

* The coil's centre tap to VDD is the only DC path through TP/TN into the pair's drains, so a
* bench reads the core current as the sum of the two half-coil branch currents.
Xcoil  TP TN VDD coil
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
* NB ~75 um to the buffer's tail; LOP/LON ~50 um to the block's edge
XCWNB   NB     VSS  cparasitic  c=15f
XCWLP   LOP    VSS  cparasitic  c=10f
XCWLN   LON    VSS  cparasitic  c=10f
.ends vco_tank
