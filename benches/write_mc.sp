rf_write_driver far-cell write mismatch bench
* ============================================================================
* write_mc.sp    Write of the far cell against its data, shortest pulse
* ============================================================================

.include ../netlists/rf_bitcol.spice

* Shortest WR_EN of rf_control (restore bench, ff, -40 C)
.param wr_width=1.20n

* Supplies
VDD  vdd  0 {vdd}

* Restore off, then one write pulse with rf_control's edges
VRST rst_src 0 PWL(0 0 0.3n 0 0.35n {vdd})
RRST rst_src wbl_rst_b 500
VWEN wen_src 0 PWL(0 0 0.5n 0 0.6n {vdd} {0.5n+wr_width} {vdd} {0.6n+wr_width} 0)
RWEN wen_src wr_en 300
RWD  wd 0 500

* Write decoder on row 15, wordline wire to the far column
RHI  vdd hi 500
XWDEC hi hi hi hi wr_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9
+ wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 rf_decoder
XRW1 wl15 wl_mid Rparasitic r=24
XCW1 wl_mid 0 cparasitic c=3.75f
XGW1 0 wl_mid 0 0 sg13_lv_nmos w=0.18u l=0.13u m=30
XRW2 wl_mid wl_far Rparasitic r=24

* Column and write driver, row 15 at the far end of the bitlines
XWD  wd wr_en wbl_rst_b wbl wblb vdd 0 rf_write_driver
XCOL wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl_far
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ wbl wblb pch_b strobe dout vdd 0 rf_bitcol
RPCH pch_b 0 500
RSTB strobe 0 500
XCD  dout 0 cparasitic c=10f

* Row 15 stores 1, the write brings 0
.ic v(xcol.xcell15.q)={vdd} v(xcol.xcell15.qb)=0

.tran 10p 2n
.save v(vdd) v(wr_en) v(xcol.xcell15.q) v(xcol.xcell15.qb)

.control
run
let supply = v(vdd)[0]
let half = supply/2

* A cell that has not flipped by 1.9 ns is forced across, so that both
* crossings exist and its margin comes out as 0.
let late = time ge 1.9e-9
let q_seen  = v(xcol.xcell15.q)*(1 - late)
let qb_seen = v(xcol.xcell15.qb) + supply*late

meas tran wr_rise when v(wr_en)=half rise=1
meas tran wr_fall when v(wr_en)=half fall=1
meas tran q_fall  when q_seen=half fall=1
meas tran qb_rise when qb_seen=half rise=1
let flip = (q_fall gt qb_rise)*q_fall + (q_fall le qb_rise)*qb_rise
let pulse_ps = (wr_fall - wr_rise)*1e12
let flip_ps = (flip - wr_rise)*1e12
let margin = pulse_ps - flip_ps
let write_margin_ps = (margin gt 0)*margin

echo "pulse_ps = $&pulse_ps"
echo "flip_ps = $&flip_ps"
echo "write_margin_ps = $&write_margin_ps"
rusage all
.endc
.end
