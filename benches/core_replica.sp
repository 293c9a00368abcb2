rf_replica strobe delay bench
* ============================================================================
* core_replica.sp    Read enable to strobe through the drawn replica
* ============================================================================

.include ../cells/rf_replica.spice

* Supplies
VDD  vdd  0 {vdd}

* Precharge ends at 2 ns, read enable rises at 2.5 ns, normal mode
VPCH pch_src 0 PWL(0 0 2n 0 2.05n {vdd})
RPCH pch_src pch_b 100
VEN  en_src 0 PWL(0 0 2.5n 0 2.55n {vdd})
REN  en_src rd_en 100
VMS  ms_src 0 0
RMS  ms_src ms 100

* Replica, STROBE_DET into the control's read state clear, STROBE into
* sixteen sense stages and their wire
XREP rd_en ms pch_b strobe_det strobe vdd 0 rf_replica
CDET strobe_det 0 5f
XGSTB_1 0   strobe 0   0   sg13_lv_nmos w=0.90u l=0.13u m=16
XGSTB_2 vdd strobe vdd vdd sg13_lv_pmos w=2.15u l=0.13u m=16
XGSTB_3 vdd strobe vdd vdd sg13_lv_pmos w=0.75u l=0.18u m=16
XCSTB   strobe 0 cparasitic c=16f
.nodeset v(strobe)={vdd}
.nodeset v(xrep.state_b)=0

.tran 2p 6n
.save v(vdd) v(rd_en) v(strobe_det) v(xrep.rblr)

.control
run
let half = v(vdd)[0]/2
meas tran t_en when v(rd_en)=half rise=1
meas tran t_det when v(strobe_det)=half rise=1
let en_to_strobe_ps = (t_det - t_en)*1e12
echo "en_to_strobe_ps = $&en_to_strobe_ps"
.endc
.end
