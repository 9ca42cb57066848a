* vco_analog: the analog half of the IP, wired as the plan's block diagram gives it.
* vco_tank (core, bias, coil, varactor, LO buffer) drives LOP/LON; the prescaler's first CML
* divide-by-two hangs on LOP/LON beside the external divider, and gives DIV16 for the logic.
* Ports: VDD VSS EN VB0 VB1 IREF VTUNE B0 B1 B2 B3 LOP LON DIV16
* Leaf cells are supplied by the sign-off tool from spice/<cell>.spice; this file only wires them.
.subckt vco_analog VDD VSS EN VB0 VB1 IREF VTUNE B0 B1 B2 B3 LOP LON DIV16
Xtank VDD VSS EN VB0 VB1 IREF VTUNE B0 B1 B2 B3 TP TN LOP LON NB vco_tank
Xpresc VDD VSS LOP LON DIV16 NB prescaler
* Estimated wire loads: LOP/LON run ~100 um from the buffer to the prescaler's first stage
* (about 0.2 fF/um on Metal4 and above), NB ~150 um to the prescaler's tails.
XCWlp LOP VSS cparasitic c=20f
XCWln LON VSS cparasitic c=20f
XCWnb NB VSS cparasitic c=30f
.ends vco_analog
