rf_bitcol read window mismatch bench
* ============================================================================
* rho_mc.sp    Read window against the replica strobe
* ============================================================================

.include ../cells/rf_cell.spice
.include ../cells/rf_precharge.spice
.include ../cells/rf_sense.spice
.include ../cells/rf_write_driver.spice
.include ../cells/rf_decoder.spice
.include ../cells/rf_replica.spice
.include ../netlists/rf_bitcol.spice

* Supplies
VDD  vdd  0 {vdd}
VDDL vddl 0 {vddl}

* Clock, 100 MHz
VCLK clk_src 0 PULSE(0 {vddl} 2.0n 0.05n 0.05n 4.95n 10.0n)
RCLK clk_src clk 100

* Margin select
* The read at 2 ns only settles the latches and flops, the read at 12 ns is
* timed in margin mode, and DOUT is sampled 4 ns after it, over 1 ns after the
* slowest margin-mode access that the access bench finds. MS drives the replica
* directly, because the macro's MS flop would only delay a level that is
* settled long before the read.
VMS ms_src 0 {vddl}
RMS ms_src ms 500

* Ties
XTIEH high vddl 0 sg13g2_tiehi
XTIEL low  vddl 0 sg13g2_tielo

* ----------------------------------------------------------------------------
* Read and strobe state, as in rf_control
* ----------------------------------------------------------------------------

XDETB  detb   strobe_det         vddl 0 sg13g2_inv_2
XREAD  read   clk high detb      vddl 0 sg13g2_dfrbpq_1
XRDEN  rd_en  read               vddl 0 sg13g2_buf_2
XPCH   pch_b  read rd_en         vddl 0 sg13g2_or2_2
XREADB readb  read               vddl 0 sg13g2_inv_2
XSTBB  strobeb readb strobe_det   vddl 0 sg13g2_nor2_2
XSTB   strobe strobeb             vddl 0 sg13g2_inv_8

* ----------------------------------------------------------------------------
* Read decoder and replica
* ----------------------------------------------------------------------------

XRDEC high high high high rd_en rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7
+ rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd 0 rf_decoder
XREP rd_en ms pch_b strobe_det vdd 0 rf_replica

* Sixteen columns of wordline wire (2.7 fF each, as in rf_slice) and fifteen
* more read stacks on each row
XCRWL0  rwl0  0 cparasitic c=43.2f
XCRWL1  rwl1  0 cparasitic c=43.2f
XCRWL2  rwl2  0 cparasitic c=43.2f
XCRWL3  rwl3  0 cparasitic c=43.2f
XCRWL4  rwl4  0 cparasitic c=43.2f
XCRWL5  rwl5  0 cparasitic c=43.2f
XCRWL6  rwl6  0 cparasitic c=43.2f
XCRWL7  rwl7  0 cparasitic c=43.2f
XCRWL8  rwl8  0 cparasitic c=43.2f
XCRWL9  rwl9  0 cparasitic c=43.2f
XCRWL10 rwl10 0 cparasitic c=43.2f
XCRWL11 rwl11 0 cparasitic c=43.2f
XCRWL12 rwl12 0 cparasitic c=43.2f
XCRWL13 rwl13 0 cparasitic c=43.2f
XCRWL14 rwl14 0 cparasitic c=43.2f
XCRWL15 rwl15 0 cparasitic c=43.2f
XGRWL0  0 rwl0  0 0 sg13_lv_nmos w=0.20u l=0.13u m=15
XGRWL1  0 rwl1  0 0 sg13_lv_nmos w=0.20u l=0.13u m=15
XGRWL2  0 rwl2  0 0 sg13_lv_nmos w=0.20u l=0.13u m=15
XGRWL3  0 rwl3  0 0 sg13_lv_nmos w=0.20u l=0.13u m=15
XGRWL4  0 rwl4  0 0 sg13_lv_nmos w=0.20u l=0.13u m=15
XGRWL5  0 rwl5  0 0 sg13_lv_nmos w=0.20u l=0.13u m=15
XGRWL6  0 rwl6  0 0 sg13_lv_nmos w=0.20u l=0.13u m=15
XGRWL7  0 rwl7  0 0 sg13_lv_nmos w=0.20u l=0.13u m=15
XGRWL8  0 rwl8  0 0 sg13_lv_nmos w=0.20u l=0.13u m=15
XGRWL9  0 rwl9  0 0 sg13_lv_nmos w=0.20u l=0.13u m=15
XGRWL10 0 rwl10 0 0 sg13_lv_nmos w=0.20u l=0.13u m=15
XGRWL11 0 rwl11 0 0 sg13_lv_nmos w=0.20u l=0.13u m=15
XGRWL12 0 rwl12 0 0 sg13_lv_nmos w=0.20u l=0.13u m=15
XGRWL13 0 rwl13 0 0 sg13_lv_nmos w=0.20u l=0.13u m=15
XGRWL14 0 rwl14 0 0 sg13_lv_nmos w=0.20u l=0.13u m=15
XGRWL15 0 rwl15 0 0 sg13_lv_nmos w=0.20u l=0.13u m=15

