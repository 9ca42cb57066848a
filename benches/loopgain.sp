loopgain: replica-loop gain of vco_tank at its DC point before oscillation, VB 00 and VB 11
*******************************************************************************
* loopgain.sp  replica-loop AC gain and phase margin
*******************************************************************************
* The loop REP -> MTR (and MT) gate -> CSR -> MR1/MR2 sources -> REP lies inside vco_core, so
* no wire carries it alone and a series probe would need an element in the product netlist.
* Nothing is broken here: a small AC current goes into REP, then into CSR, in two runs, and
*   A1 = v(CSR)/v(REP) with the injection at REP (MTR's transconductance into CSR's load),
*   A2 = v(REP)/v(CSR) with the injection at CSR (MR1/MR2 into REP's load).
* L = -A1*A2 is the return ratio of the REP -> CSR transadmittance with every load in place:
* 1 + L is zero exactly where the closed loop has its poles (the two-node reduction of the
* network). L is positive at low frequency for the negative feedback of the loop.
* phase_margin_deg = 180 + phase(L) at |L| = 1 (the lower of two crossings if |L| comes back
* above 1), worse of VB 00 and 11; unity_gain_ghz at that setting.
* The DC point: EN high from t = 0 (en0 = 1), no kick, IREF 300 uA, code 1000, VTUNE 0.6 V.
* The pair sits balanced there; its differential mode is not excited by REP or CSR.
.param ten=2n en0=1 tedge=100p tk=10n vbsel=0 code=8 inj_rep=1 inj_csr=0
.include spice/vco_tank.spice

VDD vdd 0 {vdd}
* VB1:VB0 = 00 (vbsel=0) or 11 (vbsel=1), static
Vvb0 vb0_s 0 {vbsel*vdd}
Rvb0 vb0_s vb0 50
Vvb1 vb1_s 0 {vbsel*vdd}
Rvb1 vb1_s vb1 50
Iiref iref 0 300u

.include benches/vco_tank_stimulus.inc

*==== AC test currents into REP and CSR ========================================
Iinj_rep 0 xtank.rep DC 0 AC {inj_rep}
Iinj_csr 0 xtank.xcore.csr DC 0 AC {inj_csr}

.control
let pm_worst = 1000
let fu_worst = -1
let nok = 0
foreach sel 0 1
  alterparam vbsel=$sel

  *==== DC point ===============================================================
  reset
  op
  let vrep = v(xtank.rep)
  let vcsr = v(xtank.xcore.csr)
  let vcs = v(xtank.xcore.cs)
  echo "loopgain vbsel $sel: REP $&vrep V, CSR $&vcsr V, CS $&vcs V"

  *==== two AC runs =============================================================
  alterparam inj_rep=1
  alterparam inj_csr=0
  reset
  ac dec 40 1e6 1e11
  let a1 = v(xtank.xcore.csr)/v(xtank.rep)
  set plot_rep = $curplot
  alterparam inj_rep=0
  alterparam inj_csr=1
  reset
  ac dec 40 1e6 1e11
  let a2 = v(xtank.rep)/v(xtank.xcore.csr)
  let lg = -1*{$plot_rep}.a1*a2
  let lmag = db(lg)
  let lph = 180/pi*cph(lg)
  let l0 = real(lg[0])
  let l0db = lmag[0]
  alterparam inj_rep=1
  alterparam inj_csr=0

  *==== unity crossing ===========================================================
  let fu1 = -1
  let fu2 = -1
  let lpeak = 1000
  meas ac fu1 when lmag=0 fall=1
  if fu1 gt 0
    let fpast = 1.05*fu1
    meas ac lpeak max lmag from=$&fpast to=1e11
    if lpeak gt 0
      meas ac fu2 when lmag=0 fall=2
    end
  end
  let okrun = (l0 gt 0) & (fu1 gt 0) & (lpeak lt 100) & ((lpeak lt 0) | (fu2 gt 0))
  if okrun
    let ph1 = 0
    meas ac ph1 find lph at=$&fu1
    * the phase of L into (-360, 0]: with twice the tail's gate capacitance on REP it arrives
    * unwrapped above 0 at some corners
    if ph1 gt 0
      let ph1 = ph1 - 360
    end
    let pm = 180 + ph1
    let fu = fu1
    if fu2 gt 0
      let ph2 = 0
      meas ac ph2 find lph at=$&fu2
      if ph2 gt 0
        let ph2 = ph2 - 360
      end
      if 180 + ph2 lt pm
        let pm = 180 + ph2
        let fu = fu2
      end
    end
    let fu_ghz = fu/1e9
    echo "loopgain vbsel $sel: low-frequency gain $&l0db dB, unity at $&fu_ghz GHz, margin $&pm deg"
    if pm lt pm_worst
      let pm_worst = pm
      let fu_worst = fu_ghz
    end
    let nok = nok + 1
  else
    echo "loopgain vbsel $sel: no negative feedback at low frequency, or no unity crossing"
  end
end
if nok eq 2
  let phase_margin_deg = pm_worst
  let unity_gain_ghz = fu_worst
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "unity_gain_ghz = $&unity_gain_ghz"
else
  echo "loopgain: a run failed; no figure printed"
end
.endc
.end
