* ============================================================================
* rf_sense.spice    Stand-in sense stage with known STROBE gates
* ============================================================================
*
* Test input for tests/test_bench_parts.tcl. STROBE reaches PMOS gates of
* 2.00 um and 0.20 um at l=0.13u, 3 x 0.25 um at l=0.18u, and NMOS gates of
* 0.40 um and 0.50 um. XSD has STROBE on its drain, not its gate.

.subckt rf_sense RBL STROBE DOUT SO VDD VSS
XSH   SH    STROBE VDD  VDD  sg13_lv_pmos w=2.00u l=0.13u   ; header
XT1P  SO    STROBE M    VDD  sg13_lv_pmos w=0.20u l=0.13u
XIP   STB   STROBE
+ VDD VDD sg13_lv_pmos w=0.25u l=0.18u m=3
XIN   STB   STROBE VSS  VSS  sg13_lv_nmos w=0.40u l=0.13u
XT2N  MB    STROBE S    VSS  sg13_lv_nmos w=0.50u l=0.13u
XSD   STROBE M   VSS  VSS  sg13_lv_nmos w=4.00u l=0.13u
XSP   SO    RBL   SH    VDD  sg13_lv_pmos w=2.00u l=0.13u
.ends rf_sense