* Fifteen other columns' PCH_B and STROBE load: the gates of their
* precharge PMOS and sense stages (rf_sense: XSH and XT1P, XIP and XF2P2,
* XIN, XF1N2 and XT2N), and the wire across each column, as in rf_edgecol
XGPCH   vdd pch_b  vdd vdd sg13_lv_pmos w=0.60u l=0.13u m=15
XCPCH   pch_b 0 cparasitic c=40.5f
XGSTBP1 vdd strobe vdd vdd sg13_lv_pmos w=2.15u l=0.13u m=15
XGSTBP2 vdd strobe vdd vdd sg13_lv_pmos w=0.75u l=0.18u m=15
XGSTBN  0   strobe 0   0   sg13_lv_nmos w=0.90u l=0.13u m=15
XCSTB   strobe 0 cparasitic c=40.5f

* ----------------------------------------------------------------------------
* Column
* ----------------------------------------------------------------------------

XCOL wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13
+ rwl14 rwl15 wbl wblb pch_b strobe dout vdd 0 rf_bitcol
XWD low low low wbl wblb vdd 0 rf_write_driver
RWWL wwl low 100
XCDOUT dout 0 cparasitic c=10f

* Cell states, row 15 holds 0
.ic v(xcol.xcell0_q)={vdd}  v(xcol.xcell0_qb)=0
.ic v(xcol.xcell1_q)={vdd}  v(xcol.xcell1_qb)=0
.ic v(xcol.xcell2_q)={vdd}  v(xcol.xcell2_qb)=0
.ic v(xcol.xcell3_q)={vdd}  v(xcol.xcell3_qb)=0
.ic v(xcol.xcell4_q)={vdd}  v(xcol.xcell4_qb)=0
.ic v(xcol.xcell5_q)={vdd}  v(xcol.xcell5_qb)=0
.ic v(xcol.xcell6_q)={vdd}  v(xcol.xcell6_qb)=0
.ic v(xcol.xcell7_q)={vdd}  v(xcol.xcell7_qb)=0
.ic v(xcol.xcell8_q)={vdd}  v(xcol.xcell8_qb)=0
.ic v(xcol.xcell9_q)={vdd}  v(xcol.xcell9_qb)=0
.ic v(xcol.xcell10_q)={vdd} v(xcol.xcell10_qb)=0
.ic v(xcol.xcell11_q)={vdd} v(xcol.xcell11_qb)=0
.ic v(xcol.xcell12_q)={vdd} v(xcol.xcell12_qb)=0
.ic v(xcol.xcell13_q)={vdd} v(xcol.xcell13_qb)=0
.ic v(xcol.xcell14_q)={vdd} v(xcol.xcell14_qb)=0
.ic v(xcol.xcell15_q)=0     v(xcol.xcell15_qb)={vdd}

* Operating point guess, the idle read state
* Without the guess the operating point fails for about one sample in ten,
* because the replica feeds STROBE_DET back to READ's reset.
.nodeset v(read)=0 v(rd_en)=0 v(pch_b)=0 v(strobe_det)=0 v(detb)={vddl}
.nodeset v(strobe)={vddl} v(xrep.rblr)={vdd} v(xcol.rbl)={vdd} v(xcol.so)=0
.nodeset v(wbl)={vdd} v(wblb)={vdd}

* A 20 ps step reads mean minus 3 sigma of rho_m at ss 0.2 % above 10 ps
* (30 samples each) in half the time. A 100 ps step reads rho_m up to 8 %
* high.
.tran 20p 16.2n
.save v(vdd) v(rwl15) v(xcol.so) v(strobe) v(dout)

.control
run
let half = v(vdd)[0]/2
let low_limit = 0.2*v(vdd)[0]

* Margin read
meas tran rwl_m when v(rwl15)=$&half rise=1 from=12.0n
meas tran so_m when v(xcol.so)=$&half rise=1 from=12.0n
meas tran strobe_m when v(strobe)=$&half rise=1 from=12.0n
let rho_m = (strobe_m - rwl_m)/(so_m - rwl_m)

* Data 4 ns after the edge
meas tran dout_m find v(dout) at=16.0n
let errors = dout_m gt low_limit

let window_m_ps = (strobe_m - rwl_m)*1e12
let sense_m_ps = (so_m - rwl_m)*1e12
echo "rho_m = $&rho_m"
echo "dout_errors = $&errors"
echo "window_m_ps = $&window_m_ps"
echo "sense_m_ps = $&sense_m_ps"
rusage all
.endc
.end
