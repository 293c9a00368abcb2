* ============================================================================
* rfail_fake_cells.spice    Stand-in cells with a known failing resistance
* ============================================================================
*
* Hand-written test input for tests/test_bench_measures.tcl. The cells of
* benches/rfail.sp are replaced by empty stand-ins, and the sense stage
* reads 1 (a failed read-0) once the parameter rweak exceeds fail_normal in
* normal mode or fail_margin in margin mode.

.subckt rf_cell WWL RWL WBL WBLB RBL VDD VSS
RQ  Q  VSS 1meg
RQB QB VSS 1meg
.ends rf_cell

.subckt rf_precharge RBL PCH_B SO VDD
.ends rf_precharge

.subckt rf_sense RBL STROBE DOUT SO VDD VSS
BOUT DOUT VSS V = ({rweak} > {fail_normal + (fail_margin - fail_normal)*margin}) ? {vdd} : 0
.ends rf_sense

.subckt rf_write_driver WD WR_EN WBL WBLB VDD VSS
.ends rf_write_driver

.subckt rf_decoder A0 A1 A2 A3 EN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9
+ WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS
.ends rf_decoder

.subckt rf_replica RD_EN MS PCH_B STROBE_DET VDD VSS
.ends rf_replica

.subckt rf_control CLK RA0 RA1 RA2 RA3 WA0 WA1 WA2 WA3 WD0 WD1 WD2 WD3 WD4
+ WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15 WE MS STROBE_DET
+ RAQ0 RAQ1 RAQ2 RAQ3 WAQ0 WAQ1 WAQ2 WAQ3 WDQ0 WDQ1 WDQ2 WDQ3 WDQ4 WDQ5 WDQ6
+ WDQ7 WDQ8 WDQ9 WDQ10 WDQ11 WDQ12 WDQ13 WDQ14 WDQ15 MSQ RD_EN PCH_B STROBE
+ WR_EN VDDL VSS
RREAD READ VSS 1k
.ends rf_control
