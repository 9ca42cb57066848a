prescaler: the divide-by-16 alone, driven through the lo_buffer at 4.4 and 5.6 GHz
*******************************************************************************
* prescaler.sp  divide-by-16 through the LO buffer at the band's ends
*******************************************************************************
* Two copies in one transient, 4.4 and 5.6 GHz: a tank stand-in of 0.45 V a side through 50 ohm
* into lo_buffer; LOP/LON load: an external cml_div2 and the prescaler; DIV16 load: sg13g2_buf_1.
* divides_ok = 1 only if each of 4 consecutive DIV16 periods after 4.5 ns is 16 input periods
* within 1% at both frequencies (a slipped input cycle moves a period by 6%). Also err_pct_4g4,
* err_pct_5g6, lo_side_v (the LO at the dividers' input, peak a side, the lesser copy),
* i_presc_ma, i_presc_4g4_ma and i_buf_ma.
* The transient starts from zero node voltages (uic): the DC point of two cascaded TSPC stages
* with a static clock does not converge at ss_1p14V_m40C.
.include spice/prescaler.spice

* fa and fb are also typed into the periods pa and pb of the .control section below
.param fa=4.4g fb=5.6g ampl=0.45

VDD vdd 0 {vdd}
* bench supplies of each block (0 V ammeters from the one VDD)
VPA vdd vpa 0
VBA vdd vba 0
VPB vdd vpb 0
VBB vdd vbb 0
* the external divider's own bench supply
VDDX vddx 0 {vdd}

* NB: 100 uA into the NB unit diode, one for each copy's lo_buffer and prescaler (47 tail
* units, as in the IP) and one for each external divider (its own bias, as in top.sp).
* From 0 V the 100 uA charges the tail gates in ~3 ns; the measurement starts at 4.5 ns.
Inba vdd nba 100u
Xnba nba nba 0 0 sg13_lv_nmos w=2u l=0.5u
Inbb vdd nbb 100u
Xnbb nbb nbb 0 0 sg13_lv_nmos w=2u l=0.5u
Inxa vddx nxa 100u
Xnxa nxa nxa 0 0 sg13_lv_nmos w=2u l=0.5u
Inxb vddx nxb 100u
Xnxb nxb nxb 0 0 sg13_lv_nmos w=2u l=0.5u

*==== divider start ==========================================================
* The dividers are symmetric: a 2 fC differential kick into each master once NB is up
* (~3 ns) stands for the mismatch that starts a real divider.
Ikea  xea.mp      xea.mn      PWL(0 0 3.5n 0 3.51n 20u 3.61n 20u 3.62n 0)
Ika1  xpa.xd1.mp  xpa.xd1.mn  PWL(0 0 3.5n 0 3.51n 20u 3.61n 20u 3.62n 0)
Ika2  xpa.xd2.mp  xpa.xd2.mn  PWL(0 0 3.5n 0 3.51n 20u 3.61n 20u 3.62n 0)
Ikeb  xeb.mp      xeb.mn      PWL(0 0 3.5n 0 3.51n 20u 3.61n 20u 3.62n 0)
Ikb1  xpb.xd1.mp  xpb.xd1.mn  PWL(0 0 3.5n 0 3.51n 20u 3.61n 20u 3.62n 0)
Ikb2  xpb.xd2.mp  xpb.xd2.mn  PWL(0 0 3.5n 0 3.51n 20u 3.61n 20u 3.62n 0)

* --- copy A: 4.4 GHz ---------------------------------------------------------------
VSAP sap 0 dc {vdd} sin({vdd} {ampl} {fa} 0 0 0)
VSAN san 0 dc {vdd} sin({vdd} {ampl} {fa} 0 0 180)
RSAP sap tap 50
RSAN san tan 50
XBA vba 0 tap tan lopa lona nba lo_buffer
XEA vddx 0 lopa lona exap exan nxa cml_div2
CEAP exap 0 10f
CEAN exan 0 10f
XPA vpa 0 lopa lona diva nba prescaler
XLA ya diva vdd 0 sg13g2_buf_1
CLA ya 0 5f

* --- copy B: 5.6 GHz ---------------------------------------------------------------
VSBP sbp 0 dc {vdd} sin({vdd} {ampl} {fb} 0 0 0)
VSBN sbn 0 dc {vdd} sin({vdd} {ampl} {fb} 0 0 180)
RSBP sbp tbp 50
RSBN sbn tbn 50
XBB vbb 0 tbp tbn lopb lonb nbb lo_buffer
XEB vddx 0 lopb lonb exbp exbn nxb cml_div2
CEBP exbp 0 10f
CEBN exbn 0 10f
XPB vpb 0 lopb lonb divb nbb prescaler
XLB yb divb vdd 0 sg13g2_buf_1
CLB yb 0 5f

