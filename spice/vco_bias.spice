*******************************************************************************
* vco_bias.spice  reference mirror, gate-bias ladder and CML tail bias
*******************************************************************************
* as/ad/ps/pd are left unset: the kit's model computes them from w and ng.
.subckt vco_bias VDD VSS EN VB0 VB1 IREF REP VBIAS VVAR NB

*==== control inverters =======================================================
* lv, small: they only drive gates
XIEP  ENB   EN   VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u
XIEN  ENB   EN   VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XI0P  VB0B  VB0  VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u
XI0N  VB0B  VB0  VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XI1P  VB1B  VB1  VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u
XI1N  VB1B  VB1  VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u

*==== reference mirror ========================================================
* The bench sinks 300 uA out of IREF into the PMOS diode P0 (one V_GS below VDD). P1 (1:1)
* sources 300 uA into REP, the replica drain and tail-gate node in vco_core. P2 and P3 (1:3)
* feed 100 uA each into the ladder and the NB reference.
* tests/faults/circuit_rep_mirror_short.patch matches the lines around P1 as they stand, so
* edit them together with it.
* --- PMOS reference mirror. Unit 80u/0.5u ng=16 for 100 uA: wide for a V_DSAT of ~0.12 V, so P2
* stays saturated under the ladder's top at 1.14 V, 85 C (a 20 um unit left it 0.06 V above
* V_DSAT there, VVAR moved 0.3 V per volt of VDD and pushing reached -71 MHz/V); L 0.5 um for
* matching; P0 and P1 are 3 units in one device each (1:1).
XP0 IREF IREF VDD VDD sg13_lv_pmos w=240u l=0.5u ng=48
XP1 REP IREF VDD VDD sg13_lv_pmos w=240u l=0.5u ng=48
* Ladder leg: gate filtered by rppd 0.5 x 9.5 um (~5 kohm) and 0.1 pF MIM to VDD (8.2 x 8.2 um),
* tau ~ 1.4 ns with P2's gate: an IREF step reaches VBIAS after the replica loop has moved REP
* (DR-5), while the ladder's current still settles within a few ns of EN (with 10 kohm, tau was
* ~3 ns and held the ladder low for 15 ns; notes, failure 3).
XRF   IREF  PGF   VSS  rppd      w=0.5u  l=9.5u
XCF   PGF   VDD   cap_cmim  w=8.2u  l=8.2u
XP2   T0    PGF   VDD  VDD  sg13_lv_pmos  w=80u  l=0.5u  ng=16
XP3   NB    IREF  VDD  VDD  sg13_lv_pmos  w=80u  l=0.5u  ng=16

