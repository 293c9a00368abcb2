* ============================================================================
* rbl_fake_slice.spice    Stand-in slice and sense stage for the margin
* ============================================================================
*
* Hand-written test input for tests/test_bench_measures.tcl. The sense stage
* trips at exactly the parameter trip, and the bitline stands at rbl_normal
* and rbl_margin when the strobes of cycles 1 and 3 rise (16.0 and 35.9 ns).

.subckt rf_slice CLK RA0 RA1 RA2 RA3 WA0 WA1 WA2 WA3 WD0 WD1 WD2 WD3 WD4
+ WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15 WE MS DOUT0 DOUT1 DOUT2
+ DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13
+ DOUT14 DOUT15 VDD VDDL VSS
VD15 DOUT15 VSS PWL(0 0 16n 0 16.05n {vdd} 26n {vdd} 26.05n 0 36n 0 36.05n {vdd})
VSTB STROBE VSS PWL(0 0 15.975n 0 16.025n {vdd} 20n {vdd} 20.05n 0
+ 35.9n 0 35.95n {vdd} 40n {vdd} 40.05n 0)
VWL RWL14_16 VSS 0
XCOL15 VDD VSS rf_fake_bitline

* Row 15 of the other columns, for the deck's initial conditions
XCOL0  rf_fake_row15
XCOL1  rf_fake_row15
XCOL2  rf_fake_row15
XCOL3  rf_fake_row15
XCOL4  rf_fake_row15
XCOL5  rf_fake_row15
XCOL6  rf_fake_row15
XCOL7  rf_fake_row15
XCOL8  rf_fake_row15
XCOL9  rf_fake_row15
XCOL10 rf_fake_row15
XCOL11 rf_fake_row15
XCOL12 rf_fake_row15
XCOL13 rf_fake_row15
XCOL14 rf_fake_row15
.ends rf_slice

.subckt rf_fake_bitline VDD VSS
* Cell nets as the drawn column's flat extraction names them
RQ0   XCELL0_Q  VSS 1meg
RQB0  XCELL0_QB VSS 1meg
RQ1   XCELL1_Q  VSS 1meg
RQB1  XCELL1_QB VSS 1meg
RQ2   XCELL2_Q  VSS 1meg
RQB2  XCELL2_QB VSS 1meg
RQ3   XCELL3_Q  VSS 1meg
RQB3  XCELL3_QB VSS 1meg
RQ4   XCELL4_Q  VSS 1meg
RQB4  XCELL4_QB VSS 1meg
RQ5   XCELL5_Q  VSS 1meg
RQB5  XCELL5_QB VSS 1meg
RQ6   XCELL6_Q  VSS 1meg
RQB6  XCELL6_QB VSS 1meg
RQ7   XCELL7_Q  VSS 1meg
RQB7  XCELL7_QB VSS 1meg
RQ8   XCELL8_Q  VSS 1meg
RQB8  XCELL8_QB VSS 1meg
RQ9   XCELL9_Q  VSS 1meg
RQB9  XCELL9_QB VSS 1meg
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
VRBL RBL VSS PWL(0 {vdd} 10n {vdd} 10.05n {rbl_normal} 20n {rbl_normal} 20.05n {vdd}
+ 30n {vdd} 30.05n {rbl_margin} 40n {rbl_margin} 40.05n {vdd})
.ends rf_fake_bitline

.subckt rf_sense RBL STROBE DOUT SO VDD VSS
BSO SO VSS V = V(RBL) < {trip} ? {vdd} : 0
.ends rf_sense

.subckt rf_fake_row15
XCELL15 rf_fake_cell
.ends rf_fake_row15

.subckt rf_fake_cell
RQ  Q  0 1meg
RQB QB 0 1meg
.ends rf_fake_cell
