rf_control write timing bench for the defect decks
* ============================================================================
* defect_timing.sp    Write edges of rf_control at the far column
* ============================================================================

.include ../cells/rf_control.spice
.include ../cells/rf_decoder.spice
.include ../cells/rf_write_driver.spice

* Supplies
VDD  vdd  0 {vdd}
VDDL vddl 0 {vddl}

* Clock, 100 MHz, and writes in cycles 1 and 2
* Cycle 0 is standby, cycle 1 writes 1 after it, cycle 2 writes 0 back to
* back and cycle 3 is the first cycle without a write.
VCLK clk_src 0 PULSE(0 {vddl} 2n 50p 50p 4.95n 10n)
RCLK clk_src clk 100
VWE  we_src 0 PWL(0 0 9n 0 9.1n {vddl} 19n {vddl} 19.1n {vddl} 29.9n {vddl} 30n 0)
RWE  we_src we 500
VWD  wd_src 0 PWL(0 0 9n 0 9.1n {vddl} 19n {vddl} 19.1n 0)
RWD  wd_src wd 500

* Address 15, no read
RHI  vddl hi 500
RLO  lo 0 500
XCTL clk lo lo lo lo hi hi hi hi lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo wd
+ we lo lo
+ raq0 raq1 raq2 raq3 waq0 waq1 waq2 waq3 wdq0 wdq1 wdq2 wdq3 wdq4 wdq5 wdq6
+ wdq7 wdq8 wdq9 wdq10 wdq11 wdq12 wdq13 wdq14 wdq15 msq rd_en pch_b wr_en
+ wbl_rst_b vddl 0 rf_control

* Write decoder
XWDEC waq0 waq1 waq2 waq3 wr_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9
+ wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 rf_decoder

* Row 15 wordline to the far column, 16 cells of two access gates
XRW1 wl15 wl_mid Rparasitic r=24
XCW1 wl_mid 0 cparasitic c=3.75f
XGW1 0 wl_mid 0 0 sg13_lv_nmos w=0.18u l=0.13u m=30
XRW2 wl_mid wl_far Rparasitic r=24
XCW2 wl_far 0 cparasitic c=0.25f
XGW2 0 wl_far 0 0 sg13_lv_nmos w=0.18u l=0.13u m=2

* Sixteen write drivers on WR_EN and WBL_RST_B
XWD0  wdq0  wr_en wbl_rst_b b0  n0  vdd 0 rf_write_driver
XWD1  wdq1  wr_en wbl_rst_b b1  n1  vdd 0 rf_write_driver
XWD2  wdq2  wr_en wbl_rst_b b2  n2  vdd 0 rf_write_driver
XWD3  wdq3  wr_en wbl_rst_b b3  n3  vdd 0 rf_write_driver
XWD4  wdq4  wr_en wbl_rst_b b4  n4  vdd 0 rf_write_driver
XWD5  wdq5  wr_en wbl_rst_b b5  n5  vdd 0 rf_write_driver
XWD6  wdq6  wr_en wbl_rst_b b6  n6  vdd 0 rf_write_driver
XWD7  wdq7  wr_en wbl_rst_b b7  n7  vdd 0 rf_write_driver
XWD8  wdq8  wr_en wbl_rst_b b8  n8  vdd 0 rf_write_driver
XWD9  wdq9  wr_en wbl_rst_b b9  n9  vdd 0 rf_write_driver
XWD10 wdq10 wr_en wbl_rst_b b10 n10 vdd 0 rf_write_driver
XWD11 wdq11 wr_en wbl_rst_b b11 n11 vdd 0 rf_write_driver
XWD12 wdq12 wr_en wbl_rst_b b12 n12 vdd 0 rf_write_driver
XWD13 wdq13 wr_en wbl_rst_b b13 n13 vdd 0 rf_write_driver
XWD14 wdq14 wr_en wbl_rst_b b14 n14 vdd 0 rf_write_driver
XWD15 wdq15 wr_en wbl_rst_b b15 n15 vdd 0 rf_write_driver
XCB15 b15 0 cparasitic c=40f
XCN15 n15 0 cparasitic c=40f

.tran 10p 34n
.save v(vdd) v(clk) v(wr_en) v(wbl_rst_b) v(wl_far) v(wdq15)

.control
run
let half = v(vdd)[0]/2
let low = v(vdd)[0]*0.1
let high = v(vdd)[0]*0.9

* Edges of the write in cycle 1, from the clock edges at 12 and 17 ns
meas tran clk_rise when v(clk)=half rise=1 from=11n
meas tran clk_fall when v(clk)=half fall=1 from=16n
meas tran wd_at when v(wdq15)=half rise=1 from=11n
meas tran rst_off when v(wbl_rst_b)=half rise=1 from=11n
meas tran wr_rise when v(wr_en)=half rise=1 from=16n
meas tran wr_fall when v(wr_en)=half fall=1 from=16n
meas tran wl_rise when v(wl_far)=half rise=1 from=16n
meas tran wl_fall when v(wl_far)=half fall=1 from=16n
meas tran wl_r10 when v(wl_far)=low rise=1 from=16n
meas tran wl_r90 when v(wl_far)=high rise=1 from=16n
meas tran wl_f90 when v(wl_far)=high fall=1 from=16n
meas tran wl_f10 when v(wl_far)=low fall=1 from=16n
meas tran wr_r10 when v(wr_en)=low rise=1 from=16n
meas tran wr_r90 when v(wr_en)=high rise=1 from=16n

* Restore start in cycle 3
meas tran clk_rise3 when v(clk)=half rise=1 from=31n
meas tran rst_on when v(wbl_rst_b)=half fall=1 from=31n

let wd_delay_ns = (wd_at - clk_rise)*1e9
let rst_off_ns = (rst_off - clk_rise)*1e9
let rst_on_ns = (rst_on - clk_rise3)*1e9
let wr_rise_ns = (wr_rise - clk_fall)*1e9
let wr_fall_ns = (wr_fall - clk_fall)*1e9
let wl_rise_ns = (wl_rise - clk_fall)*1e9
let wl_fall_ns = (wl_fall - clk_fall)*1e9
let wl_rise_edge_ns = (wl_r90 - wl_r10)*1e9
let wl_fall_edge_ns = (wl_f10 - wl_f90)*1e9
let wr_rise_edge_ns = (wr_r90 - wr_r10)*1e9
echo "wd_delay_ns = $&wd_delay_ns"
echo "rst_off_ns = $&rst_off_ns"
echo "rst_on_ns = $&rst_on_ns"
echo "wr_rise_ns = $&wr_rise_ns"
echo "wr_fall_ns = $&wr_fall_ns"
echo "wl_rise_ns = $&wl_rise_ns"
echo "wl_fall_ns = $&wl_fall_ns"
echo "wl_rise_edge_ns = $&wl_rise_edge_ns"
echo "wl_fall_edge_ns = $&wl_fall_edge_ns"
echo "wr_rise_edge_ns = $&wr_rise_edge_ns"
rusage all
.endc
.end
