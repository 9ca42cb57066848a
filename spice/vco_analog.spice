*******************************************************************************
* vco_analog.spice  analog half of the IP, tank and prescaler
*******************************************************************************
* Leaf cells are supplied by the sign-off tool from spice/<cell>.spice; this file only wires them.
.subckt vco_analog VDD VSS EN VB0 VB1 IREF VTUNE B0 B1 B2 B3 LOP LON DIV16
Xtank   VDD VSS EN VB0 VB1 IREF VTUNE B0 B1 B2 B3 TP TN LOP LON NB vco_tank

* first CML stage on LOP/LON beside the external divider
Xpresc  VDD VSS LOP LON DIV16 NB prescaler

*==== estimated wire loads ====================================================
* LOP/LON run ~100 um from the buffer to the prescaler's first stage (about 0.2 fF/um on
* Metal4 and above), NB ~150 um to the prescaler's tails
XCWlp   LOP  VSS  cparasitic  c=20f
XCWln   LON  VSS  cparasitic  c=20f
XCWnb   NB   VSS  cparasitic  c=30f
.ends vco_analog
