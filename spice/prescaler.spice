*******************************************************************************
* prescaler.spice  divide-by-16 from the LO to DIV16
*******************************************************************************
* Wire loads are the kit's cparasitic, estimated for a compact floorplan (~20-50 um runs at
* ~0.1-0.2 fF/um per net): 5 fF on each CML net, 3 fF on each CMOS net.
.subckt prescaler VDD VSS INP INN DIV16 NB
XCWI1  INP    VSS  cparasitic  c=5f
XCWI2  INN    VSS  cparasitic  c=5f

*==== CML dividers ============================================================
* 4 x 500 uA of tails; with cml2cmos, 1.85 mA drawn at tt
* first divide-by-two, 4.3-5.8 GHz in
XD1    VDD  VSS  INP  INN  D2P  D2N  NB  cml_div2
XCW21  D2P    VSS  cparasitic  c=5f
XCW22  D2N    VSS  cparasitic  c=5f

* second divide-by-two, 2.15-2.9 GHz in
XD2    VDD  VSS  D2P  D2N  D4P  D4N  NB  cml_div2
XCW41  D4P    VSS  cparasitic  c=5f
XCW42  D4N    VSS  cparasitic  c=5f

*==== to CMOS, 1.1-1.45 GHz ===================================================
* 300 uA nominal
XC     VDD  VSS  D4P  D4N  D4   NB  cml2cmos
XCW4   D4     VSS  cparasitic  c=3f

*==== TSPC stages =============================================================
* ~40 uA for both; DIV16 (270-360 MHz) drives one sg13g2_buf_1 input
XT1    VDD  VSS  D4   D8     tspc_div2
XCW8   D8     VSS  cparasitic  c=3f
XT2    VDD  VSS  D8   DIV16  tspc_div2
XCW16  DIV16  VSS  cparasitic  c=3f
.ends prescaler
