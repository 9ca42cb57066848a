*******************************************************************************
* varactor.spice  AC-coupled inversion-mode MOS varactor pair
*******************************************************************************
* Each side: TP - Cv (cap_cmim) - G, with G the gate of an sg13_lv_nmos whose source and drain
* sit on VTUNE and whose bulk is VSS. The bias is V_G - V_TUNE = VVAR - VTUNE, set by the tuning
* voltage and a ladder tap that tracks the NMOS threshold, never by VDD (the coupling cap blocks
* the tank's VDD level). Raising VTUNE depletes the channel: less capacitance, higher frequency
* (K_VCO > 0).
* as/ad/ps/pd are left unset: the kit's model computes them from w and ng.
.subckt varactor VSS TP TN VTUNE VVAR

*==== coupling ================================================================
* 150 fF (10 x 10 um), about 1.5x the varactor's maximum: enough of its change reaches the
* tank, and the charge the ladder must bring at enable stays small (start-up, bias_ns)
XCVP  TP     GVP  cap_cmim  w=10u  l=10u
XCVN  TN     GVN  cap_cmim  w=10u  l=10u

*==== varactor ================================================================
* w=56u l=0.5u ng=28 (2 um fingers, 28 um2 of gate, ~80 fF in inversion); L 0.5 um keeps the
* channel resistance low enough for a varactor Q well above the coil's
XMVP  VTUNE  GVP  VTUNE  VSS  sg13_lv_nmos  w=56u  l=0.5u  ng=28
XMVN  VTUNE  GVN  VTUNE  VSS  sg13_lv_nmos  w=56u  l=0.5u  ng=28

*==== gate bias ===============================================================
* rppd 0.5 x 19 um (~10 kohm) from VVAR to each gate, tau ~ 2.3 ns: the gates' charge is drawn
* from the ladder early, while it ramps, instead of as a slow tail that holds VBIAS low for
* tens of ns (notes, failure 3). Tank loading ~2% of its loss (the gate sees ~0.7 of TP).
XRVP  VVAR   GVP  VSS  rppd  w=0.5u  l=19u
XRVN  VVAR   GVN  VSS  rppd  w=0.5u  l=19u

*==== estimated wire loads ====================================================
* about 0.2 fF/um; GVP/GVN ~15 um from the coupling cap to the gate fingers, VTUNE ~30 um over
* both devices' fingers, VVAR ~20 um to both bias resistors
XCWGP  GVP    VSS  cparasitic  c=3f
XCWGN  GVN    VSS  cparasitic  c=3f
XCWVT  VTUNE  VSS  cparasitic  c=6f
XCWVV  VVAR   VSS  cparasitic  c=4f
.ends varactor
