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
* tests/faults/circuit_rep_mirror_short.patch matches the next seven lines as they stand, so
* edit them together with it.
* --- PMOS reference mirror. Unit 20u/0.5u ng=4 for 100 uA (|V_GS| ~ 0.68 V, V_DSAT ~ 0.12 V):
* L 0.5 um for matching and output resistance; P0 and P1 are 3 units in one device each (1:1).
XP0 IREF IREF VDD VDD sg13_lv_pmos w=60u l=0.5u ng=12
XP1 REP IREF VDD VDD sg13_lv_pmos w=60u l=0.5u ng=12
* Ladder leg: gate filtered by rppd 0.5 x 9.5 um (~5 kohm) and 0.1 pF MIM to VDD (8.2 x 8.2 um),
* tau ~ 1.4 ns with P2's gate: an IREF step reaches VBIAS after the replica loop has moved REP
* (DR-5), while the ladder's current still settles within a few ns of EN (with 10 kohm, tau was
* ~3 ns and held the ladder low for 15 ns; notes, failure 3).
XRF   IREF  PGF   VSS  rppd      w=0.5u  l=9.5u
XCF   PGF   VDD   cap_cmim  w=8.2u  l=8.2u
XP2   VVAR  PGF   VDD  VDD  sg13_lv_pmos  w=20u  l=0.5u  ng=4
XP3   NB    IREF  VDD  VDD  sg13_lv_pmos  w=20u  l=0.5u  ng=4

*==== enable ==================================================================
* EN low: PMOS pull-ups take the mirror gates to VDD, so every PMOS leg is off (PU0 carries
* the bench's 300 uA while EN is low), and NMOS pull-downs take REP, VBIAS and NB to VSS
XPU0  IREF   EN   VDD  VDD  sg13_lv_pmos  w=4u  l=0.13u
XPU1  PGF    EN   VDD  VDD  sg13_lv_pmos  w=1u  l=0.13u
XND0  REP    ENB  VSS  VSS  sg13_lv_nmos  w=2u  l=0.13u
XND1  VBIAS  ENB  VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u
XND2  NB     ENB  VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u

*==== gate-bias ladder ========================================================
*   VSS - MD - R - R - R - T3 - R - T2 - R - T1 - R - T0 (= VVAR, the ladder top, P2's drain)
* T0 (VB 00) is the highest tap and also the varactor's reference VVAR.
* MD is one pair unit (w=6u l=0.13u ng=2) at 100 uA, diode-connected, with the pair's L so that
* VBIAS tracks the pair's threshold over temperature and process (DR-9). 500-ohm units rppd
* w=2u l=3.8u (50 mV a step at 100 uA: T0 = VVAR ~ 0.87 V, T3 ~ 0.72 V at tt). Three units
* between MD and T3 keep the lowest tap (VB 11) ~0.17 V above the pair's V_GS, so the replica
* can carry its 300 uA early in the ladder's rise at enable (notes, failure 4).
XMD   DN    DN    VSS  VSS  sg13_lv_nmos  w=6u  l=0.13u  ng=2
XRL0  DN    T3A   VSS  rppd  w=2u  l=3.8u
XRL5  T3A   T3B   VSS  rppd  w=2u  l=3.8u
XRL6  T3B   T3    VSS  rppd  w=2u  l=3.8u
XRL1  T3    T2    VSS  rppd  w=2u  l=3.8u
XRL2  T2    T1    VSS  rppd  w=2u  l=3.8u
XRL3  T1    VVAR  VSS  rppd  w=2u  l=3.8u

* VVAR decoupling 0.1 pF (8.2 x 8.2 um): with the 10 kohm bias resistors in the varactor it
* filters the reference; small, so the ladder charges within a few ns of EN
XCVV  VVAR  VSS   cap_cmim  w=8.2u  l=8.2u

*==== tap selection ===========================================================
* VBIAS = T0..T3 by VB1:VB0 through two levels of lv transmission gates (n 4u, p 8u,
* l=0.13u): ~1 kohm each at 0.6-0.8 V, so VBIAS follows the ladder and a code change within
* ~1 ns
* level 1 (VB0): U = T0 or T1, W = T2 or T3
XTU0N  VVAR  VB0B  U      VSS  sg13_lv_nmos  w=4u  l=0.13u
XTU0P  VVAR  VB0   U      VDD  sg13_lv_pmos  w=8u  l=0.13u
XTU1N  T1    VB0   U      VSS  sg13_lv_nmos  w=4u  l=0.13u
XTU1P  T1    VB0B  U      VDD  sg13_lv_pmos  w=8u  l=0.13u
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
.ends vco_bias
