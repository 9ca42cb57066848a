tank_psr: vco_tank at its operating point - rejection VDD to VCT at 1 and 20 MHz, the whole tank as the load
*******************************************************************************
* tank_psr.sp  supply rejection of the regulated centre tap in the tank
*******************************************************************************
* vco_tank at its operating point with EN high (no oscillation; the tail carries its 3 mA), VREF
* from vct_ref and every bias from vco_bias, so that every path from VDD into VCT counts.
* psr_1m_db and psr_20m_db are -20*log10|v(VCT)/v(VDD)| at the corner's VDD, or at 1.20 V where
* the corner's VDD is 1.14 V; there psr_1m_db_1p14 and psr_20m_db_1p14 are printed too.
* vref_1m_db is VREF's own share at 1 MHz, for scale.
.include spice/vco_tank.spice

.param ten=0.1n en0=1 tedge=100p tk=0.5n code=8 vsup={vdd}
VDD vdd 0 DC {vsup} AC 1
Vvb0 vb0 0 0
Vvb1 vb1 0 0
Iiref iref 0 300u

.include benches/vco_tank_stimulus.inc
.save v(xtank.vct) v(xtank.vref)

.control
let low = 0
let p1 = -1
let p20 = -1
let q1 = -1
let q20 = -1
let r1 = -1
op
let vdd0 = v(vdd)
if vdd0 lt 1.17
  let low = 1
  ac lin 1 1e6 1e6
  let q1 = -20*log10(vecmax(mag(v(xtank.vct))))
  ac lin 1 20e6 20e6
  let q20 = -20*log10(vecmax(mag(v(xtank.vct))))
  alterparam vsup = 1.2
  reset
end
ac lin 1 1e6 1e6
let p1 = -20*log10(vecmax(mag(v(xtank.vct))))
let r1 = -20*log10(vecmax(mag(v(xtank.vref))))
ac lin 1 20e6 20e6
let p20 = -20*log10(vecmax(mag(v(xtank.vct))))
if (p1 gt 0) & (p20 gt 0)
  let psr_1m_db = p1
  let psr_20m_db = p20
  let vref_1m_db = r1
  echo "psr_1m_db = $&psr_1m_db"
  echo "psr_20m_db = $&psr_20m_db"
  echo "vref_1m_db = $&vref_1m_db"
  if low gt 0
    let psr_1m_db_1p14 = q1
    let psr_20m_db_1p14 = q20
    echo "psr_1m_db_1p14 = $&psr_1m_db_1p14"
    echo "psr_20m_db_1p14 = $&psr_20m_db_1p14"
  end
else
  echo "tank_psr: a transfer failed; no figure printed"
end
.endc
.end
