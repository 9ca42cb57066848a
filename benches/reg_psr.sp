reg_psr: tank_reg alone at 3 mA, VREF 0.80 and 1.00 V - rejection VDD to VCT, dropout, VCT noise
*******************************************************************************
* reg_psr.sp  supply rejection, dropout and noise of the regulator
*******************************************************************************
* The regulator alone at its operating point: 3 mA sunk from VCT by a bench source (the core's
* tail), VREF from a bench source through 10 kohm of rppd. psr_1m_db and psr_20m_db are
* -20*log10|v(VCT)/v(VDD)| at 1 and 20 MHz, worse of VREF 0.80 and 1.00 V, at the corner's VDD,
* or at 1.20 V where the corner's VDD is 1.14 V; there the deck also prints psr_1m_db_1p14 and
* psr_20m_db_1p14 at 1.14 V. dropout_mv = V_SD - (V_ov + 50 mV) of the pass device at 4 mA, VREF
* 0.95 V (the control law's high end, at 85 C) and the corner's VDD, with V_ov = V_SG - |V_th|: negative means the pass device has left
* saturation and VCT follows VDD.
* The reference leg hangs from the bench's quiet supply vddq (0.4 V above VDD, so that it stays
* saturated at VREF 1.00 V and 1.14 V), so that the rows hold the regulator's own rejection; the
* integrator's leg from VDD is its own term.
* Noise: .noise of VCT at VREF 0.90 V with the leg's noise included, a PMOS mirror leg of 100 uA
* (the vco_bias unit) whose DC is returned by a noiseless bench sink, into the 10 kohm rppd.
* ngspice gives onoise_spectrum in V/rtHz.
* vct_noise_1m_nv and vct_noise_100k_nv in nV/rtHz; vref_noise_1m_nv is VREF's own, for scale.
.param iload=3m vref=0.9

VDD  vdd  0  DC {vdd} AC 1
Vq   vddq 0  {vdd+0.4}

*==== EN, NB and VREF =========================================================
Ven  en_s  0  {vdd}
Ren  en_s  en 50
Inb  0     nb    100u
XMNB nb    nb    0  0  sg13_lv_nmos  w=2u  l=0.5u
XCNB nb    0     cparasitic  c=15f
Vref vref_s 0    {vref}
XRRF vref_s vref 0  rppd  w=0.5u  l=19u
XCRF vref  0     cparasitic  c=10f

*==== the reference leg's noise ===============================================
Ipd  pg    0     100u
XPD  pg    pg    vddq vddq  sg13_lv_pmos  w=20u  l=0.5u  ng=4
XPL  vref  pg    vddq vddq  sg13_lv_pmos  w=20u  l=0.5u  ng=4
Iret vref  0     100u

*==== regulator and load ======================================================
Xreg vdd 0 en vref nb vct tank_reg
XCWV vct   0     cparasitic  c=20f
Iload vct  0     {iload}

.control
*==== accumulators, before the first analysis so that every plot sees them =====
compose vrefs values 0.8 1.0
let p1 = 1000
let p20 = 1000
let q1 = 1000
let q20 = 1000
let nok = 0
let nrun = 0
let low = 0
let n1 = -1
let n100 = -1
let nr1 = -1
op
let low = v(vdd) lt 1.17
let vdd0 = v(vdd)
set vdd0s = "$&vdd0"
set nsup = 1
if low
  set nsup = 2
end

*==== rejection ===============================================================
foreach sup 1 2
  if $sup le $nsup
    if $sup eq 2
      alterparam vdd = 1.2
    end
    foreach vsel 0 1
      let vr = vrefs[$vsel]
      set vrs = "$&vr"
      alterparam vref = $vrs
      reset
      ac dec 20 1e5 1e8
      let nrun = nrun + 1
      let rej = -db(v(vct)/v(vdd))
      let r1 = -1000
      let r20 = -1000
      meas ac r1 find rej at=1e6
      meas ac r20 find rej at=20e6
      if (r1 gt -1000) & (r20 gt -1000)
        let nok = nok + 1
        echo "reg_psr supply $sup of $nsup, VREF $vrs V: $&r1 dB at 1 MHz, $&r20 dB at 20 MHz"
        if ($sup eq 1) & low
          if r1 lt q1
            let q1 = r1
          end
          if r20 lt q20
            let q20 = r20
          end
        else
          if r1 lt p1
            let p1 = r1
          end
          if r20 lt p20
            let p20 = r20
          end
        end
      end
    end
  end
end
if nok eq nrun
  let psr_1m_db = p1
  let psr_20m_db = p20
  echo "psr_1m_db = $&psr_1m_db"
  echo "psr_20m_db = $&psr_20m_db"
  if low
    let psr_1m_db_1p14 = q1
    let psr_20m_db_1p14 = q20
    echo "psr_1m_db_1p14 = $&psr_1m_db_1p14"
    echo "psr_20m_db_1p14 = $&psr_20m_db_1p14"
  end
else
  echo "reg_psr: an AC run failed; no rejection printed"
end

*==== dropout at 4 mA, VREF 0.95 V, the corner's VDD ============================
alterparam vdd = $vdd0s
alterparam vref = 0.95
alterparam iload = 4m
reset
op
let vsd = v(vdd) - v(vct)
let vsg = v(vdd) - v(xreg.g)
let vth = abs(@n.xreg.xmp.nsg13_lv_pmos[vth])
let dropout_mv = (vsd - (vsg - vth + 0.05))*1e3
let vsd_mv = vsd*1e3
let vov_mv = (vsg - vth)*1e3
echo "reg_psr dropout: VDD $vdd0s V, VCT $&v(vct) V, V_SD $&vsd_mv mV, V_ov $&vov_mv mV"
echo "dropout_mv = $&dropout_mv"

*==== noise of VCT at VREF 0.90 V, 3 mA ========================================
alterparam vref = 0.9
alterparam iload = 3m
reset
noise v(vct) VDD dec 10 1e4 1e8
setplot previous
* ten points a decade from 10 kHz: index 10 is 100 kHz, index 20 is 1 MHz
let fr = real(frequency)
if (abs(fr[10]/1e5 - 1) lt 1e-6) & (abs(fr[20]/1e6 - 1) lt 1e-6)
  let n100 = abs(onoise_spectrum[10])*1e9
  let n1 = abs(onoise_spectrum[20])*1e9
end
reset
noise v(vref) VDD dec 10 1e4 1e8
setplot previous
let fr = real(frequency)
if abs(fr[20]/1e6 - 1) lt 1e-6
  let nr1 = abs(onoise_spectrum[20])*1e9
end
if (n1 gt 0) & (n100 gt 0) & (nr1 gt 0)
  let vct_noise_1m_nv = n1
  let vct_noise_100k_nv = n100
  let vref_noise_1m_nv = nr1
  echo "vct_noise_1m_nv = $&vct_noise_1m_nv"
  echo "vct_noise_100k_nv = $&vct_noise_100k_nv"
  echo "vref_noise_1m_nv = $&vref_noise_1m_nv"
else
  echo "reg_psr: a noise run failed; no noise printed"
end
.endc
.end
