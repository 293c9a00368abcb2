rf_slice March C history elements through d_cosim
* ============================================================================
* cosim.sp    March C engine in Icarus against the slice
* ============================================================================

.include ../netlists/rf_slice.spice
.include ../netlists/rf_bitcol.spice
.include ../netlists/rf_edgecol.spice
.include ../cells/rf_cell.spice
.include ../cells/rf_precharge.spice
.include ../cells/rf_sense.spice

* Supplies
VDD  vdd  0 {vdd}
VDDL vddl 0 {vddl}

* Clock, 100 MHz
VCLK clk_src 0 PULSE(0 {vdd} 5.0n 0.05n 0.05n 4.95n 10.0n)
RCLK clk_src clk 100

* Engine reset, released 1 ns after the second falling edge
VSTART start 0 PWL(0 {vddl} 21.0n {vddl} 21.1n 0)

* Every address pin at word 15, the one whole word of the slice
VADDR addr 0 {vddl}
RRA0 addr ra0 500
RRA1 addr ra1 500
RRA2 addr ra2 500
RRA3 addr ra3 500
RWA0 addr wa0 500
RWA1 addr wa1 500
RWA2 addr wa2 500
RWA3 addr wa3 500

* Engine in Icarus, its inputs sampled at half the supply
AIN [clk start dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7
+ dout6 dout5 dout4 dout3 dout2 dout1 dout0] [d_clk d_start d_dout15
+ d_dout14 d_dout13 d_dout12 d_dout11 d_dout10 d_dout9 d_dout8 d_dout7
+ d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
AENG [d_clk d_start d_dout15 d_dout14 d_dout13 d_dout12 d_dout11 d_dout10
+ d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1
+ d_dout0] [d_wd15 d_wd14 d_wd13 d_wd12 d_wd11 d_wd10 d_wd9 d_wd8 d_wd7
+ d_wd6 d_wd5 d_wd4 d_wd3 d_wd2 d_wd1 d_wd0 d_we d_ms d_done d_pass]
+ engine
* The output delay stands for the engine's clock to output at tt.
.model engine d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/rf_bist_cosim.vvp"]
+ delay=0.5n
AOUT [d_wd15 d_wd14 d_wd13 d_wd12 d_wd11 d_wd10 d_wd9 d_wd8 d_wd7 d_wd6
+ d_wd5 d_wd4 d_wd3 d_wd2 d_wd1 d_wd0 d_we d_ms d_done d_pass] [wd15_src
+ wd14_src wd13_src wd12_src wd11_src wd10_src wd9_src wd8_src wd7_src
+ wd6_src wd5_src wd4_src wd3_src wd2_src wd1_src wd0_src we_src ms_src
+ done pass] to_pins
.model to_pins dac_bridge out_low=0 out_high={vddl} out_undef=0 t_rise=0.1n t_fall=0.1n
RWD0 wd0_src wd0 500
RWD1 wd1_src wd1 500
RWD2 wd2_src wd2 500
RWD3 wd3_src wd3 500
RWD4 wd4_src wd4 500
RWD5 wd5_src wd5 500
RWD6 wd6_src wd6 500
RWD7 wd7_src wd7 500
RWD8 wd8_src wd8 500
RWD9 wd9_src wd9 500
RWD10 wd10_src wd10 500
RWD11 wd11_src wd11 500
RWD12 wd12_src wd12 500
RWD13 wd13_src wd13 500
RWD14 wd14_src wd14 500
RWD15 wd15_src wd15 500
RWE we_src we 500
RMS ms_src ms 500

* Slice
XS clk ra0 ra1 ra2 ra3 wa0 wa1 wa2 wa3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8
+ wd9 wd10 wd11 wd12 wd13 wd14 wd15 we ms dout0 dout1 dout2 dout3 dout4
+ dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd vddl 0 rf_slice
.nodeset v(xs.xctl.read)=0
.nodeset v(xs.xrep.state_b)=0
.nodeset v(xs.xctl.xra0.net5)=0 v(xs.xctl.xra1.net5)=0 v(xs.xctl.xra2.net5)=0
.nodeset v(xs.xctl.xra3.net5)=0 v(xs.xctl.xwa0.net5)=0 v(xs.xctl.xwa1.net5)=0
.nodeset v(xs.xctl.xwa2.net5)=0 v(xs.xctl.xwa3.net5)=0 v(xs.xctl.xwd0.net5)=0
.nodeset v(xs.xctl.xwd1.net5)=0 v(xs.xctl.xwd2.net5)=0 v(xs.xctl.xwd3.net5)=0
.nodeset v(xs.xctl.xwd4.net5)=0 v(xs.xctl.xwd5.net5)=0 v(xs.xctl.xwd6.net5)=0
.nodeset v(xs.xctl.xwd7.net5)=0 v(xs.xctl.xwd8.net5)=0 v(xs.xctl.xwd9.net5)=0
.nodeset v(xs.xctl.xwd10.net5)=0 v(xs.xctl.xwd11.net5)=0 v(xs.xctl.xwd12.net5)=0
.nodeset v(xs.xctl.xwd13.net5)=0 v(xs.xctl.xwd14.net5)=0 v(xs.xctl.xwd15.net5)=0
.nodeset v(xs.xctl.xwe.net5)=0 v(xs.xctl.xms.net5)=0

* Cell states before the first write
.ic v(xs.xcol0.xcell15.q)=0 v(xs.xcol0.xcell15.qb)={vdd}
.ic v(xs.xcol1.xcell15.q)=0 v(xs.xcol1.xcell15.qb)={vdd}
.ic v(xs.xcol2.xcell15.q)=0 v(xs.xcol2.xcell15.qb)={vdd}
.ic v(xs.xcol3.xcell15.q)=0 v(xs.xcol3.xcell15.qb)={vdd}
.ic v(xs.xcol4.xcell15.q)=0 v(xs.xcol4.xcell15.qb)={vdd}
.ic v(xs.xcol5.xcell15.q)=0 v(xs.xcol5.xcell15.qb)={vdd}
.ic v(xs.xcol6.xcell15.q)=0 v(xs.xcol6.xcell15.qb)={vdd}
.ic v(xs.xcol7.xcell15.q)=0 v(xs.xcol7.xcell15.qb)={vdd}
.ic v(xs.xcol8.xcell15.q)=0 v(xs.xcol8.xcell15.qb)={vdd}
.ic v(xs.xcol9.xcell15.q)=0 v(xs.xcol9.xcell15.qb)={vdd}
.ic v(xs.xcol10.xcell15.q)=0 v(xs.xcol10.xcell15.qb)={vdd}
.ic v(xs.xcol11.xcell15.q)=0 v(xs.xcol11.xcell15.qb)={vdd}
.ic v(xs.xcol12.xcell15.q)=0 v(xs.xcol12.xcell15.qb)={vdd}
.ic v(xs.xcol13.xcell15.q)=0 v(xs.xcol13.xcell15.qb)={vdd}
.ic v(xs.xcol14.xcell15.q)=0 v(xs.xcol14.xcell15.qb)={vdd}
.ic v(xs.xcol15.xcell0_q)=0 v(xs.xcol15.xcell0_qb)={vdd}
.ic v(xs.xcol15.xcell1_q)=0 v(xs.xcol15.xcell1_qb)={vdd}
.ic v(xs.xcol15.xcell2_q)=0 v(xs.xcol15.xcell2_qb)={vdd}
.ic v(xs.xcol15.xcell3_q)=0 v(xs.xcol15.xcell3_qb)={vdd}
.ic v(xs.xcol15.xcell4_q)=0 v(xs.xcol15.xcell4_qb)={vdd}
.ic v(xs.xcol15.xcell5_q)=0 v(xs.xcol15.xcell5_qb)={vdd}
.ic v(xs.xcol15.xcell6_q)=0 v(xs.xcol15.xcell6_qb)={vdd}
.ic v(xs.xcol15.xcell7_q)=0 v(xs.xcol15.xcell7_qb)={vdd}
.ic v(xs.xcol15.xcell8_q)=0 v(xs.xcol15.xcell8_qb)={vdd}
.ic v(xs.xcol15.xcell9_q)=0 v(xs.xcol15.xcell9_qb)={vdd}
.ic v(xs.xcol15.xcell10_q)=0 v(xs.xcol15.xcell10_qb)={vdd}
.ic v(xs.xcol15.xcell11_q)=0 v(xs.xcol15.xcell11_qb)={vdd}
.ic v(xs.xcol15.xcell12_q)=0 v(xs.xcol15.xcell12_qb)={vdd}
.ic v(xs.xcol15.xcell13_q)=0 v(xs.xcol15.xcell13_qb)={vdd}
.ic v(xs.xcol15.xcell14_q)=0 v(xs.xcol15.xcell14_qb)={vdd}
.ic v(xs.xcol15.xcell15_q)=0 v(xs.xcol15.xcell15_qb)={vdd}

* Output loads, one flop input and its wire each
XCD0 dout0 0 cparasitic c=10f
XCD1 dout1 0 cparasitic c=10f
XCD2 dout2 0 cparasitic c=10f
XCD3 dout3 0 cparasitic c=10f
XCD4 dout4 0 cparasitic c=10f
XCD5 dout5 0 cparasitic c=10f
XCD6 dout6 0 cparasitic c=10f
XCD7 dout7 0 cparasitic c=10f
XCD8 dout8 0 cparasitic c=10f
XCD9 dout9 0 cparasitic c=10f
XCD10 dout10 0 cparasitic c=10f
XCD11 dout11 0 cparasitic c=10f
XCD12 dout12 0 cparasitic c=10f
XCD13 dout13 0 cparasitic c=10f
XCD14 dout14 0 cparasitic c=10f
XCD15 dout15 0 cparasitic c=10f

.tran 100p 1185n
.save v(vddl) v(done) v(pass) v(dout15) v(we) v(wd15)
.save v(xs.xcol15.xcell15_q) v(xs.xcol15.xcell15_qb)

.control
* XSPICE devices lower trtol from 7 to 1 for the whole circuit, which
* tripled the time points of the slice. The engine's events need no more.
set xtrtol=7
run
meas tran done_level find v(done) at=1184n
meas tran pass_level find v(pass) at=1184n
let half = v(vddl)[0]/2
let bist_done = done_level gt half
let bist_pass = pass_level gt half
echo "bist_done = $&bist_done"
echo "bist_pass = $&bist_pass"
rusage all
.endc
.end