*==== enable ==================================================================
* EN low: PMOS pull-ups take the mirror gates to VDD, so every PMOS leg is off (PU0 carries
* the bench's 300 uA while EN is low), and NMOS pull-downs take REP, VBIAS and NB to VSS; REP
* stays at VSS until the tail release below
XPU0  IREF   EN   VDD  VDD  sg13_lv_pmos  w=4u  l=0.13u
XPU1  PGF    EN   VDD  VDD  sg13_lv_pmos  w=1u  l=0.13u
XND0  REP    RELB VSS  VSS  sg13_lv_nmos  w=2u  l=0.13u
XND1  VBIAS  ENB  VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u
XND2  NB     ENB  VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u

*==== tail release ============================================================
* REP, and so every tail, is held at VSS until ~30 ns after EN (RV-17): by then VBIAS is on the
* ladder and the centre tap VCT has settled, so the replica takes REP straight to its operating
* value instead of the reference mirror driving it to VDD, and the tail's current starts only
* on a settled VCT. A 5 uA copy of the reference (4u/0.5u, a twentieth of a 100 uA unit) ramps
* 0.25 pF (12.95 x 12.95 um) at ~20 mV/ns to the inverter's threshold; ENB discharges it while EN
* is low. The slow ramp through the inverter lets ND0 go off gradually, so REP rises in ~2 ns.
XPD   DLY   IREF  VDD  VDD  sg13_lv_pmos  w=4u    l=0.5u
XCD   DLY   VSS   cap_cmim  w=12.95u l=12.95u
XDD   DLY   ENB   VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XRLP  RELB  DLY   VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u
XRLN  RELB  DLY   VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u

*==== gate-bias ladder ========================================================
*   VSS - MD - R - R - R - R - T3 - R - T2 - R - T1 (= VVAR) - R - T0 (the top, P2's drain)
* MD is one pair unit (w=6u l=0.13u ng=2) at 100 uA, diode-connected, with the pair's L so that
* VBIAS tracks the pair's threshold over temperature and process (DR-9). 500-ohm units rppd
* w=2u l=3.8u (50 mV a step at 100 uA: T0 ~ 0.92 V, VVAR ~ 0.87 V, T3 ~ 0.77 V at tt).
* Four units between MD and T3: on the regulated tap the drain's trough, and with it the core's
* common source, sits lower, so the gate bias is one step higher than on a VDD tap to keep the
* tail's V_DS at VB 11 (the current's change across the codes 7.3 % -> 4.8 % at ff_1p26V_m40C
* with the wider tail; notes). The varactor's reference VVAR stays where it was, on a tap of its
* own below the top, so moving the gate bias moves neither VVAR nor the band (RV-32). P2 keeps
* ~0.18 V of V_SD at ss_1p14V_m40C.
XMD   DN    DN    VSS  VSS  sg13_lv_nmos  w=6u  l=0.13u  ng=2
XRL0  DN    T3A   VSS  rppd  w=2u  l=3.8u
XRL5  T3A   T3B   VSS  rppd  w=2u  l=3.8u
XRL6  T3B   T3C   VSS  rppd  w=2u  l=3.8u
XRL7  T3C   T3    VSS  rppd  w=2u  l=3.8u
XRL1  T3    T2    VSS  rppd  w=2u  l=3.8u
XRL2  T2    VVAR  VSS  rppd  w=2u  l=3.8u
XRL3  VVAR  T0    VSS  rppd  w=2u  l=3.8u

* VVAR decoupling 0.1 pF (8.2 x 8.2 um): with the 10 kohm bias resistors in the varactor it
* filters the reference; small, so the ladder charges within a few ns of EN
XCVV  VVAR  VSS   cap_cmim  w=8.2u  l=8.2u

*==== tap selection ===========================================================
* VBIAS = T0..T3 by VB1:VB0 through two levels of lv transmission gates (n 4u, p 8u,
* l=0.13u): ~1 kohm each at 0.6-0.8 V, so VBIAS follows the ladder and a code change within
* ~1 ns
* level 1 (VB0): U = T0 or T1 (VVAR), W = T2 or T3
XTU0N  T0    VB0B  U      VSS  sg13_lv_nmos  w=4u  l=0.13u
XTU0P  T0    VB0   U      VDD  sg13_lv_pmos  w=8u  l=0.13u
XTU1N  VVAR  VB0   U      VSS  sg13_lv_nmos  w=4u  l=0.13u
XTU1P  VVAR  VB0B  U      VDD  sg13_lv_pmos  w=8u  l=0.13u
XTW2N  T2    VB0B  W      VSS  sg13_lv_nmos  w=4u  l=0.13u
XTW2P  T2    VB0   W      VDD  sg13_lv_pmos  w=8u  l=0.13u
XTW3N  T3    VB0   W      VSS  sg13_lv_nmos  w=4u  l=0.13u
XTW3P  T3    VB0B  W      VDD  sg13_lv_pmos  w=8u  l=0.13u
* level 2 (VB1): VBIAS = U or W
XTVUN  U     VB1B  VBIAS  VSS  sg13_lv_nmos  w=4u  l=0.13u
XTVUP  U     VB1   VBIAS  VDD  sg13_lv_pmos  w=8u  l=0.13u
XTVWN  W     VB1   VBIAS  VSS  sg13_lv_nmos  w=4u  l=0.13u
XTVWP  W     VB1B  VBIAS  VDD  sg13_lv_pmos  w=8u  l=0.13u

* VBIAS decoupling 50 fF (5.8 x 5.8 um); the pair's gate resistors and coupling caps filter
* further
XCVB   VBIAS  VSS  cap_cmim  w=5.8u  l=5.8u

*==== NB reference ============================================================
* the CML tail unit, diode-connected, 100 uA from P3
XMNB   NB    NB    VSS  VSS  sg13_lv_nmos  w=2u  l=0.5u

*==== estimated wire loads ====================================================
* about 0.2 fF/um: IREF ~40 um, the inverted controls ~30 um, the taps ~20 um, the local nets
* ~10 um
XCWIR  IREF   VSS  cparasitic  c=8f
XCWEB  ENB    VSS  cparasitic  c=6f
XCWB0  VB0B   VSS  cparasitic  c=6f
XCWB1  VB1B   VSS  cparasitic  c=6f
XCWT0  T0     VSS  cparasitic  c=4f
XCWT2  T2     VSS  cparasitic  c=4f
XCWT3  T3     VSS  cparasitic  c=4f
XCWPG  PGF    VSS  cparasitic  c=2f
XCWDN  DN     VSS  cparasitic  c=2f
XCWU   U      VSS  cparasitic  c=2f
XCWW   W      VSS  cparasitic  c=2f
XCWDL  DLY    VSS  cparasitic  c=2f
XCWRL  RELB   VSS  cparasitic  c=2f
.ends vco_bias
