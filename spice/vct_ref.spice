*******************************************************************************
* vct_ref.spice  temperature-tracking reference for the centre-tap regulator
*******************************************************************************
* VREF = 0.44 VBE + 7.2 dVBE (a 1:20 pair), about +1.2 mV/K, made as a current-mode (Banba)
* sum of VBE/R2 and dVBE/R1 mirrored into R3 and buffered with a gain of 1.2 set by RA/RB. Every
* resistor of the sum is rppd of one width, so VREF depends on resistor ratios only. IREF is
* not used: vco_bias's reference diode settles too late for the start-up, and the core's own
* current biases the amplifiers.
.subckt vct_ref VDD VSS EN IREF VREF

*==== enable ==================================================================
* EN low: PG and O1 at VDD turn every PMOS leg off, VBUF and DLY go to VSS, and VREF and the
* filter follow VBUF down through the bypass NMOS, which SUB holds on while EN is low
XENP  ENB   EN    VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u
XENN  ENB   EN    VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XPUG  PG    EN    VDD  VDD  sg13_lv_pmos  w=2u    l=0.13u
XPO1  O1    EN    VDD  VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XNDB  VBUF  ENB   VSS  VSS  sg13_lv_nmos  w=1u    l=0.13u
XNDD  DLY   ENB   VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u

*==== PTAT and CTAT core ======================================================
* PMOS unit 4u/0.5u for 10 uA (V_SDsat ~0.2 V): P1/P2 keep 0.3 V of V_SD at 1.14 V, -40 C,
* where VBE is highest. The output leg is two units into R3 (20 uA, VX ~0.73 V at 27 C), so
* P3's V_SD stays within ~0.15 V of P1's at both temperature ends.
XP1   QA    PG    VDD  VDD  sg13_lv_pmos  w=4u    l=0.5u
XP2   QB    PG    VDD  VDD  sg13_lv_pmos  w=4u    l=0.5u
XP3A  VX    PG    VDD  VDD  sg13_lv_pmos  w=4u    l=0.5u
XP3B  VX    PG    VDD  VDD  sg13_lv_pmos  w=4u    l=0.5u
* emitter ratio 1:20 (dVBE ~77 mV at 27 C); two Nx=10 devices load QN with ~60 fF, far less
* than twenty Nx=1 units would
XQ1   QA    QA    VSS  VSS  npn13G2  Nx=1
XQ2A  QN    QN    VSS  VSS  npn13G2  Nx=10
XQ2B  QN    QN    VSS  VSS  npn13G2  Nx=10
* R1 12.1k, R2 198k, R3 36.2k: fitted at tt so that VREF meets 0.80/0.88/0.95 V at -40/27/85 C
XR1   QB    QN    VSS  rppd  w=0.5u  l=23.49u
XR2A  QA    VSS   VSS  rppd  w=0.5u  l=385.6u
XR2B  QB    VSS   VSS  rppd  w=0.5u  l=385.6u
XR3   VX    VSS   VSS  rppd  w=0.5u  l=70.5u

*==== core amplifier ==========================================================
* NMOS pair at QA/QB (0.63-0.82 V); 5 uA tail. The loads run at the core unit's current
* density, so PG and D1 sit at one V_SG and the systematic offset stays under 1 mV.
XM11  PG    QA    T1   VSS  sg13_lv_nmos  w=4u  l=0.5u
XM12  D1    QB    T1   VSS  sg13_lv_nmos  w=4u  l=0.5u
XM13  D1    D1    VDD  VDD  sg13_lv_pmos  w=1u  l=0.5u
XM14  PG    D1    VDD  VDD  sg13_lv_pmos  w=1u  l=0.5u
XM1T  T1    NBI   VSS  VSS  sg13_lv_nmos  w=1u  l=0.5u

*==== tail bias ===============================================================
XPB   NBI   PG    VDD  VDD  sg13_lv_pmos  w=2u  l=0.5u
XMNB  NBI   NBI   VSS  VSS  sg13_lv_nmos  w=1u  l=0.5u

