*******************************************************************************
* coil.spice  lumped centre-tapped differential tank coil
*******************************************************************************
* Not a kit device: the kit has no inductor model, and the coil stays outside the drawn core.
.subckt coil TP TN CT

*==== coupled halves ==========================================================
* L_diff = 2.0 nH = 2*Lh*(1+k), k = 0.5, so Lh = 0.667 nH
Lp   TP1  CT   0.6667n
Ln   CT   TN1  0.6667n
Kpn  Lp   Ln   0.5

*==== series loss =============================================================
* Q = 12 at 4.90 GHz and 27 C from a series R in TopMetal2:
*   R_total = 2*pi*4.9e9*2.0e-9/12 = 5.13 ohm, 2.566 ohm a half
* TC1 = 3800 ppm/K (TopMetal2 sheet resistance, kit process specification), tnom = 27 C, so
* Q = 9.8 at 85 C and 15.6 at -40 C
Rp   TP   TP1  2.566  rtm2
Rn   TN1  TN   2.566  rtm2
.model rtm2 R tc1=3.8e-3 tnom=27

*==== winding capacitance =====================================================
* two-turn octagonal coil, ~10 fF across TP-TN (estimate)
Ctw  TP   TN   10f
.ends coil
