* ============================================================================
* rfail_fake_cells.spice    Stand-in cells with a known failing resistance
* ============================================================================
*
* Hand-written test input for tests/test_bench_measures.tcl. The cells of
* benches/rfail.sp are replaced by stand-ins. The column reads 1 (a failed
* read-0) once the parameter rweak exceeds fail_normal in normal mode or
* fail_margin in margin mode. Its bitline holds 24.5 fF. A 20 uA
* read current discharges it from 15.5 to 17 ns, and the precharge restores
* it from 17 ns. Wordline, sense and strobe cross half supply at 15.5 ns,
* 16.0 ns and 16.5 ns (16.1 ns in margin mode).

.subckt rf_bitcol_wired WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WBL WBLB PCH_B STROBE DOUT VDDP VDD VSS rweak=1
CBL  RBL 0 24.5f
BRD  RBL 0 I = (time > 15.5n && time < 17n) ? 20u : 0
BPC  VDDP RBL I = v(PCH_B) < 0.6 ? (v(VDDP) - v(RBL))/10k : 0
BOUT DOUT VSS V = ({rweak} > {fail_normal + (fail_margin - fail_normal)*margin}) ? {vdd} : 0
VSO  SO   VSS PWL(0 0 15.975n 0 16.025n {vdd} 19n {vdd} 19.05n 0)
XCELL0 rf_fake_cell
XCELL1 rf_fake_cell
XCELL2 rf_fake_cell
XCELL3 rf_fake_cell
XCELL4 rf_fake_cell
XCELL5 rf_fake_cell
XCELL6 rf_fake_cell
XCELL7 rf_fake_cell
XCELL8 rf_fake_cell
XCELL9 rf_fake_cell
XCELL10 rf_fake_cell
XCELL11 rf_fake_cell
XCELL12 rf_fake_cell
XCELL13 rf_fake_cell
XCELL14 rf_fake_cell
XCELL15 rf_fake_cell
.ends rf_bitcol_wired

.subckt rf_fake_cell
RQ  Q  0 1meg
RQB QB 0 1meg
.ends rf_fake_cell

.subckt rf_write_driver WD WR_EN WBL_RST_B WBL WBLB VDD VSS
.ends rf_write_driver

.subckt rf_decoder A0 A1 A2 A3 EN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9
+ WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS
VWL WL15 VSS PWL(0 0 15.475n 0 15.525n {vdd} 17n {vdd} 17.05n 0)
.ends rf_decoder

.subckt rf_replica RD_EN MS PCH_B STROBE_DET VDD VSS
.ends rf_replica

.subckt rf_control CLK RA0 RA1 RA2 RA3 WA0 WA1 WA2 WA3 WD0 WD1 WD2 WD3 WD4
+ WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15 WE MS STROBE_DET
+ RAQ0 RAQ1 RAQ2 RAQ3 WAQ0 WAQ1 WAQ2 WAQ3 WDQ0 WDQ1 WDQ2 WDQ3 WDQ4 WDQ5 WDQ6
+ WDQ7 WDQ8 WDQ9 WDQ10 WDQ11 WDQ12 WDQ13 WDQ14 WDQ15 MSQ RD_EN PCH_B STROBE
+ WR_EN WBL_RST_B VDDL VSS
RREAD READ VSS 1k
VPCH  PCH_B  VSS PWL(0 0 15.3n 0 15.35n {vdd} 17n {vdd} 17.05n 0)
VSTB  STROBE VSS PWL(0 0 {16.475n - 0.4n*margin} 0 {16.525n - 0.4n*margin} {vdd} 19n {vdd} 19.05n 0)
.ends rf_control