*==== start-up ================================================================
* SU is precharged to VDD while EN is low and falls once XQDA/XQDB (twice Q1) sink more than
* the ~2 uA of XRSU, i.e. once Q1 carries about an eighth of its current. Until then XRST pulls
* PG down onto the replica diode XPD (four units), which holds PG near its operating point.
XPSP  SU    EN    VDD  VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XRSU  VDD   SU    VSS  rhigh  w=0.5u  l=150u
XQDA  SU    QA    VSS  VSS  npn13G2  Nx=1
XQDB  SU    QA    VSS  VSS  npn13G2  Nx=1
* SUB = NAND(SU, EN): high once the core runs, and high while EN is low
XSIP  SUB   SU    VDD  VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XSIQ  SUB   EN    VDD  VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XSIN  SUB   SU    SUN  VSS  sg13_lv_nmos  w=1u    l=0.13u
XSIM  SUN   EN    VSS  VSS  sg13_lv_nmos  w=1u    l=0.13u
XS2P  SUX   SUB   VDD  VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XS2N  SUX   SUB   VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XS3P  SUD   SUX   VDD  VDD  sg13_lv_pmos  w=0.5u  l=0.5u
XS3N  SUD   SUX   VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u
* The diode is switched at its drain, not its source: cut at the source, the charge left on
* its source node ran into PG and dropped the core current by 40% at the release. SUD lags
* SUX by one slow inverter, so the pull-down is off before the diode leaves; released the
* other way round, XRST alone dragged PG down and VX overshot by 60%.
XPD   PDD   PDD   VDD  VDD  sg13_lv_pmos  w=16u   l=0.5u
XPDS  PG    SUD   PDD  VDD  sg13_lv_pmos  w=4u    l=0.13u
* 48 um (~25 kohm): 32 um held the core too far above its final current at ff, -40 C
XRST  PG    RSN   VSS  rppd  w=0.5u  l=48u
XMST  RSN   SUX   GS   VSS  sg13_lv_nmos  w=2u  l=0.13u
XMSW  GS    EN    VSS  VSS  sg13_lv_nmos  w=2u  l=0.13u
* EN's edge charges QN's ~0.1 pF of HBT junctions to ~0.6 V through 0.1 pF. Charged by the
* 10 uA leg alone, QB lagged QA by ~5 ns and the amplifier drove the core 70% past its current.
XCK   QN    EN    cap_cmim  w=8u  l=8u

*==== buffer, gain 1.2 ========================================================
* Two stages, Miller-compensated with a nulling resistor (phase margin 64-69 degrees at
* 36-53 MHz with the bypass closed, boost off). The 10 kohm source resistors hold the first
* stage's gm, and so the loop's bandwidth, nearly constant through the boost.
XM21  O1    VX    S21  VSS  sg13_lv_nmos  w=4u  l=0.5u
XRG1  S21   T2    VSS  rppd  w=0.5u  l=10u
XM22  D2    VFB   S22  VSS  sg13_lv_nmos  w=4u  l=0.5u
XRG2  S22   T2    VSS  rppd  w=0.5u  l=10u
* mirror at XM25's current density, so D2 and O1 sit at one V_SG with the boost on or off
XM23  D2    D2    VDD  VDD  sg13_lv_pmos  w=2u  l=0.25u
XM24  O1    D2    VDD  VDD  sg13_lv_pmos  w=2u  l=0.25u
XM2T  T2    NBI   VSS  VSS  sg13_lv_nmos  w=1u  l=0.5u
* Boost: the tail and the output sink both rise 3x while BK is high, so the slew rate of O1
* triples and the stage ratios, and with them the offset, stay as they are.
XM2X  T2    NBI   TX   VSS  sg13_lv_nmos  w=2u  l=0.5u
XM2S  TX    BK    VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u
* no enable switch in series: at 1.14 V and VREF 0.95 V the output device has 0.19 V of V_SD
XM25  VBUF  O1    VDD  VDD  sg13_lv_pmos  w=8u  l=0.25u
XM26  VBUF  NBI   VSS  VSS  sg13_lv_nmos  w=2u  l=0.5u
XM6X  VBUF  NBI   TY   VSS  sg13_lv_nmos  w=4u  l=0.5u
XM6S  TY    BK    VSS  VSS  sg13_lv_nmos  w=2u  l=0.13u
XCC   O1    CZ    cap_cmim  w=8u  l=8u
XRZ   CZ    VBUF  VSS  rppd  w=0.5u  l=60u
* RA 43.4k, RB 208k: gain 1.208, which centres the buffer's finite loop gain (~40 dB)
XRA   VBUF  VFB   VSS  rppd  w=0.5u  l=83.4u
XRB   VFB   VSS   VSS  rppd  w=0.5u  l=400u

