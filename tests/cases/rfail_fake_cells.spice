* ============================================================================
* rfail_fake_cells.spice    Stand-in cells with a known failing resistance
* ============================================================================
*
* Hand-written test input for tests/test_bench_measures.tcl. The cells of
* benches/rfail.sp are replaced by stand-ins. The column reads 1 (a failed
* read-0) once the parameter rweak exceeds fail_normal in normal mode or
* fail_margin in margin mode. Its bitline holds 24.5 fF. A 20 uA
* read current discharges it from 12.5 to 14 ns, and the precharge restores
* it from 14 ns. Wordline, sense and strobe cross half supply at 12.5 ns,
* 13.0 ns and 13.5 ns (13.1 ns in margin mode). STROBE comes from the
* replica. The kit cells of the read state are stand-ins too: PCH_B comes
* from the OR, and every other output rests on a resistor.

.subckt rf_bitcol_wired WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WBL WBLB PCH_B STROBE DOUT VDDP VDD VSS rweak=1
CBL  RBL 0 24.5f
BRD  RBL 0 I = (time > 12.5n && time < 14n) ? 20u : 0
BPC  VDDP RBL I = v(PCH_B) < 0.6 ? (v(VDDP) - v(RBL))/10k : 0
BOUT DOUT VSS V = ({rweak} > {fail_normal + (fail_margin - fail_normal)*margin}) ? {vdd} : 0
VSO  SO   VSS PWL(0 0 12.975n 0 13.025n {vdd} 16n {vdd} 16.05n 0)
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
RWB WBL VSS 1meg
RWN WBLB VSS 1meg
.ends rf_write_driver

.subckt rf_decoder A0 A1 A2 A3 EN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9
+ WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS
VWL WL15 VSS PWL(0 0 12.475n 0 12.525n {vdd} 14n {vdd} 14.05n 0)
.ends rf_decoder

.subckt rf_replica RD_EN MS PCH_B STROBE_DET STROBE VDD VSS
RDET STROBE_DET VSS 1k
RBLR rblr VSS 1meg
VSTB STROBE VSS PWL(0 0 {13.475n - 0.4n*margin} 0 {13.525n - 0.4n*margin} {vdd} 16n {vdd} 16.05n 0)
.ends rf_replica

.subckt sg13g2_tiehi L_HI VDD VSS
R1 L_HI VDD 1k
.ends sg13g2_tiehi

.subckt sg13g2_tielo L_LO VDD VSS
R1 L_LO VSS 1k
.ends sg13g2_tielo

.subckt sg13g2_inv_2 Y A VDD VSS
R1 Y VSS 1k
.ends sg13g2_inv_2

.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
R1 Q VSS 1k
.ends sg13g2_dfrbpq_1

.subckt sg13g2_buf_2 X A VDD VSS
R1 X VSS 1k
.ends sg13g2_buf_2

.subckt sg13g2_or2_2 X A B VDD VSS
VPCH X VSS PWL(0 0 12.3n 0 12.35n {vdd} 14n {vdd} 14.05n 0)
.ends sg13g2_or2_2
