*******************************************************************************
* vco_ip_stimulus.inc  sources and loads around the whole IP
*******************************************************************************
* The including deck must set .param ovr (0 or 1), code (the BIN preset, 0-15) and iref_on
* (1: the bench sinks 300 uA from IREF; 0: IREF open) first.
* The including decks start their transient from zero node voltages (uic): the prescaler's
* TSPC stages hold dynamic nodes, and with the clock static their operating point did not
* converge at ss_1p14V_m40C (gmin and source stepping both failed). The run starts with EN
* low, so every bias and the tank start from rest; the supply is up from t = 0.
.param tedge=100p ten=5n
VDD  vdd  0  {vdd}
* the external divider's own supply, so it is not counted in the IP's power, and tail bias
* (100 uA into the NB unit diode)
VDDX  vddx  0    {vdd}
Inbx  vddx  nbx  100u
Xnbx  nbx   nbx  0 0 sg13_lv_nmos w=2u l=0.5u

*==== CMOS pins ===============================================================
* through 50 ohm, 100 ps edges; EN rises at 5 ns, OVR and BIN are static
Ven    en_s    0     PWL(0 0 {ten} 0 {ten+tedge} {vdd})
Ren    en_s    en    50
Vvb0   vb0_s   0     0
Rvb0   vb0_s   vb0   50
Vvb1   vb1_s   0     0
Rvb1   vb1_s   vb1   50
Vovr   ovr_s   0     {vdd*ovr}
Rovr   ovr_s   ovr   50
Vbin3  bin3_s  0     {vdd*floor(code/8)}
Vbin2  bin2_s  0     {vdd*(floor(code/4)-2*floor(code/8))}
Vbin1  bin1_s  0     {vdd*(floor(code/2)-2*floor(code/4))}
Vbin0  bin0_s  0     {vdd*(code-2*floor(code/2))}
Rbin3  bin3_s  bin3  50
Rbin2  bin2_s  bin2  50
Rbin1  bin1_s  bin1  50
Rbin0  bin0_s  bin0  50
* REFCLK 50 MHz
Vref  ref_s  0       PULSE(0 {vdd} 2n {tedge} {tedge} {10n-tedge} 20n)
Rref  ref_s  refclk  50
* IREF: 300 uA sunk out of the pin by the bench's reference, 1 Mohm and 1 pF of pad beside it
Iiref  iref  0  {300u*iref_on}
Riref  iref  0  1meg
Ciref  iref  0  1p
* VTUNE 0.6 V through the loop filter's impedance
Vtune  vt_s   0      0.6
Rtune  vt_s   vtune  1k
Ctune  vtune  0      10p

*==== IP ======================================================================
Xip  vdd  0  en vb0 vb1 ovr bin3 bin2 bin1 bin0 refclk iref vtune lop lon
+ band3 band2 band1 band0 done cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 vco_ip

*==== loads ===================================================================
* the radio's external CML divide-by-two on LOP/LON, its outputs loaded by its next stage
* (~10 fF)
Xext   vddx   0  lop lon ext_p ext_n nbx cml_div2
Cextp  ext_p  0  10f
Cextn  ext_n  0  10f
* pin loads of the logic outputs
Cpd   done   0  10f
Cpb3  band3  0  10f
Cpb2  band2  0  10f
Cpb1  band1  0  10f
Cpb0  band0  0  10f

*==== divider start ===========================================================
* The dividers are symmetric. A 2 fC differential kick (20 uA for 100 ps) into each master,
* 30 ns after EN when NB is up, stands for the mismatch that starts a real one.
Ikext  xext.mp                 xext.mn                 PWL(0 0 {ten+30n} 0 {ten+30.01n} 20u {ten+30.11n} 20u {ten+30.12n} 0)
Ikd1   xip.xana.xpresc.xd1.mp  xip.xana.xpresc.xd1.mn  PWL(0 0 {ten+30n} 0 {ten+30.01n} 20u {ten+30.11n} 20u {ten+30.12n} 0)
Ikd2   xip.xana.xpresc.xd2.mp  xip.xana.xpresc.xd2.mn  PWL(0 0 {ten+30n} 0 {ten+30.01n} 20u {ten+30.11n} 20u {ten+30.12n} 0)