*==== bypass and boost timing =================================================
* DLY follows EN through ~580 kohm and 0.22 pF (tau ~130 ns). The bypass ends when DLY
* crosses the low-threshold inverter XDIP/XDIN (~0.4 V, 55-65 ns), and the boost ends later,
* at the high-threshold inverter XBKP/XBKN (~0.6 V, ~90 ns), fading over ~15 ns through
* XRBK/XCB. Ended before the bypass, the boost's fade lifted VBUF 3% and VREF with it; ended
* after it, VBUF's excursion reaches VREF only through the 6 Mohm filter.
XRD   EN    DLY   VSS  rhigh  w=0.5u  l=200u
XCD   DLY   VSS   cap_cmim  w=12.1u  l=12.1u
XDIP  DLYB  DLY   VDD  VDD  sg13_lv_pmos  w=0.5u  l=1u
XDIN  DLYB  DLY   VSS  VSS  sg13_lv_nmos  w=2u    l=0.13u
XBKP  BKI   DLY   VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u
XBKN  BKI   DLY   VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XRBK  BKI   BK    VSS  rhigh  w=0.5u  l=100u
XCB   BK    VSS   cap_cmim  w=6u  l=6u
* BYP = NAND(DLYB, SUB): the bypass closes only once the core has started (SU low), so VREF
* charges from below after the core's own start-up transient and never overshoots with it.
* BYP's pull-ups are weak, so the switches open over ~1 ns and their channel charge returns
* to VBUF rather than to VREF. They pull BYP up to VBUF, not VDD, which holds the switches off
* (V_GS ~0) without coupling VDD into the filter through their gates.
XBP1  BYP   DLYB  VBUF VDD  sg13_lv_pmos  w=0.5u  l=2u
XBP2  BYP   SUB   VBUF VDD  sg13_lv_pmos  w=0.5u  l=2u
XBN1  BYP   DLYB  BX   VSS  sg13_lv_nmos  w=1u    l=0.13u
XBN2  BX    SUB   VSS  VSS  sg13_lv_nmos  w=1u    l=0.13u
XBIP  BYN   BYP   VDD  VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XBIN  BYN   BYP   VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u

*==== noise filter and its bypass =============================================
* 6 Mohm and 0.5 pF (pole ~53 kHz) under the core's noise at 1 MHz. MIM only: a MOS
* capacitor's gate current (20 nA at 85 C for 100 um2) would drop ~0.1 V across the resistor.
* The resistor's own ~0.2 pF to the substrate is charged through taps at F2, F4 and F6
* during the bypass; uncharged, it pulled VREF ~4% low for microseconds after the bypass.
XRF1  VBUF  F1    VSS  rhigh  w=0.5u  l=254u
XRF2  F1    F2    VSS  rhigh  w=0.5u  l=254u
XRF3  F2    F3    VSS  rhigh  w=0.5u  l=254u
XRF4  F3    F4    VSS  rhigh  w=0.5u  l=254u
XRF5  F4    F5    VSS  rhigh  w=0.5u  l=254u
XRF6  F5    F6    VSS  rhigh  w=0.5u  l=254u
XRF7  F6    F7    VSS  rhigh  w=0.5u  l=254u
XRF8  F7    VREF  VSS  rhigh  w=0.5u  l=254u
XCF   VREF  VSS   cap_cmim  w=18.3u  l=18.3u
* PMOS 3u (~2 kohm): VREF follows VBUF with tau ~1 ns, and the ~2 kohm isolates the buffer
* from the filter capacitor. An 8u switch left 0.9% on VREF when it opened. The PMOS switches'
* wells sit on VREF, not VDD: a well on VDD coupled VDD into the 6 Mohm nodes through its
* junctions, and VREF followed VDD at -33 dB at 1 MHz in the tank (on VBUF, the buffer's ripple).
XSP0  VBUF  BYP   VREF  VREF  sg13_lv_pmos  w=3u    l=0.13u
XSN0  VBUF  BYN   VREF  VSS  sg13_lv_nmos  w=1u    l=0.13u
* taps driven from VREF's side, so their load stays behind the switch's resistance too
XSP2  VREF  BYP   F2    VREF  sg13_lv_pmos  w=0.5u  l=0.13u
XSN2  VREF  BYN   F2    VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XSP4  VREF  BYP   F4    VREF  sg13_lv_pmos  w=0.5u  l=0.13u
XSN4  VREF  BYN   F4    VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XSP6  VREF  BYP   F6    VREF  sg13_lv_pmos  w=0.5u  l=0.13u
XSN6  VREF  BYN   F6    VSS  sg13_lv_nmos  w=0.5u  l=0.13u
.ends vct_ref
