rf_control write pulse and bitline restore timing bench
* ============================================================================
* restore.sp    Write pulse width and restore timing at the far column
* ============================================================================

.include ../cells/rf_control.spice
.include ../cells/rf_decoder.spice
.include ../cells/rf_write_driver.spice

* Supplies
VDD  vdd  0 {vdd}
VDDL vddl 0 {vddl}

* Clock, 100 MHz, and write enable for cycles 1 and 2
* Cycle 0 sets the registers with WE low, as in standby. Cycle 1 is the
* first write after it, cycle 2 a back-to-back write and cycle 3 the first
* cycle without one, where the restore starts.
VCLK clk_src 0 PULSE(0 {vddl} 2n 50p 50p 4.95n 10n)
RCLK clk_src clk 100
VWE  we_src 0 PWL(0 0 9n 0 9.1n {vddl} 29.9n {vddl} 30n 0)
RWE  we_src we 500

* Address 15, data 0, no read
RHI  vddl hi 500
RLO  lo 0 500
XCTL clk lo lo lo lo hi hi hi hi lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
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
.save v(vdd) v(clk) v(wr_en) v(wbl_rst_b) v(wl_far) v(b15) v(n15)

.control
run
let half = v(vdd)[0]/2

* Write pulse of cycle 1
meas tran wr_rise when v(wr_en)=half rise=1 from=16n
meas tran wr_fall when v(wr_en)=half fall=1 from=16n
let wr_en_width_ps = (wr_fall - wr_rise)*1e12

* Restore ends ahead of the first WR_EN
meas tran rst_end when v(wbl_rst_b)=half rise=1 from=11n
let restore_lead_ps = (wr_rise - rst_end)*1e12

* Restore starts after the last far wordline has fallen
meas tran wl_fall when v(wl_far)=half fall=1 from=27n
meas tran rst_start when v(wbl_rst_b)=half fall=1 from=31n
let restore_gap_ps = (rst_start - wl_fall)*1e12

echo "wr_en_width_ps = $&wr_en_width_ps"
echo "restore_lead_ps = $&restore_lead_ps"
echo "restore_gap_ps = $&restore_gap_ps"
rusage all
.endc
.end
