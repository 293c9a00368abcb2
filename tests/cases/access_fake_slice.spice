* ============================================================================
* access_fake_slice.spice    Stand-in slice with known read timing
* ============================================================================
*
* Hand-written test input for tests/test_bench_measures.tcl. Sources replace
* the slice, so each figure of benches/access.sp has a known answer. Read-1
* and read-0 access are the parameters acc_read1 and acc_read0; the margin
* reads take 1.20 ns and 1.25 ns. Bit 3 is the parameter bit3 (0 is correct).

.subckt rf_slice CLK RA0 RA1 RA2 RA3 WA0 WA1 WA2 WA3 WD0 WD1 WD2 WD3 WD4
+ WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15 WE MS DOUT0 DOUT1 DOUT2
+ DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13
+ DOUT14 DOUT15 VDD VDDL VSS

* Word 15 holds 0x5555, word 14 0xAAAA; bits 0-14 only count for word 15
VD0  DOUT0  VSS {vdd}
VD1  DOUT1  VSS 0
VD2  DOUT2  VSS {vdd}
VD3  DOUT3  VSS {bit3*vdd}
VD4  DOUT4  VSS {vdd}
VD5  DOUT5  VSS 0
VD6  DOUT6  VSS {vdd}
VD7  DOUT7  VSS 0
VD8  DOUT8  VSS {vdd}
VD9  DOUT9  VSS 0
VD10 DOUT10 VSS {vdd}
VD11 DOUT11 VSS 0
VD12 DOUT12 VSS {vdd}
VD13 DOUT13 VSS 0
VD14 DOUT14 VSS {vdd}

* Bit 15: 0 after the access of cycle 1, 1 in cycle 2, 0 in 3, 1 in 4.
* Rising edges of CLK cross half supply 25 ps after 5 + 10 k ns.
VD15 DOUT15 VSS PWL(0 {vdd}
+ {15.025n+acc_read0-25p} {vdd} {15.025n+acc_read0+25p} 0
+ {25.025n+acc_read1-25p} 0 {25.025n+acc_read1+25p} {vdd}
+ 36.250n {vdd} 36.300n 0
+ 46.200n 0 46.250n {vdd})

* Read window of cycle 1: wordline 0.5 ns, trip 0.8 ns, strobe 1.4 ns after
* CLK, so rho_n = 0.9 / 0.3 = 3. Cycle 3: 0.5, 0.9 and 1.1 ns, rho_m = 1.5.
VRWL RWL15_16 VSS PWL(0 0 15.5n 0 15.55n {vdd} 17n {vdd} 17.05n 0
+ 35.5n 0 35.55n {vdd} 37n {vdd} 37.05n 0)
VSTB STROBE VSS PWL(0 0 16.4n 0 16.45n {vdd} 20n {vdd} 20.05n 0
+ 36.1n 0 36.15n {vdd} 40n {vdd} 40.05n 0)
XCOL15 VDD VSS rf_fake_column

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

* Stage nodes of cycle 1, 0.1 ns apart from 0.2 ns after CLK
VRAQ RAQ0 VSS PWL(0 0 15.2n 0 15.25n {vdd})
VPCH PCH_B VSS PWL(0 0 15.3n 0 15.35n {vdd} 17n {vdd} 17.05n 0)
VREN RD_EN VSS PWL(0 0 15.4n 0 15.45n {vdd} 17n {vdd} 17.05n 0)
VDET STROBE_DET VSS PWL(0 0 16.3n 0 16.35n {vdd} 17n {vdd} 17.05n 0)
XREP rf_fake_replica

.ends rf_slice

* Replica bitline falling from 15.9 to 16.3 ns, detector output rising from
* 16.1 to 16.2 ns: the detector trips at 16.15 ns, 1.125 ns after CLK, with
* the bitline at 0.375 of the supply (450 mV).
.subckt rf_fake_replica
VRBLR RBLR 0 PWL(0 {vdd} 15.9n {vdd} 16.3n 0 17n 0 17.05n {vdd})
VD1   D1   0 PWL(0 0 16.1n 0 16.2n {vdd} 17n {vdd} 17.05n 0)
.ends rf_fake_replica

.subckt rf_fake_column VDD VSS
VSO SO VSS PWL(0 0 15.8n 0 15.85n {vdd} 17n {vdd} 17.05n 0
+ 35.9n 0 35.95n {vdd} 37n {vdd} 37.05n 0)
VRBL RBL VSS {vdd}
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
.ends rf_fake_column

.subckt rf_fake_row15
XCELL15 rf_fake_cell
.ends rf_fake_row15

.subckt rf_fake_cell
RQ  Q  0 1meg
RQB QB 0 1meg
.ends rf_fake_cell