.save v(vdd) v(diva) v(divb) i(vpa) i(vba) i(vpb) i(vbb) v(lopa) v(lona) v(lopb) v(lonb)
.tran 0.7p 23n 0 0.7p uic

.control
run
* each measure starts from a sentinel: a failed measure keeps it, and then nothing is printed
let vddv = -1
let ipa = -1
let ipb = -1
let ibb = -1
meas tran vddv avg v(vdd) from=4.5n to=23n
meas tran ipa avg i(vpa) from=4.5n to=23n
meas tran ipb avg i(vpb) from=4.5n to=23n
meas tran ibb avg i(vbb) from=4.5n to=23n
let half = 0.5*vddv
* rising DIV16 edges 1..5 after 5 ns, both copies
let ta1 = -1
let ta2 = -1
let ta3 = -1
let ta4 = -1
let ta5 = -1
let tb1 = -1
let tb2 = -1
let tb3 = -1
let tb4 = -1
let tb5 = -1
meas tran ta1 when v(diva)=$&half rise=1 td=4.5n
meas tran ta2 when v(diva)=$&half rise=2 td=4.5n
meas tran ta3 when v(diva)=$&half rise=3 td=4.5n
meas tran ta4 when v(diva)=$&half rise=4 td=4.5n
meas tran ta5 when v(diva)=$&half rise=5 td=4.5n
meas tran tb1 when v(divb)=$&half rise=1 td=4.5n
meas tran tb2 when v(divb)=$&half rise=2 td=4.5n
meas tran tb3 when v(divb)=$&half rise=3 td=4.5n
meas tran tb4 when v(divb)=$&half rise=4 td=4.5n
meas tran tb5 when v(divb)=$&half rise=5 td=4.5n
let loa = -1
let lob = -1
meas tran loa pp v(lopa) from=8n to=23n
meas tran lob pp v(lopb) from=8n to=23n
let bad = (loa lt 0) + (lob lt 0) + (vddv lt 0) + (ipa lt 0) + (ipb lt 0) + (ibb lt 0)
if bad gt 0
  echo "prescaler: a supply measurement failed; no figure printed"
else
  * a missing edge (failed measure, still -1) means no division: divides_ok = 0
  let miss = (ta1 lt 0) + (ta2 lt 0) + (ta3 lt 0) + (ta4 lt 0) + (ta5 lt 0)
  let miss = miss + (tb1 lt 0) + (tb2 lt 0) + (tb3 lt 0) + (tb4 lt 0) + (tb5 lt 0)
  let i_presc_ma = ipb*1e3
  let i_presc_4g4_ma = ipa*1e3
  let i_buf_ma = ibb*1e3
  let lo_side_v = 0.5*loa
  if lob lt loa
    let lo_side_v = 0.5*lob
  end
  if miss gt 0
    echo "prescaler: fewer than 5 DIV16 edges at one frequency"
    echo "divides_ok = 0"
  else
    let pa = 16/4.4e9
    let pb = 16/5.6e9
    let dta = vector(4)
    let dta[0] = ta2-ta1
    let dta[1] = ta3-ta2
    let dta[2] = ta4-ta3
    let dta[3] = ta5-ta4
    let dtb = vector(4)
    let dtb[0] = tb2-tb1
    let dtb[1] = tb3-tb2
    let dtb[2] = tb4-tb3
    let dtb[3] = tb5-tb4
    let ea = vecmax(abs(dta-pa))
    let eb = vecmax(abs(dtb-pb))
    let err_pct_4g4 = 100*ea/pa
    let err_pct_5g6 = 100*eb/pb
    let divides_ok = (err_pct_4g4 lt 1) * (err_pct_5g6 lt 1)
    echo "divides_ok = $&divides_ok"
    echo "err_pct_4g4 = $&err_pct_4g4"
    echo "err_pct_5g6 = $&err_pct_5g6"
  end
  echo "i_presc_ma = $&i_presc_ma"
  echo "i_presc_4g4_ma = $&i_presc_4g4_ma"
  echo "i_buf_ma = $&i_buf_ma"
  echo "lo_side_v = $&lo_side_v"
end
.endc
.end
