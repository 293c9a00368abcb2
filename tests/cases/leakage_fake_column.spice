* ============================================================================
* leakage_fake_column.spice    Stand-in column with known standby currents
* ============================================================================
*
* Hand-written test input for tests/test_bench_measures.tcl. The column
* draws col_powerup, col_low and col_high amperes from VDD to its VSS before
* 5.5 us, from 5.5 to 10.5 us and after 10.5 us, over the bench's three
* windows, and the sense stage sense_powerup, sense_low and sense_high.
* DOUT of both stands low to 5 us, at dout_low volts from 5 to 10 us, and
* at VDD after it.

.subckt rf_bitcol WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10
+ WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8
+ RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WBL WBLB PCH_B STROBE DOUT VDD
+ VSS
BCOL VDD  VSS I = time < 5.5u ? {col_powerup} : (time < 10.5u ? {col_low} : {col_high})
XOUT DOUT VDD VSS rf_fake_dout
* Cell and sense latch nets as the drawn column's flat extraction names them
RQ0  XCELL0_Q  VSS 1meg
RQB0 XCELL0_QB VSS 1meg
RQ1  XCELL1_Q  VSS 1meg
RQB1 XCELL1_QB VSS 1meg
RQ2  XCELL2_Q  VSS 1meg
RQB2 XCELL2_QB VSS 1meg
RQ3  XCELL3_Q  VSS 1meg
RQB3 XCELL3_QB VSS 1meg
RQ4  XCELL4_Q  VSS 1meg
RQB4 XCELL4_QB VSS 1meg
RQ5  XCELL5_Q  VSS 1meg
RQB5 XCELL5_QB VSS 1meg
RQ6  XCELL6_Q  VSS 1meg
RQB6 XCELL6_QB VSS 1meg
RQ7  XCELL7_Q  VSS 1meg
RQB7 XCELL7_QB VSS 1meg
RQ8  XCELL8_Q  VSS 1meg
RQB8 XCELL8_QB VSS 1meg
RQ9  XCELL9_Q  VSS 1meg
RQB9 XCELL9_QB VSS 1meg
RQ10  XCELL10_Q  VSS 1meg
RQB10 XCELL10_QB VSS 1meg
RQ11  XCELL11_Q  VSS 1meg
RQB11 XCELL11_QB VSS 1meg
RQ12  XCELL12_Q  VSS 1meg
RQB12 XCELL12_QB VSS 1meg
RQ13  XCELL13_Q  VSS 1meg
RQB13 XCELL13_QB VSS 1meg
RQ14  XCELL14_Q  VSS 1meg
RQB14 XCELL14_QB VSS 1meg
RQ15  XCELL15_Q  VSS 1meg
RQB15 XCELL15_QB VSS 1meg
RM   XSEN_M  VSS 1meg
RMB  XSEN_MB VSS 1meg
RDB  XSEN_DB VSS 1meg
.ends rf_bitcol

.subckt rf_sense RBL STROBE DOUT SO VDD VSS
BSEN VDD  VSS I = time < 5.5u ? {sense_powerup} : (time < 10.5u ? {sense_low} : {sense_high})
XOUT DOUT VDD VSS rf_fake_dout
RM   M    VSS 1meg
RMB  MB   VSS 1meg
RDB  DB   VSS 1meg
.ends rf_sense

.subckt rf_fake_dout DOUT VDD VSS
VOUT OUT  VSS PWL(0 0 5u 0 5.001u {dout_low} 10u {dout_low} 10.001u {vdd})
ROUT OUT  DOUT 1k
.ends rf_fake_dout

.subckt rf_write_driver WD WR_EN WBL_RST_B WBL WBLB VDD VSS
RBL  WBL  VDD 1k
RBLB WBLB VDD 1k
.ends rf_write_driver

.subckt rf_replica RD_EN MS PCH_B STROBE_DET STROBE VDD VSS
RSTB STROBE VDD 1k
RDET STROBE_DET VSS 1k
RSA  STATE   VSS 1meg
RSB  STATE_B VSS 1meg
.ends rf_replica

.subckt rf_cell WWL RWL WBL WBLB RBL VDD VSS
RQ   Q    VSS 1k
RQB  QB   VDD 1k
.ends rf_cell

.subckt rf_precharge RBL PCH_B SO VDD
RPC  RBL  VDD 1k
.ends rf_precharge
